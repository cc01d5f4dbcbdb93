Resizing of psc_x1
==================

psc_x1 is sized for SG13G2 by the project's own ngspice runs on twelve cells that
share one output, as the array macro will use them. The adopted cell has a single
0.75 µm NMOS1 finger, a 1.2 µm PMOS2, a PMOS1 of two 0.15/2 µm devices in series
and a 0.15/4 µm NMOS2. It is 12 sites wide (21.77 µm²), against 25 sites
(45.36 µm²) with the sizes of the pulse-stretching paper.

On twelve extracted cells, an Inverter 1 strike of LET 1 is now a full-swing hit
of 3.8 ns at typical, 6.8 ns at slow and 2.6 ns at fast, and the narrowest
Inverter 1 hit is 3.3 to 5.1 times the widest Inverter 2 hit. An Inverter 2
strike of LET 1 is still no hit at any corner. The detection threshold charge of
Inverter 2 is 29 to 50 fC, against 20.7 fC at LET 1.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Adopted (µm)
     - Paper, Table 1 (µm)
   * - NMOS1
     - Inverter 1, sensitive
     - W 0.75, L 0.13, one finger
     - W 6, L 0.13
   * - PMOS1
     - Inverter 1, restoring
     - two in series, each W 0.15, L 2
     - W 0.15, L 1
   * - PMOS2
     - Inverter 2, sensitive
     - W 1.2, L 0.13, one finger
     - W 6, L 0.13
   * - NMOS2
     - Inverter 2, restoring
     - W 0.15, L 4
     - W 0.15, L 6

The paper's sizes are those of Table 1 of "Monitoring of Particle Flux and LET
Variations with Pulse Stretching Inverters" (Section III). They were found with
Spectre and a bias-dependent current model, so they are given for comparison
only.

Bench
-----

``bench/resizing.py`` writes a schematic of each candidate of
``bench/resizing.toml`` and strikes it with the strike, charge, width and run
checks of the array response bench (doc/array_response.rst). Twelve cells share
one output, which drives input A of sg13g2_or2_1 and a stated strap and route
capacitance of 4.8 fF (design review finding 37). The charges are those of LET 1,
5, 30 and 100 MeV cm²/mg, at both sites and at the three corners of the
specification. With ``--netlist``, the same runs are made on an extracted psc_x1
in place of the schematic of the candidate that ``--only`` names. Every ngspice run
has its own folder and one thread, and the runs are spread over the cores
(``--jobs``).

A hit is an output that rises through VDD/2. A hit is full swing when the array
output rises above 90% of VDD and, for an Inverter 1 strike, n1 of the struck cell
also falls below 10% of VDD. Any other hit is partial.

The detection threshold charge of a site is found by a bisection on a log scale
between 1 fC and the charge of LET 100 (2070 fC), in 10 steps, which leaves a
bracket of 0.75%. The stated value is the least charge that gave a hit. Each step
is a run that ends at the first crossing of VDD/2, or at 3 ns. A run without a
crossing counts as a miss only if the output has by then fallen 5% of VDD below
its peak, or never rose above a quarter of VDD. Otherwise the run fails.

The readout ladder places T2 and T3 at the Inverter 2 widths of LET 5 and 30, T5
and T6 at the Inverter 1 widths of LET 5 and 30, T1 at the Inverter 2 width of
LET 1 where there is one, and T4 at the middle of the gap between the widest Inverter 2 hit and the
narrowest Inverter 1 hit. The tolerance of a boundary is the smaller width step
to a neighbouring LET over the width at the boundary, so a threshold that is off by
less than it still leaves both neighbouring ranges. A width below the lowest LET
counts as zero. For T4 it is the gap over the sum of its two widths. A boundary is
resolved when its tolerance reaches the 10% that a filter's row holds, at every
corner.

The bench also gives the input capacitance of A, from the charge drawn on a
rising edge of 0.0966 ns slew, and the leakage power with A low, from an operating
point. Both are taken on one cell driving one sg13g2_or2_1 input, whose own supply
is kept apart. The area in sites and the sensitive drain areas are those that
``layout/psc_x1.py`` draws for the candidate. A sensitive drain area is the Activ
outside GatPoly of the drain columns on n1 (NMOS1) or X (PMOS2), with a column
that two fingers share counted whole and once.

Adoption rule
-------------

A candidate is judged on these parts, in this order:

1. width grows with charge at both sites at every corner (a miss counts as zero
   width, and an equal width as no growth);
2. every Inverter 1 strike from LET 1 up is a full-swing hit at every corner;
3. every Inverter 2 strike from LET 5 up is a full-swing hit at every corner;
4. the narrowest Inverter 1 hit is at least 1.25 times the widest Inverter 2 hit
   at each corner;
5. the cell is at most 25 sites.

Candidates are ranked by the parts they meet, the first part first. The rule
leaves ties open, and many candidates meet every part. Ties are broken by the
number of resolved boundaries, because a boundary that a 10% filter cannot
resolve takes a range out of the readout. Then the lower Inverter 2 threshold
charge at its worst corner wins, because LET 1 is sought at Inverter 2, and then
the smaller cell. Today's sizes (the candidate paper) stay unless a candidate ranks
above them.

Candidates
----------

The table gives the schematic runs of every candidate. A size is given as W
(fingers) for the sensitive devices and as W/L × devices in series for the
restoring ones, in µm. Parts met are written in the order of the rule, 1 for met.
The threshold charges are those of the worst corner.

.. list-table::
   :header-rows: 1

   * - Candidate
     - NMOS1 W (fingers)
     - PMOS1 W/L × stack
     - PMOS2 W (fingers)
     - NMOS2 W/L × stack
     - Sites
     - Area (µm²)
     - Parts met
     - Resolved
     - Inverter 1 Q (fC)
     - Inverter 2 Q (fC)
     - A (fF)
     - Leakage (pW)
   * - paper
     - 6 (8)
     - 0.15/1 × 1
     - 6 (5)
     - 0.15/6 × 1
     - 23
     - 41.73
     - 10101
     - T2
     - 20.8
     - 63.6
     - 11.76
     - 1435.7
   * - base
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 11111
     - T2, T3, T4
     - 13.6
     - 47.2
     - 7.66
     - 794.1
   * - nmos1_0u75
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 12
     - 21.77
     - 11111
     - T2, T3, T4
     - 13.4
     - 46.9
     - 6.41
     - 774.3
   * - nmos1_3u
     - 3 (4)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 15
     - 27.22
     - 11111
     - T2, T3, T4
     - 14.3
     - 47.6
     - 10.15
     - 833.8
   * - nmos1_6u
     - 6 (8)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 19
     - 34.47
     - 10111
     - T2, T3, T4
     - 15.8
     - 48.7
     - 15.15
     - 913.0
   * - pmos2_2u4
     - 1.5 (2)
     - 0.15/2 × 2
     - 2.4 (2)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 11111
     - T2, T3, T4
     - 13.4
     - 49.8
     - 7.66
     - 852.8
   * - pmos2_3u6
     - 1.5 (2)
     - 0.15/2 × 2
     - 3.6 (3)
     - 0.15/4 × 1
     - 14
     - 25.40
     - 10111
     - T2, T4
     - 13.7
     - 54.8
     - 7.66
     - 911.4
   * - pmos2_6u
     - 1.5 (2)
     - 0.15/2 × 2
     - 6 (5)
     - 0.15/4 × 1
     - 17
     - 30.84
     - 10111
     - T2, T4
     - 14.8
     - 62.7
     - 7.66
     - 1028.7
   * - pmos1_1u
     - 1.5 (2)
     - 0.15/1 × 1
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 10101
     - T2, T3
     - 15.2
     - 47.9
     - 4.27
     - 759.2
   * - pmos1_2u
     - 1.5 (2)
     - 0.15/2 × 1
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 10111
     - T2, T3, T4
     - 13.9
     - 46.9
     - 5.47
     - 771.3
   * - pmos1_4u
     - 1.5 (2)
     - 0.15/4 × 1
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 11111
     - T2, T3, T4
     - 13.6
     - 47.2
     - 7.89
     - 796.0
   * - pmos1_3ux2
     - 1.5 (2)
     - 0.15/3 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 16
     - 29.03
     - 11111
     - T2, T3, T4
     - 13.7
     - 47.2
     - 9.51
     - 818.8
   * - pmos1_w0u2
     - 1.5 (2)
     - 0.2/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 11111
     - T2, T3, T4
     - 14.4
     - 47.9
     - 9.42
     - 814.5
   * - nmos2_2u
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/2 × 1
     - 12
     - 21.77
     - 10111
     - T2, T3, T4
     - 10.5
     - 57.3
     - 7.66
     - 467.9
   * - nmos2_6u
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/6 × 1
     - 17
     - 30.84
     - 10111
     - T2, T4
     - 17.0
     - 45.8
     - 7.66
     - 1117.6
   * - nmos2_2ux2
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/2 × 2
     - 13
     - 23.59
     - 10111
     - T2, T3, T4
     - 13.3
     - 47.9
     - 7.66
     - 791.6
   * - nmos2_3ux2
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/3 × 2
     - 17
     - 30.84
     - 11111
     - T2, T4
     - 15.5
     - 46.2
     - 7.66
     - 1118.5
   * - nmos2_2ux3
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/2 × 3
     - 18
     - 32.66
     - 11111
     - T2, T4
     - 15.2
     - 46.5
     - 7.66
     - 1115.1
   * - nmos2_1u5x4
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/1.5 × 4
     - 18
     - 32.66
     - 11111
     - T2, T4
     - 15.1
     - 46.5
     - 7.66
     - 1108.8
   * - nmos2_w0u2
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.2/4 × 1
     - 13
     - 23.59
     - 10111
     - T2, T3, T4
     - 17.0
     - 57.3
     - 7.66
     - 882.1
   * - wide
     - 6 (8)
     - 0.15/2 × 2
     - 2.4 (2)
     - 0.15/4 × 1
     - 19
     - 34.47
     - 10111
     - T2, T3, T4
     - 15.1
     - 51.3
     - 15.15
     - 971.6
   * - sg13g2_inv_1
     - kit cell
     - kit cell
     - kit cell
     - kit cell
     - 3
     - 5.44
     -
     -
     -
     -
     - 2.92
     - 43.5

The candidates change one device at a time from base, apart from paper and wide.
Part 2 separates most candidates, and it is lost mostly at fast, where twelve strong
NMOS2 hold the output against one PMOS2 driven from n1. A wider NMOS1 or PMOS2
adds capacitance on n1, so a LET 1 strike pulls n1 less far. n1 then stays above
10% of VDD (pmos2_3u6, pmos2_6u, wide), or the output peaks at only 1.166 V
against the 1.188 V of 90% (nmos1_6u). A single PMOS1 of 1 or 2 µm leaves the
output at 1.182 and 1.186 V, and the one of 1 µm also restores n1 so soon that
the narrowest Inverter 1 hit is only 1.20 times the widest Inverter 2 hit. An
NMOS2 that is shorter or wider, or a stack of two 2 µm devices, pulls the output
down harder, so Inverter 1 hits stay below 90% of VDD (nmos2_2u, nmos2_w0u2,
nmos2_2ux2). A longer NMOS2 (nmos2_6u and the stacks of 6 µm in all) makes the
step from LET 30 to 100 smaller than 10% of the LET 30 width at slow, so T3 is not
resolved. No candidate, series stacks included, brings the Inverter 2 threshold
charge at its worst corner below 45 fC, more than twice the 20.7 fC of LET 1.

The first three candidates by schematic rank, nmos1_0u75, base and pmos1_4u,
were drawn by ``layout/psc_x1.py`` and extracted by ``signoff extract``, and judged
again on twelve extracted cells. Today's cell was judged on the netlist that
``signoff extract`` wrote for commit 1040279. Its sites are those that the
present generator draws for its sizes, where the committed cell had 25.

.. list-table::
   :header-rows: 1

   * - Candidate
     - NMOS1 W (fingers)
     - PMOS1 W/L × stack
     - PMOS2 W (fingers)
     - NMOS2 W/L × stack
     - Sites
     - Area (µm²)
     - Parts met
     - Resolved
     - Inverter 1 Q (fC)
     - Inverter 2 Q (fC)
     - A (fF)
     - Leakage (pW)
   * - paper
     - 6 (8)
     - 0.15/1 × 1
     - 6 (5)
     - 0.15/6 × 1
     - 23
     - 41.73
     - 10001
     - T2
     - 22.6
     - 73.9
     - 13.30
     - 1430.4
   * - nmos1_0u75
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 12
     - 21.77
     - 11111
     - T2, T3, T4
     - 13.8
     - 50.1
     - 7.17
     - 772.8
   * - base
     - 1.5 (2)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 11111
     - T2, T3, T4
     - 14.2
     - 50.5
     - 8.55
     - 792.3
   * - pmos1_4u
     - 1.5 (2)
     - 0.15/4 × 1
     - 1.2 (1)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 11111
     - T2, T3, T4
     - 14.2
     - 50.9
     - 8.80
     - 794.5
   * - sg13g2_inv_1
     - kit cell
     - kit cell
     - kit cell
     - kit cell
     - 3
     - 5.44
     -
     -
     -
     -
     - 2.92
     - 43.5

nmos1_0u75 keeps its rank after extraction and is adopted. It differs from base
only by one NMOS1 finger in place of two, which takes the sensitive drain area of
Inverter 1 from 0.285 to 0.255 µm² (one edge column in place of one shared
column). It meets part 2 at fast with 6 mV to spare on the output (1.194 V
against 1.188 V) and 0.64 V on n1, and at slow with 33 mV on the output.

Adopted cell
------------

The figures of the adopted cell on twelve extracted cells:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Inverter 1 threshold (fC)
     - 11.80
     - 9.72
     - 13.80
   * - Inverter 1, LET 1 (ns)
     - 3.795 full
     - 6.750 full
     - 2.592 full
   * - Inverter 1, LET 5 (ns)
     - 4.088 full
     - 7.050 full
     - 2.897 full
   * - Inverter 1, LET 30 (ns)
     - 4.305 full
     - 7.288 full
     - 3.106 full
   * - Inverter 1, LET 100 (ns)
     - 4.441 full
     - 7.437 full
     - 3.237 full
   * - Inverter 2 threshold (fC)
     - 38.61
     - 29.09
     - 50.13
   * - Inverter 2, LET 1 (ns)
     - no hit
     - no hit
     - no hit
   * - Inverter 2, LET 5 (ns)
     - 0.624 full
     - 0.980 full
     - 0.445 full
   * - Inverter 2, LET 30 (ns)
     - 0.835 full
     - 1.191 full
     - 0.659 full
   * - Inverter 2, LET 100 (ns)
     - 0.963 full
     - 1.321 full
     - 0.787 full
   * - T1 width (ns), tolerance
     - undefined
     - undefined
     - undefined
   * - T2 width (ns), tolerance
     - 0.624, 33.8 %
     - 0.980, 21.5 %
     - 0.445, 47.9 %
   * - T3 width (ns), tolerance
     - 0.835, 15.4 %
     - 1.191, 10.9 %
     - 0.659, 19.4 %
   * - T4 width (ns), tolerance
     - 2.379, 59.5 %
     - 4.035, 67.3 %
     - 1.689, 53.4 %
   * - T5 width (ns), tolerance
     - 4.088, 5.3 %
     - 7.050, 3.4 %
     - 2.897, 7.2 %
   * - T6 width (ns), tolerance
     - 4.305, 3.2 %
     - 7.288, 2.0 %
     - 3.106, 4.2 %
   * - Narrowest Inverter 1 over widest Inverter 2
     - 3.94
     - 5.11
     - 3.29
   * - A capacitance, rising (fF)
     - 7.17
     - 6.60
     - 7.91
   * - Leakage, A low (pW)
     - 772.8
     - 812.9
     - 2554.3

Today's cell on twelve extracted cells, for comparison:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Inverter 1 threshold (fC)
     - 20.03
     - 17.13
     - 22.57
   * - Inverter 1, LET 1 (ns)
     - 0.710 partial
     - 3.450 partial
     - no hit
   * - Inverter 1, LET 5 (ns)
     - 4.872 full
     - 8.482 full
     - 3.336 full
   * - Inverter 1, LET 30 (ns)
     - 5.090 full
     - 8.697 full
     - 3.555 full
   * - Inverter 1, LET 100 (ns)
     - 5.219 full
     - 8.827 full
     - 3.684 full
   * - Inverter 2 threshold (fC)
     - 61.31
     - 50.50
     - 73.87
   * - Inverter 2, LET 1 (ns)
     - no hit
     - no hit
     - no hit
   * - Inverter 2, LET 5 (ns)
     - 0.834 full
     - 1.826 full
     - 0.450 partial
   * - Inverter 2, LET 30 (ns)
     - 1.688 full
     - 2.804 full
     - 1.184 full
   * - Inverter 2, LET 100 (ns)
     - 1.841 full
     - 2.963 full
     - 1.330 full
   * - T1 width (ns), tolerance
     - undefined
     - undefined
     - undefined
   * - T2 width (ns), tolerance
     - 0.834, 100.0 %
     - 1.826, 53.6 %
     - 0.450, 100.0 %
   * - T3 width (ns), tolerance
     - 1.688, 9.0 %
     - 2.804, 5.7 %
     - 1.184, 12.3 %
   * - T4 width (ns), tolerance
     - undefined
     - 3.206, 7.6 %
     - 2.333, 43.0 %
   * - T5 width (ns), tolerance
     - 4.872, 4.5 %
     - 8.482, 2.5 %
     - 3.336, 6.6 %
   * - T6 width (ns), tolerance
     - 5.090, 2.5 %
     - 8.697, 1.5 %
     - 3.555, 3.6 %
   * - Narrowest Inverter 1 over widest Inverter 2
     - 0.39
     - 1.16
     - 2.51
   * - A capacitance, rising (fF)
     - 13.30
     - 12.72
     - 13.95
   * - Leakage, A low (pW)
     - 1430.4
     - 3807.6
     - 3846.6

Beside sg13g2_inv_1, from the kit's Liberty files:

.. list-table::
   :header-rows: 1

   * - Corner
     - psc_x1 area (µm²)
     - sg13g2_inv_1 area (µm²)
     - psc_x1 A (fF)
     - sg13g2_inv_1 A (fF)
     - psc_x1 leakage (pW)
     - sg13g2_inv_1 leakage (pW)
   * - typ_1p20V_25C
     - 21.77
     - 5.44
     - 7.17
     - 2.92
     - 772.8
     - 43.5
   * - slow_1p08V_125C
     - 21.77
     - 5.44
     - 6.60
     - 2.76
     - 812.9
     - 135.3
   * - fast_1p32V_m40C
     - 21.77
     - 5.44
     - 7.91
     - 3.10
     - 2554.3
     - 79.0

At typical the adopted cell has 4.0 times the area of sg13g2_inv_1, 2.5 times its
input capacitance and 17.7 times its leakage with A low. The sg13g2_inv_1 row of
the candidate table gives the same comparison for every candidate.

The Liberty files of psc_x1 give an A capacitance of 6.99 fF on a rising edge at
typical, and the leakage with A low is the cell_leakage_power, 772.8 pW
(doc/datasheets/psc_x1.rst).

Boundaries
----------

The width steps from LET 30 to LET 100 are set by the 100 ps tail of the strike,
so they are about 0.13 ns at every site and corner whatever the sizes. On the
adopted cell, T2, T3 and T4 are resolved by a 10% filter at every corner. T3 is
the closest, with a tolerance of 10.9% at slow. These boundaries are not resolved
and are not claimed:

.. list-table::
   :header-rows: 1

   * - Boundary
     - Why
     - Tolerance, typ / slow / fast
   * - T1
     - LET 1 gives no Inverter 2 hit, so no width marks the boundary. T1 is
       placed at half of T2.
     - undefined
   * - T5
     - The Inverter 1 width grows 0.29 to 0.31 ns from LET 1 to 5 and 0.21 to
       0.24 ns from LET 5 to 30, on 2.9 to 7.1 ns.
     - 5.3 / 3.4 / 7.2 %
   * - T6
     - The Inverter 1 width grows 0.13 to 0.15 ns from LET 30 to 100.
     - 3.2 / 2.0 / 4.2 %

Channel 1 therefore sorts Inverter 1 hits into one range until the rungs of T5
and T6 get trim or a tighter limit. Both stand on the pending list.

Corners
-------

The boundary widths move from typical to slow and fast as below. The long-L
chain of setflt_m_x1 is built on the same narrow 0.15 µm NMOS as NMOS2, and its
threshold moves 1.61 and 0.68 times, so its stated values follow the array
(doc/readout.rst, Thresholds).

.. list-table::
   :header-rows: 1

   * - Boundary
     - Typical (ns)
     - Slow over typical
     - Fast over typical
   * - T2
     - 0.624
     - 1.571
     - 0.714
   * - T3
     - 0.835
     - 1.427
     - 0.789
   * - T4
     - 2.379
     - 1.696
     - 0.710
   * - T5
     - 4.088
     - 1.725
     - 0.709
   * - T6
     - 4.305
     - 1.693
     - 0.721
   * - setflt_m_x1 threshold
     - 0.626
     - 1.609
     - 0.680

Commands
--------

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - Candidates, schematic
     - ``python3 -m bench.resizing --jobs 5``
   * - nmos1_0u75, extracted
     - ``python3 -m bench.resizing --only nmos1_0u75 --netlist build/extracted/psc_x1.spice --jobs 5``,
       after ``make extract``
   * - base and pmos1_4u, extracted
     - the same, with SIZES of ``layout/psc_x1.py`` and the schematic set to the
       candidate in a copy of the project
   * - paper, extracted
     - the same, on the netlist of ``make extract`` at commit 1040279
   * - sg13g2_inv_1
     - printed by every run above, from the kit's Liberty files

The runs used ngspice-45 with a fixed 2 ps step. Each writes its figures to
``build/bench/resizing/results_*.json`` and its tables to
``build/bench/resizing/tables_*.rst``.
