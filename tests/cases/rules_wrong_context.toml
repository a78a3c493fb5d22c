[[rule]]
name = "licon.11"
check = "spacing"
layers = ["dlicon", "gate"]
kit = 0.055
source = "magic"
context = "standard-cell gate"
relaxed = 0.065
