# Two-stage test cell for the LVS damage tests: a NAND2 stage drives the
# internal node N, an inverter stage drives Y. Damage to either stage, or
# to the N link between them, must show in LVS against ovis_and2case_1.cdl.
[cell]
name = "and2case"
doc = "Test case: AND2 as NAND2 then inverter, Y = A & B"
inputs = ["A", "B"]
output = "Y"
function = "A & B"
drives = [1]

[[stage]]
output = "N"
branch_based = true
pullup = { parallel = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }] }
# B from the rail, A next to N.
pulldown = { series = [{ gate = "B", w = 0.65 }, { gate = "A", w = 0.65 }] }

[[stage]]
output = "Y"
branch_based = true
pullup = { gate = "N", w = 1.00 }
pulldown = { gate = "N", w = 0.65 }
