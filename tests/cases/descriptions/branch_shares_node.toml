# The X-gate's pull-down (C1 then C0 || CIN) shares the node after C1
# between two branches, so it is not branch-based; the stage says it is.
[cell]
name = "bad_bbl"
inputs = ["C0", "C1", "CIN"]
output = "Y"
function = "!(C1 & (C0 | CIN))"

[[stage]]
output = "Y"
branch_based = true
pullup = { parallel = [
    { gate = "C1", w = 1.00 },
    { series = [{ gate = "C0", w = 1.00 }, { gate = "CIN", w = 1.00 }] },
] }
pulldown = { series = [
    { gate = "C1", w = 0.65 },
    { parallel = [{ gate = "C0", w = 0.65 }, { gate = "CIN", w = 0.65 }] },
] }
