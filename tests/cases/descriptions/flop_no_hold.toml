# A clocked inverter transparent while CLK is high (a latch, not a flop):
# Q takes D at the rising edge but follows D while the clock stays high.
[cell]
name = "bad_flop"
inputs = ["CLK", "D"]
output = "Q"
clock = "CLK"

[cell.next_state]
Q = "D"

[[stage]]
output = "CLKN"
pullup = { gate = "CLK", w = 1.00 }
pulldown = { gate = "CLK", w = 0.65 }

[[stage]]
output = "QN"
clocked = true
pullup = { series = [{ gate = "D", w = 1.00 }, { gate = "CLKN", w = 1.00 }] }
pulldown = { series = [{ gate = "D", w = 0.65 }, { gate = "CLK", w = 0.65 }] }

[[stage]]
output = "Q"
pullup = { gate = "QN", w = 1.00 }
pulldown = { gate = "QN", w = 0.65 }
