# NAND2 then inverter is an AND2; the function says OR2.
[cell]
name = "bad_and"
inputs = ["A", "B"]
output = "Y"
function = "A | B"

[[stage]]
output = "N"
pullup = { parallel = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }] }
pulldown = { series = [{ gate = "B", w = 0.65 }, { gate = "A", w = 0.65 }] }

[[stage]]
output = "Y"
pullup = { gate = "N", w = 1.00 }
pulldown = { gate = "N", w = 0.65 }
