# `scales_with_drive` is true or false, not a number: a typo must not read
# as "scales" (any non-empty value would be true in Python).
[cell]
name = "scales_not_bool"
inputs = ["A"]
output = "Y"
function = "!A"
drives = [1, 2]

[[stage]]
output = "Y"
scales_with_drive = 1
pullup = { gate = "A", w = 1.00 }
pulldown = { gate = "A", w = 0.65 }
