# A true single-phase clock D flip-flop, positive edge (Yuan and Svensson's
# nine transistors, then an output inverter: 11 devices). With CLK low the
# first stage passes !D to X and the second precharges Y; at the rising
# edge Y evaluates to D and the third stage drives QN = !D; with CLK high a
# change of D can only pull X down or leave it, and Y, once discharged,
# cannot recharge, so QN holds; with CLK low QN's networks are both off.
# Parse-only case (not built).
[cell]
name = "tspcdff"
doc = "Test case: TSPC D flip-flop, positive edge, Q = D at CLK rise"
inputs = ["CLK", "D"]
output = "Q"
clock = "CLK"
drives = [1]

[cell.next_state]
Q = "D"

[[stage]]
output = "X"
clocked = true
pullup = { series = [{ gate = "D", w = 1.00 }, { gate = "CLK", w = 1.00 }] }
pulldown = { gate = "D", w = 0.65 }

[[stage]]
output = "Y"
clocked = true
pullup = { gate = "CLK", w = 1.00 }
pulldown = { series = [{ gate = "CLK", w = 0.65 }, { gate = "X", w = 0.65 }] }

[[stage]]
output = "QN"
clocked = true
pullup = { gate = "Y", w = 1.00 }
pulldown = { series = [{ gate = "Y", w = 0.65 }, { gate = "CLK", w = 0.65 }] }

[[stage]]
output = "Q"
pullup = { gate = "QN", w = 1.00 }
pulldown = { gate = "QN", w = 0.65 }
