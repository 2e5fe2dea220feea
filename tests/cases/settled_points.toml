# Arc points timed against a run from the cell's operating point
# (epoch-arcs settled-points, decks/loads_op.sp): each input edge starts
# from the level that its input has held, as on a chip where an input holds
# its level for nanoseconds. The library's table, and at an aged corner the
# derates on the fresh twin's table, must lie within 5% or 2 ps of ngspice
# on both output edges. Every case is in the CI sample.
#
# MAJIxp5_R B to Y with A = 0 and C = 1: B falling and Y rising leaves the
# inner node of the stack that B drives; a table deck that runs the falling
# input shortly after the rising one measures it from what the rising edge
# left there.

# the middle of the first slew and load intervals at 0.50 V
[[point]]
corner  = "aged_tt_0p50v_100c"
flavour = "R"
cell    = "MAJIxp5"
related = "B"
output  = "Y"
side    = "A=0 C=1"
slew_ps = 7.5
load_ff = 0.54

# a grid point of the same table
[[point]]
corner  = "aged_tt_0p50v_100c"
flavour = "R"
cell    = "MAJIxp5"
related = "B"
output  = "Y"
side    = "A=0 C=1"
slew_ps = 5
load_ff = 0.36

# the first slew interval at a heavier load
[[point]]
corner  = "aged_tt_0p50v_100c"
flavour = "R"
cell    = "MAJIxp5"
related = "B"
output  = "Y"
side    = "A=0 C=1"
slew_ps = 7.5
load_ff = 2.16

# the slow corner under the homogeneous model
[[point]]
corner  = "hdm_ss_0p63v_100c"
flavour = "R"
cell    = "MAJIxp5"
related = "B"
output  = "Y"
side    = "A=0 C=1"
slew_ps = 120
load_ff = 0.54

# the fresh twin of the first case
[[point]]
corner  = "fresh_tt_0p50v_100c"
flavour = "R"
cell    = "MAJIxp5"
related = "B"
output  = "Y"
side    = "A=0 C=1"
slew_ps = 7.5
load_ff = 0.54
