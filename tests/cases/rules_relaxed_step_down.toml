[[rule]]
name = "poly.2"
check = "spacing"
layers = ["poly", "poly"]
kit = 0.21
source = "klayout"
context = ""
relaxed = 0.23
