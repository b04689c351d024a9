# Stage 1 is gated by N, which only stage 2 drives: stages are evaluated
# in order, so a gate must be an input or an earlier stage's output.
[cell]
name = "bad_order"
inputs = ["A"]
output = "Y"
function = "A"

[[stage]]
output = "Y"
pullup = { gate = "N", w = 1.00 }
pulldown = { gate = "N", w = 0.65 }

[[stage]]
output = "N"
pullup = { gate = "A", w = 1.00 }
pulldown = { gate = "A", w = 0.65 }
