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
     - 5.8760
   * - sense[1]
     - 5.1937
   * - sense[2]
     - 2.4524
   * - sense[3]
     - 5.4238
   * - mean, the bench's load
     - 4.7365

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
detection threshold of any array at any corner (psc12_array at fast, 54.0 fC,
or LET 2.61), so that each step from one of them compares two widths.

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
extracted cells of the current layouts. It took 259 s with eight runs at once,
for 624 runs at most. Halving the step moved no width by more than 0.054 %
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
     - 7.908
     - 8.125
     - 8.151
     - 8.172
     - 8.255
     - 8.334
     - 8.378
     - 8.433
     - 8.469
     - 8.507
   * - Inverter 1
     - 4
     - 5.274
     - 5.504
     - 5.531
     - 5.552
     - 5.638
     - 5.719
     - 5.765
     - 5.821
     - 5.858
     - 5.897
   * - Inverter 1
     - 12
     - 3.859
     - 4.106
     - 4.133
     - 4.155
     - 4.244
     - 4.326
     - 4.373
     - 4.432
     - 4.470
     - 4.510
   * - Inverter 2
     - 1
     - 1.764
     - 1.937
     - 1.960
     - 1.979
     - 2.058
     - 2.135
     - 2.180
     - 2.236
     - 2.272
     - 2.311
   * - Inverter 2
     - 4
     - 0.265
     - 0.958
     - 0.982
     - 1.002
     - 1.082
     - 1.159
     - 1.202
     - 1.257
     - 1.293
     - 1.331
   * - Inverter 2
     - 12
     - no hit
     - 0.477
     - 0.630
     - 0.684
     - 0.774
     - 0.855
     - 0.900
     - 0.955
     - 0.991
     - 1.029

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
     - 14.007
     - 14.233
     - 14.261
     - 14.284
     - 14.375
     - 14.461
     - 14.509
     - 14.568
     - 14.607
     - 14.648
   * - Inverter 1
     - 4
     - 9.144
     - 9.381
     - 9.410
     - 9.433
     - 9.527
     - 9.615
     - 9.665
     - 9.726
     - 9.767
     - 9.808
   * - Inverter 1
     - 12
     - 6.874
     - 7.124
     - 7.154
     - 7.178
     - 7.276
     - 7.366
     - 7.418
     - 7.482
     - 7.524
     - 7.568
   * - Inverter 2
     - 1
     - 2.991
     - 3.158
     - 3.182
     - 3.202
     - 3.283
     - 3.364
     - 3.410
     - 3.468
     - 3.506
     - 3.547
   * - Inverter 2
     - 4
     - 0.658
     - 1.511
     - 1.535
     - 1.555
     - 1.636
     - 1.714
     - 1.758
     - 1.814
     - 1.851
     - 1.889
   * - Inverter 2
     - 12
     - no hit
     - 0.994
     - 1.069
     - 1.093
     - 1.182
     - 1.263
     - 1.308
     - 1.365
     - 1.401
     - 1.439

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
     - 5.280
     - 5.498
     - 5.523
     - 5.543
     - 5.624
     - 5.700
     - 5.744
     - 5.798
     - 5.833
     - 5.870
   * - Inverter 1
     - 4
     - 3.660
     - 3.897
     - 3.922
     - 3.943
     - 4.027
     - 4.104
     - 4.149
     - 4.204
     - 4.239
     - 4.278
   * - Inverter 1
     - 12
     - 2.629
     - 2.891
     - 2.917
     - 2.938
     - 3.023
     - 3.103
     - 3.148
     - 3.204
     - 3.241
     - 3.280
   * - Inverter 2
     - 1
     - 1.082
     - 1.370
     - 1.393
     - 1.411
     - 1.489
     - 1.564
     - 1.607
     - 1.662
     - 1.697
     - 1.735
   * - Inverter 2
     - 4
     - no hit
     - 0.695
     - 0.719
     - 0.739
     - 0.819
     - 0.895
     - 0.938
     - 0.992
     - 1.027
     - 1.065
   * - Inverter 2
     - 12
     - no hit
     - 0.250
     - 0.355
     - 0.452
     - 0.575
     - 0.656
     - 0.701
     - 0.756
     - 0.792
     - 0.829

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
no hit on psc4_x1 (detection threshold 21.7 fC) nor on psc12_array (54.0 fC),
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
     - 547
   * - typ_1p20V_25C
     - 4
     - 623
     - 1066
   * - typ_1p20V_25C
     - 12
     - 651
     - no hit at LET 1 (552 from LET 3.5)
   * - slow_1p08V_125C
     - 1
     - 640
     - 557
   * - slow_1p08V_125C
     - 4
     - 665
     - 1231
   * - slow_1p08V_125C
     - 12
     - 694
     - no hit at LET 1 (446 from LET 3.5)
   * - fast_1p32V_m40C
     - 1
     - 589
     - 653
   * - fast_1p32V_m40C
     - 4
     - 617
     - no hit at LET 1 (370 from LET 3.5)
   * - fast_1p32V_m40C
     - 12
     - 651
     - no hit at LET 1 (579 from LET 3.5)

The ranges of Table 2 beside psc12_array at typical:

.. list-table::
   :header-rows: 1

   * - LET (MeV cm²/mg)
     - Inverter 1, paper (ns)
     - Inverter 1, 12 cells at typical (ns)
     - Inverter 2, paper (ns)
     - Inverter 2, 12 cells at typical (ns)
   * - 1 to 5
     - 3.859 to 4.155
     - no hit to 0.684
   * - 5 to 30
     - 4.155 to 4.373
     - 0.684 to 0.900
   * - 30 to 100
     - 4.373 to 4.510
     - 0.900 to 1.029

The paper used Spectre with a bias-dependent current model, which weakens the
current as the struck node nears the opposite rail. The double exponential used
here keeps driving, so the struck node passes the rail. The paper does not state
the load on the array output or the sizes of its devices, so the two sets of
widths are not expected to agree.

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
     - 0.684, 31.5 %
     - 1.093, 19.7 %
     - 0.452, 55.1 %
   * - T3
     - 0.900, 14.3 %
     - 1.308, 10.0 %
     - 0.701, 18.4 %
   * - T4
     - 2.444, 57.9 %
     - 4.157, 65.4 %
     - 1.729, 52.0 %
   * - T5
     - 4.155, 5.2 %
     - 7.178, 3.3 %
     - 2.938, 7.1 %
   * - T6
     - 4.373, 3.1 %
     - 7.418, 2.0 %
     - 3.148, 4.2 %

char/thresholds.toml states T2 and T3 at these widths, rounded to 1 ps, and T1
at half of T2, because LET 1 gives no Inverter 2 hit. T4 to T6 are not stated,
because their rungs are not built. T3 has 10.0 % at slow (9.9994 % before
rounding), and 9.8 % under the heaviest routed load, so a filter held to 10 %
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
     - +4.3 % (+13 % of 32.5 %)
     - 0.869
     - +3.6 % (+24 % of 14.8 %)
   * - typ_1p20V_25C
     - nominal
     - 0.684
     - -0.0 % (-0 % of 31.5 %)
     - 0.900
     - +0.0 % (+0 % of 14.3 %)
   * - typ_1p20V_25C
     - heaviest
     - 0.698
     - -2.1 % (-7 % of 31.0 %)
     - 0.915
     - -1.6 % (-12 % of 14.1 %)
   * - slow_1p08V_125C
     - lightest
     - 1.039
     - +5.2 % (+25 % of 20.6 %)
     - 1.253
     - +4.4 % (+42 % of 10.4 %)
   * - slow_1p08V_125C
     - nominal
     - 1.093
     - +0.0 % (+0 % of 19.7 %)
     - 1.308
     - -0.0 % (-0 % of 10.0 %)
   * - slow_1p08V_125C
     - heaviest
     - 1.120
     - -2.4 % (-12 % of 19.4 %)
     - 1.336
     - -2.1 % (-22 % of 9.8 %)
   * - fast_1p32V_m40C
     - lightest
     - 0.456
     - -0.9 % (-2 % of 49.2 %)
     - 0.681
     - +2.9 % (+16 % of 18.9 %)
   * - fast_1p32V_m40C
     - nominal
     - 0.452
     - +0.1 % (+0 % of 55.1 %)
     - 0.701
     - +0.1 % (+0 % of 18.4 %)
   * - fast_1p32V_m40C
     - heaviest
     - 0.448
     - +0.8 % (+1 % of 58.4 %)
     - 0.710
     - -1.3 % (-7 % of 18.1 %)

The largest share is 42 % of the tolerance, for T3 under the lightest net at
slow, so every stated threshold still leaves both neighbouring ranges on every
array output. The errors are those of the stated thresholds against the widths
of the run above. The sign-off bench prints the largest share of each boundary
at each corner, and in the sign-off run of ``make`` it printed 13.3, 25.2 and
-1.9 % for T2 and 24.1, 42.3 and 15.6 % for T3 at typical, slow and fast, the
same as this table. The stretch figures of that run lay within 0.005 % of
``char/stretch.toml``.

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
     - 8.378
     - 2.180
     - 8.63
     - 7.54
   * - psc_x1
     - slow_1p08V_125C
     - 14.509
     - 3.410
     - 7.27
     - 6.08
   * - psc_x1
     - fast_1p32V_m40C
     - 5.744
     - 1.607
     - 9.72
     - 9.23
   * - psc4_x1
     - typ_1p20V_25C
     - 5.765
     - 1.202
     - 10.09
     - 17.26
   * - psc4_x1
     - slow_1p08V_125C
     - 9.665
     - 1.758
     - 8.50
     - 13.29
   * - psc4_x1
     - fast_1p32V_m40C
     - 4.149
     - 0.938
     - 11.62
     - 21.75
   * - psc12_array
     - typ_1p20V_25C
     - 4.373
     - 0.900
     - 11.89
     - 41.91
   * - psc12_array
     - slow_1p08V_125C
     - 7.418
     - 1.308
     - 9.87
     - 32.05
   * - psc12_array
     - fast_1p32V_m40C
     - 3.148
     - 0.701
     - 13.90
     - 54.01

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
