# an nfet below the 0.42 um minimum outside areaid.sc
[cell]
name = "bad_narrow"
inputs = ["A"]
output = "Y"
function = "!A"
[[pullup]]
devices = [{ gate = "A", w = 1.0 }]
[[pulldown]]
devices = [{ gate = "A", w = 0.30 }]
