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
A stated capacitance of 4.8 fF to VSS stands for the strap of the array macro and
its route to the OR-tree (about 11.3 µm and 40 µm, design review finding 37),
until the extracted psc12_array and its routed net take its place.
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

The widths were made by ``python3 -m bench.array_response --halve --jobs 6``. It
ran ngspice-45 on the extracted netlist of ``make extract`` for the resized psc_x1
(doc/resizing.rst) with twelve cells at the three corners, in 48 runs (24 cases
at 2 ps, then again at 1 ps).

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
     - 3.795
     - 6.750
     - 2.592
   * - Inverter 1
     - 5
     - 103.5
     - 4.088
     - 7.050
     - 2.897
   * - Inverter 1
     - 30
     - 621
     - 4.305
     - 7.288
     - 3.106
   * - Inverter 1
     - 100
     - 2070
     - 4.441
     - 7.437
     - 3.237
   * - Inverter 2
     - 1
     - 20.7
     - no hit
     - no hit
     - no hit
   * - Inverter 2
     - 5
     - 103.5
     - 0.624
     - 0.980
     - 0.445
   * - Inverter 2
     - 30
     - 621
     - 0.835
     - 1.191
     - 0.659
   * - Inverter 2
     - 100
     - 2070
     - 0.963
     - 1.321
     - 0.787

Every hit is full swing (doc/resizing.rst, Bench). An Inverter 1 strike of
20.7 fC drives n1 below 0 V and the output above 90% of VDD at every corner. No
Inverter 2 strike of 20.7 fC is a hit at any corner. The detection threshold
charge of Inverter 2 is 38.6, 29.1 and 50.1 fC at typical, slow and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest change at 1 ps
     - Case
   * - typ_1p20V_25C
     - 0.029 %
     - Inverter 2, 621 fC
   * - slow_1p08V_125C
     - 0.022 %
     - Inverter 2, 621 fC
   * - fast_1p32V_m40C
     - 0.023 %
     - Inverter 2, 2070 fC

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
     - 3.795 to 4.088
     - 0.24 to 0.94
     - no hit to 0.624
   * - 5 to 30
     - 4.46 to 4.65
     - 4.088 to 4.305
     - 0.94 to 1.17
     - 0.624 to 0.835
   * - 30 to 100
     - 4.65 to 4.79
     - 4.305 to 4.441
     - 1.17 to 1.30
     - 0.835 to 0.963

The paper finds that the width of either site grows by almost 550 ps from LET 1
to 100. At typical, the growth from LET 1 to 100 is 646 ps for Inverter 1, and
from LET 5 to 100 it is 339 ps for Inverter 2, which gives no hit at LET 1. The
paper used Spectre with a bias-dependent current model, which weakens the
current as the struck node nears the opposite rail. The double exponential used
here keeps driving, so the struck node passes the rail (n1 of an Inverter 1
strike of 20.7 fC falls to −0.60 V at typical). The paper does not state the load
on the array output, so the two sets of widths are not expected to agree.
