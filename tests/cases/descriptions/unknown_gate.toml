[cell]
name = "bad_gate"
inputs = ["A"]
output = "Y"
function = "!A"
[[pullup]]
devices = [{ gate = "B", w = 1.0 }]
[[pulldown]]
devices = [{ gate = "A", w = 0.65 }]
