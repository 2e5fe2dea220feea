# epoch-arcs

epoch-arcs writes fresh and NBTI-aged Liberty for ASAP7 standard cells from the kit's transistor netlists alone. It finds every timing arc of a cell by a switch-level evaluation, with its sensitising side states, timing sense, output function and `when` conditions, and the input states that hold each PMOS gate low. It then characterises delay, output slew and pin capacitance in ngspice 45 through a two-worker pool with a content-addressed cache, and writes one library per flavour and corner. On ASAP7 every deck that is compared with the library takes as its input the output edge of INVx1_R driving one INVx1 input, stretched to each slew (`decks/driver_waveform.sp`), which the library carries as `normalized_driver_waveform`, and a pin's capacitance range runs from the charge up to the input's delay threshold, which earliest arrivals take, to the charge until the cell's own output crosses its threshold, which latest arrivals take, each over the input's swing by then, at 320 ps and with the outputs at 0.36 fF; signoff's runs take that edge and compare the capacitance with their charge over the whole swing. The aim is NBTI-aged libraries with a derate per arc and edge, for sensor chips that run at low supply and 100 C for ten years. The fresh reference corner is built first, and it is compared with the kit's own tables.

## 1 Set-up and use

Each command below does all set-up on a fresh Debian machine with the EDA tools installed (`ngspice`, `signoff`, `$PDK_ROOT` and `$FLOW_HOME`). It installs the Debian packages that the build needs (root or sudo), configures CMake with ccache under `build/`, and builds.

| command | does |
| --- | --- |
| `make sample` | the main job: discovery, the PMOS thresholds at FF, TT and SS, aged netlists, characterisation and Liberty of the CI sample (the eight R cells at ref_tt_0p70v_25c and at the fresh 100 C corners of 0.70 and 0.50 V, INVx8, NAND4xp25, MAJIxp5, NAND2xp5, NOR2xp33 and INVx1 at the two aged corners, with a derate pair per aged timing group and edge (a derate that misses at the unseen points left out), and INVx8, NAND4xp25, MAJIxp5 and NAND2xp5 at the kit's slow corner, fresh (ref_ss_0p63v_100c) and ten years aged under each degradation model (hdm_ss_0p63v_100c, idm_ss_0p63v_100c)), and sky130_fd_sc_hd__inv_1, nand2_1 and nor2_1 fresh at ref_tt_1p80v_25c (`config/sky130.toml`) |
| `make check` | the unit tests (GoogleTest), some of which run ngspice |
| `make release` | the release set: the eight cells (INVx8, NAND4xp25, AOI211xp5, MAJIxp5, XOR2xp5, NAND2xp5, NOR2xp33, INVx1) in R, L and SL at the five TT corners (ref_tt_0p70v_25c, fresh and aged at 0.70 and 0.50 V and 100 C) and at the kit's FF and SS corners, fresh (ref_ff_0p77v_0c, ref_ss_0p63v_100c) and ten years aged under the homogeneous and the inhomogeneous degradation model (hdm_ff_0p77v_0c, idm_ff_0p77v_0c, hdm_ss_0p63v_100c, idm_ss_0p63v_100c), 33 libraries, and FAx1 in its candidate libraries at ref_tt_0p70v_25c in every flavour and at aged_tt_0p50v_100c in R; then `epoch-arcs release-configs`, the slew-range check, pairing and the second route at all six aged corners, the derate check of the libraries as written with `reports/derates.md`, the settled-point cases, `signoff run signoff/release-fresh.toml`, `signoff/release-aged.toml`, `signoff/release-corners-fresh.toml` and `signoff/release-corners-aged.toml` for each flavour with a signoff report a corner (`reports/release-fresh-<flavour>.<corner>.md`, `reports/release-aged-<flavour>.<corner>.md`, `reports/release-corners-fresh-<flavour>.<corner>.md`, `reports/release-corners-aged-<flavour>.<corner>.md`), `reports/ageing.md`, `reports/second-route.<corner>.md`, the timed chain (INVx8, NAND4xp25, AOI211xp5, MAJIxp5, XOR2xp5) in every flavour at the six aged corners, each beside the same chain on the fresh netlists at its fresh twin (`reports/chain.<corner>.md`), and the guardband comparison of HDM and IDM at FF, TT and SS (`reports/guardband.md`), the 4-bit adder mapped onto every library of the release and proved equal to its RTL (`reports/mapping.md`), the fan-out trend of INVx8 in every flavour at both 100 C supplies (`reports/fanout.md`), the ring oscillators in every flavour at TT, FF and SS (`reports/rings.md`), the paths into gate loads of `tests/cases/fanout_paths.toml` on the release's R libraries (`reports/fanout-paths.md`), the FAx1 candidates signed off and FAx1 at unequal loads (`reports/unequal-loads.ref_tt_0p70v_25c.md`, and for FAx1_R on its aged netlist `reports/unequal-loads.aged_tt_0p50v_100c.md`); then the nine sky130_fd_sc_hd cells fresh at ref_tt_1p80v_25c and fresh_tt_1p80v_100c, the adder mapped onto both (`reports/mapping.sky130.md`), signed off against the kit's `tt_025C_1v80` and `tt_100C_1v80` tables (`signoff/sky130-release.toml`, `reports/sky130-release.<corner>.md`) and fa_1 at unequal loads at both corners (`reports/unequal-loads.sky130.<corner>.md`). |

The libraries land in `build/lib/<corner>/epoch_arcs_<flavour>_<corner>.lib`, and the netlists that were simulated in `build/netlists/<corner>/`; at an aged corner those are the aged netlists, with one gate-series source `VAGE_<device>` per PMOS. FAx1 is kept out of them while its SN timing at unequal output loads misses (architecture section 4); `make release` writes it alone to `build/candidates/<corner>/<flavour>/epoch_arcs_FAx1_<flavour>_<corner>.lib`, signs it off there and times it at unequal loads. CI runs `.ci/run`, which calls `make check`, compares discovery with the kit and the sky130_fd_sc_hd cells with theirs, checks that the release and sample configurations agree with the release set and the sample, runs the sample, checks its slew range, recomputes the ageing model's figures, checks the pairing of the aged netlists' sources with a table of gate-low states read off the netlist and the DELVTRAND second route at each aged corner of the sample, checks every derate at unseen points, runs the settled-point cases of `tests/cases/settled_points.toml` from the operating point, times the CI chain (INVx8, NAND4xp25, MAJIxp5, NAND4xp25, INVx8 in R) at aged_tt_0p50v_100c, aged_tt_0p70v_100c, hdm_ss_0p63v_100c and idm_ss_0p63v_100c in OpenSTA against its transistor-level run, beside the same chain on the fresh netlists at each corner's fresh twin, and writes the guardband comparison at TT and SS, maps the 4-bit adder onto every library that the sample writes, sky130's included, and proves it equal to its RTL, reports the fan-out trend of INVx8 in R at both 100 C supplies, runs the ring oscillators in R at TT at both 100 C supplies against the written libraries, times the paths into gate loads of `tests/cases/fanout_paths.toml` against ngspice, signs off the fresh and the aged sample with their planted faults and the sample's slow corner, fresh against the kit's SS tables and aged under both models, signs off sky130_fd_sc_hd__inv_1, nand2_1 and nor2_1 at ref_tt_1p80v_25c against the kit's tables, reports the reference error and the worst arcs errors at 100 C and at the slow corner, runs it again on the warm cache and prints the open items.

## 2 Sign-off

The project needs the machine's `signoff` command and OpenSTA (`sta`). `signoff` reads the written libraries with OpenSTA and Yosys, re-simulates delays, slews and capacitances in ngspice and compares each reference corner (ref_tt_0p70v_25c, ref_ff_0p77v_0c and ref_ss_0p63v_100c) with the kit's tables of its process, supply and temperature:

    signoff run signoff/sample-fresh.toml
    signoff run signoff/sample-aged.toml
    signoff run signoff/sample-ss-fresh.toml
    signoff run signoff/sample-ss-aged.toml
    signoff run signoff/release-fresh.toml -D flavour=R     (and L, SL)
    signoff run signoff/release-aged.toml -D flavour=R      (and L, SL)
    signoff run signoff/release-corners-fresh.toml -D flavour=R     (and L, SL)
    signoff run signoff/release-corners-aged.toml -D flavour=R      (and L, SL)
    signoff run signoff/fax1-candidate.toml -D flavour=R    (and L, SL)
    signoff run signoff/fax1-candidate-aged.toml
    signoff run signoff/sky130-sample.toml
    signoff run signoff/sky130-release.toml

Its last line is the verdict, and only SIGNOFF PASS is signed off. Items that are not met yet, and every part of the plan not built yet, stand in `signoff/pending`.

## 3 Commands

The stages can be run alone; each reads the files of the stage before it from `build/`.

| command | stage |
| --- | --- |
| `epoch-arcs discover [CELL ...] [--flavour F]` | netlist preparation and arc discovery, printed and written to `build/discover/` |
| `epoch-arcs netlist CELL --flavour F` | the cell as ngspice takes it |
| `epoch-arcs threshold` | the constant-current threshold of pmos_rvt, pmos_lvt and pmos_slvt at 100 C with the FF, TT and SS model cards, each at its own card's criterion current (`decks/vth.sp`), to `build/ageing/thresholds.json` |
| `epoch-arcs threshold --library FILE --section S ... --device D --width W --length L --stop V [--scale M] [--temperature T] [--startup FILE]` | with `--config config/sky130.toml` and no `--library`, the same from `[threshold]` and `[kit]` of that file; the threshold of one subcircuit PMOS (sky130's `sky130_fd_pr__pfet_01v8_hvt`) at 100 nA x W / L and 50 mV, one deck a library section that loads the section once (`decks/vth_device.sp`), with W and L in the kit's instance units (`--scale`, 1e-6 by default), to `build/ageing/<device>.json`; a sweep that never reaches the current fails |
| `epoch-arcs age --flavour F --corner C [--cells ...]` | stress duty and threshold shift of every PMOS from the probabilities of `config/asap7.toml`, times the aged corner's degradation factor, and the aged netlists, to `build/netlists/<corner>/` |
| `epoch-arcs age --report [--release] [--probabilities FILE ...] [--output FILE --run TEXT]` | thresholds at FF, TT and SS with their ratios to TT, the ageing model's recomputed figures beside the guardband paper's, the law at 1e8 s and ten years, each flavour's shift at duty 0.5 under HDM and IDM at every process corner beside its hand figure, and each PMOS's duty and shift; fails unless the figures are 8.909% and 8.642% and every process corner's shift is within 0.1% of its hand figure |
| `epoch-arcs pairing --table FILE [--release] [--corner C] [--probabilities FILE ...]` | every `VAGE_` source of the aged netlists of the sample (or with `--release`, the release set) in each of its flavours, with the candidates built at the corner, against the shift of its device in a table of gate-low states read off the netlist, 0.1%; a cell with an aged netlist and no rows fails; under each further probability set the netlists are written afresh |
| `epoch-arcs second-route --table FILE [--release] [--corner C] [--probabilities FILE ...] [--output FILE --run TEXT]` | one arc of every cell of the sample (or with `--release`, the release set) in each flavour, with the candidates built at the corner, at one grid point, aged through the gate-series sources and through `DELVTRAND`, 0.5%, and each flavour's aged INVx8 rising slower than fresh |
| `epoch-arcs characterise --flavour F --corner C` | tables through the pool, to `build/tables/` |
| `epoch-arcs benchmark-decks --cell C --arc A->Y --corner K [--flavour F] --output FOLDER` | for the first state of one arc, on the index of the cell's characterised table at the corner: the table's first deck as characterise splits it by slew rows (up to 64 points), filled as characterise fills it, one deck a point from the same template, each starting its windows from the table's figures at its point, the first point's deck cut to the model load (`load.sp`), the workers' `.spiceinit` and an index of the decks (`decks.txt`); `scripts/benchmark-sky130.sh` runs the table deck against one ngspice process a point and times both sides (datasheet section 5.1.2) |
| `epoch-arcs derate-check [--corner C ...] [--release] [--as-written] [--pending FILE] [--before REPORT] [--output FILE --run TEXT]` | writes each aged library, reads its derates and its fresh twin's tables back, and compares the derated, bilinearly interpolated fresh table with direct aged runs at the middle of every interval, 5% or 2 ps; a miss is dropped from the library (`sample` and `release` run the same check on each aged library as they write it), with `--as-written` a miss that the library still carries fails instead, and, with `--pending`, passes only while it stands there as `epoch-arcs:derates:CORNER/GROUP/EDGE`; prints the arc that the exchanged-derates fault takes by rule |
| `epoch-arcs settled-points --cases FILE` | each `[[point]]` of the file (`tests/cases/settled_points.toml`): one arc state of a written library at one slew and load, run in ngspice on the corner's simulated netlist with each input edge from the cell's operating point (`decks/loads_op.sp`, 0.25 ps maximum step), against the library's table read bilinearly and, at an aged corner, the derates on the fresh twin's table, 5% or 2 ps on both output edges; fails on a miss, on a missing library, cell, state or table, and on a derate missing from the library that its check did not drop |
| `epoch-arcs write --flavour F --corner C [--cells ...] [--candidate]` | the Liberty file and the simulated netlists, and at an aged corner the derates and `<library>.derates.csv`; with `--candidate`, one library a cell under `build/candidates/`. Without `--cells` it takes the release's cells at a corner where the release writes the flavour, else the sample's, and with `--candidate` the candidates that the release or else the sample builds there |
| `epoch-arcs sample [--require-hits]` | all of the above for the CI sample of `config/asap7.toml`, with the derate check of each aged library once it and its fresh twin are written, which leaves out every derate that misses |
| `epoch-arcs release [--require-hits] [--flavour F ...]` | the same for the release set of `config/asap7.toml`, or for some of its flavours; the corners of one process, supply and temperature are characterised in the same rounds, so that they share one slew index |
| `epoch-arcs release-configs [--fresh FILE ...] [--aged FILE ...] [--candidates FILE ...] [--sample-fresh FILE ...] [--sample-aged FILE ...]` | the release set of `config/asap7.toml` against `signoff/release-fresh.toml`, `signoff/release-corners-fresh.toml`, `signoff/release-aged.toml` and `signoff/release-corners-aged.toml` for each flavour: every fresh release corner in exactly one fresh configuration and every aged one in exactly one aged configuration, the library that the project writes at each, the corner's process, vdd and temp (a `nom_voltage` supply read from the header of its own process), the same cells, and the aged netlists with `unlike_kit` at the aged corners only; and `[candidates]` against `signoff/fax1-candidate.toml` and `signoff/fax1-candidate-aged.toml` together, each candidate corner of a flavour in exactly one of them with its candidate library; and `[sample]` against `signoff/sample-fresh.toml`, `signoff/sample-ss-fresh.toml`, `signoff/sample-aged.toml` and `signoff/sample-ss-aged.toml` by the same rules, read for R, with each configuration listing the cells that `[sample.cells_at]` builds at its corners; any disagreement fails |
| `epoch-arcs chain [--release] --reports FOLDER --run TEXT` | the chain of `[chain]` in `config/asap7.toml` for the sample (or with `--release`, the release) at each of its flavours and aged corners: ngspice on the aged netlists (`decks/chain.sp`) against OpenSTA with the aged library, the chain's Verilog and SPEF (`sta/chain.tcl`), 10% of the path delay on each input edge; the SDF that OpenSTA writes is read back in a fresh run and must give the same arrivals within its printed precision; the fresh library alone, under one flat derate and under each arc's own single factors is reported beside it, and so is the same chain on the fresh netlists at the fresh twin (the fresh corner of the same process, supply and temperature) in ngspice and on the fresh library, with the degradation of the path and of each stage, in `FOLDER/chain.<corner>.md`. Where the set's corners include the degradation models, `FOLDER/guardband.md` gives the path degradation under HDM and IDM at FF, TT (`typical_corner` of `[chain]`) and SS, IDM's over HDM's beside the guardband paper's ratio, and for each stage edge the model that makes it slower (equal within `same_within_ps`); not gated. The command fails on a miss, an OpenSTA warning, a missing stage or SPEF net, an unparsed line, and on a set whose process corner has one model without the other |
| `epoch-arcs map [--release] [--pending FILE] [--output FILE --run TEXT]` | the design of `[mapping]` in `config/asap7.toml` (`synth/adder4.v`, a 4-bit adder with a parity output) mapped by Yosys with `abc -liberty LIB -script +strash;map` (`synth/map.tcl`) onto every library that the sample (or with `--release`, the release) writes, proved equal to its RTL by SAT over the cell functions of the same library (`synth/prove.tcl`) and timed in OpenSTA (`sta/longest_path.tcl`); prints the cell counts, the proof and the longest path; fails on a difference, an OpenSTA or Yosys warning, a missing file or an unparsed line, and on a mapping that ABC cannot make unless, with `--pending`, it stands there as `epoch-arcs:mapping:FLAVOUR/CORNER` with ABC's message |
| `epoch-arcs fanout [--release] --output FILE --run TEXT` | INVx8 driving 2, 4 and 8 INVx8 inputs (`decks/fanout.sp`) in every flavour of the sample (or with `--release`, the release) at both 100 C supplies, fresh on the prepared netlist and aged on the aged netlist. The report sets the rise and fall delays and their aged change beside the same delays read from the written libraries at 20 ps and the loads' summed `rise_capacitance` or `fall_capacitance`, and says whether each trend runs the way of the routing-structure paper's. It is not gated and fails only when a run or lookup cannot be made |
| `epoch-arcs rings [--release] --output FILE --run TEXT` | five-stage ring oscillators of INVx1, NAND2xp5 with B tied high and NOR2xp33 with B tied low (`decks/ring.sp`, `[rings]` in `config/asap7.toml`), with 1 fF on each ring net, fresh and aged under HDM and IDM after 1e8 s and ten years at both 100 C supplies; the sample runs R at TT, and `--release` every flavour at TT, FF and SS. Each PMOS is aged from its own duty in the ring. The report sets the frequencies and losses beside the guardband paper's Table II and says whether its two tendencies hold. It fails unless each fresh TT ring computed from the written fresh library is within 10% of the transistor ring's frequency and the ten-year TT loss from the aged library within a third of the transistor ring's loss, and on a ring that does not oscillate or an unparsed line |
| `epoch-arcs fanout-paths [--cases FILE] [--chains FILE] [--kit] [--output FILE --run TEXT]` | each `[[path]]` of the cases (`tests/cases/fanout_paths.toml`): a cell's input driven by a port, one more copy of the cell on its output and that copy's output on the same pin of 2, 4 or 8 further copies with free outputs; and each `[[chain]]` of the chains (`tests/cases/loaded_chains.toml`): six cells into 5.76 fF with free gate loads on their nets. Side inputs on the rails, ideal wires, in OpenSTA with the written library (`sta/chain.tcl`) against ngspice on the netlists that the corner simulates (`decks/chain.sp`). With `--kit`, the corners at the kit's own conditions are timed again with the kit's libraries. The latest arrival must lie within 10% of ngspice on each input edge (the paths into gate loads: 20% where the kit's library misses 10% on one of them in the same run) and the earliest no more than 10% slow; fails on a miss, a missing library or netlist, a failed run or an unparsed line |
| `epoch-arcs pending [FILE]` | prints the open items, and fails if an accuracy gate stands on them |
| `epoch-arcs slew-range LIB [LIB ...]` | fails where an output's greatest slew at `max_capacitance` exceeds the library's least `max_transition` |
| `epoch-arcs signoff-report FOLDER --corner C --run TEXT [--output FILE]` | a Markdown report of a signoff out folder: reference median error, error histogram and worst arcs errors; at a corner that signoff did not compare with the kit, the worst arcs errors alone |
| `epoch-arcs compare-kit [CELL ...] [--flavour F ...] [--differences FILE]` | discovery against the kit's TT Liberty, per cell and flavour |
| `epoch-arcs unequal-loads --flavour F [...] --corner C [--pending FILE] [--output FILE --run TEXT]` | FAx1 with one output at 46.08 fF and the other at 0.72 fF, both ways round, in OpenSTA (`sta/arrivals.tcl`, candidate library) against ngspice (`decks/loads_op.sp`, each input edge from its operating point, at an aged corner on the aged netlist), 10% bound; fails on a miss, on a missing netlist or candidate library, or with `--pending` unless the missing cell stands there by name and its written library leaves it out |

The comparison with the kit reads the shipped Liberty for pins, output functions, arcs, `when` groups and timing senses. Functions and conditions are compared as truth tables over the cell's inputs. The differences that are known and accepted stand with their reasons in `tests/cases/kit_differences.toml`, and the command fails on any other difference and on an entry that no compared cell gives.

The second kit, sky130_fd_sc_hd, is described by `config/sky130.toml`, and the commands below take it with `--config config/sky130.toml` and no `--flavour`: `discover` and `compare-kit` run on its nine cells (full names, no flavours) against `sky130_fd_sc_hd__tt_025C_1v80.lib`, with its accepted differences in `tests/cases/sky130_kit_differences.toml`; `threshold` sweeps its `sky130_fd_pr__pfet_01v8_hvt` in the five sections of `[threshold]`; `sample` builds inv_1, nand2_1 and nor2_1 at ref_tt_1p80v_25c and `release` the nine cells at ref_tt_1p80v_25c and fresh_tt_1p80v_100c, written to `build/lib/<corner>/epoch_arcs_sky130_fd_sc_hd_<corner>.lib`; `unequal-loads --corner C` times fa_1 at unequal loads in that library, and `map` maps the adder onto every library of the set. Its decks load the kit's combined models by section once a deck and, as ASAP7's do, run each input edge from its own operating point (`decks/arc_op.sp`). The ageing commands (`age`, `pairing`, `second-route`, `derate-check`) and `chain`, `fanout` and `rings` serve ASAP7 alone so far; sky130's ageing, its lower supply and its process corners stand in `signoff/pending`.

## 4 Layout

The repository is laid out by stage.

| path | holds |
| --- | --- |
| `src/netlist/` | SPICE reader, net merging, ngspice preparation |
| `src/discover/` | switch-level evaluation, arcs, Boolean minimisation |
| `src/ageing/` | threshold sweep and fit, NBTI law, stress duty, aged netlists and their pairing check |
| `src/derate/` | derate pair and single factor fit, bilinear interpolation, the check's measure |
| `src/spice/` | deck filling, pool, cache, measurement parser |
| `src/characterise/` | tables, pin capacitance, the input edge (`waveform.cpp`), and one cell at transistor level with a load of its own on each output |
| `src/kit/` | shipped Liberty reader, kit header and grids, comparison with discovery |
| `src/liberty/` | Liberty writer and the slew-range check of written libraries |
| `src/timing/` | one cell timed in OpenSTA, the unequal-load check, the timed chain and its guardband comparison, the fan-out trend and the ring oscillators |
| `src/synth/` | Yosys runs and their logs, the mapping's proof and longest path |
| `src/flow/` | the stage flows behind each subcommand, the kit comparison's driver, the signoff report, the open items |
| `src/app/` | the `epoch-arcs` command line |
| `decks/` | SPICE deck templates |
| `sta/` | Tcl for OpenSTA |
| `synth/` | the small design and the Yosys scripts that map and prove it |
| `config/asap7.toml` | kit paths, cells, corners, the CI sample and the release set |
| `config/sky130.toml` | sky130_fd_sc_hd kit paths, cells and corners, its supply, bulk and device names |
| `scripts/` | set-up, the sky130 benchmark, and the fresh build that a planted fault's command runs in signoff's copy |
| `signoff/` | signoff configurations and the open items |
| `tests/` | unit tests, `cases/` (inputs written here), `fixtures/` (files taken from elsewhere), `faults/` |
| `doc/` | datasheet and the design review |
| `reports/` | short reports of release runs, each naming the run that made it |
