Shifter study
=============

The shifter study sets candidate cores for hs_lsup_1 and hs_lsup_4 beside the kit's own level-up,
``sg13g2_LevelUp`` from its I/O library, on the same benches and at the same corners. Every
candidate keeps the cross-coupled sg13_hv_pmos pair. A candidate is a schematic
(``benches/shifter_study/candidates/NAME.cdl``, a subcircuit with ports A Y VDD VSS VDDH whose
latch nodes are named out and outb, out being high and outb low while A is 1, as
``hasp-contention`` expects) and a stick file of the same name for its area. The list of candidates is
``benches/shifter_study/candidates.txt``. Its last entry is hs_lsup_1 as it is built now, read in place
from ``cells``, and lsup_first keeps hs_lsup_1 as first built.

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

Every candidate keeps the plain latch's floorplan (NMOS below the VDDH strip, the VDDH PMOS in
the island under it, the thin input PMOS in the VDD band) and its input inverter, pull-downs and
cross-coupled sg13_hv_pmos pair. They differ in how the latch pulls up and in what drives Y.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Candidate
     - Circuit
   * - lsup_first
     - hs_lsup_1 as first built: latch PMOS 0.3/2.0 um, pull-downs 2.2/0.45 um, an output inverter
       of 0.3/0.45 and 0.68/0.40 um on outb
   * - lsup_resized
     - the plain latch resized: latch PMOS 0.3/1.6 um, each pull-down two fingers of 2.2 um
   * - lsup_skewed
     - lsup_resized with the output NMOS at 1.2 um, so that Y switches early on the slow rise of
       outb
   * - lsup_split
     - latch PMOS 0.3/2.4 um, an input inverter of 1.0/1.9 um, and an output stage whose PMOS
       (0.68/0.40 um) is gated by outb while its pull-down (two fingers of 2.2/0.45 um) is gated
       straight by inb
   * - lsup_rcc
     - each latch node pulled up through a 0.3/0.4 um PMOS gated by the node itself in series with
       one gated by the other node, beside a weak cross-coupled keeper of 0.3/2.0 um
   * - lsup_rcc_split
     - the pull-up of lsup_rcc with the output stage of lsup_split

The pull-up of lsup_rcc and lsup_rcc_split follows "Low Power and High Speed Voltage Level
Shifter Based on Cross Coupled Pull Up Network", sections Reference Circuit and Waveforms and
Netlist, a public description of the circuit that was read in full. It credits a journal paper
that was not read, and nothing here is taken from that paper. The keeper is ours, because without
it the high node stalled about 0.4 V short of VDDH. No readable source was found for the output
stage of lsup_split, so it is named by its circuit.

Results
-------

Every figure of this table comes from the shifter study run of 2026-12-20 13:09 UTC
(``make shifter-study JOBS=6 STUDY_OPTIONS="--extracted hs_lsup_1=build/extracted/hs_lsup_1.spice
--extracted hs_lsup_4=build/extracted/hs_lsup_4.spice"``), 339 runs in 367 s, with A's slew at
96.6 ps and 10 fF on Y. Its results are kept in ``doc/results/shifter_study.csv``.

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
   * - lsup_first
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
   * - lsup_resized
     - schematic
     - 0.77 V at ss_1p08V_3p60V_m40C
     - 0.242 ns
     - 1.26 ns
     - 0.155 ns
     - 0.294 ns
     - 0.407 ns at slow_1p08V_3p00V_125C
     - 2.13 ns at slow_1p08V_3p00V_125C
     - 0.000496 uA at fs_1p08V_3p60V_125C
     - 73.8 uA at fast_1p32V_3p60V_m40C
     - 123 um2
   * - lsup_skewed
     - schematic
     - 0.77 V at ss_1p08V_3p60V_m40C
     - 0.277 ns
     - 1.15 ns
     - 0.163 ns
     - 0.231 ns
     - 0.478 ns at slow_1p08V_3p00V_125C
     - 1.98 ns at slow_1p08V_3p00V_125C
     - 0.000497 uA at fs_1p08V_3p60V_125C
     - 117 uA at fast_1p32V_3p60V_m40C
     - 123 um2
   * - lsup_split
     - schematic
     - 0.80 V at ss_1p08V_3p60V_m40C
     - 0.324 ns
     - 0.301 ns
     - 0.192 ns
     - 0.402 ns
     - 0.575 ns at slow_1p08V_3p00V_125C
     - 0.934 ns at slow_1p08V_3p00V_125C
     - 0.000310 uA at fs_1p08V_3p60V_125C
     - 2.30 uA at ss_1p08V_3p60V_m40C
     - 123 um2
   * - lsup_rcc
     - schematic
     - 0.79 V at ss_1p08V_3p60V_m40C
     - 0.378 ns
     - 0.741 ns
     - 0.181 ns
     - 0.198 ns
     - 0.745 ns at slow_1p08V_3p00V_125C
     - 1.34 ns at slow_1p08V_3p00V_125C
     - 28.3 uA at fast_1p32V_3p60V_m40C
     - 90.6 uA at fast_1p32V_3p60V_m40C
     - 142 um2
   * - lsup_rcc_split
     - schematic
     - 0.79 V at ss_1p08V_3p60V_m40C
     - 0.372 ns
     - 0.289 ns
     - 0.204 ns
     - 0.298 ns
     - 0.711 ns at slow_1p08V_3p00V_125C
     - 0.749 ns at slow_1p08V_3p00V_125C
     - 0.000333 uA at fs_1p08V_3p60V_125C
     - 2.43 uA at fs_1p08V_3p60V_125C
     - 145 um2
   * - hs_lsup_1
     - schematic
     - 0.80 V at ss_1p08V_3p60V_m40C
     - 0.364 ns
     - 0.205 ns
     - 0.230 ns
     - 0.150 ns
     - 0.640 ns at slow_1p08V_3p00V_125C
     - 0.383 ns at slow_1p08V_3p00V_125C
     - 0.000307 uA at fs_1p08V_3p60V_125C
     - 4.27 uA at ss_1p08V_3p60V_m40C
     - 138 um2
   * - hs_lsup_1
     - extracted
     - 0.80 V at ss_1p08V_3p60V_m40C
     - 0.397 ns
     - 0.197 ns
     - 0.233 ns
     - 0.150 ns
     - 0.723 ns at slow_1p08V_3p00V_125C
     - 0.369 ns at slow_1p08V_3p00V_125C
     - 0.00108 uA at fs_1p08V_3p60V_125C
     - 8.30 uA at fs_1p08V_3p60V_125C
     - 138 um2
   * - hs_lsup_4
     - schematic
     - 0.79 V at ss_1p08V_3p60V_m40C
     - 0.219 ns
     - 0.227 ns
     - 0.0894 ns
     - 0.229 ns
     - 0.387 ns at slow_1p08V_3p00V_125C
     - 0.564 ns at slow_1p08V_3p00V_125C
     - 0.000574 uA at fs_1p08V_3p60V_125C
     - 16.1 uA at ss_1p08V_3p60V_m40C
     - 167 um2
   * - hs_lsup_4
     - extracted
     - 0.80 V at ss_1p08V_3p60V_m40C
     - 0.248 ns
     - 0.214 ns
     - 0.0949 ns
     - 0.261 ns
     - 0.451 ns at slow_1p08V_3p00V_125C
     - 0.637 ns at slow_1p08V_3p00V_125C
     - 0.00213 uA at fs_1p08V_3p60V_125C
     - 23.1 uA at fast_1p32V_3p60V_m40C
     - 167 um2

In the plain latch the fall waits for outb to rise through the long latch PMOS, which the flip row
needs, so resizing and skewing the output inverter gain little on the fall (1.15 to 1.26 ns at
typ). lsup_split does not wait: Y's pull-down follows inb, which rises as soon as A falls, and it
wins against the output PMOS until outb is up. That puts both edges within 0.5 ns at typ, on the
extracted netlist too, keeps the flip voltage at 0.80 V at the worst stress
corner, and, because inb is at 0 V while VDD is off, leaves the output stage no path from VDDH
whatever level outb takes. The regulated pull-up of lsup_rcc_split gives the same figures with a
faster slow-corner fall, but needs six more sites. The fight between the output PMOS and the
pull-down costs energy: 265 fC from VDDH per cycle at 10 fF against 111 fC for lsup_first, in
runs of 2026-12-20 made while the candidates were sized, whose scripts were not kept.

The VDDH current with VDD off depends on the state the latch powers up in, and this bench takes
whichever state it finds. With the latch leaned each way by 2 fF on out or on outb, in those same
runs, lsup_resized drew up to 49.1 uA and lsup_skewed up to
113.9 uA at fast_1p32V_3p60V_m40C, while lsup_split and lsup_rcc_split stayed under 1e-4 uA in
both states at the four locked corners. lsup_skewed also breaks the 100 uA limit on the peak
current while the supplies ramp.

lsup_split is the chosen core. Its review (design review, row 45) found that with two pull-down
fingers and inb at 1.08 V, Y stops on a shelf at 50 to 69 % of VDDH at the 3.6 V stress corners
until outb is up, so hs_lsup_1 is built on it with four fingers of Y's pull-down. On its
extracted netlist it rises in 0.397 ns and falls in 0.197 ns at typ with 10 fF, within the aim
of 0.5 ns. It misses the area aim: 137.9 um2 (38 sites), against the kit cell's 95.2 um2. No
candidate came below 34 sites in this floorplan, because the flip row needs a latch PMOS of about
2 um or more and the compiler draws no HV PMOS narrower than 0.3 um. A VDDH band in place of the VDD band in the
shifters was estimated at about 29 sites, which still misses 95.2 um2, and is not built.

The kit cell is faster on its rise, slower on its fall and smaller, but its latch stops flipping
below 0.95 V, where our locked row asks 0.85 V at every stress corner, and its peak VDDH current
while the supplies ramp is 356 uA.

hs_lsup_4 takes the same core with an output stage of drive 4: four output PMOS fingers of
0.64/0.40 um on outb, eight fingers of Y's pull-down on inb, two fingers on each latch pull-down
and a latch PMOS of 0.3/1.1 um, so that outb comes up about twice as hard against four times the
gate, and a two-finger input inverter for the ten gates on inb. It is 46 sites (166.9 um2). With
four times the load (40 fF) it is as fast as hs_lsup_1 with 10 fF: 333 and 306 ps on its extracted
netlist at typ, in the runs of 2026-12-20 made while it was sized (not kept).

