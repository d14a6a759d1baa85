Characterisation
================

Every Liberty file of the library is made by ``hasp-char`` from our own ngspice runs on the
netlist that ``signoff extract`` writes into ``build/extracted``. signoff's arcs check
simulates that same netlist again, and the extraction we might make ourselves differs from it by
more than the 5 % that the check allows, so we never characterise anything else.

``make characterise`` runs it for every cell at the four locked corners of
``signoff/hasp.limits.toml`` and writes ``build/views/lib/hasp_CORNER.lib``. ``make views``
copies the four files into ``views/lib`` for a commit.

Magic does not write the same netlist twice. The coupling capacitance between two nets comes
out split into a different set of parallel capacitors from one extraction to the next (for
hs_inv_1, 16 capacitors in one run and 12 in another, with equal sums), and that moved some
energy entries by 1.5 % and every Verilog delay in its last digits. ``hasp-char`` therefore
merges the parallel capacitors of each pair of nets and rounds the sum to four digits before it
simulates, and keeps the merged copy in ``build/char/netlists``. Both extractions then give the
same Liberty to the last digit, so the views are the same on every build.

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
     - energy from every supply in the window of that output edge, less the static power of the
       settled state over the window and, for a rising output, less the energy that went into
       the load (its integrated current times the output swing, which is C V\ :sup:`2` once the
       output has settled)
   * - capacitance
     - input charge over the input swing, at 0.0966 ns and 23.4 fF, the worst side state for each
       edge, and the mean of the two edges
   * - leakage_power
     - an operating point in every input state, with the power of the supplies and of the high
       inputs (gate leakage flows in from a high input and through the cell);
       cell_leakage_power is the worst state
   * - area
     - the SIZE of the cell's LEF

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
again 10 ns after the end of its rise, so one transient gives both output edges of one table
point. The seven loads of a table row run one after the other in the same ngspice process
(``alter`` on the load), which saves the model loading for six of them. After each edge the
output must have settled within 2 % of its rail before the next edge, or the run stops. Leakage
has one more deck per cell and corner.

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

All decks of all cells and corners go into one pool. ``--jobs N`` sets how many ngspice
processes run at once (the default is the number of cores), and each worker runs in its own
folder under ``build/char/run`` with one thread (``set num_threads=1``). Decks and logs stay
under ``build/char/decks/CELL/CORNER``. The same options always give the same files, which
signoff's rebuilt check relies on.

A simulation that fails, an ngspice error line, or a measurement that is missing or not a number
stops the whole run with the cell, arc, corner and deck named. Nothing becomes a zero or a
skipped table entry.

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

In ``.ci/run`` on 2 cores (``taskset -c 0,1``) the characterise step, which also runs hs_tap's
leakage, took 7 s.

The library will have 16 arcs over its 19 cells, against one for hs_inv_1. We allow half as much
again per arc for the larger thin cells, and 2.8 times as much for the three shifter arcs, which
is what a trial hs_lsup_1 netlist took in the review of the characteriser as built (see the
design review). 13 x 15.6 s x 1.5 plus 3 x 15.6 s x 2.8 is about 435 s of CPU, under 4 minutes
on 2 cores, against the architecture's budget of 8 minutes on 2 cores for characterisation.
``.ci/run`` prints the measured time of the step on every run.
