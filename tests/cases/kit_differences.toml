# ---------------------------------------------------------------------------
# kit_differences.toml  accepted differences from the shipped TT Liberty
# ---------------------------------------------------------------------------

[[difference]]
cell   = "XOR2xp5"
kind   = "group-not-in-kit"
arc    = "A->Y"
group  = "default"
reason = """The kit writes the two sensitised groups of A->Y (when !B and when B) and no default group. \
epoch-arcs writes a default group for every arc of several states, so that STA always has an \
unconditioned arc, with the slowest state's delay and slew at every point."""

[[difference]]
cell   = "XOR2xp5"
kind   = "group-not-in-kit"
arc    = "B->Y"
group  = "default"
reason = """The kit writes the two sensitised groups of B->Y (when !A and when A) and no default group. \
epoch-arcs writes a default group for every arc of several states, so that STA always has an \
unconditioned arc, with the slowest state's delay and slew at every point."""

[[difference]]
cell   = "FAx1"
kind   = "arc-not-discovered"
arc    = "CON->SN"
reason = """The kit has seven timing groups on SN with related_pin CON (combinational_rise and \
combinational_fall groups with a when, and a default). Discovery finds arcs from input ports only. \
OpenSTA reads such groups with Warning 1212 (timing group from output port) and no warning is \
allowed, so epoch-arcs does not write them. SN timing at unequal output loads is checked \
separately, and FAx1 is left out of the libraries while that check misses."""
