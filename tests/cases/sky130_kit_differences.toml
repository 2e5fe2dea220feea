# ---------------------------------------------------------------------------
# sky130_kit_differences.toml  accepted differences from sky130_fd_sc_hd TT
# ---------------------------------------------------------------------------

# The kit writes every timing group without a when. An arc of several
# sensitising states has one unconditioned group, and a non-unate arc has
# two, one positive_unate and one negative_unate. epoch-arcs writes a group
# for each sensitising state, with that state's sense, beside one default
# group with the arc's own sense.

# ---------------------------------------------------------------------------
# a211oi_1
# ---------------------------------------------------------------------------

[[difference]]
cell   = "sky130_fd_sc_hd__a211oi_1"
kind   = "group-not-in-kit"
arc    = "B1->Y"
group  = "!A1 & !A2 & !C1"
reason = "The kit writes B1->Y as one group with no when. epoch-arcs writes a group for each of its three sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__a211oi_1"
kind   = "group-not-in-kit"
arc    = "B1->Y"
group  = "A1 & !A2 & !C1"
reason = "The kit writes B1->Y as one group with no when. epoch-arcs writes a group for each of its three sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__a211oi_1"
kind   = "group-not-in-kit"
arc    = "B1->Y"
group  = "!A1 & A2 & !C1"
reason = "The kit writes B1->Y as one group with no when. epoch-arcs writes a group for each of its three sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__a211oi_1"
kind   = "group-not-in-kit"
arc    = "C1->Y"
group  = "!A1 & !A2 & !B1"
reason = "The kit writes C1->Y as one group with no when. epoch-arcs writes a group for each of its three sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__a211oi_1"
kind   = "group-not-in-kit"
arc    = "C1->Y"
group  = "A1 & !A2 & !B1"
reason = "The kit writes C1->Y as one group with no when. epoch-arcs writes a group for each of its three sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__a211oi_1"
kind   = "group-not-in-kit"
arc    = "C1->Y"
group  = "!A1 & A2 & !B1"
reason = "The kit writes C1->Y as one group with no when. epoch-arcs writes a group for each of its three sensitising states."

# ---------------------------------------------------------------------------
# maj3_1
# ---------------------------------------------------------------------------

[[difference]]
cell   = "sky130_fd_sc_hd__maj3_1"
kind   = "group-not-in-kit"
arc    = "A->X"
group  = "B & !C"
reason = "The kit writes A->X as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__maj3_1"
kind   = "group-not-in-kit"
arc    = "A->X"
group  = "!B & C"
reason = "The kit writes A->X as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__maj3_1"
kind   = "group-not-in-kit"
arc    = "B->X"
group  = "A & !C"
reason = "The kit writes B->X as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__maj3_1"
kind   = "group-not-in-kit"
arc    = "B->X"
group  = "!A & C"
reason = "The kit writes B->X as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__maj3_1"
kind   = "group-not-in-kit"
arc    = "C->X"
group  = "A & !B"
reason = "The kit writes C->X as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__maj3_1"
kind   = "group-not-in-kit"
arc    = "C->X"
group  = "!A & B"
reason = "The kit writes C->X as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

# ---------------------------------------------------------------------------
# xor2_1
# ---------------------------------------------------------------------------

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "group-twice"
arc    = "A->X"
group  = "default"
reason = "The kit writes the non-unate A->X as two groups with no when, one positive_unate and one negative_unate, on the same edges."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "sense"
arc    = "A->X"
group  = "default"
reason = "The kit's two unconditioned groups of A->X are positive_unate and negative_unate. epoch-arcs writes one default group, non_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "group-not-in-kit"
arc    = "A->X"
group  = "!B"
reason = "The kit has no when on A->X. epoch-arcs writes the state with B low as its own group, positive_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "group-not-in-kit"
arc    = "A->X"
group  = "B"
reason = "The kit has no when on A->X. epoch-arcs writes the state with B high as its own group, negative_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "group-twice"
arc    = "B->X"
group  = "default"
reason = "The kit writes the non-unate B->X as two groups with no when, one positive_unate and one negative_unate, on the same edges."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "sense"
arc    = "B->X"
group  = "default"
reason = "The kit's two unconditioned groups of B->X are positive_unate and negative_unate. epoch-arcs writes one default group, non_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "group-not-in-kit"
arc    = "B->X"
group  = "!A"
reason = "The kit has no when on B->X. epoch-arcs writes the state with A low as its own group, positive_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__xor2_1"
kind   = "group-not-in-kit"
arc    = "B->X"
group  = "A"
reason = "The kit has no when on B->X. epoch-arcs writes the state with A high as its own group, negative_unate."

# ---------------------------------------------------------------------------
# fa_1, carry
# ---------------------------------------------------------------------------

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "A->COUT"
group  = "B & !CIN"
reason = "The kit writes A->COUT as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "A->COUT"
group  = "!B & CIN"
reason = "The kit writes A->COUT as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "B->COUT"
group  = "A & !CIN"
reason = "The kit writes B->COUT as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "B->COUT"
group  = "!A & CIN"
reason = "The kit writes B->COUT as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "CIN->COUT"
group  = "A & !B"
reason = "The kit writes CIN->COUT as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "CIN->COUT"
group  = "!A & B"
reason = "The kit writes CIN->COUT as one group with no when. epoch-arcs writes a group for each of its two sensitising states."

# ---------------------------------------------------------------------------
# fa_1, sum
# ---------------------------------------------------------------------------

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-twice"
arc    = "A->SUM"
group  = "default"
reason = "The kit writes the non-unate A->SUM as two groups with no when, one positive_unate and one negative_unate, on the same edges."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "sense"
arc    = "A->SUM"
group  = "default"
reason = "The kit's two unconditioned groups of A->SUM are positive_unate and negative_unate. epoch-arcs writes one default group, non_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "A->SUM"
group  = "!B & !CIN"
reason = "The kit has no when on A->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "A->SUM"
group  = "B & !CIN"
reason = "The kit has no when on A->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "A->SUM"
group  = "!B & CIN"
reason = "The kit has no when on A->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "A->SUM"
group  = "B & CIN"
reason = "The kit has no when on A->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-twice"
arc    = "B->SUM"
group  = "default"
reason = "The kit writes the non-unate B->SUM as two groups with no when, one positive_unate and one negative_unate, on the same edges."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "sense"
arc    = "B->SUM"
group  = "default"
reason = "The kit's two unconditioned groups of B->SUM are positive_unate and negative_unate. epoch-arcs writes one default group, non_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "B->SUM"
group  = "!A & !CIN"
reason = "The kit has no when on B->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "B->SUM"
group  = "A & !CIN"
reason = "The kit has no when on B->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "B->SUM"
group  = "!A & CIN"
reason = "The kit has no when on B->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "B->SUM"
group  = "A & CIN"
reason = "The kit has no when on B->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-twice"
arc    = "CIN->SUM"
group  = "default"
reason = "The kit writes the non-unate CIN->SUM as two groups with no when, one positive_unate and one negative_unate, on the same edges."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "sense"
arc    = "CIN->SUM"
group  = "default"
reason = "The kit's two unconditioned groups of CIN->SUM are positive_unate and negative_unate. epoch-arcs writes one default group, non_unate."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "CIN->SUM"
group  = "!A & !B"
reason = "The kit has no when on CIN->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "CIN->SUM"
group  = "A & !B"
reason = "The kit has no when on CIN->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "CIN->SUM"
group  = "!A & B"
reason = "The kit has no when on CIN->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."

[[difference]]
cell   = "sky130_fd_sc_hd__fa_1"
kind   = "group-not-in-kit"
arc    = "CIN->SUM"
group  = "A & B"
reason = "The kit has no when on CIN->SUM. epoch-arcs writes each of its four sensitising states as a group of its own sense."
