# The 28-transistor mirror full adder (the "efficient 28-transistor 1-bit
# CMOS full adder" of Neve et al.'s 4-bit ripple blocks): a carry mirror
# drives CON = !CO, a sum mirror uses it to drive SN = !S, and two
# inverters give CO and S. Each mirror's pull-down is its pull-up with
# nfets: both functions are self-dual. Parse-only case (not built).
[cell]
name = "mirrorfa"
doc = "Test case: 28T mirror full adder, S = A ^ B ^ CI, CO = majority(A, B, CI)"
inputs = ["A", "B", "CI"]
outputs = ["CO", "S"]
drives = [1]

[cell.function]
CO = "(A & B) | (CI & (A | B))"
# Parenthesized: the parser reads an unbracketed A ^ B ^ CI as a chained
# comparison (A != B != CI), which is not a three-input XOR.
S = "(A ^ B) ^ CI"

[[stage]]
output = "CON"
doc = "carry mirror: ((A || B) - CI) || (A - B) in both networks"
pullup = { parallel = [
    { series = [{ parallel = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }] }, { gate = "CI", w = 1.00 }] },
    { series = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }] },
] }
pulldown = { parallel = [
    { series = [{ parallel = [{ gate = "A", w = 0.65 }, { gate = "B", w = 0.65 }] }, { gate = "CI", w = 0.65 }] },
    { series = [{ gate = "A", w = 0.65 }, { gate = "B", w = 0.65 }] },
] }

[[stage]]
output = "SN"
doc = "sum mirror: ((A || B || CI) - CON) || (A - B - CI) in both networks; three in series, so wider"
pullup = { parallel = [
    { series = [{ parallel = [{ gate = "A", w = 1.00 }, { gate = "B", w = 1.00 }, { gate = "CI", w = 1.00 }] },
                { gate = "CON", w = 1.00 }] },
    { series = [{ gate = "A", w = 1.40 }, { gate = "B", w = 1.40 }, { gate = "CI", w = 1.40 }] },
] }
pulldown = { parallel = [
    { series = [{ parallel = [{ gate = "A", w = 0.65 }, { gate = "B", w = 0.65 }, { gate = "CI", w = 0.65 }] },
                { gate = "CON", w = 0.65 }] },
    { series = [{ gate = "A", w = 0.95 }, { gate = "B", w = 0.95 }, { gate = "CI", w = 0.95 }] },
] }

[[stage]]
output = "CO"
branch_based = true
pullup = { gate = "CON", w = 1.00 }
pulldown = { gate = "CON", w = 0.65 }

[[stage]]
output = "S"
branch_based = true
pullup = { gate = "SN", w = 1.00 }
pulldown = { gate = "SN", w = 0.65 }
