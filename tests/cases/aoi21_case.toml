# AOI21 for the bench's gate tests: pin B1 is sensitized by three side
# states (A1, A2) = 00, 01, 10, and they differ: with both A pfets on the
# pull-up to Y is strongest. A table made from one of them must be the
# slowest's, not the fastest's. B1 sits next to the output in the pull-up.
[cell]
name = "aoi21case"
doc = "Test case: AND-OR-invert, Y = !((A1 & A2) | B1)"
inputs = ["A1", "A2", "B1"]
output = "Y"
function = "!((A1 & A2) | B1)"
drives = [1]

[[pullup]]
devices = [{ gate = "A1", w = 1.00 }, { gate = "B1", w = 1.00 }]

[[pullup]]
devices = [{ gate = "A2", w = 1.00 }, { gate = "B1", w = 1.00 }]

[[pulldown]]
devices = [{ gate = "A1", w = 0.65 }, { gate = "A2", w = 0.65 }]

# B1's pull-down is two branches: a BBL cell has the same gates in both
# rows (A1, A2, B1, B1), and B1 drives the output alone.
[[pulldown]]
devices = [{ gate = "B1", w = 0.65 }]

[[pulldown]]
devices = [{ gate = "B1", w = 0.65 }]
