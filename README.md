# psmon: particle monitor cells for IHP SG13G2

This library holds the custom cells of an on-chip particle monitor built on pulse-stretching inverters: Pulse Stretching Cells (PSCs) and their arrays, long-L delay buffers, SET-width filters, a tap-select delay and an RS capture latch. The OR-tree, flip-flops, ties and counters of the monitor come from sg13g2_stdcell. Every cell is drawn in Python with klayout.db from the rule table in `rules/sg13g2.toml`, with no PCells, and abuts sg13g2_stdcell in a 3.78 um row of 0.48 um CoreSite sites.

## Cells

| cell | function | sites | area (um2) | state |
|---|---|---|---|---|
| psc_x1 | X = A, stretches hits; A is held low in use | 13 | 23.59 | resized for SG13G2, drawn, DRC, LVS, LEF and abutment clean, characterised at three corners |
| psc4_x1 | X = A, four PSCs with one A and one X | 52 | 94.35 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners |
| psc12_array | X = A, macro of three psc4_x1 rows (25.92 by 12.18 um, LEF CLASS BLOCK) | | 315.71 | drawn, DRC, LVS and LEF clean, characterised at three corners |
| dly1_x1 | X = A, long-L delay, nominal 0.25 ns at typical | 8 | 14.52 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners |
| dly2_x1 | X = A, long-L delay, nominal 0.5 ns at typical | 9 | 16.33 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners |
| dly4_x1 | X = A, long-L delay, nominal 1.0 ns at typical | 11 | 19.96 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners |
| setflt_s_x1 | X = A AND A delayed, removes positive pulses narrower than its threshold (0.311 ns stated at typical) | 16 | 29.03 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners, threshold within 3.6% of the stated value at every corner |
| setflt_m_x1 | X = A AND A delayed, removes positive pulses narrower than its threshold (0.621 ns stated at typical) | 18 | 32.66 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners, threshold within 5.6% of the stated value at every corner |
| srcap_x1 | RS capture latch: S high sets Q, RESET_B low clears Q and wins over S | 10 | 18.14 | drawn, DRC, LVS, LEF and abutment clean, characterised at three corners with its preset and clear arcs, pulse widths, recovery and removal |

For comparison, sg13g2_inv_1 is 5.44 um2, sg13g2_dlygate4sd3_1 is 16.33 um2, sg13g2_dlygate4sd3_1 with sg13g2_and2_1, the kit's nearest filter, is 25.40 um2, and the kit's latch with reset, sg13g2_dllrq_1, is 29.03 um2. The areas are those of the sign-off run of `make` on the current sources (figures CELL.area_um2). The remaining cells of the specification (setflt_l_x1, pdly_x1) are not built yet and are listed in `signoff/pending`.

psc_x1 is sized for SG13G2 by the resizing study of `doc/resizing.rst` (`bench/resizing.py`, at three corners), in two rounds: 21 candidates on twelve cells sharing one output, then 12 changes of the first round's cell on their own extracted psc4_x1 and psc12_array under the routed load. NMOS1 is one 0.75 um finger, PMOS1 two 0.15 by 2 um devices in series, PMOS2 1.0 um in two fingers that share the X drain, and NMOS2 0.15 by 4.5 um. On the extracted psc12_array an Inverter 1 strike of LET 1 is a full-swing hit at every corner, and the narrowest Inverter 1 hit is at least 3.1 times the widest Inverter 2 hit. An Inverter 2 strike of LET 1 is a hit on psc4_x1 at every corner and on psc12_array at none, which stands on `signoff/pending`. psc4_x1 keeps the hit at the upper edge of the detector load band (0.9 fF), where it needs 17.65 fC at fast. `bench/charge_budget.py` (`make charge_budget`) splits the Inverter 2 detection threshold of each array into the charge on each part of X at VDD/2 (PMOS2 and NMOS2 drains, wiring, straps, routed net and OR input) and the charge that NMOS2 removes, and fails unless the sum comes within 10% of the bisected threshold. It comes within 2.0 to 6.4%, and on twelve cells the NMOS2 channel, its conduction and the strike after the peak take 68 to 76% of the threshold. `layout/psc_x1.py` draws any size of the study's family and sets the width from the devices. The N devices share one Activ run and so do the P devices, and PMOS1 and NMOS2 are drawn as gates along x across a 0.15 um channel. The Inverter 1 node is labelled n1 in the top cell so that a bench can reach it after extraction.

The LEF views carry antenna data in the kit's form, so that the router's antenna repair sees the gates behind each pin. An input gives ANTENNAGATEAREA (model OXIDE1), the GatPoly over Activ that it reaches through Metal1 and contacts, and an output gives ANTENNADIFFAREA, the source and drain Activ that it reaches. psc_x1's A reaches 0.6975 um2 of gate (one 0.75 by 0.13 um finger and two 0.15 by 2 um gates) and its X 0.5085 um2 of drain. `layout/lef.py` computes both from the layout, and the same code reproduces every antenna figure of the kit's sg13g2_stdcell LEF from the kit's GDS.

`make array_response` runs the array response study of `doc/array_response.rst` on the extracted psc_x1, psc4_x1 and psc12_array at three corners, with every strike repeated at half the step (at most 624 ngspice runs, 261 s with eight at once), writes its tables to `build/bench/array_response/` and the stretch figures of the datasheets to `char/stretch.toml`. `make resizing` runs the resizing study of `doc/resizing.rst`, 21 candidates on schematics and then the adopted one on its extracted netlist, in about 2,100 ngspice runs spread over every core, and writes its figures and tables to `build/bench/resizing/`. `make resizing_arrays` runs its second round, which draws and extracts each candidate's psc_x1, psc4_x1 and psc12_array (`bench/candidate_arrays.py`) and judges them under the routed load (795 s on eight cores for 12 candidates), and `make charge_budget` writes the charge budget of the three arrays to `build/bench/charge_budget/` (77 s). None of them is part of CI.

The array response study is also signoff's bench `array_response` (`python3 -m bench.array_response`). It strikes the first PSC of the extracted psc_x1, psc4_x1 and psc12_array with double-exponential currents at both sites, on a fixed list of ten charges from LET 1 to 100, with X at the stated detector load of `bench/detector_load.toml`, input A of one sg13g2_or2_1 and 0.5 fF of routed net. It prints the counts of the specification's three array rows, the error of each stated threshold against the boundary width of psc12_array at the stated load and at both edges of its band (0.1 and 0.9 fF), and the difference of its stretch figures from those the datasheets state. At every corner the width grows with charge, every Inverter 1 hit is wider than the Inverter 2 hit, and the width falls as the array grows. A patch that gives PMOS1 and NMOS2 the sizes of the sensitive devices (`tests/faults/symmetric_restoring.patch`) leaves twelve cells without an Inverter 1 hit, and the row `array_inverter1_wider` catches it.

`layout/psc4.py` draws psc4_x1 with the device code of psc_x1, four PSC bodies side by side at a 13-site pitch, each with its own Inverter 1 node. A horizontal Metal2 strap over a Via1 on each PSC's pin joins the four A pins, and a second one joins the four X pins, and the LEF offers A and X on the Metal1 pins of every PSC and gives both straps as Metal2 obstructions, because `layout/lef.py` offers the pins of a row cell on Metal1 only, as the kit's cells do. The LEF of every cell with vias gives each Via1, Via2 and Via3 cut as an obstruction on its own layer, because a router via that lands on a cut it cannot see merges with it into one oversized cut (V1.a). `layout/lefcuts.py` finds every cut of a cell's GDS under a pin or obstruction of the same layer in its LEF, and `tests/test_lef_cuts.py` runs it on the committed LEF of psc4_x1 and psc12_array. Only the first PSC's Inverter 1 node is labelled n1. `layout/psc12.py` merges three psc4_x1 rows into one flat macro, the middle row flipped so that neighbouring rows share a rail. A vertical Metal2 strap joins the rows' A straps and another joins their X straps, and pins A and X are labelled on them. Four vertical Metal4 stripes (VSS, VDD, VSS, VDD) take a stack of two Via1, Via2 and Via3 on every rail of their own net, so the block's power grid reaches VDD and VSS on Metal4. The boundary keeps 0.48 um beside the rows and 0.42 um above and below, so that the rows' rails, taps and wells stay inside it, and `layout/lef.py --block` writes its LEF as CLASS BLOCK, without site and abutment. As in the kit's memory macros, the macro offers its pins above Metal1 only (A and X on their Metal2 straps, VDD and VSS on Metal2 to Metal4) and obstructs Metal1 over its whole area, so that no route lands among the dense Metal1 of its rows, and its antenna figures name Metal2. In the extracted psc12_array the X net carries 8.46 fF of wire and coupling capacitance, against 3.01 fF in twelve separate psc_x1 (the netlists of `signoff extract`), so the strap adds about 5.4 fF. Both generators can put the X strap on Metal3 (`x_layer`), which the resizing study tried and did not adopt, because it saves only 3% of that capacitance.

setflt_m_x1 is two stages of two long-L inverters (L 0.42 um, on the same 0.15 um NMOS as the restoring NMOS2 of psc_x1), a NAND2 of A and the delayed A, and an output inverter. Its threshold is stated per corner in `char/thresholds.toml`, a source file that no measurement writes, at the Inverter 2 width of LET 5 of the extracted psc12_array at the stated detector load, and `bench/width_sorting.py` measures the extracted cell against it in sign-off. The run of `signoff run signoff/psmon.toml` on the current layouts gave errors of +0.8% at typical, +5.6% at slow and -5.6% at fast. The chain length was chosen from a sweep of the extracted cell from L 0.415 to 0.435 um against the thresholds at the stated load, and 0.42 um balances the errors, because the chain's corner ratios (1.609 and 0.680) differ from the array's (1.535 and 0.727). A patch that removes one stage (`tests/faults/missing_delay_stage.patch`) moves the error to -44 to -48% in the sign-off run of the current layouts, and the same row catches it.

setflt_s_x1 is the same filter with two stages at L 0.19 um, 16 sites wide. It is stated at T1, half of T2, because the array gives no Inverter 2 hit at LET 1, and its chain length came from a sweep of the extracted cell (doc/readout.rst, Latch boundaries). The sign-off run gave errors of +1.7% at typical, +1.7% at slow and -3.6% at fast. Its corner ratios (1.533 and 0.689) lie close to the array's, so one length holds every corner within 3.6%. `tests/faults/missing_delay_stage_s.patch` removes one of its stages, and its row catches it (-24.8 to -35.3% in the sign-off run of the current layouts). Without a stage its threshold at fast lies under the narrowest pulse that the bench's edges allow (170 ps, against a full swing of the 0.0966 ns edges of 161 ps), so its error there is known only as a bound. `bench/width_sorting.py` prints that bound only where it is already past the specification's 10%, and otherwise stops undecided.

srcap_x1 is an OAI21 of S or the fed-back node, and RESET_B, with a small feedback inverter and a separate output inverter, so the load on Q never reaches the loop. The PMOS stack of S and the fed-back node is narrow against 1 um NMOS, so the latch is set by the short runt that setflt_m_x1 leaves just above its threshold. `make latch_boundary` runs `bench/latch_boundary.py`, which finds the narrowest pulse into the extracted setflt_s_x1 or setflt_m_x1 that sets the extracted srcap_x1, at each corner, and the filter's own threshold. Its run on the current layouts gave 0.3227, 0.4977 and 0.2227 ns for the T1 rung and 0.6320, 1.0227 and 0.4289 ns for the T2 rung at typical, slow and fast, which `char/thresholds.toml` states as the rungs' range boundaries.

## Characterisation

`char/characterise.py` runs ngspice on the netlist that `signoff extract` writes, with one thread a run, and writes `lib/psmon_CORNER.lib` at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Each cell at each corner is a make job of its own (`python3 -m char.characterise cell CORNER CELL`), which writes `build/char/CORNER/CELL/result.json` once it has finished, and `make -j` spreads these jobs over the cores. `python3 -m char.characterise merge` then writes the Liberty file of a corner from the results of the cells in CELLS, in that order, and fails on a result that is missing, unreadable or made for another cell or corner. The Liberty files follow the kit's conventions (ns, pF, pW, 50% delay, 20 to 80% slew, the input driven by a straight ramp). The delay cells use the kit's 7 by 7 index. psc_x1 and psc4_x1 use a 4 by 4 index up to 1.263 ns and 23.4 fF, because their A is tied low or driven by one port buffer and their X drives one OR input. psc12_array uses one slew (0.0966 ns) and two loads (4 and 23.4 fF), because its A is tied low by a tie cell and its X drives one OR input beside the macro. setflt_m_x1 uses the same 4 by 4 index, because its X drives the set input of one capture latch beside it. Each combinational cell at each corner takes two ngspice runs. The first, coarse one finds the fastest node transition of every edge, and the second takes its time step from that, because the PSP models give ngspice no truncation error to shorten the step by. Each transient stops once the output has settled, and the measuring run goes on until every inner node has also stayed within 5% of its final value, because a filter's delay chain keeps switching for up to a nanosecond after its output has fallen. Its internal energy is integrated over that whole window. cell_leakage_power is the leakiest state, and a state's leakage counts the power of the input sources as well as VDD.

srcap_x1 is characterised by `char/latch.py` on a 4 by 4 index up to 1.263 ns and 64.8 fF, because Q drives a decode gate or a port buffer. Each run starts with RESET_B low and brings the latch into its state with events before the measured edge. Its Liberty latch group takes S as both enable and data_in, with clear !RESET_B, because Yosys refuses a latch without enable and data_in and because reset must win in the function itself. The delay tables are the preset arc from S, the clear arc from RESET_B (the slower of S low and S high) and the preset arc from RESET_B, which a release of RESET_B while S is high makes. The minimum pulse widths of S and RESET_B and the recovery and removal of RESET_B against a falling S are found by a bisection to 1 ps over all points at once, on a 3 by 3 index up to 0.3294 ns. A point works when Q ends within 10% of its rail and, where Q must stand, never strays by 40% of the supply, and the stated value is 3% or 2 ps beyond the least working time. Leakage of each of the five states comes from an operating point with a nodeset on the storage nodes, because a transient leaves the floating node of the NMOS stack charging for microseconds.

`char/verilog.py` writes the Verilog models in `verilog/` from the typical Liberty file. Their specify delays are the table entries at 0.0966 ns input slew and 23.4 fF load, the point that the datasheets in `doc/datasheets/` also state. The model of a filter removes pulses narrower than its stated threshold through an inertial copy of A. The model of srcap_x1 carries $width for S and RESET_B and $recrem for RESET_B against a falling S, because only $recrem takes the negative removal limit. Icarus reads and ignores these checks. The datasheets set sg13g2_inv_1 and sg13g2_dlygate4sd3_1 beside each cell, sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1 beside each delay cell, and sg13g2_dllrq_1 beside srcap_x1.

## Delay cells

dly1_x1, dly2_x1 and dly4_x1 are four inverters in one row cell, drawn by `layout/dly.py`: a small input inverter, a narrow long-L inverter, a stage whose long-L PMOS gate is the load of the narrow one, and an output inverter that drives like sg13g2_buf_1. The three differ only in the lengths and widths of the two middle stages. The third stage pulls down through a 0.30 by 0.13 um NMOS, and its gate poly is 0.13 um long over that NMOS and long over the PMOS, with the step between the two Activ regions. The reason is leakage. In SG13G2 an off NMOS leaks more the longer it is, up to about 1 um (2.9 nA/um at L 0.44 um against 0.18 nA/um at 0.13 um, at slow), while an off PMOS leaks less. The first dly2_x1 had a 0.8 by 0.44 um NMOS in its third stage, and with A low at slow that one device drew 2316 of the cell's 2931 pW (`python3 -m bench.dly_leakage dly2_x1 slow_1p08V_125C` on the extracted cell of commit 5593558). With the short NMOS, dly2_x1 leaks 693 pW with A low, and 471 pW of that is the output PMOS, which stands off across the whole supply while X is low. `bench/dly_leakage.py` splits the leakage of a state by transistor, each device alone with its terminals held at the cell's operating point, and its sum is compared with the Liberty state in `tests/test_dly_leakage.py`.

Delay per area at the stated point, in ps/um2 (cell_rise and cell_fall over the area), from the committed Liberty files and the kit's files of the same corners:

| cell | area (um2) | typ | slow | fast |
|---|---|---|---|---|
| dly1_x1 | 14.52 | 17.80, 17.58 | 27.33, 27.36 | 12.02, 12.03 |
| dly2_x1 | 16.33 | 30.22, 29.15 | 46.31, 47.01 | 20.96, 19.73 |
| dly4_x1 | 19.96 | 50.00, 49.70 | 76.62, 82.67 | 34.95, 33.20 |
| sg13g2_dlygate4sd1_1 | 14.52 | 14.89, 15.80 | 22.51, 23.69 | 10.09, 10.95 |
| sg13g2_dlygate4sd3_1 | 16.33 | 28.39, 29.41 | 43.39, 45.19 | 19.81, 20.55 |

Leakage in pW by state. The kit's cell_leakage_power is the mean of its states and the project's the leakiest state, so the states are compared:

| cell | typ, A low | typ, A high | slow, A low | slow, A high | fast, A low | fast, A high |
|---|---|---|---|---|---|---|
| dly1_x1 | 136.9 | 103.6 | 734.8 | 697.1 | 275.2 | 156.6 |
| dly2_x1 | 217.8 | 127.9 | 692.8 | 821.3 | 597.2 | 199.7 |
| dly4_x1 | 356.5 | 163.3 | 712.7 | 829.5 | 1085 | 273.7 |
| sg13g2_dlygate4sd1_1 | 196.8 | 176.8 | 1032 | 797.6 | 341.0 | 308.7 |
| sg13g2_dlygate4sd3_1 | 409.8 | 389.9 | 1929 | 1694 | 971.4 | 939.2 |

At the same area, dly1_x1 gives 10 to 21% more delay than sg13g2_dlygate4sd1_1, and dly2_x1 from 4% less (the fall at fast) to 7% more than sg13g2_dlygate4sd3_1. dly4_x1 has no kit counterpart and gives 1.6 to 1.8 times the delay per area of sg13g2_dlygate4sd3_1. At slow, each state of dly1_x1 leaks less than the same state of sg13g2_dlygate4sd1_1, and each state of dly2_x1 and dly4_x1 less than half as much as sg13g2_dlygate4sd3_1. The one state where a delay cell leaks more than the kit gate is dly4_x1 with A low at fast (1085 against 971 pW), and 632 pW of it is gate current of the 0.15 by 1.05 um NMOS of the second stage, which is on (`python3 -m bench.dly_leakage dly4_x1 fast_1p32V_m40C`).

A delay cell removes a pulse that is narrow against its own delay, as every long-L line does. `make dly_pulse` runs `bench/dly_pulse.py`, which finds by bisection the narrowest high and low pulse on A (edges of 0.0186 ns slew, the sharpest of the kit's index) that still gives a pulse at X crossing half the supply with 23.4 fF on X, on the extracted cells at each corner, and writes `char/pulses.toml`, which the datasheets state. It took 156 s for the three cells at three corners, one run at a time. At slow, dly1_x1 passes 0.174 ns high and 0.202 ns low, dly2_x1 0.432 and 0.434 ns, and dly4_x1 1.015 and 1.037 ns, which is 0.44 to 0.66 times the cell's delay at the stated point. It is not part of CI.

## Readout block

`block/readout.v` is the first version of the monitor's readout: four psc12_array macros, each with A tied low by its own sg13g2_tielo, drive one leaf sg13g2_or2_1 each, placed against their X pins, and form hit with test_pulse through an OR-tree in which every macro passes four stages, and an 8-bit ripple counter of sg13g2_dfrbp_1 counts every hit on its falling edge delayed through dly2_x1. Two rungs of the ladder are built, setflt_s_x1 (T1) and setflt_m_x1 (T2), each of whose outputs sets a srcap_x1, whose Q is the flag rung[0] or rung[1]. The buffered ref_in drives a psc_x1 reference and a psc4_x1 reference, each through a leaf gate of its own to ref1 and ref4, and a reference delay line of one dly1_x1 and one dly4_x1, whose output is refd, so that the long-L delay can be measured on the die. `make block` places and routes it with OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) from `block/config.mk`, and `signoff run` checks the routed GDS with the kit's DRC and LVS. Each macro is placed where a TopMetal1 stripe of one supply crosses a TopMetal2 stripe of the other (`block/macro_place.tcl`), and the macro grids of `block/pdn.tcl` join its Metal4 supplies to both. check_power_grid stops the flow before placement if either supply is open. In the routed block of `make block` on the current sources, the netlist holds 59 cells (4 psc12_array, 1 psc4_x1, 1 psc_x1, 1 dly1_x1, 1 dly2_x1, 1 dly4_x1, 1 setflt_s_x1, 1 setflt_m_x1, 2 srcap_x1 and 46 kit cells) with 2243 um2 of cell area in a 102.2 by 98.3 um core. `doc/readout.rst` describes the block and what is still to come.

To use the library in your own ORFS design on ihp-sg13g2, add `lef/*.lef` to ADDITIONAL_LEFS, the GDS that `make cells` writes to `build/gds/` to ADDITIONAL_GDS, and `lib/psmon_typ_1p20V_25C.lib`, `lib/psmon_slow_1p08V_125C.lib` and `lib/psmon_fast_1p32V_m40C.lib` to ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. The ihp-sg13g2 platform builds its Liberty list from these three and does not read ADDITIONAL_LIBS. Put every library cell in DONT_USE_CELLS, because the resizer takes psc and dly cells for buffers. Keep your own instances of them, and the nets that psc cells drive, with set_dont_touch in a PRE_FLOORPLAN_TCL script, after a global_connect of VDD and VSS, because the flow's later global connections skip kept instances. `block/config.mk` and `block/dont_touch.tcl` show each step. The platform's own routing tracks serve, and the block uses them. The thresholds and stretch figures hold at the stated detector load (`bench/detector_load.toml`): each psc_x1, psc4_x1 and psc12_array output drives input A of one sg13g2_or2_1 and nothing else, with 0.1 to 0.9 fF of routed net. Place that gate against the X pin before global placement, as `block/leaf_place.tcl` does, keep it with set_dont_touch, and check the routed nets with `python3 -m block.route_load --judge --spef ... --netlist ...`. psc12_array is a macro, and ORFS cuts the rows around it, so its Metal4 supplies reach the grid only through a macro grid in your PDN script, and the macro must lie under platform stripes of both supplies, as `block/macro_place.tcl` and `block/pdn.tcl` show.

## Pin access

`make pin_access` (`block/pin_access.py`) checks that the router reaches every pin of every row cell at any placement. It takes every CLASS CORE macro of `lef/`, so a new row cell is checked as soon as its LEF is committed, and writes a DEF in which each cell stands at the 7 x phases of the platform's 0.42 um Metal2 tracks against the 0.48 um sites and at the 8 row phases of its 0.48 um Metal1 and Metal3 tracks against the 3.78 um rows, in N, FN, FS and S, seven copies abutted in a row and seven apart. OpenROAD's pin_access then runs on it twice, once on the platform's make_tracks.tcl and once on tracks at the tech LEF's pitches, with the platform's routing layers (Metal2 to Metal5). The check fails on any pin without an access point (DRT-0073), any unique instance without an access pattern (DRT-0087), any row without a valid combination (DRT-0085), any other error, and a run that stops, hangs for 15 minutes or leaves a unique instance without its pattern, and `build/pin_access/report.txt` names the cell, orientation and track phase of each failure. It runs in CI before the block and in `make test`, and took 34 s for the eight row cells (3584 placements) on eight cores, alone on the machine. The view of psc4_x1 that offered its A and X straps on Metal2 as pins had no access pattern at x 0.06, 0.12 and 0.18 um modulo 0.42 um in rows at y 0.24 and 0.30 um modulo 0.48 um, on the platform's tracks only (design review finding 52). `tests/test_pin_access.py` runs that view, a copy of dly1_x1 with pin A boxed in by obstructions (`tests/cases/pin_access/boxed_pin.patch`), a missing LEF and a run that stops or hangs, and each must fail.

## Hold fixing with the delay cells

`make hold` places and routes the same `block/readout.v` a second time, from `block/hold/config.mk` and `block/hold/readout.sdc` into `build/orfs_hold`, and copies the routed views, the CTS and global-route logs and the placed design as hold repair found it to `build/hold/`. In this run hold repair can use only dly1_x1, dly2_x1 and dly4_x1. The resizer repairs hold with the buffer of most delay per area among those not marked dont_use, so DONT_USE_CELLS holds every kit buffer and delay gate (sg13g2_buf_1 to sg13g2_buf_16 and sg13g2_dlygate4sd1_1 to sg13g2_dlygate4sd3_1) and every project cell but the dly cells. The port buffers stay sg13g2_buf_1, because buffer_ports takes the cell it is given. CTS is given sg13g2_buf_4 and sg13g2_buf_8 and the strobe net alone, because it otherwise takes dly1_x1 for clock buffers, and with clocks on the ripple stages it recurses through the toggle loops until it crashes (OpenROAD issue 9993). Every clock net has one sink, so CTS builds no tree either way. repair_design and setup repair could buffer only with dly cells in this run, and they insert none. The flow times and repairs at the three corners (CORNERS = typ slow fast).

The hold SDC puts a divided clock on the CLK pin of each ripple stage, so that each toggle loop from Q_N to D is checked, and carries 0.2 ns of hold uncertainty for on-chip variation that the corners leave out. A toggle loop's hold path is one clock-to-output, about 0.11 ns at fast, so the placed block violates hold. `block/hold/timing.tcl` times the placed design with placement parasitics, and the routed netlist with the routed SPEF, with the kit's and the project's Liberty files, in one OpenSTA session a corner, because a session of three corners gave the ripple stages' generated clocks the latency of another corner (design review finding 42). The routed SPEF is the flow's one OpenRCX extraction and stands for every corner. `python3 -m block.hold_check` writes `build/hold/timing.txt` and fails unless the placed design violates hold at a corner that the flow repaired, at least one hold buffer was inserted, every hold instance is a dly cell, the logs count as many hold buffers as the routed netlist has dly instances beyond the RTL, and no routed endpoint has negative hold slack at any corner (`tests/test_hold.py`). On the current sources, repair after CTS inserted 8 dly4_x1, one in each toggle loop, and the repair after global routing found no violation. dly1_x1 and dly2_x1 were allowed, but the resizer takes one cell a run, the one of most delay per area.

| stage | corner | worst hold slack (ns) | hold violations | worst setup slack (ns) |
|---|---|---|---|---|
| placed, before repair | typ_1p20V_25C | -0.010 | 1 | 9.707 |
| placed, before repair | slow_1p08V_125C | 0.101 | 0 | 9.532 |
| placed, before repair | fast_1p32V_m40C | -0.074 | 8 | 9.815 |
| routed | typ_1p20V_25C | 0.880 | 0 | 8.823 |
| routed | slow_1p08V_125C | 1.547 | 0 | 8.032 |
| routed | fast_1p32V_m40C | 0.508 | 0 | 9.196 |

`signoff run signoff/hold.toml` checks the routed GDS of this run with the kit's DRC and LVS, because the [routed] table of `signoff/psmon.toml` holds the block. Its library is the three dly cells, the block's other project cells are [[cell]] entries, because routed LVS needs every project cell that the block places, and its corners repeat those of the locked limits, which only `signoff/psmon.toml` includes.

## Build

The tools come from the machine: KLayout, Magic, Netgen, ngspice, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which the library needs. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

```
make          # every cell and its views, characterisation, the routed block and the hold run, then signoff run
              # of signoff/psmon.toml and signoff/hold.toml
make test     # the project's own tests
```

Both commands install the Python packages of `requirements.txt` (pytest and the klayout module) into the interpreter that `PYTHON` names, by default `python3`, the first time they run and again whenever the list changes. `.ci/run` installs the system packages it uses, runs both commands and prints `signoff/pending`.

The folders char/, bench/ and block/ are Python packages, and the benches import the characteriser's helpers from char. Their scripts are run as modules from the project's root, for example `python3 -m bench.width_sorting setflt_m_x1`. The layout generators are run from layout/ (`cd layout && python3 psc_x1.py ../build/gds/psc_x1.gds`).

## Layout

| folder | holds |
|---|---|
| rules/ | the rule table and row record, and their comparison with the kit |
| layout/ | the row and device module, one generator per cell family, the LEF writer and its check of cuts against the LEF |
| cells/ | schematics (CDL), written apart from the layouts |
| char/ | the characteriser, its cell and index table, the stated filter thresholds, stretch figures and narrowest pulses of the delay cells, and the Verilog and datasheet writers |
| bench/ | the array response bench, the stated detector load and the record of the block's routed detector nets, the budget of the readout boundaries across the load band, the charge budget of the array output, the resizing study, its candidates and the builder of their extracted arrays, the width-sorting bench, the latch boundary bench, and the leakage split and narrowest-pulse benches of the delay cells |
| lib/ | Liberty files, one per corner, generated by `char/characterise.py` and committed |
| lef/ | LEF views, generated by `layout/lef.py` and committed; `make views` refreshes them |
| verilog/ | Verilog models with specify blocks, generated from the typical Liberty file |
| signoff/ | the sign-off configurations of the library and of the hold run, the locked limits and the pending list |
| block/ | the readout block, its ORFS configuration with the macro placement and power grid scripts, the placement of the leaf gates, the project-cell count check, the check of the routed detector nets against the load band, the Icarus testbench, and the hold run's configuration, SDC, timing script and check |
| doc/ | the design review table, the readout block description and the datasheets |
| tests/ | pytest tests, with their inputs in tests/cases/ |

GDS, LEF, extracted netlists, Liberty, Verilog and datasheets are built into `build/`. GDS and extraction output are never committed. The committed LEF, Liberty, Verilog and datasheets must equal the rebuilt ones, which sign-off checks, and `make views` copies rebuilt views over them after a change that moves them.
