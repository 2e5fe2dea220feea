# Two-stage paths into gate loads (epoch-arcs fanout-paths): the cell's
# input driven by a port with the given input transition, one more copy of
# the cell on its output, and that copy's output on the same pin of each
# fan-out's number of further copies whose outputs are free. Side inputs sit
# on the rails at the arc's first sensitising state and the wires are
# ideal. OpenSTA with the written library against ngspice on the netlists
# that the corner simulates: the latest arrival within the class bound of
# these paths either way (20% where the kit's own library misses 10% on one
# of them in the same run, else 10%) and the earliest no more than 10% slow,
# on both input edges. Every library named here is in the CI sample.

# INVx1 at the sample's TT corners, 40 ps at 0.70 V and 80 ps at 0.50 V
[[path]]
cell          = "INVx1"
input         = "A"
flavour       = "R"
corners       = ["ref_tt_0p70v_25c", "fresh_tt_0p70v_100c", "aged_tt_0p70v_100c"]
input_slew_ps = 40
fanouts       = [2, 4, 8]

[[path]]
cell          = "INVx1"
input         = "A"
flavour       = "R"
corners       = ["fresh_tt_0p50v_100c", "aged_tt_0p50v_100c"]
input_slew_ps = 80
fanouts       = [2, 4, 8]

# NAND4xp25's A with B = C = D = 1 at the sample's slow corners
[[path]]
cell          = "NAND4xp25"
input         = "A"
flavour       = "R"
corners       = ["ref_ss_0p63v_100c", "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"]
input_slew_ps = 40
fanouts       = [2, 4]
