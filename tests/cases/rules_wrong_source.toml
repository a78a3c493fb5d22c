[[rule]]
name = "licon.8"
check = "enclosure"
layers = ["poly", "plicon"]
kit = 0.05
source = "klayout"
context = "all sides"
relaxed = 0.06
