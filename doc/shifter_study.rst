Shifter study
=============

The shifter study sets candidate cores for hs_lsup_1 and hs_lsup_4 beside the kit's own level-up,
``sg13g2_LevelUp`` from its I/O library, on the same benches and at the same corners. Every
candidate keeps the cross-coupled sg13_hv_pmos pair. A candidate is a schematic
(``benches/shifter_study/candidates/NAME.cdl``, a subcircuit with ports A Y VDD VSS VDDH whose
latch nodes are named out and outb, out being high and outb low while A is 1, as
``hasp-contention`` expects) and a stick file of the same name for its area. The list of candidates is
``benches/shifter_study/candidates.txt``. Its first entry is today's hs_lsup_1, read in place
from ``cells``.

``make shifter-study`` runs the whole study. It is not part of ``make all`` or CI, because each
candidate takes 140 to 200 s of simulation per netlist (in the run below). The runner is
``benches/shifter_study/study.py``, and it can also be called directly, for example to run one
candidate at one corner::

    $PYTHON_EXE benches/shifter_study/study.py --candidate hs_lsup_1 --corner typ_1p20V_3p30V_25C --jobs 2

A chosen core is run on its extracted netlist as well with
``--extracted NAME=build/extracted/hs_lsup_1.spice`` (through make,
``STUDY_OPTIONS="--extracted ..."``). Every run has its own folder under
``build/shifter_study/runs`` with its deck and log, and each ngspice run uses one thread. The
results go to ``build/shifter_study/results.csv`` (candidate, corner, figure, value, unit, netlist
and run folder), and the table below is written from that file into
``build/shifter_study/table.rst``. A measurement that is missing, is not a number or has not
settled stops the study with the candidate, the corner and the deck, and no results are written.

What is measured
----------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Method
   * - Flip voltage
     - ``hasp-contention``, as signoff runs it for hs_lsup_1. VDD is lowered from the corner's value
       in 10 mV steps, each step waits at least 500 ns after each edge, and a step that has not
       settled counts as a failure. The figure is the lowest step at which the latch still switches
       both ways.
   * - Rise and fall delay
     - ``benches/shifter_study/delay.sp``. A is a straight ramp from 0 to VDD with a 20/80 slew of
       96.6 ps (the library's second slew index) and Y drives 10 fF. The delay runs from A at half
       VDD to Y at half VDDH. Y must be within 10 % of VDDH of its rail at the end of each 200 ns
       window and move less than 10 mV over its last 50 ns.
   * - Rise and fall slew
     - The same run, Y from 20 to 80 % of VDDH.
   * - VDDH current with VDD off
     - ``benches/power_sequencing.sp`` with the candidate in place of hs_lsup_1. VDDH ramps up in
       10 us while VDD stays at 0 V, A is at 0, and the current is averaged over the 10 us before
       VDD starts.
   * - Peak VDDH current
     - The same run, the greatest VDDH current while the supplies ramp in both orders with A at 0
       and at 1. Y must also end within 10 % of its value once both supplies are up.
   * - Area
     - The stick compiled by ``hasp-compile`` into our template, from the LEF's SIZE. For
       ``sg13g2_LevelUp`` it is the box of its cell in the kit's GDS, because the kit's LEF holds
       no macro for it.

Every figure is measured at every corner of both configurations: the four locked corners of
``signoff/hasp.limits.toml`` and the seven stress corners of ``signoff/hasp_stress.limits.toml``
and ``signoff/hasp_stress.toml``. typ_1p20V_3p30V_25C is in both, so there are ten. The table takes
the flip voltage at its worst over the stress corners, the delays and slews at typ, the slowest
delays over the locked corners and both currents at their worst over all ten. Where two corners
share the worst value, both are named.

The kit's cell
--------------

``sg13g2_LevelUp`` is read in place from the kit's ``sg13g2_io.cdl`` and never copied into the
project. The runner writes an ngspice subcircuit of it into ``build/shifter_study/netlists`` with
our port order:

.. list-table::
   :header-rows: 1

   * - Kit port or node
     - In the study
   * - i, o
     - A, Y
   * - vdd, iovdd, vss
     - VDD, VDDH, VSS
   * - net4 (the output inverter's gate)
     - outb
   * - net3
     - out
   * - sub!
     - sub, a node of the subcircuit

The CDL puts the NMOS bulks on the global node sub! and ties sub! to vss through a ptap1
(207.099 ohm). The kit's ngspice ptap1 is a plain resistor, so the tie is written as a resistor of
the same value from VSS to sub. The latch nodes are found from the circuit (the gate of the output
inverter, and the gate of the latch PMOS on it) and renamed, because ``hasp-contention`` probes out
and outb.

With a 100 ps input ramp (a 20/80 slew of 60 ps) the wrapper gives the kit cell's figures in the
architecture, 553 ps rise and 637 ps fall at typ with 10 fF. ``tests/test_shifter_study.py`` holds
that, and it compares hs_lsup_1's delays on its extracted netlist with the Liberty at the same
point.

Candidates
----------

The candidates' rows join the table below as their schematics and sticks are added to the list.

Results
-------

The study run of 2026-12-20 11:30 UTC (``make shifter-study JOBS=2
STUDY_OPTIONS="--extracted hs_lsup_1=build/extracted/hs_lsup_1.spice"``, which ran
``benches/shifter_study/study.py --jobs 2 --extracted hs_lsup_1=build/extracted/hs_lsup_1.spice``)
made every figure of this table, with A's slew at 96.6 ps and 10 fF on Y. It took 248 s for the
92 runs.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Netlist
     - Flip voltage, worst stress corner
     - Rise delay at typ_1p20V_3p30V_25C
     - Fall delay at typ_1p20V_3p30V_25C
     - Rise slew at typ_1p20V_3p30V_25C
     - Fall slew at typ_1p20V_3p30V_25C
     - Slowest rise, locked corners
     - Slowest fall, locked corners
     - VDDH current with VDD off, worst corner
     - Peak VDDH current while the supplies ramp, worst corner
     - Area
   * - sg13g2_LevelUp (kit)
     - schematic
     - 0.95 V at sf_1p08V_3p60V_m40C and ss_1p08V_3p60V_m40C
     - 0.571 ns
     - 0.646 ns
     - 0.111 ns
     - 0.127 ns
     - 1.35 ns at slow_1p08V_3p00V_125C
     - 1.27 ns at slow_1p08V_3p00V_125C
     - 0.000371 uA at sf_1p08V_3p60V_125C
     - 356 uA at fast_1p32V_3p60V_m40C
     - 95.2 um2
   * - hs_lsup_1
     - schematic
     - 0.81 V at ss_1p08V_3p60V_m40C
     - 0.296 ns
     - 1.38 ns
     - 0.160 ns
     - 0.313 ns
     - 0.538 ns at slow_1p08V_3p00V_125C
     - 2.33 ns at slow_1p08V_3p00V_125C
     - 32.6 uA at fs_1p08V_3p60V_125C
     - 68.7 uA at fast_1p32V_3p60V_m40C
     - 116 um2
   * - hs_lsup_1
     - extracted
     - 0.81 V at ss_1p08V_3p60V_m40C
     - 0.358 ns
     - 1.79 ns
     - 0.177 ns
     - 0.398 ns
     - 0.673 ns at slow_1p08V_3p00V_125C
     - 3.06 ns at slow_1p08V_3p00V_125C
     - 46.3 uA at fast_1p32V_3p60V_m40C
     - 68.6 uA at fast_1p32V_3p60V_m40C
     - 116 um2

The kit cell is faster on the falling input, slower on the rising one and smaller, but its latch
stops flipping below 0.95 V, where our locked row asks 0.85 V at every stress corner. Its peak VDDH
current while the supplies ramp is about five times hs_lsup_1's. In the same run hs_lsup_1's VDD-off
current depends on the netlist. On the schematic it is below 0.001 uA at slow_1p08V_3p00V_m40C,
sf_1p08V_3p60V_m40C, sf_1p08V_3p60V_125C and ss_1p08V_3p60V_m40C and 6.96 to 32.6 uA at the other
six corners, while the extracted netlist draws 16.2 to 46.3 uA at every corner. A candidate's
VDD-off current must therefore be judged on its extracted netlist.
