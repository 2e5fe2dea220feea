# Five-stage chains with gate loads on their nets (epoch-arcs fanout-paths
# --chains). A port drives the first stage at each input slew, an INVx8
# after the fifth stage drives the output port's 5.76 fF, and each gate load
# sits on the output net of its stage with its own output free. Every stage
# and load is held in the state of its side levels, and the wires are ideal.
# light and heavy run at the sample's TT corners, slow-light and slow-heavy
# at its slow ones, and each pair differs only in its loads. OpenSTA with the
# written library against ngspice on the netlists that the corner simulates,
# at the output port: the latest arrival within 10% either way and the
# earliest no more than 10% slow, on both input edges.

# light: two INVx1 on the NAND4xp25 output, one INVx8 on the NOR2xp33 output
[[chain]]
name           = "light"
flavour        = "R"
corners        = ["ref_tt_0p70v_25c", "fresh_tt_0p70v_100c", "aged_tt_0p70v_100c"]
input_slews_ps = [20, 200]
output_load_ff = 5.76
stages = [
  { cell = "INVx1",     input = "A" },
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "B", held = { A = 0, C = 1 } },
  { cell = "NOR2xp33",  input = "A", held = { B = 0 } },
  { cell = "NAND2xp5",  input = "B", held = { A = 1 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "INVx1", input = "A", stage = 2 },
  { cell = "INVx1", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 4 },
]

[[chain]]
name           = "light"
flavour        = "R"
corners        = ["fresh_tt_0p50v_100c", "aged_tt_0p50v_100c"]
input_slews_ps = [40, 400]
output_load_ff = 5.76
stages = [
  { cell = "INVx1",     input = "A" },
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "B", held = { A = 0, C = 1 } },
  { cell = "NOR2xp33",  input = "A", held = { B = 0 } },
  { cell = "NAND2xp5",  input = "B", held = { A = 1 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "INVx1", input = "A", stage = 2 },
  { cell = "INVx1", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 4 },
]

# heavy: two INVx8 on the NAND4xp25, MAJIxp5 and NOR2xp33 outputs, one on
# the NAND2xp5 output
[[chain]]
name           = "heavy"
flavour        = "R"
corners        = ["ref_tt_0p70v_25c", "fresh_tt_0p70v_100c", "aged_tt_0p70v_100c"]
input_slews_ps = [20, 200]
output_load_ff = 5.76
stages = [
  { cell = "INVx1",     input = "A" },
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "B", held = { A = 0, C = 1 } },
  { cell = "NOR2xp33",  input = "A", held = { B = 0 } },
  { cell = "NAND2xp5",  input = "B", held = { A = 1 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "INVx8", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 3 },
  { cell = "INVx8", input = "A", stage = 3 },
  { cell = "INVx8", input = "A", stage = 4 },
  { cell = "INVx8", input = "A", stage = 4 },
  { cell = "INVx8", input = "A", stage = 5 },
]

[[chain]]
name           = "heavy"
flavour        = "R"
corners        = ["fresh_tt_0p50v_100c", "aged_tt_0p50v_100c"]
input_slews_ps = [40, 400]
output_load_ff = 5.76
stages = [
  { cell = "INVx1",     input = "A" },
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "B", held = { A = 0, C = 1 } },
  { cell = "NOR2xp33",  input = "A", held = { B = 0 } },
  { cell = "NAND2xp5",  input = "B", held = { A = 1 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "INVx8", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 3 },
  { cell = "INVx8", input = "A", stage = 3 },
  { cell = "INVx8", input = "A", stage = 4 },
  { cell = "INVx8", input = "A", stage = 4 },
  { cell = "INVx8", input = "A", stage = 5 },
]

# slow-light: one INVx8 on the second NAND4xp25's output
[[chain]]
name           = "slow-light"
flavour        = "R"
corners        = ["ref_ss_0p63v_100c", "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"]
input_slews_ps = [20, 200]
output_load_ff = 5.76
stages = [
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "A", held = { B = 0, C = 1 } },
  { cell = "INVx8",     input = "A" },
  { cell = "NAND4xp25", input = "C", held = { A = 1, B = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "B", held = { A = 1, C = 0 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "INVx8", input = "A", stage = 4 },
]

# slow-heavy: INVx8 loads on the first four stage outputs, two on the third
[[chain]]
name           = "slow-heavy"
flavour        = "R"
corners        = ["ref_ss_0p63v_100c", "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"]
input_slews_ps = [20, 200]
output_load_ff = 5.76
stages = [
  { cell = "NAND4xp25", input = "A", held = { B = 1, C = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "A", held = { B = 0, C = 1 } },
  { cell = "INVx8",     input = "A" },
  { cell = "NAND4xp25", input = "C", held = { A = 1, B = 1, D = 1 } },
  { cell = "MAJIxp5",   input = "B", held = { A = 1, C = 0 } },
  { cell = "INVx8",     input = "A" },
]
gate_loads = [
  { cell = "INVx8", input = "A", stage = 1 },
  { cell = "INVx8", input = "A", stage = 2 },
  { cell = "INVx8", input = "A", stage = 3 },
  { cell = "INVx8", input = "A", stage = 3 },
  { cell = "INVx8", input = "A", stage = 4 },
]
