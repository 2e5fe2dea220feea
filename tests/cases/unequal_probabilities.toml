# ---------------------------------------------------------------------------
# unequal_probabilities.toml  no two pins of a cell alike
# ---------------------------------------------------------------------------
# Per-pin probabilities of being 1 for the pairing check and the second
# route. Within each cell no two pins share a value, so that every PMOS
# gated by another pin takes another shift. NAND4xp25 A is 0.9, so the
# PMOS that A drives is stressed a tenth of the lifetime.
[probabilities]
default = 0.5

[probabilities.INVx8]
A = 0.3

[probabilities.NAND4xp25]
A = 0.9
B = 0.7
C = 0.4
D = 0.2

[probabilities.MAJIxp5]
A = 0.8
B = 0.35
C = 0.1

[probabilities.AOI211xp5]
A1 = 0.85
A2 = 0.6
B = 0.25
C = 0.05

[probabilities.XOR2xp5]
A = 0.75
B = 0.15

[probabilities.FAx1]
A  = 0.65
B  = 0.3
CI = 0.15
