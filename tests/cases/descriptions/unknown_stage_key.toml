# `drive` is not a stage key (drives are the cell's).
[cell]
name = "bad_key"
inputs = ["A"]
output = "Y"
function = "!A"

[[stage]]
output = "Y"
drive = 2
pullup = { gate = "A", w = 1.00 }
pulldown = { gate = "A", w = 0.65 }
