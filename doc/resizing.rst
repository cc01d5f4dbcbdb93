Resizing of psc_x1
==================

psc_x1 is sized for SG13G2 by the project's own ngspice runs on twelve cells that
share one output, as the array macro uses them. The adopted cell has a single
0.75 µm NMOS1 finger, a 1.0 µm PMOS2 in two fingers that share the X drain, a
PMOS1 of two 0.15/2 µm devices in series and a 0.15/4.5 µm NMOS2. It is 13 sites
wide (23.59 µm²), against 25 sites (45.36 µm²) with the sizes of the
pulse-stretching paper.

On the extracted psc12_array under its routed load, an Inverter 1 strike of LET 1
is a full-swing hit of 3.8 ns at typical, 6.7 ns at slow and 2.6 ns at fast, and
the narrowest Inverter 1 hit is 3.1 to 4.8 times the widest Inverter 2 hit. An
Inverter 2 strike of LET 1 is a hit on psc4_x1 at every corner and on
psc12_array at none. The detection threshold charge of Inverter 2 on twelve
cells is 29 to 49 fC, against 20.7 fC at LET 1, and the
charge budget of the output node shows which parts of the cell and its load set
it.

The study ran in two rounds. The first judged 21 candidates on schematics of
twelve cells and the best three again on extracted cells, and adopted
nmos1_0u75. The second judged changes to nmos1_0u75 on their own extracted
psc4_x1 and psc12_array, with a sixth part for an Inverter 2 hit at LET 1 on
psc4_x1, and adopted pmos2_1u0f2_nmos2_4u5.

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
     - W 1.0, L 0.13, two fingers on one drain
     - W 6, L 0.13
   * - NMOS2
     - Inverter 2, restoring
     - W 0.15, L 4.5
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

The second round adds a sixth part ahead of the tie-break:

6. an Inverter 2 strike of LET 1 is a hit on psc4_x1 at every corner.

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

nmos1_0u75 keeps its rank after extraction and was adopted in the first round. It differs from base
only by one NMOS1 finger in place of two, which takes the sensitive drain area of
Inverter 1 from 0.285 to 0.255 µm² (one edge column in place of one shared
column). It meets part 2 at fast with 6 mV to spare on the output (1.194 V
against 1.188 V) and 0.64 V on n1, and at slow with 33 mV on the output.

Charge budget of Inverter 2
---------------------------

An Inverter 2 strike has to lift X to VDD/2 against everything on X.
``bench/charge_budget.py`` splits the detection threshold charge of each array
into the charge that each part of X holds at VDD/2 and the charge that the NMOS2
devices remove, and compares their sum with the threshold that the array
response bench bisects. It runs on the extracted psc_x1, psc4_x1 and
psc12_array, each driving one sg13g2_or2_1 input and the stated detector load
(0.5 fF, or with ``--at high`` the band's upper edge of 0.9 fF).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Source
   * - PMOS2 drains
     - X of the extracted array ramped to VDD/2 through a probe on every PMOS2
       channel end, with A low and n1 free, in 10 ps and in 20 ps; twice the
       first charge less the second removes the NMOS2 conduction, which grows
       with the ramp time
   * - NMOS2 drains
     - the same ramps, through a probe on every NMOS2 channel end
   * - wiring inside the PSCs
     - the extracted capacitors on X of psc_x1, times the cells, times VDD/2
   * - Metal2 straps
     - the extracted capacitors on X of the array less those of its cells,
       times VDD/2
   * - routed net
     - the mean of the four psc12_array output nets in the SPEF of the routed
       block (bench/route_load.toml), times VDD/2
   * - OR input
     - the same ramps, through a probe on input A of sg13g2_or2_1
   * - NMOS2 conduction to the peak
     - the strike at the bisected threshold: the DC current of one NMOS2, on a
       grid of X and n1, taken along X and n1 of that run from the strike to the
       peak of X, times the cells
   * - strike after the peak
     - the charge that the strike delivers after the peak of X, which NMOS2
       also removes

During the strike, X couples into every n1 through the NMOS2 channel and the
PMOS2 overlap, and n1 rises 0.16 to 0.20 V above VDD, because PMOS1 is too weak
to hold it. Both parts are therefore taken with n1 free. In a trial on
nmos1_0u75 at fast with the gates held at VDD, one PMOS2 and one NMOS2 took
0.53 and 1.78 fC up to VDD/2, against 0.36 and 0.95 fC per cell with n1 free,
and at the peak of X the strike current exceeded the current of the twelve
NMOS2 at a gate of VDD by 26 %. The bench fails when the sum misses the
bisected threshold by more than 10 %.

The budget of the adopted cell (``make charge_budget`` on the extracted cells of
this commit, at the stated detector load of 0.5 fF):

psc_x1, charge in fC:

.. list-table::
   :header-rows: 1

   * - Part
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - PMOS2 drains
     - 0.22
     - 0.21
     - 0.23
   * - NMOS2 drains
     - 0.94
     - 0.84
     - 1.06
   * - wiring inside the PSCs
     - 0.15
     - 0.14
     - 0.17
   * - Metal2 straps
     - 0.00
     - 0.00
     - 0.00
   * - routed net
     - 0.30
     - 0.27
     - 0.33
   * - OR input
     - 1.14
     - 0.97
     - 1.33
   * - NMOS2 conduction to the peak
     - 0.79
     - 0.48
     - 1.14
   * - strike after the peak
     - 0.69
     - 0.35
     - 1.14
   * - Sum
     - 4.23
     - 3.25
     - 5.40
   * - Bisected threshold
     - 4.51
     - 3.45
     - 5.77
   * - Sum over threshold
     - 0.939
     - 0.943
     - 0.936
   * - Threshold without the largest part
     - 3.37 (OR input)
     - 2.48 (OR input)
     - 4.44 (OR input)

psc4_x1, charge in fC:

.. list-table::
   :header-rows: 1

   * - Part
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - PMOS2 drains
     - 0.87
     - 0.84
     - 0.91
   * - NMOS2 drains
     - 3.72
     - 3.29
     - 4.19
   * - wiring inside the PSCs
     - 0.60
     - 0.54
     - 0.66
   * - Metal2 straps
     - 1.08
     - 0.97
     - 1.18
   * - routed net
     - 0.30
     - 0.27
     - 0.33
   * - OR input
     - 1.14
     - 0.97
     - 1.33
   * - NMOS2 conduction to the peak
     - 2.80
     - 1.73
     - 4.00
   * - strike after the peak
     - 2.52
     - 1.26
     - 4.17
   * - Sum
     - 13.03
     - 9.88
     - 16.77
   * - Bisected threshold
     - 13.49
     - 10.16
     - 17.39
   * - Sum over threshold
     - 0.966
     - 0.972
     - 0.965
   * - Threshold without the largest part
     - 9.78 (NMOS2 drains)
     - 6.87 (NMOS2 drains)
     - 13.20 (NMOS2 drains)

psc12_array, charge in fC:

.. list-table::
   :header-rows: 1

   * - Part
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - PMOS2 drains
     - 2.62
     - 2.52
     - 2.72
   * - NMOS2 drains
     - 11.14
     - 9.86
     - 12.56
   * - wiring inside the PSCs
     - 1.81
     - 1.63
     - 1.99
   * - Metal2 straps
     - 3.26
     - 2.94
     - 3.59
   * - routed net
     - 0.30
     - 0.27
     - 0.33
   * - OR input
     - 1.14
     - 0.97
     - 1.33
   * - NMOS2 conduction to the peak
     - 7.99
     - 4.97
     - 11.35
   * - strike after the peak
     - 7.29
     - 3.68
     - 12.15
   * - Sum
     - 35.56
     - 26.85
     - 46.02
   * - Bisected threshold
     - 36.38
     - 27.40
     - 47.23
   * - Sum over threshold
     - 0.978
     - 0.980
     - 0.974
   * - Threshold without the largest part
     - 25.24 (NMOS2 drains)
     - 17.54 (NMOS2 drains)
     - 34.67 (NMOS2 drains)

The sum comes within 2.0 to 6.4 % of the bisected threshold at every corner. The
remainder is the charge that X couples into n1 and the rest of the cell, which
no part counts.

The capacitance of psc12_array by part, as the charge at VDD/2 over VDD/2, in fF:

.. list-table::
   :header-rows: 1

   * - Part
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - PMOS2 drains
     - 4.37
     - 4.67
     - 4.12
   * - NMOS2 drains
     - 18.57
     - 18.26
     - 19.02
   * - wiring inside the PSCs
     - 3.02
     - 3.02
     - 3.02
   * - Metal2 straps
     - 5.44
     - 5.44
     - 5.44
   * - routed net
     - 0.50
     - 0.50
     - 0.50
   * - OR input
     - 1.90
     - 1.80
     - 2.01

The NMOS2 channel is the largest part of twelve cells. Its 0.15 by 4.5 µm gate is
on, so half its channel hangs on X, and it takes 1.52 to 1.59 fF per cell against
0.34 to 0.39 fF for the two PMOS2 fingers. The conduction of NMOS2 and the strike
that arrives after the peak add 9 to 24 fC more, because the peak comes only
when the falling strike current meets the NMOS2 current.

On psc4_x1 at fast, the part of the rule that the first round's cell missed,
the second round moved the budget as below (``make charge_budget`` at commit
fa511e1, routed load 4.46 fF, and at this commit, 0.5 fF):

.. list-table::
   :header-rows: 1

   * - Part
     - nmos1_0u75 (fC)
     - pmos2_1u0f2_nmos2_4u5 (fC)
   * - PMOS2 drains
     - 1.44
     - 0.91
   * - NMOS2 drains
     - 3.79
     - 4.19
   * - wiring inside the PSCs
     - 0.82
     - 0.66
   * - Metal2 straps
     - 1.17
     - 1.18
   * - routed net
     - 2.95
     - 0.33
   * - OR input
     - 1.33
     - 1.33
   * - NMOS2 conduction to the peak
     - 4.90
     - 4.00
   * - strike after the peak
     - 4.55
     - 4.17
   * - Bisected threshold
     - 21.59
     - 17.39

The routed net is the one part that the block sets alone. In the study's run,
under the routed load of that time (4.46 fF), the adopted psc4_x1 detected LET 1
at fast with a threshold of 20.49 fC. A route of the block with sense3 in R0
carried 5.30 fF on average, and psc4_x1 then needed 21.11 fC at fast, 2 % more
than LET 1, so each fF of route adds about 0.7 fC there. The block of this commit
mirrors sense3 so that its output faces its OR gate (doc/readout.rst, Macro
placement and power grid), which brought the mean to 3.16 fF and the threshold
at fast to 19.45 fC, and on the platform's routing tracks the outputs carried
3.77 fF and psc4_x1 needed 19.89 fC. Each output now drives a leaf gate placed
against its X pin, and the stated detector load is 0.5 fF in a band of 0.1 to
0.9 fF ("Readout block", section Detector load). At 0.5 fF psc4_x1 needs 17.39 fC
at fast, and at the band's upper edge 17.65 fC (``python3 -m bench.charge_budget
--at high``), 15 % below LET 1.

The threshold of psc12_array with one part removed and the rest unchanged, in
fC, against 20.7 fC for LET 1:

.. list-table::
   :header-rows: 1

   * - Part removed
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - PMOS2 drains
     - 33.76
     - 24.88
     - 44.51
   * - NMOS2 drains
     - 25.24
     - 17.54
     - 34.67
   * - wiring inside the PSCs
     - 34.57
     - 25.77
     - 45.23
   * - Metal2 straps
     - 33.11
     - 24.46
     - 43.63
   * - routed net
     - 36.08
     - 27.13
     - 46.90
   * - OR input
     - 35.24
     - 26.43
     - 45.90
   * - NMOS2 conduction to the peak
     - 28.39
     - 22.43
     - 35.87
   * - strike after the peak
     - 29.09
     - 23.72
     - 35.07

No part but the NMOS2 channel, removed alone, brings twelve cells to LET 1 at
any corner, and the NMOS2 channel does so only at slow (17.54 fC). The
channel cannot go, because NMOS2 is the device that restores X, and its length
trades channel capacitance against conduction: in the first round a 2 µm NMOS2
raised the worst-corner threshold of twelve cells from 47 to 57 fC, and in the
second round 4.5 and 5 µm lowered it by less than 1 %. The routed net, the OR
input, the straps and the wiring inside the PSCs are set by the block and the
array, and come to 6.5, 5.8 and 7.2 fC at typical, slow and fast. For a
12-cell hit at LET 1, each PSC's share of the PMOS2 drains, the NMOS2 channel, the
NMOS2 conduction and the strike after the peak would then have to stay under
1.18, 1.24 and 1.12 fC, against 2.42, 1.75 and 3.23 fC on the adopted cell.
That is 1.4 to 2.9 times less than today, which no size of the two rounds
comes near, so LET 1 at Inverter 2 on twelve cells stays on the pending list with
these figures.

Second round on extracted arrays
--------------------------------

The second round starts from nmos1_0u75 and changes the devices that the charge
budget names (Charge budget of Inverter 2): PMOS2 narrower or in two
fingers that share one X drain column, NMOS2 longer or as a series stack, and the
X strap of psc4_x1 and psc12_array on Metal3 in place of Metal2.
``bench/candidate_arrays.py`` draws each candidate's psc_x1, psc4_x1 and
psc12_array with the project's generators, writes their schematics into a copy of
the project and extracts them with ``signoff extract``. ``bench/resizing.py
--arrays`` then judges parts 1 to 5 on the extracted psc12_array and part 6 on
the extracted psc4_x1, each driving one sg13g2_or2_1 input and the mean routed
load of the block at the time of the run (4.46 fF), with the strike, width and
threshold of the array response bench (doc/array_response.rst). The input
capacitance and leakage are those of the candidate's own extracted psc_x1.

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
   * - nmos1_0u75
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 12
     - 21.77
     - 111110
     - T2, T3, T4
     - 13.9
     - 53.6
     - 7.17
     - 772.8
   * - pmos2_1u2f2
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (2)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 111110
     - T2, T3, T4
     - 14.0
     - 51.6
     - 7.17
     - 781.0
   * - pmos2_1u0f2
     - 0.75 (1)
     - 0.15/2 × 2
     - 1 (2)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 101111
     - T2, T3, T4
     - 14.2
     - 50.9
     - 7.17
     - 771.3
   * - pmos2_0u8f2
     - 0.75 (1)
     - 0.15/2 × 2
     - 0.8 (2)
     - 0.15/4 × 1
     - 13
     - 23.59
     - 101111
     - T2, T3, T4
     - 14.5
     - 50.1
     - 7.18
     - 760.2
   * - nmos2_4u5
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4.5 × 1
     - 13
     - 23.59
     - 111110
     - T2, T4
     - 14.9
     - 53.2
     - 7.17
     - 853.8
   * - nmos2_5u
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/5 × 1
     - 14
     - 25.40
     - 111110
     - T2, T4
     - 15.8
     - 53.2
     - 7.17
     - 934.8
   * - nmos2_2u5x2
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/2.5 × 2
     - 14
     - 25.40
     - 111110
     - T2, T4
     - 15.1
     - 54.0
     - 7.17
     - 934.0
   * - strap_metal3
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (1)
     - 0.15/4 × 1
     - 12
     - 21.77
     - 111110
     - T2, T3, T4
     - 13.9
     - 53.6
     - 7.17
     - 772.8
   * - pmos2_1u2f2_nmos2_4u5
     - 0.75 (1)
     - 0.15/2 × 2
     - 1.2 (2)
     - 0.15/4.5 × 1
     - 13
     - 23.59
     - 111111
     - T2, T3, T4
     - 14.9
     - 51.3
     - 7.17
     - 862.1
   * - pmos2_1u0f2_nmos2_4u5
     - 0.75 (1)
     - 0.15/2 × 2
     - 1 (2)
     - 0.15/4.5 × 1
     - 13
     - 23.59
     - 111111
     - T2, T3, T4
     - 15.1
     - 50.5
     - 7.17
     - 852.3
   * - pmos2_0u8f2_nmos2_4u5
     - 0.75 (1)
     - 0.15/2 × 2
     - 0.8 (2)
     - 0.15/4.5 × 1
     - 13
     - 23.59
     - 101111
     - T2, T3, T4
     - 15.5
     - 49.8
     - 7.18
     - 841.2
   * - pmos2_0u8f2_nmos2_5u
     - 0.75 (1)
     - 0.15/2 × 2
     - 0.8 (2)
     - 0.15/5 × 1
     - 14
     - 25.40
     - 101111
     - T2, T4
     - 16.5
     - 50.1
     - 7.18
     - 922.2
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

Two PMOS2 fingers on one drain take the drain area on X from 0.408 to 0.19 µm²
and lower the psc4_x1 threshold at fast by 3 %, from 21.6 to 20.9 fC, which is
not yet LET 1. A narrower PMOS2 lowers it further but loses part 2 at fast, where
one PMOS2 must hold the shared output above 90 % of VDD against eleven NMOS2. A
longer NMOS2 conducts less during the strike, but its channel adds as much
capacitance on X, and alone it loses T3 at slow. The Metal3 strap lowers the
capacitance on X by only 3 % (0.08 fF in psc4_x1, 0.29 fF in psc12_array),
because the coupling to A that it saves returns as coupling to the supplies
under the Metal4 stripes.

Two candidates meet all six parts and resolve T2, T3 and T4: PMOS2 of 1.2 or
1.0 µm in two fingers with a 4.5 µm NMOS2. The lower Inverter 2 threshold at its
worst corner breaks the tie, and pmos2_1u0f2_nmos2_4u5 is adopted. Its margins
are small. At fast the LET 1 Inverter 1 hit peaks at 1.189 V against the
1.188 V of part 2, and the LET 1 Inverter 2 strike on psc4_x1 is a partial hit
of 0.058 ns, with a threshold of 20.49 fC against 20.7 fC. The cell is one site
wider than nmos1_0u75. T3 has a tolerance of 10.2 % at slow, against 10.0 %.


Adopted cell
------------

The figures of pmos2_1u0f2_nmos2_4u5 on the extracted psc12_array under the
routed load of the second round's run (4.46 fF):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - Inverter 1 threshold (fC)
     - 13.00
     - 10.71
     - 15.09
   * - Inverter 1, LET 1 (ns)
     - 3.774 full
     - 6.745 full
     - 2.579 full
   * - Inverter 1, LET 5 (ns)
     - 4.087 full
     - 7.061 full
     - 2.917 full
   * - Inverter 1, LET 30 (ns)
     - 4.307 full
     - 7.303 full
     - 3.128 full
   * - Inverter 1, LET 100 (ns)
     - 4.445 full
     - 7.454 full
     - 3.261 full
   * - Inverter 2 threshold (fC)
     - 39.19
     - 29.74
     - 50.50
   * - Inverter 2, LET 1 (ns)
     - no hit
     - no hit
     - no hit
   * - Inverter 2, LET 5 (ns)
     - 0.677 full
     - 1.057 full
     - 0.485 full
   * - Inverter 2, LET 30 (ns)
     - 0.890 full
     - 1.271 full
     - 0.702 full
   * - Inverter 2, LET 100 (ns)
     - 1.018 full
     - 1.401 full
     - 0.830 full
   * - T1 width (ns), tolerance
     - undefined
     - undefined
     - undefined
   * - T2 width (ns), tolerance
     - 0.677, 31.5 %
     - 1.057, 20.2 %
     - 0.485, 44.6 %
   * - T3 width (ns), tolerance
     - 0.890, 14.4 %
     - 1.271, 10.2 %
     - 0.702, 18.3 %
   * - T4 width (ns), tolerance
     - 2.396, 57.5 %
     - 4.073, 65.6 %
     - 1.704, 51.3 %
   * - T5 width (ns), tolerance
     - 4.087, 5.4 %
     - 7.061, 3.4 %
     - 2.917, 7.2 %
   * - T6 width (ns), tolerance
     - 4.307, 3.2 %
     - 7.303, 2.1 %
     - 3.128, 4.2 %
   * - psc4_x1 Inverter 2, LET 1 (ns)
     - 0.318 partial
     - 0.760 full
     - 0.058 partial
   * - Narrowest Inverter 1 over widest Inverter 2
     - 3.71
     - 4.82
     - 3.11
   * - A capacitance, rising (fF)
     - 7.17
     - 6.60
     - 7.91
   * - Leakage, A low (pW)
     - 852.3
     - 738.0
     - 2858.8

The first round's cell, nmos1_0u75, on twelve extracted psc_x1 with a stated
strap of 4.8 fF:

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

The cell with the paper's sizes on twelve extracted cells, for comparison:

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
     - 23.59
     - 5.44
     - 7.17
     - 2.92
     - 852.3
     - 43.5
   * - slow_1p08V_125C
     - 23.59
     - 5.44
     - 6.60
     - 2.76
     - 738.0
     - 135.3
   * - fast_1p32V_m40C
     - 23.59
     - 5.44
     - 7.91
     - 3.10
     - 2858.8
     - 79.0

At typical the adopted cell has 4.3 times the area of sg13g2_inv_1, 2.5 times its
input capacitance and 19.6 times its leakage with A low. The sg13g2_inv_1 row of
the candidate table gives the same comparison for every candidate.

The Liberty files of psc_x1 give an A capacitance of 7.01 fF on a rising edge at
typical, and the leakage with A low is the cell_leakage_power, 852.3 pW
(doc/datasheets/psc_x1.rst).

Boundaries
----------

The width steps from LET 30 to LET 100 are set by the 100 ps tail of the strike,
so they are about 0.13 ns at every site and corner whatever the sizes. On the
adopted cell, T2, T3 and T4 are resolved by a 10% filter at every corner. T3 is
the closest, with a tolerance of 10.2% at slow. These boundaries are not resolved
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
     - The Inverter 1 width grows 0.31 to 0.34 ns from LET 1 to 5 and 0.21 to
       0.24 ns from LET 5 to 30, on 2.9 to 7.1 ns.
     - 5.4 / 3.4 / 7.2 %
   * - T6
     - The Inverter 1 width grows 0.13 to 0.15 ns from LET 30 to 100.
     - 3.2 / 2.1 / 4.2 %

Channel 1 therefore sorts Inverter 1 hits into one range until the rungs of T5
and T6 get trim or a tighter limit. Both stand on the pending list.

Corners
-------

The boundary widths of the adopted cell in the second round's run move from
typical to slow and fast as below. The long-L chain of setflt_m_x1 is built on
the same narrow 0.15 µm NMOS as NMOS2, and its threshold moves 1.62 and 0.68
times against 1.56 and 0.72 for T2, so its error against the array spreads by
about 9 % over the corners (doc/readout.rst, Thresholds).

.. list-table::
   :header-rows: 1

   * - Boundary
     - Typical (ns)
     - Slow over typical
     - Fast over typical
   * - T2
     - 0.677
     - 1.561
     - 0.717
   * - T3
     - 0.890
     - 1.427
     - 0.788
   * - T4
     - 2.396
     - 1.700
     - 0.711
   * - T5
     - 4.087
     - 1.728
     - 0.714
   * - T6
     - 4.307
     - 1.696
     - 0.726
   * - setflt_m_x1 threshold
     - 0.684
     - 1.617
     - 0.678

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
   * - Second round, extracted arrays
     - ``make resizing_arrays``, which runs ``python3 -m bench.candidate_arrays``
       and ``python3 -m bench.resizing --today nmos1_0u75 --arrays ...``, at
       commit fa511e1 with bench/route_load.toml of that commit
   * - Charge budget
     - ``make charge_budget``, which runs ``python3 -m bench.charge_budget
       --corners typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C``
   * - sg13g2_inv_1
     - printed by every run above, from the kit's Liberty files

The runs used ngspice-45 with a fixed 2 ps step. Each writes its figures to
``build/bench/resizing/results_*.json`` and its tables to
``build/bench/resizing/tables_*.rst``, and the charge budget to
``build/bench/charge_budget/``. The second round took 795 s on eight
cores for twelve candidates.
