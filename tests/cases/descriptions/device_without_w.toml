# The pull-down device gives its gate but no width.
[cell]
name = "bad_device"
inputs = ["A"]
output = "Y"
function = "!A"

[[stage]]
output = "Y"
pullup = { gate = "A", w = 1.00 }
pulldown = { gate = "A" }
