[cell]
name = "bad_half"
inputs = ["A"]
output = "Y"
function = "!A"
[[pullup]]
devices = [{ gate = "A", w = 1.0 }]
