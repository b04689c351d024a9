# branches of a NAND2 described as a NOR2
[cell]
name = "bad_function"
inputs = ["A", "B"]
output = "Y"
function = "!(A | B)"
[[pullup]]
devices = [{ gate = "A", w = 1.0 }]
[[pullup]]
devices = [{ gate = "B", w = 1.0 }]
[[pulldown]]
devices = [{ gate = "A", w = 0.65 }, { gate = "B", w = 0.65 }]
