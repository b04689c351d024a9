# Both networks are A then B in series: with A = 0 and B = 1 the pfet
# stack is broken at B and the nfet stack at A, and Y floats.
[cell]
name = "bad_float"
inputs = ["A", "B"]
output = "Y"
function = "!(A & B)"

[[stage]]
output = "Y"
pullup = { series = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }] }
pulldown = { series = [{ gate = "A", w = 0.65 }, { gate = "B", w = 0.65 }] }
