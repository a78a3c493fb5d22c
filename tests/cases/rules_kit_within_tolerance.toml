[[rule]]
name = "poly.2"
check = "spacing"
layers = ["poly", "poly"]
kit = 0.2100000005
source = "klayout"
context = ""
relaxed = 0.235
