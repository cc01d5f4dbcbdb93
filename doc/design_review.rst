Design review
=============

The plan was reviewed before design work began, by independent passes that were
given only the requirements and the plan. Every finding was shown with a failing
case, and the plan was changed as listed below.

Findings 10 to 14 came from a second reading of the plan, before the readout
block was built. They were worked through on paper and none has been simulated.
Their fixes changed the design in the readout block description. Findings 16 to 22
came from a review of that changed design by a pass that had only the
requirements and the changed plan. It worked its cases through on paper, in an
ngspice run of kit gates at typical and slow, and in an Icarus model of the
arming loop. Finding 15 came from the first layout of psc_x1. Findings 23 and
24 came from the array response of twelve extracted psc_x1, and findings 25 to
29, with more cases for 23 and 24, from a review of the changed thresholds,
setflt_m_x1 and the first readout block by a pass that had only the
requirements and the changed plan. It worked its cases in ngspice on its own
schematic of setflt_m_x1 and kit cells, without routing capacitance, and in
Icarus. Findings 30 to 33 came from the design of srcap_x1. Findings 34 to
38 came from a review of the changed plan, which put the resizing of psc_x1 ahead
of the array macro, by a pass that had only the requirements, the changed plan
and the measured array response. It ran schematic decks of twelve psc_x1 in
ngspice without layout parasitics. Finding 39 came from a readout block that
was routed again after a change to its netlist. Findings 40 to 44 came from a
review of the changed plan for the delay cells (one topology with a short NMOS
in the third stage), the reference delay line and the hold-fixing run, by a
pass that had only the requirements and the changed plan. It ran schematic
decks of the three delay cells in ngspice with 0.5 fF on each node, and a
reduced design of its own (two ripple counters, a 10 ns strobe and the
reference line) through ORFS and OpenSTA with a stand-in Liberty of the delay
cells. Finding 45 came from the array response of the resized arrays in
sign-off, and was worked through with a charge budget of the array output and a
second round of the resizing study on extracted arrays. Findings 46 and 47
came from routing the readout block with the resized arrays. Findings 48 to 51
came from a review of the changed plan, which states one detector load for the
array outputs, by a pass that had only the requirements and the changed plan.
Finding 52 came from placing psc4_x1 at every phase of the platform's routing
tracks in a DEF of its own.

psc_x1, psc4_x1, psc12_array, dly1_x1, dly2_x1, dly4_x1, setflt_m_x1 and
srcap_x1 are built so far, through layout, LVS, extraction, LEF and Liberty, and a first readout block
with them is placed and routed. The array response study runs on the extracted
arrays in sign-off.
Most findings are therefore covered by a row of the pending list, named by its
key.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Eight X = A project cells join OpenROAD's buffer pool. The kit's buf
       footprint then holds 5 of 16 buffers, less than half, so the resizer
       keeps all 16. Port buffering (global_place.tcl) puts the weakest one, a
       psc or dly cell, on test_pulse. A psc_x1 stretches a 1.5 ns test pulse
       to about 5 ns, which is counted in channel 1. dont_touch only protects
       instances that already exist.
     - high
     - Every project cell is in DONT_USE_CELLS, the ports are buffered with
       sg13g2_buf_1, and placed instances are dont_touch. Hold fixing with dly
       cells is done only in a separate run that names them.
     - The first routed block (block/config.mk) and tests/test_block.py.
       The routed netlist holds exactly the planned 5 psc_x1 and 1 dly2_x1,
       and a copy with one more psc_x1 or one fewer dly2_x1 fails. The
       Icarus test on the routed netlist passes. The hold-fixing run is not
       built (``library:block:hold_run``).
   * - 2
     - The ihp-sg13g2 pdn.tcl has no macro grid. cut_rows and a 40 µm halo
       keep the followpins off psc12_array, and check_power_grid is commented
       out in scripts/pdn.tcl. The macro rails float while STA and Icarus
       pass, and only routed LVS fails.
     - high
     - Macro supplies are brought up to an upper metal and joined by a project
       PDN script with a macro grid. check_power_grid runs on VDD and VSS
       before routing.
     - psc12_array brings VDD and VSS up to four Metal4 stripes. The block
       places each macro under a TopMetal1 stripe of one supply and a
       TopMetal2 stripe of the other (block/macro_place.tcl), and the macro
       grids of block/pdn.tcl join the stripes to both. check_power_grid
       runs on VDD and VSS after the PDN step and stops the flow on an open
       supply (block/power_check.tcl). tests/test_block.py runs it on the
       flow's own database, and a PDN script without the macro grid fails
       on VDD of all four macros. signoff's routed DRC and LVS pass on the
       block with its four macros.
   * - 3
     - Each point of a 7 by 7 table takes 2.9 s for psc_x1, 9.9 s for psc4_x1
       and 26.5 s for psc12_array at one thread. Three corners of these cells need
       5,780 s of CPU, 48 min on 2 cores, against a 12 min slot. At slow with
       0.3 pF the psc_x1 fall delay is 102 ns and needs a 400 ns window.
     - high
     - Index grids follow each cell's real use, with a small load index for
       the psc cells. Transients stop once the output has settled. The budget
       is taken from measured run times, and a step that overruns fails.
     - The characterise step of ``.ci/run``, which prints its time. In a
       ``make -j8 lib`` of the six cells built so far, each cell and corner
       its own job, psc4_x1 (4 by 4 index) took 28 to 62 s and psc12_array
       (one slew by two loads, because its A is tied low) 7 to 15 s a corner,
       at one thread each.
   * - 4
     - The swap fault patches the RTL, so catching it on a routed netlist
       takes a second ORFS run of 10 min. The array bench (2 sites, 3 sizes,
       5 charges, 3 corners, about 630 s of CPU at slow) runs again under the
       symmetric fault. CI grows from 55 to about 100 min.
     - high
     - The swap fault is rebuilt only through Yosys synthesis and link, and
       the count test takes the netlist as an argument. The symmetric fault
       names one array row, and the benches run once, inside signoff. The
       planned CI total is 50 min on 2 cores.
     - The readout test takes the netlist by its path and passes on both the
       routed netlist and the Yosys netlist of the block step
       (tests/test_block.py). The symmetric fault
       (tests/faults/symmetric_restoring.patch) names the row
       ``array_inverter1_wider``, and the array response bench runs once a
       corner in sign-off and once more under the fault. In the whole
       ``signoff run`` on 8 cores the spec check took 179 s and the faults
       check 105 s, and the run 4 min 46 s. The swap fault is not built
       (``library:fault:swapped_filter_outputs``).
   * - 5
     - On a 12-cell array at typical, Inverter 2 hits are 0.82 ns at 100 fC
       and 1.66 ns at 1 pC, with none at 30 fC. A setflt_l fixed at 2.0 ns is
       wider than any Inverter 2 hit, so range 3 of channel 2 can never count.
     - high
     - The windows are set from the 12-cell response of extracted psc_x1
       before setflt_m_x1 is drawn, with T1 to T3 inside the Inverter 2 range
       and T4 in the gap between the channels.
     - The array response of twelve extracted psc_x1 set T1 to T3 in
       char/thresholds.toml before setflt_m_x1 was drawn. They are now set
       from the extracted psc12_array with its routed load (``make
       array_response``, doc/array_response.rst). At typical T3 is 0.900 ns,
       below the top-charge Inverter 2 hit of 1.029 ns. The readout case of
       that hit waits for the ladder (``library:test:readout_counts``).
   * - 6
     - A 4.5 ns hit keeps the delayed copy in rung 6 high until about 10 ns.
       With the latches cleared at 6.5 ns, a 0.69 ns hit at 7.0 ns sets latch 6
       at once and is counted in range 6. A hit during the strobe changes the
       one-hot code mid-pulse and gives two counters runt clocks.
     - medium
     - The ladder is gated by an armed flag. The latches are cleared and the
       block is re-armed only after the longest delay line has emptied and the
       OR-tree output is low. The dead time enters the double-hit estimate.
       Finding 10 changes how re-arm is triggered.
     - Not built yet (``library:test:readout_counts``,
       ``library:readout:dead_time``).
   * - 7
     - setflt_m at 1.0 ns typical is 1.56 to 1.84 ns at slow and about 0.70 ns
       at fast. A single stated value misses by 56% and 30% whatever the
       design.
     - medium
     - The threshold is stated per corner, and the bench prints its error
       against the value of the corner it runs.
     - The locked row setflt_m_threshold passes at every corner in the
       sign-off run of setflt_m_x1 (+0.7% typ, +2.3% slow, -1.4% fast). The
       other filters are not built yet (``library:cell:setflt_s_x1``,
       ``library:cell:setflt_l_x1``).
   * - 8
     - Under a layout fault, signoff keeps only the net names labelled in the
       top cell. With the Inverter 1 node unlabelled, the array bench cannot
       attach its current source and stops with an error, and a crash is not a
       catch.
     - medium
     - The Inverter 1 node of one PSC is labelled in the top cell of psc_x1,
       psc4_x1 and psc12_array. The bench fails by name when the label is
       missing.
     - psc_x1 labels the node n1 in its top cell; the array bench that uses it
       is not built yet (``library:study:array_response``).
   * - 9
     - With lambda = 1.1e-3, P(k ≥ 2) rounds to 6.05e-7 and not to the
       6.04e-7 given in the DARE65T paper.
     - low
     - The estimate computes P(k = 2).
     - Not built yet (``library:study:shuttle``).
   * - 10
     - Inverter 2 hits between 30 fC (none) and 100 fC (0.82 ns) are short. A
       0.3 ns pulse passes the short strobe delay and drops armed, then dies in
       the rung 6 line (about 5 ns of long-L stages, up to 1.0 ns each). The
       tap edge that should re-arm the block never comes, the gated ladder
       sees nothing more, and every later hit is lost. rst_n does not set
       armed, so a reset does not recover the block.
     - high
     - armed is re-armed from a held busy level delayed longer than the
       rung 6 line, and rst_n sets armed. A pulse far below T1 is ignored and
       leaves the block armed.
     - Not built yet (``library:readout:rearm``).
   * - 11
     - Take a 5 ns rung 6 line and a 0.5 ns strobe delay. Event 1 (0 to
       1.0 ns) is counted at 1.5 ns, and its latches stay set until 6.0 ns.
       Event 2 (2.5 to 3.5 ns) is gated off, but the ungated OR-tree output
       still strobes at 4.0 ns and counts event 1 again. Moved to 4.8 to
       5.8 ns, event 2 drops armed at 6.3 ns, just after re-arm at 6.0 ns,
       and no tap edge follows to re-arm the block.
     - high
     - The strobe is made only for an event accepted while armed. Further
       strobes and changes of armed are blocked until re-arm completes.
     - Not built yet (``library:readout:dead_time``).
   * - 12
     - The readout test runs Icarus with -gspecify but no SDF and no corners.
       The kit's Verilog path delays are zero until annotated, and wires have
       no delay. With a 0.25 ns strobe delay against 0.4 ns of latch, decode
       and routing, a hit just wider than T_k counts in range k in simulation
       but in range k-1, or in two ranges, in silicon.
     - high
     - The readout test uses SDF from extracted parasitics at all three
       corners. OpenSTA checks the strobe-to-decode and clear-to-strobe
       margins.
     - Not built yet (``library:readout:timing_margins``).
   * - 13
     - Take T1 = 0.8 ns, T2 = 1.2 ns and a 0.5 ns strobe delay. Pulses from 0
       to 0.95 ns and from 1.1 to 2.05 ns both belong to range 1. armed falls
       only at 1.45 ns, so the copy of pulse 1 in rung 2 (from 1.2 ns) overlaps
       pulse 2 for 0.25 ns, sets latch 2 and counts range 2.
     - medium
     - The ladder gate closes directly on the falling edge of the event, and
       only the strobe is delayed.
     - Not built yet (``library:readout:pulse_pairs``).
   * - 14
     - The threshold row compares the bench with a datasheet written from the
       same bench. A setflt_m_x1 meant for 1.2 ns that switches at 1.6 ns,
       above setflt_l_x1 at 1.5 ns, gets 1.6 ns in its datasheet and an error
       of 0%. A filter with one stage removed passes the same way once the
       regenerated datasheet is committed.
     - high
     - The stated threshold of each filter per corner is kept in a
       hand-written source file, set from the array response. The datasheet
       prints it, the width-sorting bench compares with it, and no measurement
       overwrites it.
     - Not built yet (``library:setflt:stated_thresholds``,
       ``library:study:width_sorting``, ``library:fault:missing_delay_stage``).
   * - 15
     - The plan folds NMOS1 into six 1.0 µm fingers with the NMOS Activ
       from y = 0.40 to 1.44 µm. The substrate tap's pSD reaches y = 0.18 µm
       and pSD.j keeps an NFET gate 0.30 µm from it, so a gate may start no
       lower than y = 0.48 µm and is at most 0.96 µm wide below NW.d's limit
       of 1.44 µm. A psc_x1 drawn with six 1.0 µm fingers from y = 0.44 µm
       gave one pSD.j error per finger in the kit's DRC.
     - medium
     - NMOS1 is drawn as eight 0.75 µm fingers, which makes psc_x1 25 sites
       wide (45.36 µm²) against the plan's 22.
     - signoff drc on psc_x1.

   * - 16
     - In the changed arming of findings 10 and 11, the clear is busy delayed
       and busy clears only after the clear is released. In an Icarus model
       with a 7.75 ns busy line at slow, event 1 (0 to 1.0 ns) re-armed the
       block at 11.24 ns, and a 0.3 ns event 0.1 ns later left a 0.4 ns gap
       on busy that died in the line. The block was still dead at 61.6 ns and
       ignored a 1.5 ns event.
     - high
     - busy is a held level that always runs through the whole busy line, and
       armed is derived as not busy, not tap and not hit. The same model then
       accepted and cleared events 2 and 3. The dead time becomes twice the
       busy line.
     - Not built yet (``library:readout:rearm``, ``library:readout:dead_time``).
   * - 17
     - With armed and busy in two flags, the state armed low and busy low is
       absorbing, because the closed gate can never set busy. It is reached at
       power-up without rst_n, by an upset, or by a runt at the ladder gate: at
       slow an 88 ps hit leaves and2_1 as a 20 ps pulse, and a NOR latch needs
       94 ps at S while a dfrbp_1 needs 176 ps of clock high.
     - high
     - The arming state is one bit, and armed is derived from it, so every
       state re-arms once the busy line has emptied.
     - Not built yet (``library:readout:rearm``).
   * - 18
     - A NOR latch of kit gates at slow is not set by a 92.8 ps pulse at S and
       is set by 93.6 ps, with Q 123 ps after S falls instead of 66 ps. With
       the rung AND, a range boundary lies about 75 ps (typical) and 125 ps
       (slow) above the filter delay, about 8% of T1. The Icarus latch model
       sets on any pulse, so a pulse at T_k plus 5% is counted one range
       higher in simulation than in silicon.
     - medium
     - Range boundaries are stated per corner at the latch output beside the
       filter thresholds, and the Icarus cases keep a 10% guard band.
     - Not built yet (``library:readout:latch_boundaries``).
   * - 19
     - The top-charge Inverter 2 case uses the typical width of 1.66 ns. T3
       scales by about 1.55 at slow, so T3 at slow passes 1.66 ns whenever T3
       at typical is above 1.07 ns, and the case cannot reach range 3.
     - medium
     - The case takes its width from the array response at the corner that
       runs.
     - Not built yet (``library:readout:corner_widths``).
   * - 20
     - With rst_n setting armed, an Inverter 1 hit from 0 to 4.0 ns with rst_n
       released at 2.5 ns has its last 1.5 ns accepted and counted in
       channel 2.
     - low
     - rst_n sets busy, so the block re-arms through the busy line and the
       event under way is ignored whole.
     - Not built yet (``library:readout:rearm``).
   * - 21
     - With T2 = 1.2 ns, a 1.15 ns pulse followed after a 0.05 ns gap by a
       second one keeps the gated signal high past 1.2 ns, because the gate
       closes one and2 delay (70 ps at typical) after hit falls. Latch 2 sets
       and the pair counts in range 2.
     - low
     - The pair case keeps a gap of at least 0.3 ns. A closer pair is one event
       to the ladder gate.
     - Not built yet (``library:readout:pulse_pairs``).
   * - 22
     - The dead time near 10 ns at slow does not follow from the parts. T6 lies
       in 2.95 to 5.47 ns at typical, so rung 6 is 4.6 to 8.5 ns at slow and
       the dead time was 5.3 to 9.6 ns, and 10.4 to 19.0 ns with finding 16.
       Hits during the accepted event are lost too.
     - low
     - The dead time is stated from its parts, and the double-hit window is
       the event width plus the dead time.
     - Not built yet (``library:study:shuttle``).

   * - 23
     - The stated thresholds cannot follow the array at slow and fast. The
       Inverter 2 width of LET 5 is 0.871 ns at typical, 1.889 ns at slow and
       0.476 ns at fast, while the long-L chain of setflt_m_x1 moves by 1.61
       and 0.69 times. A filter stated at the array's slow width would miss
       its own stated value by about 26%, whatever its length. With the chain's
       ratios, the LET 5 hit at fast (0.476 ns) falls below T2 (0.60 ns) into
       range 1, and at slow hits below LET 5 reach range 2. Range 3 spans only
       9.5% of width at typical and 6.0% at slow, so a T3 that passes its row
       at +9% puts LET 100 hits in range 2.
     - medium
     - T2 and T3 are placed at the typical widths, and the slow and fast
       values are the typical ones times the chain's own ratios, so each
       filter can hold the specification's 10% at every corner. The shift of
       the ranges against the LET ranges has no fix in a fixed delay line. T3
       needs a tighter limit than the row's 10%, or trim.
     - char/thresholds.toml and the row setflt_m_threshold. The shift is
       written in doc/readout.rst (Thresholds). The T3 limit waits for
       setflt_l_x1 (``library:cell:setflt_l_x1``). The resizing of psc_x1
       (doc/resizing.rst) fixed the tracking. The LET 5 Inverter 2 width
       of the resized array moves 1.57 and 0.71 times at slow and fast, and
       the chain of the redrawn setflt_m_x1 (L 0.42 µm) 1.61 and 0.68 times,
       so T2 and T3 are now stated at the array's own widths at every corner
       and setflt_m_threshold compares the filter with the array. T3 has a
       tolerance of 15.4, 10.9 and 19.4% at typical, slow and fast, so a
       10% row resolves it.
   * - 24
     - An Inverter 1 strike of LET 1 is a partial swing of 0.735 ns at
       typical, peaking at 0.73 V, above the 0.604 V switching point of
       sg13g2_or2_1. It leaves three OR levels as a full pulse of about
       0.77 ns, between T1 and T2, and is counted in channel 2. At typical it is
       narrower than every Inverter 2 hit, so no T4 separates the channels.
       From LET 5 up, the gap between the channels scaled by the chain's
       ratios leaves T4 a window of 1.84 to 2.10 ns at typical (6.6%), tighter
       than a 10% row.
     - high
     - None at the filter without resizing the PSC. The overlap is written in
       doc/readout.rst (Thresholds). T4 needs a limit near 5%, or trim,
       centred near 1.97, 3.17 and 1.36 ns.
     - The array response table (doc/array_response.rst). The T4 rung waits
       for pdly_x1 (``library:cell:pdly_x1``). The resizing of psc_x1 fixed
       the overlap. On twelve extracted cells an Inverter 1 strike of LET 1
       is a full-swing hit of 3.795, 6.750 and 2.592 ns at typical, slow and
       fast, 3.9, 5.1 and 3.3 times the widest Inverter 2 hit, so T4 has a
       tolerance of 53 to 67%. Not fixed: an Inverter 2 strike of LET 1 is
       still no hit at any corner (``library:resizing:inverter2_let1``).
   * - 25
     - The Verilog model of setflt_m_x1 is a buffer with specify delays
       (1.008, 0.170) from the Liberty table at 23.4 fF, so Icarus removes
       pulses narrower than 1.008 ns, 16% above the stated 0.87 ns. A 0.95 ns
       test pulse sets the flag in the cell and not in Icarus, and Icarus
       ignores PATHPULSE.
     - high
     - Mended with srcap_x1. The model passes a copy of A delayed
       inertially by the stated threshold of its corner, ANDs it with A and
       delays the fall of the result by the cell's fall delay, so Icarus keeps
       a rise that the specify path has scheduled. Its threshold is the
       greater of the stated one and the rise less the fall delay (1.402 ns
       at slow against 1.40 ns).
     - tests/test_verilog.py, pulses at 0.98 and 1.02 times the stated
       threshold at each corner; the boundary cases of tests/test_block.py.
   * - 26
     - The counter of the first block is clocked through dly2_x1, whose
       model removes pulses narrower than about 0.56 ns, so range 1 hits
       between T1 (0.435 ns) and 0.56 ns at typical are not counted in Icarus.
       A four-stage long-L chain of the same devices swallows pulses below
       about 0.33 ns at typical and 0.57 ns at slow, close to T1 at slow.
     - high
     - The Icarus cases keep every pulse at 0.75 ns or wider and say why. The
       strobe of the full readout must come from a held level, as the busy
       line does, and the narrowest counted hit must be stated per corner.
     - ``library:readout:narrow_hits``.
   * - 27
     - Just above its threshold, setflt_m_x1 gives only a runt (peak 0.85 V,
       68 ps wide at typical; 0.85 V of 1.08 V, 107 ps at slow). A
       sg13g2_dfrbp_1 needs a clock pulse of 0.112 and 0.176 ns, so the wide
       flag sets only from 0.935 ns at typical and 1.535 ns at slow, 8% and
       10% above T2. The width-sorting bench, with a nor2 input load and a
       VDD/2 crossing, does not see it.
     - medium
     - The range boundary is stated at the capture element with its real
       load, beside the filter's own threshold. srcap_x1 is set by the runt,
       and the boundary of the T2 rung lies 14 ps above T2 at typical, 49 ps
       at slow and 4 ps below at fast.
     - bench/latch_boundary.py, char/thresholds.toml and the Icarus boundary
       cases; the other rungs under ``library:readout:latch_boundaries``.
   * - 28
     - Each sg13g2_or2_1 level widens a pulse by 33, 50 and 20 ps (typical,
       slow, fast), so three levels add 11 to 12% of T2. The thresholds are
       stated as widths at the array output, and the bench measures at the
       filter input. An input that enters the tree one level later sees a
       threshold 20 to 50 ps higher.
     - medium
     - A balanced tree, and a bench of the whole path from the array output
       to the capture element.
     - ``library:readout:tree_widening``.
   * - 29
     - T1 was stated as 0.45 ns, not half of T2 (0.435 ns), and 0.72 and
       0.31 ns at slow and fast, 3.4% off the chain's ratios.
     - low
     - T1 is stated as 0.435, 0.70 and 0.30 ns.
     - char/thresholds.toml.
   * - 30
     - The first schematic of srcap_x1 named its fed-back node q beside the
       port Q. SPICE is not case sensitive, so every ngspice run joined the
       two, and the first sizing runs simulated a latch whose loop was
       loaded by Q.
     - high
     - The node is fb and the OAI output qn, and the schematic says why.
       Sizing was run again on the corrected netlist.
     - signoff lvs; char/latch.py refuses a netlist without the storage
       nodes fb and qn.
   * - 31
     - A Liberty latch with clear !RESET_B and preset S leaves the state with
       both active undefined, and a reader that takes it as unknown cannot
       reach the recovery and removal of RESET_B against S, which start from
       that state.
     - medium
     - The latch group takes S as both enable and data_in, with clear
       !RESET_B, so reset wins in the function itself, and the release of
       RESET_B while S is high is a preset arc from RESET_B, as the kit's
       sg13g2_dllrq_1 has one. Yosys also refuses a latch group without
       enable and data_in, which the first routed run showed.
     - signoff arcs, the recovery and removal items of srcap_x1.
   * - 32
     - Leakage taken at the end of a 2.5 ns transient was 32 nA in the state
       with RESET_B high and S and Q low, against 0.13 nA at the operating
       point, because the node between the S and RESET_B NMOS floats and
       charges through sub-threshold current for microseconds.
     - medium
     - Leakage of each state comes from an operating point steered into
       the state by a nodeset on fb and qn.
     - signoff arcs, the leakage items of srcap_x1.
   * - 33
     - The rung's set pulse just above T2 is a runt. A latch of kit gates
       needs 94 ps at slow (finding 27), which moves the boundary 65 to
       135 ps above T2.
     - medium
     - srcap_x1 has a narrow PMOS stack of S and fb against 1 um NMOS, so a
       low runt pulls qn down, and a separate inverter drives Q so that the
       load never reaches the loop. Its minimum S pulse is 45 ps at typical
       with sharp edges.
     - The min_pulse_width of S in the Liberty files and its second
       simulation in tests/test_latch.py.
   * - 34
     - No NMOS2 length from 0.5 to 24 µm lifts the shared output of twelve
       cells to VDD/2 at LET 1 (20.7 fC). The best peak is 0.43 V at typical
       and 0.35 V at fast, at L = 6 µm with minimum NMOS1 and PMOS2, and a
       minimum PMOS2 then loses LET 100 at Inverter 1. A rule that demands
       LET 1 at both sites never adopts a size and holds up the array.
     - high
     - The adoption rule is ordered: growth, Inverter 1 full swing from LET 1,
       Inverter 2 full swing from LET 5 with LET 1 sought, a channel gap of
       1.25 and at most 25 sites. The candidate that meets most of it is
       adopted, and each unmet part is a pending row. Series stacks of NMOS2
       and PMOS1 are among the candidates.
     - The resizing study (doc/resizing.rst, ``bench/resizing.py``). Of 21
       candidates, the adopted one meets all five parts on twelve extracted
       cells at three corners. No candidate, series stacks of NMOS2 up to
       four devices included, reaches LET 1 at Inverter 2. Its threshold
       charge is 38.6, 29.1 and 50.1 fC at typical, slow and fast, and 41.9,
       32.0 and 54.0 fC on the extracted psc12_array with its routed load
       (``library:resizing:inverter2_let1``).
   * - 35
     - The chain of setflt_m_x1 moves 1.61 times at slow and 0.69 times at
       fast, the LET 5 Inverter 2 width 2.17 and 0.55 times. At fast a LET 5
       hit is 0.476 ns against T2 = 0.60 ns and is counted in range 1, while
       every width-sorting row passes, because each filter is compared only
       with its own corner's value.
     - high
     - Filter stages are chosen to track the array across corners, and the
       error of each stated threshold against the array's boundary width at
       each corner is reported.
     - On the extracted psc12_array with its routed load the LET 5 width
       moves 1.60 and 0.66 times, and the chain of setflt_m_x1 (L 0.46 µm),
       on the same 0.15 µm NMOS as NMOS2, 1.62 and 0.68 times. T2 and T3 are
       stated at the array's widths of each corner, so the row
       setflt_m_threshold is the error of the filter against the array:
       +1.1, +2.4 and +3.9% at typical, slow and fast. The project rows
       ``array_boundary_t1`` to ``array_boundary_t3`` judge each stated
       threshold against the boundary width of psc12_array under the
       lightest, mean and heaviest routed net at every corner, as a share of
       the boundary's tolerance. T2 and T3 are within 38% of it (doc/array_response.rst,
       Thresholds). T1 has no width (``psmon:spec:array_boundary_t1``).
   * - 36
     - The widths saturate, so the step from LET 30 to 100 is about
       0.1 ns × ln(100/30) = 0.12 ns whatever the sizes. T3 = 1.59 ns at +10%
       is 1.749 ns, above every LET 100 Inverter 2 hit (1.739 ns), and a 10%
       band around T6 spans every Inverter 1 width from LET 5 to 100.
     - high
     - The study reports each width step and the tolerance each boundary
       needs. A boundary that 10% cannot resolve is stated as unresolved, and
       its ranges are not claimed.
     - The resizing study's boundary table (doc/resizing.rst, Boundaries),
       and on psc12_array the array response bench, which prints each
       boundary's tolerance at every corner. T2, T3 and T4 are resolved at
       every corner on every array output, T3 with 10.5% at slow and 10.1%
       under the heaviest routed net. T5 and T6 are not (2.1 to 7.3%), and T1
       has no Inverter 2 width at LET 1
       (``library:resizing:unresolved_boundaries``).
   * - 37
     - A strap of about 11.3 µm and 40 µm of route add about 4.8 fF. That
       lowers the fast LET 1 Inverter 2 peak from 0.348 to 0.314 V and widens
       the slow LET 1 Inverter 1 hit from 3.77 to 3.85 ns. A change to
       psc4_x1, psc12_array or the route would leave the thresholds stale.
     - medium
     - Thresholds are derived from the extracted array that the block uses,
       with its routed output load, again whenever psc_x1, psc4_x1,
       psc12_array or the route changes. A stated load stands in until
       psc12_array exists.
     - The array response bench runs the extracted psc_x1, psc4_x1 and
       psc12_array, whose straps are in their netlists, with the mean routed
       load of the four psc12_array outputs of the readout block (4.46 fF of
       2.45 to 5.41 fF), which ``block/route_load.py`` reads from the routed
       block's SPEF into ``bench/route_load.toml``. A test compares that file
       with the SPEF of every block build, the stretch figures must have been
       taken within 0.05 fF of the same load, and the rows
       ``array_boundary_t1`` to ``array_boundary_t3`` and
       ``array_stretch_figures`` fail when the cells move the widths. T1 to
       T3 are derived again from this run (doc/array_response.rst). The LEF
       change of finding 39 routed the block anew and moved the mean from
       4.04 to 4.74 fF, and the reference delay line that places dly1_x1 and
       dly4_x1 in the block moved it to 4.46 fF. Each time the array response, the stretch figures and T1
       to T3 were derived again from the new route.
   * - 38
     - srcap_x1 needs about 9 CPU minutes and a 3 by 3 psc12_array table about
       22, so characterisation alone passes 15 minutes on 2 cores before seven
       more cells. The 330 s measured was on 8 cores with four cells.
     - medium
     - The budget is for the CI machine's 8 cores and is kept from measured
       step times. Each cell and corner becomes its own job.
     - The step times that ``.ci/run`` prints. Each cell and corner is now a
       make job of its own and one merge a corner writes the Liberty file
       (tests/test_char_merge.py). On 8 cores with the six cells built so
       far, ``make -j8 lib`` took 158 s against 184 s for the former one job
       a corner on the same cells, and the step is set by the slowest
       job, srcap_x1 at 124 s.
   * - 39
     - With the commit strobe taken from hit through one sg13g2_inv_1 in place
       of dly2_x1 (tests/cases/readout/inverter_strobe.patch), the re-routed
       readout block failed routed DRC with V1.a at (43.68, 83.04) in macro
       sense2. The router's Via1 there spanned y 82.945 to 83.135 and the
       macro's own Via1 on the A pin of the fourth PSC of its top row spanned
       82.940 to 83.130, so the two merged into one 0.19 by 0.195 µm cut. The
       LEF of psc4_x1 and psc12_array held no cut, so the router could not
       see it.
     - high
     - The LEF writer gives every Via1, Via2 and Via3 cut of a cell as an
       obstruction on its own layer. psc12_array offers its pins above Metal1
       only (A and X on their Metal2 straps, VDD and VSS on Metal2 to Metal4)
       and obstructs Metal1 over its whole area, as the kit's memory macros
       do, so no route lands among the Metal1 of its rows. The block of main
       routes anew under the new LEF, and the mean routed load of its arrays
       moved from 4.04 to 4.74 fF, so T1 to T3 and the stretch figures were
       derived again (finding 37).
     - tests/test_lef_cuts.py finds every cut of the drawn psc4_x1 and
       psc12_array under a pin or obstruction of its own layer in the
       committed LEF. It fails on copies with one cut left out, a cut moved
       by one grid step, and a missing or garbled LEF. With the new LEF, the
       case of this row passes signoff's routed DRC and LVS with the router
       on one thread and on eight, and so does the block of main. The case
       with the former LEF also routed clean on this machine with one, two,
       four and eight router threads, so the V1.a itself was not seen again
       here. In those routes the router did land Via1 on the Metal1 of the
       X and A pins inside macro sense3.
   * - 40
     - A clock on the Q_N of an sg13g2_dfrbp_1 whose net also feeds that
       flop's own D, as in a ripple counter, made CTS crash (segfault, exit
       139). A generated clock whose source is the flop's own CLK pin hung
       OpenSTA (no result after 60 s, and 14 min of CPU in the floorplan
       step).
     - high
     - The hold run's SDC puts the divided clocks on the CLK pins and names
       each one's master, and CTS is rooted at the strobe net alone
       (``-clk_nets hit_delayed``). Every clock net has one sink, so CTS
       builds no tree either way.
     - ``make hold`` in CI, which runs the flow to the routed block, and
       ``tests/test_hold.py``.
   * - 41
     - With every kit buffer dont_use, CTS took dly1_x1 for 73 clock
       buffers and repair added one more dly1_x1 on a high-fanout net. A
       test that only asks whether every hold buffer is a dly cell passes
       both ways.
     - medium
     - CTS is given sg13g2_buf_4 and sg13g2_buf_8 (``-buf_list``). In the
       block, repair_design and setup repair insert no buffer. The dont_use
       stays for the whole run, because lifting it around hold repair alone
       would mean a repair script of the project's own in place of the
       flow's.
     - ``block/hold_check.py`` requires the routed netlist to hold exactly
       as many dly cells beyond the RTL as the logs count hold buffers, so a
       dly cell placed by CTS or any other repair fails it
       (``tests/test_hold.py``, a log count one off either way).
   * - 42
     - One OpenSTA session of three corners gave a ripple clock of the
       pass's design 8.74 ns of latency at fast against 3.80 ns with fast
       alone, and a reset removal slack of -4.55 ns against +0.40 ns.
     - medium
     - The hold run is timed in one OpenSTA session a corner, before repair
       and after routing. rst_n has no input delay in the hold SDC, because
       it has no timing relation to the strobe, so its removal checks stay
       unconstrained.
     - ``block/hold_check.py --measure``. On the block the three-corner
       session and the three single-corner sessions differed by at most
       3 ps of hold slack, with no change of sign
       (``tests/test_hold.py``, the routed timing against the built slacks).
   * - 43
     - Hold repair takes one cell, the buffer of most delay per area at the
       timed corners, so all of its buffers are dly4_x1 (21 of 21 in the
       pass's design, 8 of 8 in the block), and hold fixing with dly1_x1 and
       dly2_x1 is never shown.
     - low
     - None in the flow. The README states it under Hold fixing with the
       delay cells.
     - The report of ``make hold`` names the cells of the hold instances.
   * - 44
     - With the flow's timing-driven placement and no dont_touch,
       remove_buffers took out the port buffer, dly1_x1 and dly4_x1 of the
       reference delay line.
     - low
     - The hold run includes ``block/config.mk``, so ``block/dont_touch.tcl``
       keeps every project instance and port buffer there too.
     - The check's count of dly cells beyond the RTL, and the Icarus test on
       the routed hold netlist, whose ref case checks refd.
   * - 45
     - At fast_1p32V_m40C an Inverter 2 strike of LET 1 (20.7 fC) was no hit
       on psc4_x1 (detection threshold 21.6 fC) nor on psc12_array
       (53.6 fC), so the row array_width_falls_with_size counted the 12-cell
       output as not narrower than the 4-cell one. psc12_array missed LET 1
       at Inverter 2 at every corner (41.9, 31.8 and 53.6 fC).
     - medium
     - A charge budget of X splits each threshold into the charge that each
       part of X holds at VDD/2 and the charge that NMOS2 removes. On psc4_x1
       at fast the NMOS2 channel, its conduction and the strike after the
       peak took 13.2 of 21.6 fC. The second round of the resizing study,
       on extracted arrays, adopted a PMOS2 of two 0.5 µm fingers on one
       drain and a 0.15 by 4.5 µm NMOS2, whose psc4_x1 detected LET 1 at every
       corner under the routed load of the study (20.49 fC at fast under
       4.46 fF). Each fF of route adds about 0.7 fC at fast, and a route
       with 5.30 fF lost the hit again (21.11 fC), so sense3 was mirrored to
       shorten its output (finding 46). The block's outputs now carry
       3.16 fF on average, and psc4_x1 needs 19.45 fC at fast. Twelve cells
       cannot reach LET 1: the routed net, the OR input, the straps and the
       wiring leave at most 0.98 to 1.12 fC for each PSC, against 1.77 to
       3.26 fC that its PMOS2 and NMOS2 take.
     - The array response bench in sign-off (array_width_falls_with_size at
       every corner), ``make resizing_arrays`` and ``make charge_budget``,
       whose sum came within 2.2 to 5.2 % of the bisected threshold at every
       array and corner, with tests/test_charge_budget.py. Open rows:
       ``library:resizing:inverter2_let1`` and
       ``psmon:spec:array_boundary_t1``.
   * - 46
     - With the wider psc12_array of the resized cell (25.92 µm), sense3 no
       longer fits between the TopMetal1 stripe at x 114.64 µm and the core
       edge at 124.8 µm. Mirrored at x 98.88 µm to stay inside, it failed
       routed DRC on TM1.b at (116.44, 77.86) µm, between the stripe and the
       TopMetal1 pad of the stack on its VDD supply.
     - high
     - The core reaches x 128 µm, and sense3 is mirrored at x 100.32 µm, where
       the pads of its VDD stacks lie 3.68 µm or more from the stripe's
       centre. Mirrored, its X pin faces sense2 and their OR gate, and the
       mean routed load of the four outputs fell from 5.30 fF (sense3 in R0
       at x 100.8 µm) to 3.16 fF.
     - signoff's routed DRC and LVS on the block of main.
   * - 47
     - With the platform's make_tracks.tcl, whose Metal2 tracks lie 0.42 µm
       apart against the tech LEF's 0.48 µm and the 0.48 µm sites, the router
       found no pin access pattern for psc4_x1 in R0 at (37.92, 41.58) µm of
       the readout block, nor at (44.16, 41.58) µm, and the block did not
       route (DRT-0087, DRT-0085). In MX at the same place, or in R0 at
       (42.24, 41.58) or (37.92, 49.14) µm, it had one.
     - high
     - At first block/make_tracks.tcl laid every layer's tracks at the tech
       LEF's pitches. That fix was replaced by the one of finding 52, and the
       block is routed on the platform's tracks again.
     - Finding 52.
   * - 48
     - Each row checked one error alone. At slow the step from T3 to the LET
       100 width is 130 ps, srcap_x1 adds 16 ps beyond a filter's threshold,
       and both widths move 27 ps per fF of route. A filter at its 10% limit
       then leaves -9 ps, and a chain that tracks T2 misses T3 by ±14% at its
       best length.
     - high
     - ``bench/load_budget.py`` adds, for each boundary and corner, the width
       step to the neighbouring LET bound, the latch offset of srcap_x1 and
       the width shift across the load band, and gives the filter error that
       a row may allow. With the band of 0.1 to 0.9 fF, T1 and T2 keep the
       specification's 10%, and T3 needs 8.8% at slow (step 129 ps, latch
       16 ps, band 11 ps), so the project row of setflt_l_x1 must hold 8.7%.
     - The budget table of doc/readout.rst (Detector load), with
       tests/test_load_budget.py, and the rows ``array_boundary_t2`` and
       ``array_boundary_t3`` at both band edges. The T3 row stands on the
       pending list with setflt_l_x1.
   * - 49
     - A leaf gate against the X pin leaves about 0.35 to 0.75 fF of route
       against 3.16 fF before. T2 moves 13.8, 26.1 and 8.5 ps per fF, so at
       0.55 fF it is 0.623, 0.955 and 0.452 ns, and setflt_m_x1 (L 0.455 µm)
       would read +9.8, +15.8 and +2.5%.
     - high
     - T1 to T3 are stated once at 0.5 fF (T2 0.621, 0.954 and 0.451 ns).
       setflt_m_x1 was shortened to L 0.42 µm after a sweep of the extracted
       cell at 0.415 to 0.435 µm, and its threshold is 0.6258, 1.0070 and
       0.4258 ns, +0.8, +5.6 and -5.6% against T2. Its latch boundary was
       measured again (0.632, 1.023 and 0.429 ns).
     - The setflt_m row at every corner in sign-off, and ``make
       latch_boundary``.
   * - 50
     - The routed SPEF has PIN_CAP NONE and the route-load reader took the wire
       totals of psc12_array nets only. A second or2_1 input on the psc4_x1
       output adds 2.66 fF at fast and lifts its LET 1 threshold from 19.4 to
       21.3 fC, and the wire check still passed.
     - medium
     - block/route_load.py takes every net driven by X of psc12_array,
       psc4_x1 or psc_x1, and fails the block step when one reaches more
       than one pin or a port, any pin but A of sg13g2_or2_1, a pin count
       other than the netlist's, or a wire capacitance outside the band.
     - tests/test_route_load.py, with a second sink on the psc4_x1 output, a
       port, another gate or pin, a netlist that joins more, each driver
       kind, both band edges and a missing input.
   * - 51
     - The macros sit at stripe crossings, and or_pair0 joined pins 75.6 µm
       apart. A chain with one gate beside each macro puts 1 to 4 or2_1 stages
       between a macro and the ladder, and each widens a hit by 44 to 48 ps at
       slow, so one macro's hits would come out 131 to 143 ps wider than
       another's, more than the 130 ps T3 step.
     - high
     - Each array output drives a leaf or2_1 placed against its X pin, with B
       tied low, and the leaves and test_pulse join in an OR-tree in which
       every array passes four stages. The references drive leaves of their
       own. block/leaf_place.tcl fixes the leaves before global placement.
     - The count test, the Icarus tests of the block, and block/route_load.py
       on every route.
   * - 52
     - A DEF of 112 psc4_x1 at the 7 x phases of the platform's Metal2 tracks,
       in alternating N and FS rows, run through OpenROAD's pin_access on the
       platform's make_tracks.tcl, gave DRT-0087 and then DRT-0085 for 4 of
       the 56 placement phases tried, at x 0.12 and 0.06 µm modulo 0.42 µm in
       rows at y 41.58 µm (N) and 45.36 µm (FS). A routed block samples one
       phase per cell, so any re-route could land psc4_x1 on one of them, and
       a user's ORFS design keeps the platform's tracks.
     - high
     - ``make pin_access`` (block/pin_access.py) places every row cell at all
       7 x phases and 8 row phases in N, FN, FS and S, seven copies abutted
       and seven apart, and runs pin_access on the platform's tracks and on
       the tech LEF's pitches. On the view of psc4_x1 at commit 9bcd944 it
       failed at x 0.06, 0.12 and 0.18 µm modulo 0.42 µm in rows at y 0.30 µm
       (N, FN) or 0.24 µm (FS, S) modulo 0.48 µm, on the platform's tracks
       only. With the Metal2 strap of
       A taken out of the pin and given as an obstruction, every phase
       passed. layout/lef.py now offers a row cell's pins on Metal1 only, as
       the kit's cells do, and gives the straps above Metal1 as obstructions.
       The layout is unchanged. block/make_tracks.tcl is gone, and the block
       is routed on the platform's tracks.
     - ``make pin_access`` in CI, and tests/test_pin_access.py, which runs the
       view of psc4_x1 at commit 9bcd944 and fails on it. signoff's routed
       DRC and LVS of the block.
   * - 53
     - An Inverter 2 strike of LET 3.5 on sense0 sets rung[1] at typical,
       slow and fast. The OR-tree widens a hit (the leaf most), and T2 is a
       width at the array output.
     - medium
     - Stated in "Readout block" (sections Thresholds and Detector load).
     - ``library:readout:tree_widening``.

The first passes also judged these sound: the PSC fits the 3.78 µm row in
height (NMOS Activ from y = 0.40 to 1.44 µm), the kit's NWell bottom edge is at
1.75 µm on every cell side, Icarus with -gspecify rejects pulses shorter than a
path delay and honours conditional paths, and 6.04e-7 follows from its inputs.
Finding 15, from the first layout of psc_x1, shows that the NMOS part of the
first of these does not hold as stated.

The pass of findings 40 to 44 judged these sound, on its own schematic runs:
the delays of the three delay cells at 0.0966 ns and 23.4 fF are within 5% of
the extracted cells' Liberty figures at every corner, their output slew at
2.5074 ns and 0.3 pF matches sg13g2_buf_1, with the short NMOS of the third stage
each state at slow leaks less than the same state of sg13g2_dlygate4sd3_1, and
dly1_x1 less than sg13g2_dlygate4sd1_1,
repair at fast leaves hold met at typical and slow with over 8 ns of setup
slack at slow, and the reference delay line touches neither the counting
paths nor the Icarus test. It also found that dly4_x1 at slow removes a high
pulse of 1.0 ns or less and a low pulse of 1.1 ns or less, where
sg13g2_dlygate4sd3_1 loses only 0.03 ns of any pulse above 0.6 ns. The
datasheets now state the narrowest high and low pulse of each delay cell at
each corner, from ``make dly_pulse`` (``bench/dly_pulse.py``) on the extracted
cells, where dly4_x1 at slow passes 1.015 ns high and 1.037 ns low, and
``tests/test_dly_pulse.py`` runs a pulse 10 ps either side of the stated width
as a second simulation. In the block, the commit delay's loss of hits narrower
than itself stands on the pending list (``library:readout:narrow_hits``).
