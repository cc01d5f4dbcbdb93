Array response
==============

The array response bench strikes the first PSC of psc_x1 (one cell), psc4_x1
(four) and psc12_array (twelve) and measures how long the array output stays
high. It is signoff's bench ``array_response`` and prints the figures of the
specification's three array rows, the project's rows on the readout thresholds,
and the stretch figures that the datasheets state. The readout thresholds T1 to
T3 are taken from the widths of psc12_array.

Bench
-----

``bench/array_response.py`` runs on the netlists that ``signoff extract``
writes. Under signoff, the bench names the three cells, and ``SIGNOFF_NETLIST``
holds all of them. Run by hand with ``--corners``, it joins
``build/extracted/CELL.spice`` of the three. The struck PSC is reached through
a copy of each cell's extracted subcircuit with the Inverter 1 node n1 as a
fifth port. n1 is labelled in the first PSC of psc4_x1 and psc12_array, and the
bench stops with an error if a cell has no net n1.

The cell's A is held at 0 V. X drives input A of the kit's sg13g2_or2_1, with B
tied to VSS, as the array output enters the OR-tree in the readout block, and a
capacitor to VSS for the routed net. ``block/route_load.py`` reads the total
wire and coupling capacitance of the four psc12_array output nets from the SPEF
of the routed readout block (``make route_load``) into ``bench/route_load.toml``.
Every array of the sweep carries their mean. The strap that joins the PSCs of
psc4_x1 and psc12_array is part of their extracted netlists, so the three
arrays differ only in their own cells and wiring.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitance (fF)
   * - sense[0]
     - 5.1506
   * - sense[1]
     - 5.5353
   * - sense[2]
     - 2.3543
   * - sense[3]
     - 8.1669
   * - mean, the bench's load
     - 5.3018

The strike is an ngspice EXP current source with a 10 ps rise and a 100 ps fall
time constant, starting at 0.1 ns. Its charge is the peak parameter times
90 ps.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Site
     - Struck device
     - Current
   * - Inverter 1
     - NMOS1
     - from n1 of the struck PSC to VSS
   * - Inverter 2
     - PMOS2
     - from VDD into X

The charge is the LET times 10.35 fC per µm of track per MeV cm²/mg in silicon,
over a collection depth of 2 µm, so 20.7 fC per MeV cm²/mg. The LET bounds of
the ranges of Table 2 of "Monitoring of Particle Flux and LET Variations with
Pulse Stretching Inverters" (Section III) are 1, 5, 30 and 100 MeV cm²/mg. The
sweep holds them and two or more LETs between each pair: 1, 3.5, 4.25, 5, 10,
20, 30, 50, 70 and 100. The two below LET 5 lie above the highest Inverter 2
detection threshold of any array at any corner (psc12_array at fast, 51.3 fC,
or LET 2.48), so that each step from one of them compares two widths.

The width is the time X spends above VDD/2, from its first rise through VDD/2
to the fall that follows, interpolated between time points. An output that never
rises above VDD/2 is no hit. A run fails if X starts above VDD/2, is still above
it when the record ends, or rises above it a second time. It also fails if the
charge through the source differs from the nominal charge by 1 % or more, or if
the struck node (n1 for Inverter 1, X for Inverter 2) moves further against the
strike than with it.

The PSP models give ngspice no truncation error, so the time step is fixed at
2 ps. The transient runs to 2.1 ns, which is 20 fall time constants after the
strike starts, and then on until X is below 5 % of VDD. It then runs 1 ns
more, during which X must stay below that level. A run that has not settled by
200 ns of simulated time fails. With ``--halve``, every strike is repeated at
1 ps, and the bench fails if a width moves by 1 % or more, or if a hit appears
or disappears.

The detection threshold charge of a site is found by a bisection on a log scale
between 1 fC and the charge of LET 100 (2070 fC), in 10 steps, which leaves a
bracket of 0.75 %. The stated value is the least charge that gave a hit. Each
step is a run that ends at the first crossing of VDD/2, or at 10 ns. A run
without a crossing counts as a miss only if X has by then fallen 5 % of VDD
below its peak, or never rose above a quarter of VDD. Otherwise the run fails.
One psc_x1 near its threshold holds X for several nanoseconds, which is why the
window is longer than the 3 ns of the resizing study.

Each run has its own folder, holding its deck, log and waveform, and ngspice
runs with one thread. The bench runs as many at once as the machine has cores
(``--jobs``).

Figures
-------

A miss counts as zero width in every comparison, and an equal width is neither
wider nor narrower. Two misses in a row are therefore a step that is not wider,
and two arrays that both miss are a size that is not narrower.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Count or value at one corner
   * - ``steps_not_wider``
     - steps from one swept charge to the next, over both sites and the three
       arrays, whose width is not strictly greater
   * - ``inverter1_not_wider``
     - swept charges and arrays where the Inverter 1 width is not strictly
       greater than the Inverter 2 width
   * - ``sizes_not_narrower``
     - swept charges and sites where psc4_x1 is not strictly narrower than
       psc_x1, or psc12_array not strictly narrower than psc4_x1
   * - ``tK_error_pct``
     - error of the stated threshold TK against the boundary width of
       psc12_array
   * - ``tK_tolerance_pct``
     - the boundary's tolerance: the smaller width step to a neighbouring LET
       bound over the width, with a miss below counting as zero
   * - ``tK_error_of_tolerance_pct``
     - the error as a share of the tolerance, signed
   * - ``stretch_error_pct``
     - largest difference of a stretch figure of the three arrays from the
       value that ``char/stretch.toml`` states

The boundary figures are taken at the mean routed load and again with
psc12_array under the lightest and the heaviest of the four nets, and the
printed figures are those of the load whose error is the greatest share of its
tolerance. A boundary without a width, or without a width at a neighbouring
bound above it, gives no figure, so its row fails.

The specification's rows ``array_width_grows_with_charge``,
``array_inverter1_wider`` and ``array_width_falls_with_size`` bound the three
counts at 0. The project's rows ``array_boundary_t1`` to ``array_boundary_t3``
bound the share of the tolerance within ±100 %, so that the stated threshold
still leaves both neighbouring ranges of its boundary, and
``array_stretch_figures`` bounds the stretch figures within 1 % of the
datasheets.

Results
-------

The figures below were made by ``make array_response``, which runs
``python3 -m bench.array_response --corners typ_1p20V_25C slow_1p08V_125C
fast_1p32V_m40C --halve --stretch char/stretch.toml`` with ngspice-45 on the
extracted cells of the current layouts. It took 195 s with eight runs at once,
for 624 runs at most. Halving the step moved no width by more than 0.045 %
(psc4_x1, Inverter 2 at LET 1, at typical), and no hit appeared or disappeared.

Widths in ns at typ_1p20V_25C:

.. list-table::
   :header-rows: 1

   * - Site
     - Cells
     - LET 1
     - LET 3.5
     - LET 4.25
     - LET 5
     - LET 10
     - LET 20
     - LET 30
     - LET 50
     - LET 70
     - LET 100
   * - Inverter 1
     - 1
     - 8.365
     - 8.593
     - 8.619
     - 8.640
     - 8.724
     - 8.803
     - 8.848
     - 8.903
     - 8.939
     - 8.977
   * - Inverter 1
     - 4
     - 5.325
     - 5.569
     - 5.596
     - 5.618
     - 5.705
     - 5.786
     - 5.832
     - 5.889
     - 5.925
     - 5.965
   * - Inverter 1
     - 12
     - 3.781
     - 4.044
     - 4.072
     - 4.094
     - 4.184
     - 4.267
     - 4.315
     - 4.373
     - 4.412
     - 4.453
   * - Inverter 2
     - 1
     - 1.978
     - 2.161
     - 2.184
     - 2.203
     - 2.283
     - 2.361
     - 2.405
     - 2.462
     - 2.499
     - 2.538
   * - Inverter 2
     - 4
     - 0.300
     - 1.002
     - 1.026
     - 1.046
     - 1.125
     - 1.202
     - 1.246
     - 1.301
     - 1.336
     - 1.374
   * - Inverter 2
     - 12
     - no hit
     - 0.536
     - 0.664
     - 0.689
     - 0.778
     - 0.858
     - 0.903
     - 0.958
     - 0.994
     - 1.031

Widths in ns at slow_1p08V_125C:

.. list-table::
   :header-rows: 1

   * - Site
     - Cells
     - LET 1
     - LET 3.5
     - LET 4.25
     - LET 5
     - LET 10
     - LET 20
     - LET 30
     - LET 50
     - LET 70
     - LET 100
   * - Inverter 1
     - 1
     - 14.824
     - 15.058
     - 15.087
     - 15.109
     - 15.201
     - 15.287
     - 15.335
     - 15.395
     - 15.434
     - 15.475
   * - Inverter 1
     - 4
     - 9.236
     - 9.483
     - 9.512
     - 9.536
     - 9.631
     - 9.720
     - 9.770
     - 9.831
     - 9.872
     - 9.914
   * - Inverter 1
     - 12
     - 6.759
     - 7.021
     - 7.052
     - 7.076
     - 7.174
     - 7.266
     - 7.318
     - 7.382
     - 7.425
     - 7.469
   * - Inverter 2
     - 1
     - 3.378
     - 3.548
     - 3.572
     - 3.592
     - 3.675
     - 3.756
     - 3.802
     - 3.861
     - 3.899
     - 3.940
   * - Inverter 2
     - 4
     - 0.732
     - 1.569
     - 1.593
     - 1.613
     - 1.694
     - 1.772
     - 1.816
     - 1.872
     - 1.908
     - 1.947
   * - Inverter 2
     - 12
     - no hit
     - 1.025
     - 1.056
     - 1.079
     - 1.167
     - 1.248
     - 1.293
     - 1.349
     - 1.385
     - 1.424

Widths in ns at fast_1p32V_m40C:

.. list-table::
   :header-rows: 1

   * - Site
     - Cells
     - LET 1
     - LET 3.5
     - LET 4.25
     - LET 5
     - LET 10
     - LET 20
     - LET 30
     - LET 50
     - LET 70
     - LET 100
   * - Inverter 1
     - 1
     - 5.572
     - 5.807
     - 5.833
     - 5.852
     - 5.934
     - 6.011
     - 6.054
     - 6.108
     - 6.144
     - 6.181
   * - Inverter 1
     - 4
     - 3.706
     - 3.964
     - 3.990
     - 4.012
     - 4.095
     - 4.174
     - 4.218
     - 4.274
     - 4.309
     - 4.348
   * - Inverter 1
     - 12
     - 2.584
     - 2.873
     - 2.900
     - 2.922
     - 3.008
     - 3.088
     - 3.133
     - 3.190
     - 3.227
     - 3.266
   * - Inverter 2
     - 1
     - 1.183
     - 1.516
     - 1.539
     - 1.557
     - 1.635
     - 1.711
     - 1.755
     - 1.809
     - 1.845
     - 1.883
   * - Inverter 2
     - 4
     - no hit
     - 0.729
     - 0.754
     - 0.773
     - 0.853
     - 0.929
     - 0.972
     - 1.026
     - 1.062
     - 1.099
   * - Inverter 2
     - 12
     - no hit
     - 0.288
     - 0.401
     - 0.492
     - 0.585
     - 0.665
     - 0.710
     - 0.765
     - 0.800
     - 0.838

The counts of the three rows, from the same widths:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``steps_not_wider``
     - ``inverter1_not_wider``
     - ``sizes_not_narrower``
   * - typ_1p20V_25C
     - 0
     - 0
     - 0
   * - slow_1p08V_125C
     - 0
     - 0
     - 0
   * - fast_1p32V_m40C
     - 0
     - 0
     - 1

Every width grows with charge, and every Inverter 1 hit is wider than the
Inverter 2 hit of the same charge and array. The width falls as the array grows
everywhere but at one case: at fast, an Inverter 2 strike of LET 1 (20.7 fC) is
no hit on psc4_x1 (detection threshold 21.1 fC) nor on psc12_array (51.3 fC), so
the 12-cell output is not narrower than the 4-cell one. The resized psc4_x1
detects LET 1 at fast under a routed load up to about 4.7 fF, and the outputs of
this route carry 5.30 fF on average ("Resizing of psc_x1", section Charge budget
of Inverter 2). The case stands on ``signoff/pending`` under the row
``array_width_falls_with_size``. psc12_array gives no Inverter 2 hit at LET 1 at
any corner (39.8, 30.4 and 51.3 fC), which stands under ``array_boundary_t1``.

Comparison with the paper
-------------------------

Table 2 of "Monitoring of Particle Flux and LET Variations with Pulse
Stretching Inverters" (Section III) gives width ranges for a 12-cell array at
1.2 V and 27 °C, and the paper finds that the width of either site grows by
almost 550 ps from LET 1 to 100. The bench prints both beside its own figures
for orientation only.

The spread from LET 1 to 100, in ps. An array without an Inverter 2 hit at LET 1
has no spread, and its growth from the lowest hit is given instead.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - Inverter 1 spread (ps)
     - Inverter 2 spread (ps)
   * - typ_1p20V_25C
     - 1
     - 612
     - 559
   * - typ_1p20V_25C
     - 4
     - 639
     - 1074
   * - typ_1p20V_25C
     - 12
     - 672
     - no hit at LET 1 (495 from LET 3.5)
   * - slow_1p08V_125C
     - 1
     - 650
     - 562
   * - slow_1p08V_125C
     - 4
     - 678
     - 1215
   * - slow_1p08V_125C
     - 12
     - 710
     - no hit at LET 1 (399 from LET 3.5)
   * - fast_1p32V_m40C
     - 1
     - 609
     - 700
   * - fast_1p32V_m40C
     - 4
     - 641
     - no hit at LET 1 (370 from LET 3.5)
   * - fast_1p32V_m40C
     - 12
     - 683
     - no hit at LET 1 (550 from LET 3.5)

The ranges of Table 2 beside psc12_array at typical:

.. list-table::
   :header-rows: 1

   * - LET (MeV cm²/mg)
     - Inverter 1, paper (ns)
     - Inverter 1, 12 cells at typical (ns)
     - Inverter 2, paper (ns)
     - Inverter 2, 12 cells at typical (ns)
   * - 1 to 5
     - 4.24 to 4.46
     - 3.781 to 4.094
     - 0.24 to 0.94
     - no hit to 0.689
   * - 5 to 30
     - 4.46 to 4.65
     - 4.094 to 4.315
     - 0.94 to 1.17
     - 0.689 to 0.903
   * - 30 to 100
     - 4.65 to 4.79
     - 4.315 to 4.453
     - 1.17 to 1.30
     - 0.903 to 1.031

The paper used Spectre with a bias-dependent current model, which weakens the
current as the struck node nears the opposite rail. The double exponential used
here keeps driving, so the struck node passes the rail. The paper gives the sizes
of its devices in its Table 1, and the adopted cell has smaller sensitive devices
and longer restoring ones ("Resizing of psc_x1", section Sizes). The paper does
not state the load on its array output. The two sets of widths are therefore not
expected to agree.

Thresholds
----------

The readout ladder places T2 and T3 at the Inverter 2 widths of psc12_array at
LET 5 and 30, T5 and T6 at its Inverter 1 widths of LET 5 and 30, T1 at its
Inverter 2 width of LET 1 where there is one, and T4 at the middle of the gap
between the widest Inverter 2 hit and the narrowest Inverter 1 hit. A boundary
is resolved by a filter whose row holds 10 % when its tolerance reaches 10 % at
every corner.

The boundary widths of psc12_array at the mean routed load, with their
tolerance:

.. list-table::
   :header-rows: 1

   * - Boundary
     - typ_1p20V_25C (ns, tolerance)
     - slow_1p08V_125C (ns, tolerance)
     - fast_1p32V_m40C (ns, tolerance)
   * - T1
     - no width
     - no width
     - no width
   * - T2
     - 0.689, 31.0 %
     - 1.079, 19.8 %
     - 0.492, 44.4 %
   * - T3
     - 0.903, 14.2 %
     - 1.293, 10.1 %
     - 0.710, 18.1 %
   * - T4
     - 2.406, 57.1 %
     - 4.091, 65.2 %
     - 1.711, 51.0 %
   * - T5
     - 4.094, 5.4 %
     - 7.076, 3.4 %
     - 2.922, 7.2 %
   * - T6
     - 4.315, 3.2 %
     - 7.318, 2.1 %
     - 3.133, 4.2 %

char/thresholds.toml states T2 and T3 at these widths, rounded to 1 ps, and T1
at half of T2, because LET 1 gives no Inverter 2 hit. T4 to T6 are not stated,
because their rungs are not built. T3 has 10.1 % at slow, and 9.5 % under the
heaviest routed load, so a filter held to 10 % does not resolve it on that
output. T5 and T6 are not resolved at any corner.

The four psc12_array outputs of the readout block carry different routed loads,
so each has its own boundary widths. The bench judges the stated T2 and T3
against psc12_array under the lightest, the mean and the heaviest net:

.. list-table::
   :header-rows: 1

   * - Corner
     - Routed load
     - T2 width (ns)
     - stated T2 error
     - T3 width (ns)
     - stated T3 error
   * - typ_1p20V_25C
     - lightest
     - 0.647
     - +6.4 % (+20 % of 32.7 %)
     - 0.859
     - +5.2 % (+34 % of 14.9 %)
   * - typ_1p20V_25C
     - nominal
     - 0.689
     - +0.0 % (+0 % of 31.0 %)
     - 0.903
     - +0.0 % (+0 % of 14.2 %)
   * - typ_1p20V_25C
     - heaviest
     - 0.729
     - -5.5 % (-19 % of 29.7 %)
     - 0.945
     - -4.5 % (-33 % of 13.7 %)
   * - slow_1p08V_125C
     - lightest
     - 1.002
     - +7.7 % (+36 % of 21.1 %)
     - 1.213
     - +6.6 % (+61 % of 10.7 %)
   * - slow_1p08V_125C
     - nominal
     - 1.079
     - -0.0 % (-0 % of 19.8 %)
     - 1.293
     - -0.0 % (-0 % of 10.1 %)
   * - slow_1p08V_125C
     - heaviest
     - 1.154
     - -6.5 % (-35 % of 18.8 %)
     - 1.371
     - -5.7 % (-60 % of 9.5 %)
   * - fast_1p32V_m40C
     - lightest
     - 0.468
     - +5.2 % (+11 % of 45.7 %)
     - 0.681
     - +4.2 % (+23 % of 18.7 %)
   * - fast_1p32V_m40C
     - nominal
     - 0.492
     - +0.1 % (+0 % of 44.4 %)
     - 0.710
     - +0.1 % (+0 % of 18.1 %)
   * - fast_1p32V_m40C
     - heaviest
     - 0.496
     - -0.8 % (-2 % of 48.5 %)
     - 0.737
     - -3.6 % (-21 % of 17.5 %)

The largest share is 61 % of the tolerance, for T3 under the lightest net at
slow, so every stated threshold still leaves both neighbouring ranges on every
array output. The errors are those of the stated thresholds against the widths
of the run above. The sign-off bench prints the largest share of each boundary
at each corner, and in the run of ``signoff run signoff/psmon.toml`` on the
current layouts it printed 19.7, 36.4 and 11.4 % for T2 and 34.5, 61.4 and
22.5 % for T3 at typical, slow and fast, the same as this table. The stretch
figures of that run lay within 0.004 % of ``char/stretch.toml``.

Stretch figures
---------------

The datasheets of psc_x1, psc4_x1 and psc12_array state the Inverter 1 and
Inverter 2 widths at LET 30 and the detection threshold charge of each site, at
each corner. ``python3 -m bench.array_response --corners ... --stretch
char/stretch.toml`` writes them, with the load they were taken under, and the
sign-off bench compares its own figures with that file.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Inverter 1 width (ns)
     - Inverter 2 width (ns)
     - Inverter 1 threshold (fC)
     - Inverter 2 threshold (fC)
   * - psc_x1
     - typ_1p20V_25C
     - 8.848
     - 2.405
     - 9.43
     - 7.66
   * - psc_x1
     - slow_1p08V_125C
     - 15.335
     - 3.802
     - 8.01
     - 6.21
   * - psc_x1
     - fast_1p32V_m40C
     - 6.054
     - 1.754
     - 10.71
     - 9.36
   * - psc4_x1
     - typ_1p20V_25C
     - 5.832
     - 1.246
     - 11.12
     - 16.75
   * - psc4_x1
     - slow_1p08V_125C
     - 9.770
     - 1.817
     - 9.29
     - 13.00
   * - psc4_x1
     - fast_1p32V_m40C
     - 4.218
     - 0.973
     - 12.71
     - 21.11
   * - psc12_array
     - typ_1p20V_25C
     - 4.315
     - 0.903
     - 13.00
     - 39.78
   * - psc12_array
     - slow_1p08V_125C
     - 7.318
     - 1.293
     - 10.71
     - 30.42
   * - psc12_array
     - fast_1p32V_m40C
     - 3.133
     - 0.710
     - 15.20
     - 51.26

Symmetric restoring devices
---------------------------

``tests/faults/symmetric_restoring.patch`` gives PMOS1 and NMOS2 the sizes of
NMOS1 and PMOS2 (0.75 and 1.0 µm wide, 0.13 µm long), in the generator and the
schematics alike. The restoring devices then pull n1 and X back as fast as the
sensitive ones pull them away, so no stretching is left. On its extracted cells
no Inverter 1 strike is a hit on psc4_x1 or psc12_array at any charge or
corner, and one psc_x1 gives Inverter 1 hits of 0.13 to 0.71 ns. The bench then
counts 21, 20 and 21 charges and arrays where Inverter 1 is not wider, of 30, at
typical, slow and fast (``python3 -m bench.array_response --corners ...
--netlist ...`` on the patched copy's extracted cells). signoff's fault check
requires that the row ``array_inverter1_wider`` fails under the patch.
