# Damage case (issue 7): the mirror full adder with A and CIN swapped in
# both mirrors. It is drawn under the adder's own name and pins; the adder's
# function is symmetric in its inputs but its mirrors are not (A has a
# device in both carry branches, CIN in one), so LVS against the hand CDL
# must fail.
[cell]
name = "fa"
doc = "Damage case: the mirror full adder with A and CIN swapped"
inputs = ["A", "B", "CIN"]
outputs = ["COUT", "SUM"]
drives = [1]

[cell.function]
COUT = "(A & B) | (CIN & (A | B))"
SUM = "(A ^ B) ^ CIN"

[[stage]]
output = "COUT_N"
doc = "carry mirror: ((A || B) - CIN) || (A - B) in both networks, CIN next to the output"
scales_with_drive = false
pullup = { parallel = [
    { series = [{ parallel = [{ gate = "CIN", w = 1.40 }, { gate = "B", w = 1.40 }] }, { gate = "A", w = 1.40 }] },
    { series = [{ gate = "CIN", w = 1.40 }, { gate = "B", w = 1.40 }] },
] }
pulldown = { parallel = [
    { series = [{ parallel = [{ gate = "CIN", w = 0.65 }, { gate = "B", w = 0.65 }] }, { gate = "A", w = 1.00 }] },
    { series = [{ gate = "CIN", w = 0.65 }, { gate = "B", w = 0.65 }] },
] }

[[stage]]
output = "SUM_N"
doc = "sum mirror: ((A || B || CIN) - COUT_N) || (A - B - CIN) in both networks; the three-stack wider"
scales_with_drive = false
pullup = { parallel = [
    { series = [{ parallel = [{ gate = "CIN", w = 0.65 }, { gate = "B", w = 0.65 }, { gate = "A", w = 0.65 }] },
                { gate = "COUT_N", w = 0.65 }] },
    { series = [{ gate = "CIN", w = 1.00 }, { gate = "B", w = 1.00 }, { gate = "A", w = 1.00 }] },
] }
pulldown = { parallel = [
    { series = [{ parallel = [{ gate = "CIN", w = 0.65 }, { gate = "B", w = 0.65 }, { gate = "A", w = 0.65 }] },
                { gate = "COUT_N", w = 0.65 }] },
    { series = [{ gate = "CIN", w = 0.65 }, { gate = "B", w = 0.65 }, { gate = "A", w = 0.65 }] },
] }

[[stage]]
output = "COUT"
doc = "output inverter; scales with the drive"
branch_based = true
pullup = { gate = "COUT_N", w = 1.40 }
pulldown = { gate = "COUT_N", w = 1.00 }

[[stage]]
output = "SUM"
doc = "output inverter; scales with the drive"
branch_based = true
pullup = { gate = "SUM_N", w = 1.40 }
pulldown = { gate = "SUM_N", w = 1.00 }
