# Two outputs, a function for one of them only.
[cell]
name = "bad_table"
inputs = ["A"]
outputs = ["Y", "Z"]

[cell.function]
Y = "!A"

[[stage]]
output = "Y"
pullup = { gate = "A", w = 1.00 }
pulldown = { gate = "A", w = 0.65 }

[[stage]]
output = "Z"
pullup = { gate = "Y", w = 1.00 }
pulldown = { gate = "Y", w = 0.65 }
