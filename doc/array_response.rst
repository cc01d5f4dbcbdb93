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
tied to VSS, as the array output drives its leaf gate in the readout block, and
a capacitor to VSS for the routed net. Every array of the sweep carries the
stated detector load of ``bench/detector_load.toml``, 0.5 fF, and psc12_array
is struck at the LET bounds again under each edge of its band, 0.1 and 0.9 fF
("Readout block", section Detector load). The route of the block does not enter
the bench. The strap that joins the PSCs of psc4_x1 and psc12_array is part of
their extracted netlists, so the three arrays differ only in their own cells
and wiring.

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
detection threshold of any array at any corner (psc12_array at fast, 49.4 fC,
or LET 2.39), so that each step from one of them compares two widths.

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

The boundary figures are taken at the stated load and again with psc12_array
under each edge of the band, and the printed figures are those of the load
whose error is the greatest share of its tolerance. A boundary without a width, or without a width at a neighbouring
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
extracted cells of the current layouts. It took 212 s with eight runs at once,
for 624 runs at most. Halving the step moved no width by more than 0.086 %
(psc4_x1, Inverter 2 at LET 1, at fast), and no hit appeared or disappeared.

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
     - 7.345
     - 7.564
     - 7.590
     - 7.611
     - 7.695
     - 7.774
     - 7.819
     - 7.874
     - 7.909
     - 7.948
   * - Inverter 1
     - 4
     - 5.170
     - 5.409
     - 5.435
     - 5.457
     - 5.543
     - 5.624
     - 5.670
     - 5.726
     - 5.763
     - 5.802
   * - Inverter 1
     - 12
     - 3.739
     - 3.999
     - 4.027
     - 4.049
     - 4.139
     - 4.222
     - 4.269
     - 4.328
     - 4.365
     - 4.406
   * - Inverter 2
     - 1
     - 1.085
     - 1.232
     - 1.253
     - 1.271
     - 1.347
     - 1.421
     - 1.465
     - 1.518
     - 1.555
     - 1.592
   * - Inverter 2
     - 4
     - 0.403
     - 0.788
     - 0.811
     - 0.829
     - 0.907
     - 0.982
     - 1.024
     - 1.078
     - 1.114
     - 1.151
   * - Inverter 2
     - 12
     - no hit
     - 0.556
     - 0.599
     - 0.621
     - 0.708
     - 0.787
     - 0.831
     - 0.885
     - 0.922
     - 0.959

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
     - 12.908
     - 13.136
     - 13.164
     - 13.187
     - 13.278
     - 13.364
     - 13.413
     - 13.473
     - 13.511
     - 13.552
   * - Inverter 1
     - 4
     - 8.941
     - 9.185
     - 9.214
     - 9.237
     - 9.332
     - 9.420
     - 9.469
     - 9.531
     - 9.571
     - 9.613
   * - Inverter 1
     - 12
     - 6.678
     - 6.937
     - 6.967
     - 6.992
     - 7.090
     - 7.181
     - 7.232
     - 7.297
     - 7.339
     - 7.383
   * - Inverter 2
     - 1
     - 1.682
     - 1.831
     - 1.853
     - 1.871
     - 1.948
     - 2.024
     - 2.068
     - 2.123
     - 2.160
     - 2.198
   * - Inverter 2
     - 4
     - 0.875
     - 1.175
     - 1.197
     - 1.217
     - 1.295
     - 1.371
     - 1.414
     - 1.468
     - 1.504
     - 1.541
   * - Inverter 2
     - 12
     - no hit
     - 0.904
     - 0.932
     - 0.954
     - 1.040
     - 1.119
     - 1.164
     - 1.219
     - 1.255
     - 1.293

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
     - 5.008
     - 5.229
     - 5.254
     - 5.274
     - 5.355
     - 5.433
     - 5.475
     - 5.529
     - 5.564
     - 5.602
   * - Inverter 1
     - 4
     - 3.611
     - 3.861
     - 3.887
     - 3.908
     - 3.992
     - 4.070
     - 4.114
     - 4.169
     - 4.205
     - 4.243
   * - Inverter 1
     - 12
     - 2.559
     - 2.844
     - 2.871
     - 2.893
     - 2.979
     - 3.059
     - 3.104
     - 3.161
     - 3.197
     - 3.236
   * - Inverter 2
     - 1
     - 0.798
     - 0.945
     - 0.966
     - 0.984
     - 1.059
     - 1.132
     - 1.175
     - 1.228
     - 1.264
     - 1.301
   * - Inverter 2
     - 4
     - 0.187
     - 0.596
     - 0.619
     - 0.638
     - 0.716
     - 0.790
     - 0.833
     - 0.886
     - 0.922
     - 0.958
   * - Inverter 2
     - 12
     - no hit
     - 0.309
     - 0.416
     - 0.451
     - 0.540
     - 0.619
     - 0.663
     - 0.718
     - 0.754
     - 0.791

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
     - 0

Every width grows with charge, every Inverter 1 hit is wider than the Inverter
2 hit of the same charge and array, and the width falls as the array grows at
every charge, site and corner. An Inverter 2 strike of LET 1 (20.7 fC) is a hit
on psc4_x1 at every corner, where its detection threshold is 13.5, 10.2 and
17.4 fC at typical, slow and fast, and 13.7, 10.4 and 17.7 fC at the band's
upper edge ("Resizing of psc_x1", section Charge budget of Inverter 2).
psc12_array gives no Inverter 2 hit at LET 1 at any corner (36.4, 27.4 and
47.2 fC), which
stands on ``signoff/pending`` under the row ``array_boundary_t1``.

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
     - 603
     - 507
   * - typ_1p20V_25C
     - 4
     - 632
     - 748
   * - typ_1p20V_25C
     - 12
     - 667
     - no hit at LET 1 (403 from LET 3.5)
   * - slow_1p08V_125C
     - 1
     - 644
     - 517
   * - slow_1p08V_125C
     - 4
     - 671
     - 666
   * - slow_1p08V_125C
     - 12
     - 705
     - no hit at LET 1 (389 from LET 3.5)
   * - fast_1p32V_m40C
     - 1
     - 594
     - 503
   * - fast_1p32V_m40C
     - 4
     - 632
     - 771
   * - fast_1p32V_m40C
     - 12
     - 677
     - no hit at LET 1 (482 from LET 3.5)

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
     - 3.739 to 4.049
     - 0.24 to 0.94
     - no hit to 0.621
   * - 5 to 30
     - 4.46 to 4.65
     - 4.049 to 4.269
     - 0.94 to 1.17
     - 0.621 to 0.831
   * - 30 to 100
     - 4.65 to 4.79
     - 4.269 to 4.406
     - 1.17 to 1.30
     - 0.831 to 0.959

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

The boundary widths of psc12_array at the stated load, with their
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
     - 0.621, 33.8 %
     - 0.954, 22.0 %
     - 0.451, 47.0 %
   * - T3
     - 0.831, 15.4 %
     - 1.164, 11.1 %
     - 0.663, 19.2 %
   * - T4
     - 2.349, 59.2 %
     - 3.985, 67.6 %
     - 1.675, 52.8 %
   * - T5
     - 4.049, 5.4 %
     - 6.992, 3.4 %
     - 2.893, 7.3 %
   * - T6
     - 4.269, 3.2 %
     - 7.232, 2.1 %
     - 3.104, 4.3 %

char/thresholds.toml states T2 and T3 at these widths, rounded to 1 ps, and T1
at half of T2, because LET 1 gives no Inverter 2 hit. T4 to T6 are not stated,
because their rungs are not built. T3 has 11.0 to 11.2 % at slow across the
band, so a filter held to 10 % would resolve it alone, but the latch offset and
the band leave the T3 filter 8.8 % ("Readout block", section Detector load).
T5 and T6 are not resolved at any corner.

The bench judges the stated T2 and T3 against psc12_array at the stated load
and at both edges of the band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - T2 width (ns)
     - stated T2 error
     - T3 width (ns)
     - stated T3 error
   * - typ_1p20V_25C
     - band's low edge, 0.1 fF
     - 0.616
     - +0.9 % (+3 % of 34.0 %)
     - 0.825
     - +0.7 % (+5 % of 15.5 %)
   * - typ_1p20V_25C
     - stated, 0.5 fF
     - 0.621
     - -0.0 % (-0 % of 33.8 %)
     - 0.831
     - +0.0 % (+0 % of 15.4 %)
   * - typ_1p20V_25C
     - band's high edge, 0.9 fF
     - 0.627
     - -0.9 % (-3 % of 33.5 %)
     - 0.837
     - -0.7 % (-5 % of 15.3 %)
   * - slow_1p08V_125C
     - band's low edge, 0.1 fF
     - 0.943
     - +1.1 % (+5 % of 22.2 %)
     - 1.153
     - +1.0 % (+9 % of 11.2 %)
   * - slow_1p08V_125C
     - stated, 0.5 fF
     - 0.954
     - +0.0 % (+0 % of 22.0 %)
     - 1.164
     - +0.0 % (+0 % of 11.1 %)
   * - slow_1p08V_125C
     - band's high edge, 0.9 fF
     - 0.964
     - -1.1 % (-5 % of 21.8 %)
     - 1.175
     - -0.9 % (-8 % of 11.0 %)
   * - fast_1p32V_m40C
     - band's low edge, 0.1 fF
     - 0.448
     - +0.7 % (+1 % of 47.2 %)
     - 0.660
     - +0.5 % (+3 % of 19.4 %)
   * - fast_1p32V_m40C
     - stated, 0.5 fF
     - 0.451
     - -0.1 % (-0 % of 47.0 %)
     - 0.663
     - -0.1 % (-0 % of 19.2 %)
   * - fast_1p32V_m40C
     - band's high edge, 0.9 fF
     - 0.455
     - -0.9 % (-2 % of 46.7 %)
     - 0.667
     - -0.6 % (-3 % of 19.1 %)

The largest share is 9 % of the tolerance, for T3 at the band's low edge at
slow, so every stated threshold still leaves both neighbouring ranges for any
output inside the band. The errors are those of the stated thresholds against the widths
of the run above. The sign-off bench prints the largest share of each boundary
at each corner, and in the run of ``signoff run signoff/psmon.toml`` on the
current layouts it printed -2.8, +5.1 and -1.8 % for T2 and -4.7, +8.6 and
-3.3 % for T3 at typical, slow and fast, the same as this table. The stretch
figures of that run lay within 0.006 % of ``char/stretch.toml``.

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
     - 7.819
     - 1.465
     - 9.09
     - 4.51
   * - psc_x1
     - slow_1p08V_125C
     - 13.413
     - 2.068
     - 7.60
     - 3.45
   * - psc_x1
     - fast_1p32V_m40C
     - 5.475
     - 1.175
     - 10.32
     - 5.77
   * - psc4_x1
     - typ_1p20V_25C
     - 5.670
     - 1.024
     - 10.95
     - 13.49
   * - psc4_x1
     - slow_1p08V_125C
     - 9.470
     - 1.414
     - 9.16
     - 10.16
   * - psc4_x1
     - fast_1p32V_m40C
     - 4.114
     - 0.833
     - 12.52
     - 17.39
   * - psc12_array
     - typ_1p20V_25C
     - 4.269
     - 0.831
     - 12.90
     - 36.38
   * - psc12_array
     - slow_1p08V_125C
     - 7.232
     - 1.164
     - 10.71
     - 27.40
   * - psc12_array
     - fast_1p32V_m40C
     - 3.104
     - 0.663
     - 15.09
     - 47.23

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
