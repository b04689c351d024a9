# CS-C0: the one-stage branch-based carry-select box of Neve et al.
# (TVLSI 2004, Fig. 2(a)). C0 and C1 are a block's carries for carry-in 0
# and 1, CIN the real carry-in; Y is the selected carry, inverted.
[cell]
name = "csc0"
doc = "One-stage BBL carry select, Y = !(C0 | (C1 & CIN))"
inputs = ["C0", "C1", "CIN"]
output = "Y"
function = "!(C0 | (C1 & CIN))"
# A carry with carry-in 0 implies one with carry-in 1: C0=1 with C1=0
# never happens. With it both networks conduct.
never = ["C0 & !C1"]
drives = [1, 2, 4]

# Branches run from the rail to the output; devices are listed from the
# rail side. Widths are for drive 1 and scale with the drive.
# CIN, the late signal, sits next to the output in both series stacks.
[[pullup]]
devices = [{ gate = "C1", w = 1.00 }]

[[pullup]]
devices = [{ gate = "C0", w = 1.00 }, { gate = "CIN", w = 1.00 }]

[[pulldown]]
devices = [{ gate = "C0", w = 0.65 }]

[[pulldown]]
devices = [{ gate = "C1", w = 0.65 }, { gate = "CIN", w = 0.65 }]
