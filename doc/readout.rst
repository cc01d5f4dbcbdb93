Readout block
=============

A first version of the block is built, placed and routed (see First version
below). The rest of the block and each check described here that is not built
stands as a row on the pending list, under the keys given in the status table
at the end.

``block/readout`` counts the hits seen by four psc12_array macros and sorts each
hit by its width into one of six ranges. Channel 2 holds ranges 1 to 3, for the
narrow hits in Inverter 2, and channel 1 holds ranges 4 to 6, for the wide hits
in Inverter 1. The structure follows the readout circuit of "Monitoring of
Particle Flux and LET Variations with Pulse Stretching Inverters" (Section IV),
with the width ranges of its Table 2 (Section III). The paper adds up the counts
of matching ranges of the two channels, whereas this block keeps one counter per
range.

The block is a structural Verilog top, placed and routed by OpenROAD (ORFS,
platform ihp-sg13g2) with the library's LEF, Liberty and GDS added to the kit's.
It contains every cell of the library.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - test_pulse
     - in
     - Electrical test input, joined into the OR-tree. Held low in operation.
   * - ref_in
     - in
     - Drives A of one psc_x1 and one psc4_x1 reference structure and the
       reference delay line.
   * - ref1, ref4
     - out
     - Outputs of the psc_x1 and psc4_x1 reference structures.
   * - refd
     - out
     - Output of the reference delay line, one dly1_x1 and one dly4_x1.
   * - rst_n
     - in
     - Asynchronous reset, active low. Sets busy and clears the counters
       and the capture latches.
   * - trim[1:0]
     - in
     - Tap select (S1 S0) of the pdly_x1 cells in rungs 4 to 6.
   * - sel[2:0]
     - in
     - Selects the counter driven onto count.
   * - count[7:0]
     - out
     - Selected counter.
   * - hit
     - out
     - OR-tree output, ahead of the ladder gate.

The block also has VDD and VSS. The reference structures are outside the
OR-tree. The reference delay line lets a tester measure the delay of the long-L
cells on the die, from the ref_in edge to the refd edge, which is what the trim
of rungs 4 to 6 follows.

Operation
---------

The A inputs of the four macros are tied low by sg13g2_tielo. The macro outputs
and test_pulse are joined by an OR-tree of kit OR gates, whose output is hit.
While armed is high, hit passes the ladder gate into six rungs with rising
thresholds T1 to T6. Rungs 1 to 3 are setflt_s_x1, setflt_m_x1 and setflt_l_x1.
Rungs 4 to 6 are each a kit and2 fed by the gated pulse and by the same pulse
delayed through dly and pdly cells. Each rung whose threshold the event exceeds
sets its srcap_x1. The six latches form a thermometer code, which kit gates turn
into a one-hot select of the highest latch that is set. The commit strobe then
clocks the selected counter, an 8-bit ripple counter of sg13g2_dfrbp_1. An event
narrower than T1 sets no latch and is not counted.

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 12

   * - Range
     - Channel
     - Width w at the ladder gate
     - sel
   * - 1
     - 2
     - T1 ≤ w < T2
     - 0
   * - 2
     - 2
     - T2 ≤ w < T3
     - 1
   * - 3
     - 2
     - T3 ≤ w < T4
     - 2
   * - 4
     - 1
     - T4 ≤ w < T5
     - 3
   * - 5
     - 1
     - T5 ≤ w < T6
     - 4
   * - 6
     - 1
     - w ≥ T6
     - 5

sel values 6 and 7 select no counter, and count is then zero.

Thresholds
----------

T1 to T3 lie inside the Inverter 2 range of a 12-cell array, T4 in the gap
between the two channels, and T5 and T6 inside the Inverter 1 range. They are
set from the array response of the extracted psc12_array at the charges that
bound the LET ranges of Table 2 (1, 5, 30 and 100 MeV cm²/mg), with the array
output at the stated detector load (Detector load below): input A of one
sg13g2_or2_1 and 0.5 fF of routed net. The widths below are those of the run of
``make array_response`` in "Array response" (section Results). At typical,
Inverter 2 hits are 0.621 ns at LET 5 and 0.831 ns at LET 30, and LET 1 gives
none. Inverter 1 hits are 3.739 to 4.406 ns from LET 1 up. trim moves T4 to T6
after calibration.

T2 and T3 are placed at the Inverter 2 widths of LET 5 and LET 30 at each
corner. These are widths at the array output, but the rungs compare the width
at hit, which the OR-tree widens (the leaf gate most), so the built rungs fire
at a lower LET than the bound they are placed at. An Inverter 2 strike of LET
3.5 on a sensing macro sets rung[1] at typical, slow and fast (design review
finding 53). Because LET 1 gives no Inverter 2 hit, T1 is placed at half of T2. The
delay chains of the filters are built on the same narrow 0.15 µm NMOS as the
restoring NMOS2 of psc_x1, so they follow the array across the corners. The LET 5
width is 1.535 times the typical one at slow and 0.727 times at fast, and the
chain of setflt_m_x1 gives 1.609 and 0.680 times (its thresholds under Latch
boundaries). The width-sorting row of each filter therefore compares the filter
with the array's own width at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - T1 (ns)
     - T2 (ns)
     - T3 (ns)
   * - typ_1p20V_25C
     - 0.311
     - 0.621
     - 0.831
   * - slow_1p08V_125C
     - 0.477
     - 0.954
     - 1.164
   * - fast_1p32V_m40C
     - 0.226
     - 0.451
     - 0.663

The tolerance of a boundary is taken as in "Resizing of psc_x1" (section Bench),
and the figures here come from the widths of the same array response run. T2
has a tolerance of at least 21.8%. T3 has 15.4% at typical and 19.2% at fast,
but only 11.0 to 11.2% at slow across the band, where the LET 100 width
(1.293 ns) lies 0.129 ns above it. The step from LET 30 to LET 100 is 128 to
129 ps at every corner, set by the tail of the strike whatever the sizes
(design review finding 36). The Inverter 1 width grows by only 0.13 to 0.33 ns
between neighbouring LETs, 2.1 to 13.0% of the width, so T5 and T6 are not
resolved by a 10% filter, and channel 1 sorts its hits into one range until
they get trim or a tighter limit. The narrowest Inverter 1 hit is 3.2 to 5.2
times the widest Inverter 2 hit, so T4 separates the channels with room to
spare. The project's rows ``array_boundary_t1`` to ``array_boundary_t3``
compare each stated threshold with the boundary width of psc12_array at the
stated load and at both edges of its band at every corner ("Array response",
section Thresholds).

The stated thresholds are kept in the hand-written file char/thresholds.toml.
The datasheet prints them, and the width-sorting bench compares its measurement
with them against the specification's 10% limit. No measurement overwrites a
stated value, so a filter that drifts after layout, or loses a delay stage,
fails its row.

Detector load
-------------

Each psc12_array output drives input A of one sg13g2_or2_1, the leaf gate,
whose B is tied low by its own sg13g2_tielo. The four leaves and test_pulse join
in an OR-tree in which every array passes four or2_1 stages to hit. Every stage
widens a hit, the leaf gate far more than the later stages, and a chain in which
one macro passed more stages than another would sort the same charge into
different ranges (design review finding 51). The psc_x1 and psc4_x1 references drive a leaf of
their own in the same way, ahead of their port buffers. block/leaf_place.tcl
(POST_MACRO_PLACE_TCL) fixes every leaf before global placement: beside a macro
in the row that holds the middle of its X pin, one halo (2.4 µm) beyond the
macro's edge on the side of the pin, and beside a reference abutting its X side.
The two references stand at the left end of the two lowest rows. Each leaf is
flipped so that its A pin faces the output, and kept with set_dont_touch, so
that the resizer cannot size it up.

The stated detector load is the leaf's input and a routed net of 0.5 fF, in a
band of 0.1 to 0.9 fF (bench/detector_load.toml). The thresholds and stretch
figures are stated at 0.5 fF, and the boundary rows judge them at both edges of
the band. block/route_load.py reads the routed netlist and SPEF after every
route, and ``make block`` fails when a psc12_array, psc4_x1 or psc_x1 output net
reaches more than one pin or a port, reaches any pin but A of sg13g2_or2_1,
disagrees with the netlist in its pin count, or carries a wire and coupling
capacitance outside the band. The SPEF of OpenRCX gives no pin capacitance
(PIN_CAP NONE), so the count of sinks is checked apart from the wire, and a
second gate input on an output, which the wire alone would not show, fails
(design review finding 50). It writes the record of the routed nets to
bench/route_load.toml.

The band comes from one budget per boundary and corner (``python3 -m
bench.load_budget``). The rung fires on hits wider than its boundary, which is
the filter's threshold T(1 + e) plus the latch offset of srcap_x1. It sorts
correctly while that boundary lies within one width step of the array's
boundary width, at the stated load and at either edge of the band. The budget
leaves out the OR-tree between the array output and the filter, and the built
block does not sort within it (``library:readout:tree_widening``). The step is
the smaller width step to a neighbouring LET bound. The budget gives the range
of the filter error e that keeps the rung inside the step under all three loads,
and the symmetric limit that a filter row may hold. Its latch offsets are those
of setflt_m_x1 and srcap_x1 from one run of ``make latch_boundary`` (see Latch
boundaries), and the rung of T3 takes the same offsets until it is built. The
T1 rung's own offsets, measured since (6.2, 12.5 and 4.7 ps), move its allowance
by about one point. From ``python3 -m bench.load_budget`` on the array response run of
Thresholds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Boundary
     - Width (ns)
     - Step (ps)
     - Band shift (ps)
     - Latch offset (ps)
     - Filter error allowed (%)
     - Row limit (%)
   * - typ_1p20V_25C
     - T1
     - no hit at LET 1
     - below T2's width
     -
     - 6.2
     - -100 to +95.9
     - 95.9
   * - typ_1p20V_25C
     - T2
     - 0.6212
     - 209.7
     - 5.6
     - 6.2
     - -33.9 to +31.9
     - 31.9
   * - typ_1p20V_25C
     - T3
     - 0.8309
     - 128.2
     - 6.1
     - 6.2
     - -15.5 to +13.9
     - 13.9
   * - slow_1p08V_125C
     - T1
     - no hit at LET 1
     - below T2's width
     -
     - 15.7
     - -100 to +94.5
     - 94.5
   * - slow_1p08V_125C
     - T2
     - 0.9538
     - 209.8
     - 10.4
     - 15.7
     - -22.6 to +19.2
     - 19.2
   * - slow_1p08V_125C
     - T3
     - 1.1636
     - 129.0
     - 10.9
     - 15.7
     - -11.5 to +8.8
     - 8.8
   * - fast_1p32V_m40C
     - T1
     - no hit at LET 1
     - below T2's width
     -
     - 3.1
     - -100 to +96.8
     - 96.8
   * - fast_1p32V_m40C
     - T2
     - 0.4514
     - 211.9
     - 3.5
     - 3.1
     - -46.9 to +45.5
     - 45.5
   * - fast_1p32V_m40C
     - T3
     - 0.6634
     - 127.7
     - 3.9
     - 3.1
     - -19.1 to +18.3
     - 18.3

Across the band each boundary width moves 14, 26 and 9 ps per fF at typical,
slow and fast, so the band costs at most 11 ps. T1 and T2 keep their rows at the
specification's 10%. T3 needs its filter held to 8.8% at slow, because its step
to LET 100 is 129 ps, the latch adds 16 ps and the band 11 ps, so the project
row of setflt_l_x1 must hold 8.7% at every corner, tighter than the
specification's row (signoff/pending, ``psmon:spec:setflt_l_threshold``). A band
twice as wide would cost 22 ps and leave T3 only 7.8%. psc4_x1 still detects an
Inverter 2 strike of LET 1 (20.7 fC) at the band's upper edge, with a threshold
of 13.70, 10.39 and 17.65 fC at typical, slow and fast (``python3 -m
bench.charge_budget --at high``).

The routed detector nets of ``make block`` on the current sources
(bench/route_load.toml), and of a second route in a copy of the project with
PLACE_DENSITY raised from 0.35 to 0.50, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Driver
     - Route of the block
     - Route at PLACE_DENSITY 0.50
   * - sense[0]
     - psc12_array sense0
     - 0.3591
     - 0.3837
   * - sense[1]
     - psc12_array sense1
     - 0.3464
     - 0.3464
   * - sense[2]
     - psc12_array sense2
     - 0.3472
     - 0.3417
   * - sense[3]
     - psc12_array sense3
     - 0.3472
     - 0.3473
   * - ref4_sense
     - psc4_x1 ref_psc4
     - 0.2127
     - 0.1894
   * - ref1_sense
     - psc_x1 ref_psc1
     - 0.2199
     - 0.2199

The second placement moved the standard cells that are not fixed (count_bit0
from (109.44, 52.92) to (106.56, 60.48) µm, rung1_filter from (103.20, 56.70)
to (84.00, 56.70) µm). Every net of both routes lies inside the band, each drives
only its leaf, and the block check passed on both. Nothing in char/thresholds.toml, the stretch
figures or the boundary rows is taken from the route, so the second route left
them as they were. Before the leaves, the four array outputs carried 1.31 to
6.14 fF over the last routes, and each route moved T2 by up to 4.4%.

Arming and commit
-----------------

The ladder gate, the commit strobe and the re-arm are timed by the event itself.
The arming state is one bit, busy, held in a latch that rst_n sets. armed is
not stored apart from it but derived as

    armed = not busy and not tap and not hit

where tap is the output of the busy line, a chain of dly cells longer than the
delay line of rung 6. An event is handled in this order:

1. With armed high, the rising edge of hit passes the ladder gate and the event
   is accepted.
2. Each rung whose threshold the event exceeds sets its latch. For a width just
   above T_k, latch k is set only shortly after the event ends.
3. The ladder gate closes directly on the falling edge of the accepted event,
   and the same edge sets busy.
4. The same falling edge, delayed through dly cells, becomes the commit strobe.
   It clocks the counter chosen by the one-hot decode, or none if no latch is
   set.
5. busy is a held level, so it always reaches tap, however short the event
   was. While tap is high the latches are cleared and busy is cleared.
6. busy low then runs through the busy line. Once tap has fallen, the clear has
   been released for the recovery time of srcap_x1, and hit is low, armed rises
   again.

Every rung ANDs the gated pulse with its own delayed copy, so no latch can be
set after the gate has closed. The code then only has to settle through the
latch and decode delays before the strobe arrives.

The design must meet the following rules.

* Re-arm follows the held busy level through the whole busy line, never an
  edge of the event. A short event can die in the long-L line of rung 6, and a
  short gap in busy could die in the busy line, and either would leave the
  block dead.
* No state with the gate closed and nothing pending exists. Because armed is
  derived from busy, tap and hit, the block re-arms from any state of busy once
  the busy line has emptied, also after power-up without rst_n or after an
  upset of busy.
* Only the strobe is delayed. Closing the gate on the falling edge keeps a
  second pulse that follows within the strobe delay out of the rungs, where it
  could overlap the delayed copy of the first pulse and set a higher latch.
* The strobe is generated only for an event accepted while armed. Until re-arm
  completes, further strobes and changes of busy are blocked. An event in the
  dead time therefore sets no latch, clocks no counter and does not extend the
  dead time.
* Re-arm waits for hit to be low, so an event already under way is ignored
  whole rather than accepted in part.
* A pulse far below T1 is ignored. It sets no latch and clocks no counter, and
  the block is armed again once the busy line has emptied.
* rst_n low clears the counters and capture latches and sets busy. The block
  therefore re-arms through the busy line after rst_n rises, and an event under
  way when rst_n rises is ignored whole.
* The latches and the one-hot decode must settle before the strobe arrives
  (strobe-to-decode margin). The strobe must have clocked its counter and
  returned low before the clear arrives (clear-to-strobe margin). At the slow
  corner the strobe delay must be at least about 0.45 ns (and2 108 ps, latch up
  to 123 ps, decode about 0.2 ns), so one dly1_x1 (0.39 ns at slow) is too short.

A capture latch needs a set pulse of a minimum width (94 ps at slow for a NOR
latch of kit gates), and the rung AND narrows the pulse further. The boundary
between two ranges therefore lies above the filter's own threshold T_k, by about
75 ps at typical and 125 ps at slow for that latch. srcap_x1 needs 45 ps at
typical and 65 ps at slow with sharp edges, and is set by the filter's
runt, so its boundary lies within 61 ps of T2 at every corner (Latch boundaries
below). Each range boundary is stated per corner at the latch output, beside
the filter threshold, and the Icarus cases keep a guard band of 10% around each
boundary, because the Icarus latch model sets on any pulse at S.

The block is dead from the falling edge of an accepted event until armed rises
again, which takes twice the busy line plus the clear and the arming gates. With
T6 inside the typical Inverter 1 range of 3.859 to 4.510 ns, about 4.4 ns, rung 6
is about 7.1 ns long at slow if its delay line scales as the filter chain does
(1.62), the busy line is longer still, and the dead time is about 14 ns or more
at slow. Hits during the accepted event
are lost as well. The double-hit window is therefore the event width plus the
dead time.

Implementation
--------------

The four psc12_array macros are placed as blocks (LEF CLASS BLOCK). ORFS cuts
the rows around a macro and the ihp-sg13g2 grid has no macro part, so the macro
supplies are brought up to an upper metal over the rails and joined by a project
PDN script with a macro grid. check_power_grid runs on VDD and VSS before
routing.

dly, setflt, pdly and psc cells are buffers to OpenROAD. With them in the
library, the kit's buffer footprint holds under half of all buffers, and the
resizer would use them for port buffering, repair and hold fixing. Every project
cell is therefore listed in DONT_USE_CELLS, the ports are buffered with
sg13g2_buf_1 (BUFFER_PORTS_ARGS), and the placed instances are dont_touch so
that remove_buffers keeps them. Hold fixing with the dly cells is shown in a
separate run that allows only those cells, by name (``make hold``, described in
the README under Hold fixing with the delay cells). Its routed GDS is the
[routed] entry of a second sign-off configuration, signoff/hold.toml.

The routed block is the [routed] entry of the sign-off configuration. Its GDS
must pass the kit's DRC and LVS.

Verification
------------

The readout test is an Icarus testbench that drives test_pulse and reads the six
counters through sel and count. It runs on a given netlist, the routed one in
CI and the synthesised one under the swap fault. The kit's Verilog models have
zero path delays until annotated, and wires have none, so the netlist is
annotated with SDF that OpenSTA writes from the extracted parasitics at
typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Icarus runs with -gspecify
and -ginterconnect, because without the latter it rejects the INTERCONNECT
entries. The platform has a single OpenRCX rule set, so the wire parasitics are
the same at all three corners and only the cell timing changes. Under the swap
fault there is no layout, and the SDF carries cell delays only. Every range
count must be exact at every corner.

The testbench cases are kept in tests/cases/. They must hold:

* pulses of known widths in each of the six ranges, including a top-charge
  Inverter 2 hit that must reach range 3, with its width taken from the array
  response at the corner that runs,
* pulses far below T1, each followed by an in-range pulse that must be counted,
* pulse pairs spaced around each T_k,
* a second event at points across the whole dead time, including its end and
  a short event just after re-arm, after which the first event is counted once
  and the block re-arms,
* rst_n released during a pulse, which must not be counted,
* pulse pairs with a gap shorter than the strobe delay but at least 0.3 ns,
  where the first pulse is counted in its own range and the second is ignored.
  A pair closer than that is one event to the ladder gate.

OpenSTA reports the strobe-to-decode and clear-to-strobe margins on the routed
block with the same parasitics, at all three corners. Each margin must be
positive at every corner.

A second test compares the count of each project cell in the routed netlist
with the RTL. Two filter outputs swapped in the readout RTL is a [[fault]]
entry. The patched copy is rebuilt only through Yosys synthesis and link, and
the readout test must fail on that netlist.

First version
-------------

The first version in ``block/readout.v`` holds the cells built so far. Four
psc12_array macros, each with A tied low by its own sg13g2_tielo, drive one
leaf sg13g2_or2_1 each (Detector load), and the leaves and test_pulse enter an
OR-tree of four more sg13g2_or2_1, whose output is hit. hit,
delayed through one dly2_x1 and inverted, clocks an 8-bit ripple counter of
sg13g2_dfrbp_1 on every falling edge, so every hit is counted and count is that
counter. Two rungs of the ladder are built: hit enters a setflt_s_x1 and a
setflt_m_x1, each of whose outputs sets a srcap_x1, so the output rung[0] rises
after the first hit wider than the T1 rung's boundary, and rung[1] after the
first hit wider than the T2 rung's boundary, and each stays high until rst_n. The buffered ref_in drives
one psc_x1 and one psc4_x1, each through its own leaf gate to ref1 and ref4, and the
reference delay line of one dly1_x1 and one dly4_x1, whose output is refd. sel
and trim are not yet ports.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Cell
     - Count
     - Use
   * - psc12_array
     - 4
     - sensing macros
   * - psc4_x1
     - 1
     - the ref4 reference
   * - psc_x1
     - 1
     - the ref1 reference
   * - dly1_x1
     - 1
     - the reference delay line, first stage
   * - dly2_x1
     - 1
     - commit delay
   * - dly4_x1
     - 1
     - the reference delay line, second stage
   * - setflt_s_x1
     - 1
     - the filter of the T1 rung
   * - setflt_m_x1
     - 1
     - the filter of the T2 rung
   * - srcap_x1
     - 2
     - the capture latches of the T1 and T2 rungs, whose Q are rung[0] and rung[1]
   * - sg13g2_tielo
     - 10
     - the macro inputs, and input B of the six leaf gates
   * - sg13g2_or2_1
     - 10
     - six leaf gates and the OR-tree
   * - sg13g2_inv_1
     - 1
     - strobe
   * - sg13g2_dfrbp_1
     - 8
     - counter
   * - sg13g2_buf_1
     - 7
     - port buffers of ref_in, ref1, ref4, refd, rst_n, rung[0] and rung[1]

The flow cannot buffer a port whose net reaches a kept instance, so the
buffers of ref_in, ref1, ref4, refd, rst_n and rung are drawn in the netlist and
kept as well. The flow's own port buffering adds sg13g2_buf_1 on the other
ports. The nets driven by psc_x1, psc4_x1 and psc12_array are kept too. Their
slow restoring edge is the stretch, and repair_design would otherwise buffer
them, which fails on a kept driver. Every signal net of srcap_x1 is kept as
well, because repair_design tried to split the reset net in front of the kept
latch and stopped (RSZ-3006). The clock of the SDC starts at the output of the
dly2_x1, because the flow clones the strobe inverter before clock tree
synthesis, and a clock defined on the inverter's own pin then crashed
OpenROAD. Timing-driven global placement is off, because its repair_design
crashed on this block.

block/config.mk is the ORFS configuration (platform ihp-sg13g2, die 150 by
150 µm, core from 25 to 125 µm, because the platform's power ring needs a core
of about 100 µm). block/dont_touch.tcl joins the supplies of the project
instances and then keeps them, because the flow's later global connections
skip kept instances. In the routed block of ``make block`` on the current
sources, the netlist holds 59 cells (4 psc12_array, 1 psc4_x1, 1 psc_x1,
1 dly1_x1, 1 dly2_x1, 1 dly4_x1, 1 setflt_s_x1, 1 setflt_m_x1, 2 srcap_x1 and
46 kit cells) with 2243 µm² of cell area in a 102.2 by 98.3 µm core, without fill and decap
cells.

Macro placement and power grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The platform's grid has Metal1 rails on the rows and TopMetal1 (vertical) and
TopMetal2 (horizontal) stripes of 2.2 µm, VSS at 13.6 µm from the core origin
(25.44, 26.46) and then VDD and VSS in turn every 37.8 µm. Stripes of the two
supplies therefore lie further apart than a macro is wide (25.92 µm), and a macro
grid reaches only the stripes over its own macro. block/macro_place.tcl
(MACRO_PLACEMENT_TCL) places each macro over one of the four points in the core
where a TopMetal1 stripe crosses a TopMetal2 stripe of the other supply, with
the TopMetal2 stripe 4.94 to 7.14 µm above its lower edge. sense3 is mirrored
(MY), so that its X pin lies on its left side, towards sense2 and the OR gate
that joins the two. The core reaches x 128 µm, because a sense3 that ends inside
a core of 125 µm brings the TopMetal1 pads of its VDD stacks within the
TopMetal1 spacing of the stripe, in R0 and mirrored alike (a mirrored sense3 at
x 98.88 µm failed routed DRC on TM1.b). The pads must lie 3.68 µm or more from
the stripe's centre. In R0 at x 100.8 µm sense3 routed clean too, but its
output net then ran to the far side of the macro, and the four outputs carried
5.30 fF on average, against 3.16 fF with sense3 mirrored on the tech LEF's
tracks and 3.77 fF on the platform's tracks.

.. list-table::
   :header-rows: 1

   * - Instance
     - Origin (µm)
     - TopMetal1 stripe
     - TopMetal2 stripe
   * - sense0
     - 65.28, 34.02
     - VDD, x 76.84
     - VSS, y 40.06
   * - sense1
     - 65.28, 109.62
     - VDD, x 76.84
     - VSS, y 115.66
   * - sense2
     - 25.44, 71.82
     - VSS, x 39.04
     - VDD, y 77.86
   * - sense3 (MY)
     - 100.32, 71.82
     - VSS, x 114.64
     - VDD, y 77.86

The block is routed on the platform's make_tracks.tcl, whose Metal2 tracks lie
0.42 µm apart against the 0.48 µm sites and whose Metal1 and Metal3 tracks lie
0.48 µm apart against the 3.78 µm rows, so a cell meets the tracks at 7 x phases
and 8 row phases. ``make pin_access`` finds a pin access pattern for every row
cell at each of them (README, Pin access).

block/tapcell.tcl (TAPCELL_TCL) cuts the rows with a halo of 2.4 µm
(MACRO_PLACE_HALO) around each macro. block/pdn.tcl (PDN_TCL) sources the
platform's pdn.tcl and adds two macro grids for psc12_array with the same
halo. The first has two VSS and VDD pairs of 1.2 µm Metal5 stripes across each
macro, below and above the TopMetal2 stripe, joined to the macro's Metal4
supplies and to the TopMetal1 stripe over the macro. The second stacks vias
from each Metal4 supply to the TopMetal2 stripe of its own net. pdngen cuts
the TopMetal1 stripes of every grid that it builds together with a grid
stacking through TopMetal1, so block/pdn.tcl builds the platform grid and the
first macro grid itself, and the flow's own pdngen then adds the stacks. The
TopMetal1 stripe over a macro passes between its two pairs of Metal4 supplies,
at least the TopMetal1 spacing (1.64 µm) from the TopMetal1 pads of the
stacks. pdngen also adds a VSS TopMetal1 strap between sense2 and sense3,
because the rows that these macros cut reach no VSS stripe there.

block/power_check.tcl (POST_PDN_TCL) runs check_power_grid on VDD and VSS
after the power grid is built. In this OpenROAD the check stops with PSM-0069
on an open supply and returns 1 otherwise, and the script stops the flow on
any other result as well. The block tests run the flow's PDN step and
block/power_check.tcl on a copy of the database that enters it. With
block/pdn.tcl both supplies are connected, and with a copy that keeps only the
platform's grid the check fails on VDD with all four macros unconnected.

The routed netlist is checked by two tests. The project-cell count test
(block/cell_counts.py) compares the count of each library cell in the routed
netlist with block/readout.v. The readout test (block/simulate.py and
block/readout_tb.v) runs Icarus with -gspecify on a netlist given by its path,
the routed one in CI. It feeds test_pulse pulses from
tests/cases/readout/pulses.txt with the committed models of typical and checks
that every hit is as wide as its test pulse, that hit and count follow the
pulses exactly, through a full wrap of the counter and a reset, that wide rises
only after a pulse wider than T2, that ref1 and ref4 are stretched beyond
their ref_in pulse, and that refd is the ref_in pulse delayed. No case there is
narrower than 0.75 ns, because the commit delay removes a hit about as narrow as
its own 0.49 ns. The cases of
tests/cases/readout/boundaries.txt then run once at each corner, with models
that char/verilog.py writes from that corner's Liberty file, and send pulses of
0.9, 1.1 and 2 times the rung's range boundary of that corner. The kit's models
have zero delays in these runs, and the library's models carry the delays of
their Liberty file at the stated point.

The Verilog model of a filter passes a copy of A delayed inertially by the
stated threshold of its corner, ANDs it with A, and delays the fall of the
result by the cell's fall delay before the specify path. A pulse narrower than
the threshold is removed, and a wider one leaves after the cell's rise delay
and ends one fall delay after A. The delayed fall keeps Icarus from cancelling
a rise that the specify path has already scheduled, which made the earlier
buffer model remove every pulse narrower than its rise delay (1.008 ns at
typical). The model's threshold is the greater of the stated threshold and the
rise delay less the fall delay. For the setflt_m_x1 of L 0.42 µm the rise delay
less the fall delay in the corner models that ``make test`` writes from the
committed Liberty files is 0.586, 0.975 and 0.380 ns at typical, slow and fast,
so the model's threshold is the stated one at typical and fast and 0.975 ns at
slow, 2.2% above the stated 0.954 ns. The latch model is set by a pulse
of any width on S.

Latch boundaries
----------------

The range boundary of a rung is the narrowest pulse into its filter that still
sets the capture latch. bench/latch_boundary.py finds it by bisection to 2 ps
on the extracted setflt_m_x1 driving the S input of the extracted srcap_x1, and
the filter's own threshold with the width-sorting bench on the same netlist
(``make latch_boundary``). It writes both to
``build/bench/latch_boundary/setflt_m_x1.toml``, and char/thresholds.toml
states the boundary beside the filter's threshold. srcap_x1 is set by the runt
that the filter leaves just above its threshold, so the boundary lies 6.2, 15.7
and 3.1 ps above the filter's own threshold at typical, slow and fast, where a
latch of kit gates needs 65 to 135 ps more (design review finding 27).

The rung of T1 is setflt_s_x1 into its own srcap_x1, and its boundary lies
6.2, 12.5 and 4.7 ps above the filter's own threshold. setflt_s_x1 has two
stages at L 0.19 µm. A sweep of its extracted cell gave 0.3742 ns at typical at
L 0.24 µm and 0.3992 ns at 0.26 µm, and one stage at L 0.40 µm gave 0.3273 ns,
so two stages at 0.19 µm give T1 within 3.6% at every corner (0.3164, 0.4852 and
0.2180 ns against 0.311, 0.477 and 0.226 ns), with corner ratios of 1.533 and
0.689 against the array's 1.535 and 0.727.

The chain of setflt_m_x1 was chosen against T1 to T3 at the stated detector
load. A sweep of the extracted cell gave these thresholds (ns) against T2 of
0.621, 0.954 and 0.451 ns:

.. list-table::
   :header-rows: 1

   * - L (µm)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - 0.415
     - 0.6164 (-0.7%)
     - 0.9930 (+4.1%)
     - 0.4195 (-7.0%)
   * - 0.42
     - 0.6258 (+0.8%)
     - 1.0070 (+5.6%)
     - 0.4258 (-5.6%)
   * - 0.425
     - 0.6336 (+2.0%)
     - 1.0211 (+7.0%)
     - 0.4305 (-4.5%)
   * - 0.43
     - 0.6414 (+3.3%)
     - 1.0352 (+8.5%)
     - 0.4367 (-3.2%)
   * - 0.435
     - 0.6492 (+4.5%)
     - 1.0492 (+10.0%)
     - 0.4414 (-2.1%)

The chain's corner ratios (1.609 and 0.680) differ from the array's (1.535 and
0.727), so the errors spread over about 11% whatever the length, and L 0.42 µm
balances them at +5.6 and -5.6%. The budget of Detector load allows T2's filter
19.2% at slow, so the specification's 10% row stands for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rung
     - Stated threshold (ns)
     - Filter threshold (ns)
     - Boundary at srcap_x1 (ns)
     - Boundary stated (ns)
   * - typ_1p20V_25C
     - T1
     - 0.311
     - 0.3164
     - 0.3227
     - 0.323
   * - typ_1p20V_25C
     - T2
     - 0.621
     - 0.6258
     - 0.6320
     - 0.632
   * - slow_1p08V_125C
     - T1
     - 0.477
     - 0.4852
     - 0.4977
     - 0.498
   * - slow_1p08V_125C
     - T2
     - 0.954
     - 1.0070
     - 1.0227
     - 1.023
   * - fast_1p32V_m40C
     - T1
     - 0.226
     - 0.2180
     - 0.2227
     - 0.223
   * - fast_1p32V_m40C
     - T2
     - 0.451
     - 0.4258
     - 0.4289
     - 0.429

The filter thresholds and boundaries are those of one run of ``make
latch_boundary`` on the current cells, and the width-sorting bench in ``signoff
run signoff/psmon.toml`` gave the same filter thresholds. The Icarus cases of
tests/cases/readout/boundaries.txt send pulses of 0.9, 1.1 and 2 times each
stated boundary on the routed netlist with the models of each corner, and check
both flags. The shares keep the 10% guard band, and the model threshold lies
inside it at every corner. The T1 cases leave the counter unchecked, because
their pulses (0.20 to 0.55 ns) are narrower than the commit delay may keep
(``library:readout:narrow_hits``). Twice the T1 boundary lies near the T2
boundary, because T1 is half of T2, so that case checks rung[0] only. A patch
that sets either latch from hit itself (tests/cases/readout/rung1_bypassed.patch
and rung_bypassed.patch) fails the cases at slow.

Double-hit estimate
-------------------

The estimate follows "Characterization and Measurement of the SET Pulse Duration
of the DARE65T Standard Cell Library" (section SET characterization test
structure). Hits are taken as Poisson with lambda equal to flux times area times
window.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Value
   * - Sensitive area
     - 1100 µm²
   * - Flux
     - 1e4 ions/(s cm²)
   * - Window
     - 10 ms
   * - lambda
     - 1.1e-3
   * - P(k = 2)
     - 6.04e-7

The figure is the probability of exactly two hits, because P(k ≥ 2) rounds to
6.05e-7. The shuttle target recomputes it from these inputs, then makes the
same calculation with the block's sensitive area and its dead time as window.

Status
------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Pending key
     - Item
   * - ``library:block:readout``
     - The ladder, latches, decode, busy line, sel, trim and count select.
   * - ``library:test:readout_counts``
     - The six range counts of the Icarus test.
   * - ``library:readout:rearm``
     - Re-arm through the busy line, the single arming bit, rst_n setting
       busy, pulses far below T1.
   * - ``library:readout:dead_time``
     - Strobe only for accepted events, second events across the dead time.
   * - ``library:readout:timing_margins``
     - SDF at three corners and the two OpenSTA margins.
   * - ``library:readout:pulse_pairs``
     - Gate closed on the falling edge, pairs closer than the strobe delay.
   * - ``library:readout:latch_boundaries``
     - Range boundaries at the latch output of the rungs other than T2.
   * - ``library:readout:narrow_hits``
     - The narrowest counted hit per corner, and a strobe from a held level.
   * - ``library:readout:tree_widening``
     - A bench of the path from the array output through the OR-tree and
       filter to the capture latch.
   * - ``library:readout:corner_widths``
     - Hit widths of the Icarus cases taken from the array response at each
       corner.
   * - ``library:fault:swapped_filter_outputs``
     - The swap fault.
   * - ``library:cell:setflt_s_x1``, ``library:cell:setflt_l_x1``,
       ``library:cell:pdly_x1``
     - Cells that the block uses.
   * - ``library:study:array_response``
     - The array response bench on psc4_x1 and psc12_array, and T4 to T6.
   * - ``library:study:width_sorting``
     - The bench that checks the filters against their stated thresholds.
   * - ``library:study:shuttle``
     - The double-hit estimate for the block.
