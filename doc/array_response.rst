Array response
==============

The array response bench strikes one cell of a psc_x1 array and measures how
long the array output stays high. The readout thresholds T1 to T6 are chosen
from these widths.

Bench
-----

``bench/array_response.py`` reads the psc_x1 netlist that ``signoff extract``
writes (``build/extracted/psc_x1.spice``) and places twelve cells in parallel.
All A inputs are joined and held at 0 V, and all X outputs are joined into one
output node. The output drives input A of the kit's sg13g2_or2_1, with B tied
to VSS, because the array output enters the OR-tree there in the readout block.
The struck cell is a copy of the extracted subcircuit with the Inverter 1 node
n1 as a fifth port. The bench stops with an error if the netlist has no net n1.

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
     - from n1 of the struck cell to VSS
   * - Inverter 2
     - PMOS2
     - from VDD into the output node

The charge is the LET times 10.35 fC per µm of track per MeV cm²/mg in silicon,
over a collection depth of 2 µm. The LETs are the bounds of the ranges of
Table 2 of "Monitoring of Particle Flux and LET Variations with Pulse
Stretching Inverters" (Section III).

The width is the time the output spends above VDD/2, from its first rise
through VDD/2 to the fall that follows, interpolated between time points. An
output that never rises above VDD/2 is no hit. A run fails if the output starts
above VDD/2, is still above it when the record ends, or rises above it a second
time. It also fails if the charge through the source differs from the nominal
charge by 1 % or more, or if the struck node (n1 for Inverter 1, the output for
Inverter 2) moves further against the strike than with it.

The PSP models give ngspice no truncation error, so the time step is fixed at
2 ps. The transient runs to 2.1 ns, which is 20 fall time constants after the
strike starts, and then on until the output is below 5 % of VDD. It then runs
1 ns more, during which the output must stay below that level. A run that has
not settled by 200 ns of simulated time fails. With ``--halve``, every case is
repeated at 1 ps, and the bench fails if a width moves by 1 % or more, or if a
hit appears or disappears.

Each run has its own folder under ``build/bench/array_response/``, holding its
deck, log and waveform, and ngspice runs with one thread. Two runs go at once
by default (``--jobs``). The corners are those of ``signoff/psmon.limits.toml``.

``tests/test_array_response.py`` checks the width measurement on synthetic
waveforms and the injected charge against the hand figure of 103.5 fC at
LET 5. It also compares one width with a second simulation at half the step,
in which ngspice measures the width itself.

Results
-------

The widths were made by ``python3 bench/array_response.py --halve``. It ran
ngspice-45 on the extracted netlist of ``make extract`` with twelve cells at
the three corners, in 48 runs (24 cases at 2 ps, then again at 1 ps).

.. list-table::
   :header-rows: 1

   * - Site
     - LET (MeV cm²/mg)
     - Charge (fC)
     - typ_1p20V_25C (ns)
     - slow_1p08V_125C (ns)
     - fast_1p32V_m40C (ns)
   * - Inverter 1
     - 1
     - 20.7
     - 0.735
     - 3.374
     - no hit
   * - Inverter 1
     - 5
     - 103.5
     - 4.818
     - 8.376
     - 3.303
   * - Inverter 1
     - 30
     - 621
     - 5.035
     - 8.591
     - 3.522
   * - Inverter 1
     - 100
     - 2070
     - 5.164
     - 8.720
     - 3.651
   * - Inverter 2
     - 1
     - 20.7
     - no hit
     - no hit
     - no hit
   * - Inverter 2
     - 5
     - 103.5
     - 0.871
     - 1.889
     - 0.476
   * - Inverter 2
     - 30
     - 621
     - 1.588
     - 2.617
     - 1.123
   * - Inverter 2
     - 100
     - 2070
     - 1.739
     - 2.774
     - 1.268

An Inverter 1 strike of 20.7 fC lies close to its threshold. At typical, n1
falls only to 0.51 V and the output peaks at 0.73 V, so the 0.735 ns hit is a
partial swing and is shorter than every Inverter 2 hit. At fast, the output
peaks at 0.47 V. No Inverter 2 strike of 20.7 fC is a hit at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest change at 1 ps
     - Case
   * - typ_1p20V_25C
     - 0.647 %
     - Inverter 1, 20.7 fC
   * - slow_1p08V_125C
     - 0.183 %
     - Inverter 1, 20.7 fC
   * - fast_1p32V_m40C
     - 0.052 %
     - Inverter 2, 103.5 fC

Apart from the two near-threshold Inverter 1 hits, halving the step moves no
width by more than 0.052 %.

Comparison with the paper
-------------------------

Table 2 of "Monitoring of Particle Flux and LET Variations with Pulse
Stretching Inverters" (Section III) gives width ranges for a 12-cell array at
1.2 V and 27 °C. They are set here beside the typical corner for orientation
only.

.. list-table::
   :header-rows: 1

   * - LET (MeV cm²/mg)
     - Inverter 1, paper (ns)
     - Inverter 1, typical (ns)
     - Inverter 2, paper (ns)
     - Inverter 2, typical (ns)
   * - 1 to 5
     - 4.24 to 4.46
     - 0.735 to 4.818
     - 0.24 to 0.94
     - no hit to 0.871
   * - 5 to 30
     - 4.46 to 4.65
     - 4.818 to 5.035
     - 0.94 to 1.17
     - 0.871 to 1.588
   * - 30 to 100
     - 4.65 to 4.79
     - 5.035 to 5.164
     - 1.17 to 1.30
     - 1.588 to 1.739

The paper finds that the width of either site grows by almost 550 ps from LET 1
to 100. At typical, the growth from LET 5 to 100 is 346 ps for Inverter 1 and
868 ps for Inverter 2, and LET 1 gives no full-swing hit at either site. The
paper used Spectre with a bias-dependent current model, which weakens the
current as the struck node nears the opposite rail. The double exponential used
here keeps driving, so the output of an Inverter 2 strike of 2070 fC rises to
2.16 V at typical and n1 of an Inverter 1 strike of 103.5 fC falls to −0.67 V.
The paper does not state the load on the array output, so the two sets of
widths are not expected to agree.
