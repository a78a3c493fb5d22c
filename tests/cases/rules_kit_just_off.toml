[[rule]]
name = "poly.2"
check = "spacing"
layers = ["poly", "poly"]
kit = 0.210000002
source = "klayout"
context = ""
relaxed = 0.235
