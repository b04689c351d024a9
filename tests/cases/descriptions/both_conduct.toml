# Y = A | !B is NAND(!A, B): its pull-up is N || B, right, but its
# pull-down lacks the N device in series with B, so with A = 1 (N = 0)
# and B = 1 both networks conduct.
[cell]
name = "bad_short"
inputs = ["A", "B"]
output = "Y"
function = "A | !B"

[[stage]]
output = "N"
pullup = { gate = "A", w = 1.00 }
pulldown = { gate = "A", w = 0.65 }

[[stage]]
output = "Y"
pullup = { parallel = [{ gate = "N", w = 1.00 }, { gate = "B", w = 1.00 }] }
pulldown = { gate = "B", w = 0.65 }
