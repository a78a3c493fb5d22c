[[rule]]
name = "poly.2"
check = "spacing"
layers = ["poly", "poly"]
source = "klayout"
context = ""
relaxed = 0.235
