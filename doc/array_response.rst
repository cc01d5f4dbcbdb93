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
     - 3.4358
   * - sense[1]
     - 6.1350
   * - sense[2]
     - 2.0897
   * - sense[3]
     - 3.4038
   * - mean, the bench's load
     - 3.7661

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
extracted cells of the current layouts. It took 227 s with eight runs at once,
for 624 runs at most. Halving the step moved no width by more than 0.283 %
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
     - 8.057
     - 8.284
     - 8.310
     - 8.331
     - 8.415
     - 8.494
     - 8.538
     - 8.593
     - 8.629
     - 8.667
   * - Inverter 1
     - 4
     - 5.276
     - 5.519
     - 5.546
     - 5.567
     - 5.654
     - 5.735
     - 5.781
     - 5.838
     - 5.875
     - 5.914
   * - Inverter 1
     - 12
     - 3.768
     - 4.030
     - 4.058
     - 4.080
     - 4.169
     - 4.253
     - 4.300
     - 4.359
     - 4.397
     - 4.438
   * - Inverter 2
     - 1
     - 1.695
     - 1.856
     - 1.879
     - 1.898
     - 1.976
     - 2.053
     - 2.098
     - 2.153
     - 2.189
     - 2.228
   * - Inverter 2
     - 4
     - 0.334
     - 0.933
     - 0.957
     - 0.976
     - 1.055
     - 1.131
     - 1.175
     - 1.229
     - 1.265
     - 1.303
   * - Inverter 2
     - 12
     - no hit
     - 0.544
     - 0.643
     - 0.667
     - 0.755
     - 0.835
     - 0.880
     - 0.935
     - 0.971
     - 1.008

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
     - 14.253
     - 14.486
     - 14.514
     - 14.537
     - 14.629
     - 14.714
     - 14.763
     - 14.822
     - 14.861
     - 14.902
   * - Inverter 1
     - 4
     - 9.144
     - 9.389
     - 9.418
     - 9.442
     - 9.537
     - 9.625
     - 9.675
     - 9.737
     - 9.777
     - 9.819
   * - Inverter 1
     - 12
     - 6.734
     - 6.995
     - 7.025
     - 7.049
     - 7.147
     - 7.239
     - 7.291
     - 7.355
     - 7.397
     - 7.442
   * - Inverter 2
     - 1
     - 2.820
     - 2.983
     - 3.006
     - 3.026
     - 3.107
     - 3.186
     - 3.232
     - 3.290
     - 3.328
     - 3.368
   * - Inverter 2
     - 4
     - 0.782
     - 1.442
     - 1.465
     - 1.485
     - 1.565
     - 1.642
     - 1.686
     - 1.742
     - 1.778
     - 1.816
   * - Inverter 2
     - 12
     - no hit
     - 0.987
     - 1.016
     - 1.039
     - 1.126
     - 1.207
     - 1.252
     - 1.307
     - 1.343
     - 1.382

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
     - 5.397
     - 5.628
     - 5.654
     - 5.674
     - 5.756
     - 5.832
     - 5.875
     - 5.929
     - 5.965
     - 6.002
   * - Inverter 1
     - 4
     - 3.676
     - 3.931
     - 3.958
     - 3.979
     - 4.063
     - 4.141
     - 4.186
     - 4.241
     - 4.277
     - 4.315
   * - Inverter 1
     - 12
     - 2.576
     - 2.864
     - 2.891
     - 2.913
     - 2.999
     - 3.079
     - 3.124
     - 3.181
     - 3.217
     - 3.257
   * - Inverter 2
     - 1
     - 1.166
     - 1.330
     - 1.352
     - 1.370
     - 1.447
     - 1.522
     - 1.566
     - 1.620
     - 1.655
     - 1.693
   * - Inverter 2
     - 4
     - 0.097
     - 0.687
     - 0.711
     - 0.730
     - 0.809
     - 0.885
     - 0.928
     - 0.982
     - 1.017
     - 1.055
   * - Inverter 2
     - 12
     - no hit
     - 0.295
     - 0.406
     - 0.480
     - 0.570
     - 0.650
     - 0.695
     - 0.750
     - 0.785
     - 0.823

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
on psc4_x1 at every corner, of 0.097 ns at fast, where its detection threshold
is 19.7 fC. The resized psc4_x1 keeps it under a mean routed load up to about
4.7 fF ("Resizing of psc_x1", section Charge budget of Inverter 2). psc12_array
gives no Inverter 2 hit at LET 1 at any corner (38.6, 29.1 and 49.4 fC), which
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
     - 609
     - 533
   * - typ_1p20V_25C
     - 4
     - 637
     - 968
   * - typ_1p20V_25C
     - 12
     - 670
     - no hit at LET 1 (464 from LET 3.5)
   * - slow_1p08V_125C
     - 1
     - 648
     - 548
   * - slow_1p08V_125C
     - 4
     - 676
     - 1034
   * - slow_1p08V_125C
     - 12
     - 708
     - no hit at LET 1 (395 from LET 3.5)
   * - fast_1p32V_m40C
     - 1
     - 605
     - 527
   * - fast_1p32V_m40C
     - 4
     - 639
     - 958
   * - fast_1p32V_m40C
     - 12
     - 681
     - no hit at LET 1 (527 from LET 3.5)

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
     - 3.768 to 4.080
     - 0.24 to 0.94
     - no hit to 0.667
   * - 5 to 30
     - 4.46 to 4.65
     - 4.080 to 4.300
     - 0.94 to 1.17
     - 0.667 to 0.880
   * - 30 to 100
     - 4.65 to 4.79
     - 4.300 to 4.438
     - 1.17 to 1.30
     - 0.880 to 1.008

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
     - 0.667, 31.9 %
     - 1.039, 20.5 %
     - 0.480, 44.9 %
   * - T3
     - 0.880, 14.6 %
     - 1.252, 10.4 %
     - 0.695, 18.4 %
   * - T4
     - 2.388, 57.8 %
     - 4.058, 65.9 %
     - 1.699, 51.6 %
   * - T5
     - 4.080, 5.4 %
     - 7.049, 3.4 %
     - 2.913, 7.3 %
   * - T6
     - 4.300, 3.2 %
     - 7.291, 2.1 %
     - 3.124, 4.2 %

char/thresholds.toml states T2 and T3 at these widths, rounded to 1 ps, and T1
at half of T2, because LET 1 gives no Inverter 2 hit. T4 to T6 are not stated,
because their rungs are not built. T3 has 10.4 % at slow, but 9.9 % under
the heaviest routed net (6.14 fF), so a filter held to 10 % does not resolve it
on that output. T5 and T6 are not resolved at any corner.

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
     - 0.644
     - +3.6 % (+11 % of 32.8 %)
     - 0.855
     - +2.9 % (+20 % of 15.0 %)
   * - typ_1p20V_25C
     - nominal
     - 0.667
     - -0.0 % (-0 % of 31.9 %)
     - 0.880
     - +0.0 % (+0 % of 14.6 %)
   * - typ_1p20V_25C
     - heaviest
     - 0.701
     - -4.8 % (-16 % of 30.6 %)
     - 0.915
     - -3.8 % (-27 % of 14.1 %)
   * - slow_1p08V_125C
     - lightest
     - 0.995
     - +4.4 % (+21 % of 21.2 %)
     - 1.206
     - +3.8 % (+35 % of 10.7 %)
   * - slow_1p08V_125C
     - nominal
     - 1.039
     - +0.0 % (+0 % of 20.5 %)
     - 1.252
     - +0.0 % (+0 % of 10.4 %)
   * - slow_1p08V_125C
     - heaviest
     - 1.101
     - -5.6 % (-29 % of 19.5 %)
     - 1.316
     - -4.8 % (-49 % of 9.9 %)
   * - fast_1p32V_m40C
     - lightest
     - 0.465
     - +3.2 % (+7 % of 45.9 %)
     - 0.679
     - +2.4 % (+13 % of 18.8 %)
   * - fast_1p32V_m40C
     - nominal
     - 0.480
     - +0.1 % (+0 % of 44.9 %)
     - 0.695
     - +0.0 % (+0 % of 18.4 %)
   * - fast_1p32V_m40C
     - heaviest
     - 0.496
     - -3.3 % (-7 % of 44.6 %)
     - 0.717
     - -3.1 % (-17 % of 17.9 %)

The largest share is 49 % of the tolerance, for T3 under the heaviest net at
slow, so every stated threshold still leaves both neighbouring ranges on every
array output. The errors are those of the stated thresholds against the widths
of the run above. The sign-off bench prints the largest share of each boundary
at each corner, and in the run of ``signoff run signoff/psmon.toml`` on the
current layouts it printed -15.6, -28.8 and -7.3 % for T2 and -27.2, -48.8 and
-17.5 % for T3 at typical, slow and fast, the same as this table. The stretch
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
     - 8.538
     - 2.098
     - 9.36
     - 6.65
   * - psc_x1
     - slow_1p08V_125C
     - 14.763
     - 3.232
     - 7.89
     - 5.35
   * - psc_x1
     - fast_1p32V_m40C
     - 5.875
     - 1.566
     - 10.55
     - 8.19
   * - psc4_x1
     - typ_1p20V_25C
     - 5.781
     - 1.175
     - 11.03
     - 15.66
   * - psc4_x1
     - slow_1p08V_125C
     - 9.675
     - 1.686
     - 9.29
     - 12.16
   * - psc4_x1
     - fast_1p32V_m40C
     - 4.186
     - 0.928
     - 12.62
     - 19.89
   * - psc12_array
     - typ_1p20V_25C
     - 4.300
     - 0.880
     - 12.90
     - 38.90
   * - psc12_array
     - slow_1p08V_125C
     - 7.291
     - 1.252
     - 10.71
     - 29.30
   * - psc12_array
     - fast_1p32V_m40C
     - 3.124
     - 0.695
     - 15.09
     - 49.76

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
