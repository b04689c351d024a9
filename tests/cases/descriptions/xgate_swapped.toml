# Damage case (issue 6): the X-gate with C0 and C1 swapped. It is drawn
# under the X-gate's own name and pins, so LVS against the X-gate's hand
# CDL must fail. The description is consistent with itself (its function
# swaps them too), so only LVS can tell.
[cell]
name = "xgate"
doc = "Damage case: the X-gate with C0 and C1 swapped"
inputs = ["C0", "C1", "CIN"]
output = "Y"
function = "!(C0 & (C1 | CIN))"
drives = [1]

[[stage]]
output = "Y"
pullup = { parallel = [
    { gate = "C0", w = 1.00 },
    { series = [{ gate = "C1", w = 1.00 }, { gate = "CIN", w = 1.00 }] },
] }
pulldown = { series = [
    { gate = "C0", w = 0.65 },
    { parallel = [{ gate = "C1", w = 0.65 }, { gate = "CIN", w = 0.65 }] },
] }
