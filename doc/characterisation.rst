Characterisation
================

Every Liberty file of the library is made by ``hasp-char`` from our own ngspice runs on the
netlist that ``signoff extract`` writes into ``build/extracted``. signoff's arcs check extracts
the layout again in its own run, with the same flow, and simulates that netlist. In the signoff
run of 2026-12-20 (10:15 UTC) its netlists of hs_lsup_1, hs_lsdn_2, hs_isolo_1 and hs_isohi_1 had
the same devices as ours and the same capacitance between every pair of nets to within 5 parts
in a million, split differently into parallel capacitors (see below). The extraction we might
make ourselves differs from it by more than the 5 % that the check allows, so we never
characterise anything else.

``make characterise`` runs it for every cell at the four locked corners of
``signoff/hasp.limits.toml`` and writes ``build/views/lib/hasp_CORNER.lib``. ``make views``
copies the four files into ``views/lib`` for a commit.

Magic does not write the same netlist twice. The coupling capacitance between two nets comes
out split into a different set of parallel capacitors from one extraction to the next (for
hs_inv_1, 16 capacitors in one run and 12 in another, with equal sums), and that moved some
energy entries by 1.5 % and every Verilog delay in its last digits. ``hasp-char`` therefore
merges the parallel capacitors of each pair of nets and rounds the sum to four digits before it
simulates, and keeps the merged copy in ``build/char/netlists``. The sum is taken exactly on the
decimal values and rounded half up, because a binary sum can fall on either side of a tie
(1.002e-17 + 2.6413e-16 against a single 2.7415e-16, which Magic wrote for hs_isohi_1 in one
run and not in the other). Both extractions then give the same Liberty to the last digit, so the
views are the same on every build.

What is measured
----------------

``hasp-char`` reads each cell's stick file for its ports, pin supplies and functions. An arc runs
from every input in an output's function to that output. The side inputs are held in every state
that lets the arc through, each state is simulated, and the worst value of each table entry is
kept, so no ``when`` is needed on a timing group. A function that is not unate in some input
stops the run, because no cell needs that yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is taken
   * - cell_rise, cell_fall
     - 50 % of the input swing to 50 % of the output swing
   * - rise_transition, fall_transition
     - 20 % to 80 % of the output swing, written as measured (slew_derate_from_library is 1)
   * - rise_power, fall_power
     - one internal_power group per supply that the cell draws from, named by related_pg_pin:
       the energy from that supply in the window of that output edge, less its static power in
       the settled state over the window and, for a rising output, less the energy that went into
       the load from the output's own supply (its integrated current times the output swing,
       which is C V\ :sup:`2` once the output has settled)
   * - max_capacitance
     - the largest load at which every rise_transition and fall_transition of the output stays
       within the last input slew index (2.5074 ns), at every corner of the run, interpolated
       linearly between the loads and rounded down to 0.1 fF
   * - capacitance
     - input charge over the input swing, at 0.0966 ns and 23.4 fF, the worst side state for each
       edge, and the mean of the two edges
   * - leakage_power
     - an operating point in every input state, one group per state and per supply that the cell
       draws from, named by related_pg_pin; the power of a high input (gate leakage flows in from
       it and through the cell) counts with that input's supply, where its driver sits;
       cell_leakage_power is the worst state's total
   * - area
     - the SIZE of the cell's LEF

A cell draws from a supply when a device's source or drain, a PMOS body (the NWell band on VDD,
a VDDH island on VDDH) or a well tie is on it, as its stick file says. The VDDH strip crosses
every cell, but in hs_inv_1 and the isolation cells it only couples to the signal nets, so they
get groups for VDD alone. That coupling moves charge into VDDH on one edge and back on the next,
so it adds nothing over a cycle: for hs_inv_1 at the typical corner the two edges differ by
less than 1 % of the rise energy, which ``test_energy_of_each_edge_against_a_second_simulation``
requires. The energy tables of an arc take the worst side state for each entry, and the split of
that entry over the supplies is the one of the same state, so the groups add up to it.

An output's slew grows with its load, and past the last input slew of the tables no tool can
look up the next stage's delay. max_capacitance is therefore set at the load where the output's
slew reaches 2.5074 ns, the worst of all arcs, edges, input slews and corners deciding, so the
same value stands in every corner's file. hs_lsup_1's Y gets 102.9 fF, set by its rise slew at
slow_1p08V_3p00V_125C, and every other output keeps 300 fF, the largest load of the tables, because
its slew stays within 2.5074 ns up to there (hs_lsup_4's included). ``tests/test_liberty_sta.py``
loads each output in OpenSTA with its max_capacitance and the first and the last input slew at
every corner and requires no slew violation, then 0.2 fF more and requires a capacitance violation on every output. An output
with no arc (a tie) keeps the largest load.

The load's own charge is used rather than C V\ :sup:`2` because at 300 fF the internal energy is
only 2 % of what the supply delivers, and the two integrals then share their step errors. With
C V\ :sup:`2` the two extractions above gave energies up to 1.5 % apart, and with the load's
charge 0.1 %, before the merge made them equal.

Pins swing between VSS and their own supply, so an output on VDDH is measured against VDDH and
an input on VDDH is driven to VDDH. The tables are 7 by 7, on the slew and load indices of the
kit's stdcell Liberty (0.0186 to 2.5074 ns, 1 to 300 fF).

The decks
---------

There is one deck per cell, arc, side state, corner and input slew. The input is a straight
ramp whose full length is the table slew divided by 0.6. It rises 0.1 ns into the run and falls
again one window after the end of its rise, and the run ends one window after the end of the
fall, so one transient gives both output edges of one table point. The seven loads of a table row
run one after the other in the same ngspice process (``alter`` on the load), which saves the model
loading for six of them. After each edge the output must have settled within 2 % of its rail
before the next edge, or the run stops. Leakage has one more deck per cell and corner.

The window is at least 10 ns, and an arc gets a longer one where its output is slow to settle. A
settling probe runs first for every arc, side state and corner, at the smallest slew and the
largest load, where the output settles last, with 100 ns after each edge. It measures when the
output last enters the 2 % band after each edge. The arc's window at that corner is the longest of
those times over its side states and edges, times 1.5, rounded up to a whole ns. A probe whose
output is not within 2 % at the end of its 100 ns stops the run. The 2 % check on every table deck
stays as it is, so a table point that settles later than its probe stops the run too.

hs_lsup_1 as first built needed this. Its falling input waited for the long latch PMOS, and at 300 fF its output
settled 10.1 ns after the input edge at the typical corner, 16.5 ns at slow_1p08V_3p00V_125C,
12.3 ns at slow_1p08V_3p00V_m40C and 7.2 ns at fast_1p32V_3p60V_m40C (probe decks run one by one on the
schematic netlist at 18.6 ps). The fixed 10 ns of the earlier hasp-char is too short at three
corners, and that version stopped at the first deck of the typical corner. In the hasp-char runs on
hs_lsup_1's schematic netlist (see Run time) the windows are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Window (ns)
   * - typ_1p20V_3p30V_25C
     - 16
   * - slow_1p08V_3p00V_125C
     - 25
   * - slow_1p08V_3p00V_m40C
     - 19
   * - fast_1p32V_3p60V_m40C
     - 11

hs_inv_1's probes settle within 3.5 ns at every corner, so it keeps 10 ns, and its decks and its
Liberty are the same as before the probe. ``hasp-char`` prints every window that is longer than 10 ns.

Every deck uses the same transient settings:

.. code-block:: text

   .options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16
   tran 10p TSTOP 0 50p

Gear integration with trtol 0.15 and reltol 1e-3 are the settings of signoff's own arcs check,
and the 50 ps cap on the step keeps long runs from striding across an edge. ``chgtol`` needs a
word. ngspice's default of 1e-14 C is ten times the charge of a 1 fF node at 1 V, and with it the
20/80 slews at the smallest table point came out 6 to 7 % high. With 1e-16 C they are within
1 % of a run at a 0.1 ps step. These figures are from hs_inv_1 at fast_1p32V_3p60V_m40C, slew
18.6 ps and load 1 fF, in hand-run decks made while the characteriser was written: the fall slew
was 9.26 ps with the default chgtol, 8.81 ps with 1e-16 C and 8.75 ps at a 0.1 ps step. The test
``test_smallest_point_matches_a_fine_step_run`` repeats the comparison on every CI run and
requires 2 %.

Runs and failures
-----------------

The probe decks of all cells and corners go into one pool, and then every table and leakage deck
into another. ``--jobs N`` sets how many ngspice processes run at once (the default is the number
of cores), and each worker runs in its own folder under ``build/char/run`` with one thread
(``set num_threads=1``). Decks and logs stay under ``build/char/decks/CELL/CORNER``. The same
options always give the same files, which signoff's rebuilt check relies on.

A simulation that fails, an ngspice error line, or a measurement that is missing or not a number
stops the whole run with the cell, arc, corner and deck named, and a failed ngspice run is
reported with the error line from its log. Nothing becomes a zero or a skipped table entry.

Before any deck runs, each netlist is checked against its stick file: the subcircuit must have
the stick's ports in the stick's order (the testbench connects them by position), hold a
transistor of every model the stick draws and nothing else, and give each device only numbers
and parameters that the kit's model takes, because ngspice ignores a parameter name it does not
know. A corner of the limits file must give every key the characteriser uses (name, process,
vdd, temp and VDDH's voltage), so a missing ``temp`` stops the run rather than characterising
at 0 C. ``--jobs`` takes a whole number from 1 to 1024.

Level shifters
--------------

A cell with an output on another supply than an input of its function is a level shifter. The
supplies come from the ``port`` lines of its stick file, so hs_lsup_1 (A on VDD, Y on VDDH) is one
and hs_inv_1 is not. A shifter's Liberty carries these attributes, and a cell that is no shifter
carries none of them:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Group
     - Attribute
     - Value
   * - cell
     - is_level_shifter
     - true
   * - cell
     - level_shifter_type
     - LH where the output's supply is the higher one at the corner, HL where it is the lower one
   * - cell
     - input_voltage_range, output_voltage_range
     - the least and greatest voltage of the data inputs' and the outputs' supplies over the four
       locked corners, so (1.08, 1.32) and (3, 3.6) for hs_lsup_1 in every corner's file
   * - pin, every input
     - input_signal_level
     - the input's own supply (VDD on A of hs_lsup_1)
   * - pin, data inputs
     - level_shifter_data_pin
     - true
   * - pg_pin (VDD)
     - std_cell_main_rail
     - true

The Liberty Reference Manual puts the two voltage ranges in the cell group, as the sky130 kit's
shifters have them. related_power_pin stays each pin's own supply, VDD on A and VDDH on Y. Both
supplies are primary_power, and std_cell_main_rail marks the one that the row's rail joins. In
every cell that is VDD, the Metal1 rail at the top edge, while VDDH is the strip that the block
feeds with its own stripes, so VDD is the main rail of both shifters.
signoff's liberty check, which reads the Liberty with OpenSTA and Yosys, judges these attributes
on every run, and it passes on hs_lsup_1 in the run that doc/results/hasp_values.csv records.

hs_lsup_1 draws from both supplies, so each of its arcs has an internal_power group for VDD and
one for VDDH, and its leakage has both in every state. VDDH gives most of the energy. In the
second simulation that ``test_shifter_energy_from_both_supplies`` runs on the schematic netlist
(typical corner, 18.6 ps, 23.4 fF, one edge), VDDH delivers 363 fJ while Y rises, of which 255 fJ
goes into the load, and VDD less than 1 fJ. While Y falls, VDDH delivers 142 fJ and VDD 12 fJ.
The test requires VDDH's group within 10 % of that simulation on each edge, and VDD's within
10 % of the edge's total. OpenSTA reads the groups with their rails, and its power debug
(``sta::set_debug power 2``) prints the internal power and the leakage of each rail, which
``test_shifter_power_per_rail`` checks against the totals of ``report_power``.

Negative energy on hs_lsdn_2's rise
-----------------------------------

Every rise_power entry of hs_lsdn_2 is negative, and the charge really does flow back into VDD.
A is driven from 0 to 3.3 V, and its input inverter's four thick PMOS fingers (2.48 um\ :sup:`2`
of gate) have their sources and their NWell on VDD at 1.2 V. While A passes VDD the channel
couples A to the sources, and above VDD the gate over the NWell is in accumulation, so A's
driver pushes charge through the gate capacitance into VDD. That is more than the output stage
draws for Y's rise. On the falling edge the same charge is taken back from VDD, so the fall is
larger by as much and the cycle is positive. The energy comes from A's driver on VDDH, which
the Liberty counts with the driving cell, as it does for any input pin's charge.

``test_lsdn_2_rise_returns_charge_to_vdd`` shows it with a second simulation at one point
(typical corner, 18.6 ps, 1 fF). Its run of 2026-12-20 on that day's Liberty printed these
figures:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Simulation
     - Liberty
   * - VDD's energy on the rise of Y, extracted netlist, less the load's C V\ :sup:`2`
     - -9.20 fJ
     - -9.22 fJ
   * - VDD's energy on the fall of Y, extracted netlist
     - 41.86 fJ
     - 41.85 fJ
   * - Charge back into VDD through the input PMOS sources on the rise (schematic)
     - 6.46 fC
     -
   * - Charge back into VDD through their NWell on the rise (schematic)
     - 14.83 fC
     -
   * - Charge drawn from VDD by the output stage and the load on the rise (schematic)
     - 9.59 fC
     -

In the schematic run the input PMOS sources and bodies are moved onto their own 1.2 V sources,
so the charge through them is measured apart from the output stage's. A can push at most
C\ :sub:`ox` W L (VDDH - VDD) through those gates, which with the kit's oxide thickness of
6.945 nm for sg13_hv_pmos comes to 4.97 fF/um\ :sup:`2` x 2.48 um\ :sup:`2` x 2.1 V = 25.9 fC. The
21.3 fC returned lies between half of that bound and the bound, as the test requires, and the
test also requires each Liberty edge within 10 % of the extracted run. The input stage of
hs_lsdn_2 is to move onto VDDH (design review rows 36 to 38), which will change these figures.

Fills and dont_use
------------------

A cell with no device row, no tie and no signal port is a fill. Like hs_tap, it gets its area, its
pg_pins and a leakage of 0, and it is also marked ``is_filler_cell : true``. Fills, level shifters
and isolation cells carry ``dont_use : true``, because the block places them by name and synthesis
must never map ordinary logic onto them. ABC skips every dont_use cell when it reads the Liberty,
which leaves it too few cells to map onto for now, so the block maps its inversions onto hs_inv_1
with a techmap (block/README.md, section Synthesis). No other cell carries either attribute.

Run time
--------

hs_inv_1 alone, measured with ``/usr/bin/time`` on the 8-core development machine with
``--jobs 2``, while other simulations were running beside it:

.. list-table::
   :header-rows: 1

   * - Corners
     - Decks
     - Wall time
     - CPU time (user and system)
   * - 1 (typ_1p20V_3p30V_25C)
     - 8
     - 2.3 s
     - 4.3 s
   * - 4
     - 32
     - 7.8 s
     - 15.6 s

Those figures were taken before the settling probe. Its four extra decks for hs_inv_1 added 1 to
2.5 s of CPU in runs side by side with the version without it (16.2 s without, 17.3 to 18.5 s
with), under a heavier load than the figures above.

In ``.ci/run`` on 2 cores (``taskset -c 0,1``) the characterise step, which also runs hs_tap's
leakage, took 7 s.

hs_lsup_1 was first characterised on a netlist made from its schematic (the CDL with its M lines
as X lines, no parasitics), at the four corners with ``--jobs 2``: 4 probe and 32 table and
leakage decks, 25 to 29 s of wall time and 50 to 57 s of CPU in four runs. That is 3.2 to 3.7
times hs_inv_1's 15.6 s, because its windows are 11 to 25 ns and it has eight devices against two.
On its extracted netlist the windows are 16, 26, 19 and 12 ns at the four corners, and in
``.ci/run`` on 2 cores the characterise step for hs_inv_1, hs_tap and hs_lsup_1 together took
43 s and 35 s in two runs.

The library will have 16 arcs over its 19 cells, against one for hs_inv_1. We allow half as much
again per arc for the larger thin cells, plus a tenth for the probe, and 3.7 times hs_inv_1 for
each of the three shifter arcs. 13 x 15.6 s x 1.5 x 1.1 plus 3 x 15.6 s x 3.7 is about 510 s of
CPU, a little over 4 minutes on 2 cores, against the architecture's budget of 8 minutes on 2 cores
for characterisation. ``.ci/run`` prints the measured time of the step on every run.
