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
     - 5.4121
   * - sense[1]
     - 4.8311
   * - sense[2]
     - 2.4535
   * - sense[3]
     - 5.1532
   * - mean, the bench's load
     - 4.4625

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
detection threshold of any array at any corner (psc12_array at fast, 53.6 fC,
or LET 2.59), so that each step from one of them compares two widths.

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
extracted cells of the current layouts. It took 268 s with eight runs at once,
for 624 runs at most. Halving the step moved no width by more than 0.047 %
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
     - 7.860
     - 8.076
     - 8.102
     - 8.123
     - 8.207
     - 8.285
     - 8.330
     - 8.385
     - 8.420
     - 8.458
   * - Inverter 1
     - 4
     - 5.266
     - 5.497
     - 5.523
     - 5.544
     - 5.630
     - 5.711
     - 5.757
     - 5.813
     - 5.850
     - 5.889
   * - Inverter 1
     - 12
     - 3.857
     - 4.104
     - 4.131
     - 4.153
     - 4.241
     - 4.324
     - 4.371
     - 4.429
     - 4.467
     - 4.508
   * - Inverter 2
     - 1
     - 1.721
     - 1.888
     - 1.911
     - 1.930
     - 2.009
     - 2.086
     - 2.130
     - 2.186
     - 2.223
     - 2.262
   * - Inverter 2
     - 4
     - 0.271
     - 0.947
     - 0.971
     - 0.991
     - 1.071
     - 1.147
     - 1.191
     - 1.246
     - 1.281
     - 1.320
   * - Inverter 2
     - 12
     - no hit
     - 0.479
     - 0.630
     - 0.681
     - 0.771
     - 0.851
     - 0.896
     - 0.951
     - 0.987
     - 1.025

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
     - 13.918
     - 14.144
     - 14.172
     - 14.194
     - 14.285
     - 14.371
     - 14.419
     - 14.479
     - 14.518
     - 14.558
   * - Inverter 1
     - 4
     - 9.129
     - 9.366
     - 9.395
     - 9.418
     - 9.512
     - 9.601
     - 9.650
     - 9.712
     - 9.752
     - 9.794
   * - Inverter 1
     - 12
     - 6.870
     - 7.120
     - 7.150
     - 7.174
     - 7.271
     - 7.362
     - 7.414
     - 7.477
     - 7.519
     - 7.563
   * - Inverter 2
     - 1
     - 2.902
     - 3.068
     - 3.092
     - 3.111
     - 3.193
     - 3.273
     - 3.319
     - 3.377
     - 3.415
     - 3.456
   * - Inverter 2
     - 4
     - 0.666
     - 1.490
     - 1.514
     - 1.534
     - 1.615
     - 1.693
     - 1.738
     - 1.793
     - 1.830
     - 1.868
   * - Inverter 2
     - 12
     - no hit
     - 0.993
     - 1.063
     - 1.086
     - 1.175
     - 1.256
     - 1.302
     - 1.358
     - 1.394
     - 1.433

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
     - 5.253
     - 5.470
     - 5.495
     - 5.515
     - 5.596
     - 5.672
     - 5.716
     - 5.770
     - 5.805
     - 5.842
   * - Inverter 1
     - 4
     - 3.656
     - 3.892
     - 3.917
     - 3.939
     - 4.022
     - 4.099
     - 4.144
     - 4.199
     - 4.234
     - 4.272
   * - Inverter 1
     - 12
     - 2.628
     - 2.890
     - 2.915
     - 2.937
     - 3.022
     - 3.101
     - 3.147
     - 3.203
     - 3.239
     - 3.278
   * - Inverter 2
     - 1
     - 1.094
     - 1.340
     - 1.363
     - 1.381
     - 1.458
     - 1.534
     - 1.577
     - 1.632
     - 1.667
     - 1.705
   * - Inverter 2
     - 4
     - no hit
     - 0.688
     - 0.712
     - 0.732
     - 0.811
     - 0.887
     - 0.931
     - 0.985
     - 1.020
     - 1.058
   * - Inverter 2
     - 12
     - no hit
     - 0.251
     - 0.356
     - 0.452
     - 0.573
     - 0.653
     - 0.698
     - 0.753
     - 0.789
     - 0.827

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
no hit on psc4_x1 (detection threshold 21.6 fC) nor on psc12_array (53.6 fC),
so the 12-cell output is not narrower than the 4-cell one. That case stands on
``signoff/pending`` under the row ``array_width_falls_with_size``, beside the
missing LET 1 Inverter 2 hit of the 12-cell array that the resizing study left
(doc/resizing.rst).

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
     - 598
     - 541
   * - typ_1p20V_25C
     - 4
     - 622
     - 1048
   * - typ_1p20V_25C
     - 12
     - 651
     - no hit at LET 1 (546 from LET 3.5)
   * - slow_1p08V_125C
     - 1
     - 640
     - 554
   * - slow_1p08V_125C
     - 4
     - 664
     - 1202
   * - slow_1p08V_125C
     - 12
     - 693
     - no hit at LET 1 (439 from LET 3.5)
   * - fast_1p32V_m40C
     - 1
     - 589
     - 611
   * - fast_1p32V_m40C
     - 4
     - 617
     - no hit at LET 1 (370 from LET 3.5)
   * - fast_1p32V_m40C
     - 12
     - 651
     - no hit at LET 1 (576 from LET 3.5)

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
     - 3.857 to 4.153
     - 0.24 to 0.94
     - no hit to 0.681
   * - 5 to 30
     - 4.46 to 4.65
     - 4.153 to 4.371
     - 0.94 to 1.17
     - 0.681 to 0.896
   * - 30 to 100
     - 4.65 to 4.79
     - 4.371 to 4.508
     - 1.17 to 1.30
     - 0.896 to 1.025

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
     - 0.681, 31.6 %
     - 1.086, 19.8 %
     - 0.452, 54.3 %
   * - T3
     - 0.896, 14.4 %
     - 1.302, 10.0 %
     - 0.698, 18.4 %
   * - T4
     - 2.441, 58.0 %
     - 4.151, 65.5 %
     - 1.727, 52.1 %
   * - T5
     - 4.153, 5.3 %
     - 7.174, 3.3 %
     - 2.937, 7.1 %
   * - T6
     - 4.371, 3.1 %
     - 7.414, 2.0 %
     - 3.147, 4.2 %

char/thresholds.toml states T2 and T3 at these widths, rounded to 1 ps, and T1
at half of T2, because LET 1 gives no Inverter 2 hit. T4 to T6 are not stated,
because their rungs are not built. T3 has 10.0 % at slow (10.045 % before
rounding), and 9.9 % under the heaviest routed load, so a filter held to 10 %
does not resolve it there. T5
and T6 are not resolved at any corner.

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
     - 0.656
     - +3.9 % (+12 % of 32.5 %)
     - 0.869
     - +3.1 % (+21 % of 14.8 %)
   * - typ_1p20V_25C
     - nominal
     - 0.681
     - +0.0 % (+0 % of 31.6 %)
     - 0.896
     - +0.0 % (+0 % of 14.4 %)
   * - typ_1p20V_25C
     - heaviest
     - 0.693
     - -1.7 % (-5 % of 31.2 %)
     - 0.909
     - -1.4 % (-10 % of 14.2 %)
   * - slow_1p08V_125C
     - lightest
     - 1.039
     - +4.5 % (+22 % of 20.6 %)
     - 1.253
     - +3.9 % (+38 % of 10.4 %)
   * - slow_1p08V_125C
     - nominal
     - 1.086
     - -0.0 % (-0 % of 19.8 %)
     - 1.302
     - +0.0 % (+0 % of 10.0 %)
   * - slow_1p08V_125C
     - heaviest
     - 1.109
     - -2.0 % (-10 % of 19.5 %)
     - 1.325
     - -1.7 % (-18 % of 9.9 %)
   * - fast_1p32V_m40C
     - lightest
     - 0.456
     - -0.9 % (-2 % of 49.2 %)
     - 0.681
     - +2.5 % (+13 % of 18.9 %)
   * - fast_1p32V_m40C
     - nominal
     - 0.452
     - -0.1 % (-0 % of 54.3 %)
     - 0.698
     - -0.0 % (-0 % of 18.4 %)
   * - fast_1p32V_m40C
     - heaviest
     - 0.450
     - +0.5 % (+1 % of 57.1 %)
     - 0.706
     - -1.2 % (-7 % of 18.2 %)

The largest share is 38 % of the tolerance, for T3 under the lightest net at
slow, so every stated threshold still leaves both neighbouring ranges on every
array output. The errors are those of the stated thresholds against the widths
of the run above. The sign-off bench prints the largest share of each boundary
at each corner, and in the run of ``signoff run signoff/psmon.toml --only spec``
on the current layouts it printed 11.9, 21.9 and -1.9 % for T2 and 21.0, 37.7
and 13.3 % for T3 at typical, slow and fast, the same as this table. The stretch
figures of that run lay within 0.007 % of ``char/stretch.toml``.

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
     - 8.329
     - 2.131
     - 8.56
     - 7.38
   * - psc_x1
     - slow_1p08V_125C
     - 14.419
     - 3.319
     - 7.21
     - 5.90
   * - psc_x1
     - fast_1p32V_m40C
     - 5.716
     - 1.577
     - 9.72
     - 9.02
   * - psc4_x1
     - typ_1p20V_25C
     - 5.757
     - 1.191
     - 10.09
     - 17.00
   * - psc4_x1
     - slow_1p08V_125C
     - 9.650
     - 1.738
     - 8.50
     - 13.20
   * - psc4_x1
     - fast_1p32V_m40C
     - 4.144
     - 0.931
     - 11.62
     - 21.59
   * - psc12_array
     - typ_1p20V_25C
     - 4.371
     - 0.896
     - 11.89
     - 41.91
   * - psc12_array
     - slow_1p08V_125C
     - 7.413
     - 1.302
     - 9.87
     - 31.81
   * - psc12_array
     - fast_1p32V_m40C
     - 3.147
     - 0.698
     - 13.90
     - 53.61

Symmetric restoring devices
---------------------------

``tests/faults/symmetric_restoring.patch`` gives PMOS1 and NMOS2 the sizes of
NMOS1 and PMOS2 (0.75 and 1.2 µm wide, 0.13 µm long), in the generator and the
schematics alike. The restoring devices then pull n1 and X back as fast as the
sensitive ones pull them away, so no stretching is left. On its extracted cells
no Inverter 1 strike is a hit on psc4_x1 or psc12_array at any charge or
corner, and one psc_x1 gives Inverter 1 hits of 0.13 to 0.71 ns. The bench then
counts 21, 20 and 21 charges and arrays where Inverter 1 is not wider, of 30, at
typical, slow and fast (``python3 -m bench.array_response --corners ...
--netlist ...`` on the patched copy's extracted cells). signoff's fault check
requires that the row ``array_inverter1_wider`` fails under the patch.
