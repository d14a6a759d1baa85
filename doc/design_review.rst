Design review
=============

The architecture was reviewed before any design work began. The review was given only the
requirements and the architecture, worked concrete failing cases through the plan and reported
only faults it could show. Every finding below was accepted, and the architecture carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VDDH is up and VDD is at 0 V. In hs_lsup_1, in and inb are both low and both pull-downs
       are off, so the latch settles by mismatch and Y is 0 V or 3.3 V at random.
       hs_isolo_1 and hs_isohi_1 run on VDD and cannot clamp while it is down.
     - high
     - The datasheets and the block notes state the condition of use (VDD must be valid before
       a 3.3 V output is used). The isolation cells are described as isolating a switched
       1.2 V region while VDD stays up. The enable-type shifters of the next release remove
       the condition (the architecture, section Circuits).
     - ``benches/power_sequencing`` in signoff/hasp.toml ramps VDD and VDDH from 0 V in both
       orders with A at 0 and at 1, for hs_lsup_1 and hs_lsup_4. Once both supplies are up, Y
       lies within 3e-5 % of VDDH of its correct value at every locked corner (limit 10 %), the
       VDDH current peaks at 7.4 and 23.2 uA at fast_1p32V_3p60V_m40C (limit 100 uA) and settles
       to 94 and 190 pA at slow_1p08V_3p00V_125C (limits 100 and 400 pA), in the run that
       doc/results/hasp_values.csv records. VDD cycled under VDDH is not in that bench (row 51).
       The shifters' datasheets and the README state the condition of use, and the datasheets of hs_isolo_1
       and hs_isohi_1 say that they need VDD up and do not define Y while it is off. block/README.md states the condition
       for hs_block's 3.3 V outputs.
   * - 2
     - A 3.3 V block port is wired straight to a thin gate. Nothing in the layout pulls that
       net up, so a deck that seeds domains only from pull-up paths finds no VDDH net and
       passes.
     - high
     - The dual-supply deck also seeds domains from declared sources (the block's port list
       and the Liberty input_signal_level of each input pin). A gate on a net with no domain
       is an error (the architecture, section QA tools).
     - The dual-supply deck and its planted fault, a 3.3 V port wired to a thin gate in a copy
       of the block netlist. Not built yet, pending rows ``project:deck:dual_supply`` and
       ``project:fault:port_to_thin_gate``.
   * - 3
     - The HV PMOS in hs_lsdn_2 has only 1.08 V of gate drive. At ss it rises in 370 ps at
       -40 C against 297 ps at 125 C, so a slow Liberty taken at 125 C alone is 25 %
       optimistic on that arc.
     - medium
     - A fourth locked corner, slow_1p08V_3p00V_m40C, at which every cell is characterised
       (the architecture, section Supplies and corners).
     - signoff's arcs check at the cold slow corner, which passes on every cell, hs_lsdn_2
       included. hs_lsdn_2's HV PMOS was sized at slow_1p08V_3p00V_m40C, and its falling arc
       there is 459.5 ps against 374.7 ps at slow_1p08V_3p00V_125C (23 % slower, 96.6 ps input
       slew and 23.4 fF, in the Liberty that views/lib holds), which its datasheet gives at
       every corner.
   * - 4
     - The rail and pin faults cannot be planted in a stick file. It holds no rail, and a pin
       bar off the track grid stops the router, which is a crash and not a catch. A rail moved
       through the template moves the deck's expectation with it.
     - high
     - Both faults are patches to a copy of the compiler's drawing code. One moves a cell's VSS
       rail by 5 nm, the other moves a pin bar off its track after routing. The template deck
       also checks that the height is 18 times m1_pitch (the architecture, section QA tools).
     - The template deck and the [[fault]] entries for the two patches. Not built yet, pending
       rows ``project:deck:template``, ``project:fault:rail_off_grid`` and
       ``project:fault:pin_off_track``.
   * - 5
     - The CI steps added up to exactly 60 min. The kit's DRC took 20 to 28 s and its LVS
       extraction 9 s per cell, the 324 abutted pairs went through the dual-supply deck one by
       one (46 min), the pin-access bench ran three times and ngspice used two threads.
     - medium
     - The budget was rebuilt with 10 min in reserve. The dual-supply deck runs one pair
       layout per flip, benches run only inside signoff and pin access is marked no_corners.
       ngspice runs on one thread with its time step capped at 50 ps (the architecture,
       sections Characterisation and Build and CI).
     - The measured time of each step, which ``.ci/run`` prints on every CI run. The times are
       compared with the budget at each review, and a step over its line is a finding.
   * - 6
     - ABC maps onto the cheapest cells. A trial mapping of an adder gave only inv_1, nand2_1
       and nor2_1, so hs_inv_2, hs_inv_4, hs_buf_2, hs_buf_8 and some fill widths would be
       missing from the block and signoff's routed check would fail.
     - high
     - The RTL instantiates one of every logic cell and keeps it through synthesis, and one of
       each fill width is placed as a fixed instance. The flow stops and names the cell if the
       netlist before routing lacks any row cell (the architecture, section The block).
     - The block flow's census, which stops the flow when the placed block lacks a cell of our
       LEF (tests of row 35), and signoff's routed check, which passes on hs_block with every row
       cell in it. The core is mapped by a techmap until ABC can map onto the library (row 34).
   * - 7
     - If the generators write into views/, [[rebuilt]] compares each file with itself. A pin
       moved in the stick source with the LEF left stale then passes CI.
     - high
     - Generators write under build/ only, and ``make views`` copies the built views into
       views/ for a commit. [[rebuilt]] pairs views/ with build/views/ (the architecture,
       section Views).
     - Signoff's rebuilt check, which runs now on the LEF and pairs views/lef with
       build/views/lef, and the [[fault]] entry ``stale_view``, which moves pin A of hs_inv_1
       in the stick source, rebuilds under build/ only and must fail rebuilt.
   * - 8
     - nSD (7/0) drawn on the N+ regions removes every NMOS from the kit's extraction, because
       the kit's LVS rules put nsd_drw in mos_exclude. The dual-supply deck would then never
       see a thin NMOS on VDDH.
     - high
     - nSD is never drawn. N+ is Activ outside pSD, as in the kit's cells (the architecture,
       section Template).
     - ``hasp-compile`` draws no nSD, and signoff lvs finds the NMOS of hs_inv_1. The device
       count per cell in the dual-supply deck, compared with the schematic, is not built yet,
       pending row ``project:deck:dual_supply``.
   * - 9
     - The HV PMOS/NMOS current ratio is 31.6 at sf and -40 C against 18.0 at ss. A shifter
       latch sized at the locked corners can therefore fall short by a factor of 1.75 while CI
       stays green.
     - medium
     - A second configuration, hasp_stress.toml, runs the shifters' benches at sf and fs with
       VDD at 1.08 V and VDDH at 3.6 V, at -40 C and 125 C (the architecture, section Supplies
       and corners).
     - ``hasp-contention`` in signoff/hasp_stress.toml holds the locked row lsup_1_flip_vdd at
       the five stress corners and at two more (row 24). The worst locked corner is
       sf_1p08V_3p60V_m40C at 0.77 V, 80 mV inside the limit, in the run that
       doc/results/hasp_stress_values.csv records.
   * - 10
     - With island_top at 2.40 um the island's bottom can sit at most 0.86 um above VSS, so
       the islands of mirrored rows are 1.72 um apart. The kit's deck then fails NW.b1 wherever
       the rows' VDDH strips are not joined, as in signoff's abutment rows.
     - high
     - island_bottom 0.90 um, nwell_bottom 4.62 um, island_top 2.82 um and a ThickGateOx
       bottom inset (tgo_bottom_inset) of 0.43 um (the architecture, section Template).
     - signoff abutment passes on hs_lsup_1, whose island runs from 0.90 to 2.82 um, with itself,
       hs_inv_1 and hs_tap in every flip. ``test_island_sits_between_its_template_edges_with_its_inset``
       checks the island's edges and its NW.b1 distance to the band. The template deck cases are
       not built yet, pending row ``project:deck:template``.
   * - 11
     - With k = 2.03, P/N = sqrt(k) gives 1.424, just under the normal/low boundary
       k/sqrt(2) = 1.435. The class of every thin cell then turns on the third digit of k, and
       the halved-PMOS fault in hs_buf_2 may leave its class unchanged.
     - high
     - Thin static stages are sized at P/N = k. The sqrt(k) comparison is still reported (the
       architecture, section Circuits).
     - The k sweep (``benches/k_sweep`` in signoff, report in doc/k_sweep.rst) measures k =
       1.92 for sg13_lv on VDD at typ_1p20V_3p30V_25C, and hs_inv_1 is drawn at that ratio
       (1.42/0.74 um). The sizing QA classes and the halved-PMOS fault are not built yet,
       pending rows ``project:study:sizing`` and ``project:fault:halved_pmos``.
   * - 12
     - The first stage of hs_lsdn_2 (HV PMOS on VDD, HV NMOS driven at 3.3 V) has a current
       ratio near 20. At P/N = 2 it is classified as normal skew, yet it simulates 0.37 ns
       against 0.08 ns.
     - medium
     - k is measured for each device and supply pairing, and each stage is classified against
       the k of its pairing (the architecture, section QA tools).
     - The k sweep per pairing, which runs in signoff at every corner and gives k = 49.5 for
       the HV pair on VDD at typ_1p20V_3p30V_25C (doc/k_sweep.rst). hs_lsdn_2 is built with
       its HV stage at P/N = 20.7 (four 1.55 um PMOS fingers against a 0.3 um NMOS), which
       is low skew against that k and was chosen for delay at the cold slow corner instead.
       The sizing QA report that classes it is not built yet, pending row
       ``project:study:sizing``.
   * - 13
     - A poly crossunder under the VDDH strip adds about 58 ohm that Magic's IHP extraction
       rules leave out. The rise slew of a drive-8 stage then grows 7 % beyond what the
       Liberty and signoff both simulate.
     - medium
     - Drain nets cross the strip on short Metal2 bridges, whose Via1 are extracted with
       parasitics = "rc". Gates cross in GatPoly (the architecture, section Template).
     - ``hasp-compile`` draws the bridges now (the output Y of hs_inv_1 crosses on one), and
       signoff pex runs with parasitics = "rc". signoff's arcs check simulates hs_inv_1's
       Liberty on that netlist at all four corners. No drive-8 cell exists yet (pending row
       ``project:cell:hs_buf_8``).

The review also checked the following points and found them sound: the side insets and the
island clearance against Act.b, Gat.b, TGO.e and NW.d1, the Metal1 spacing around the rails and
the VDDH strip, the flipped row's VDDH strip landing on a track at 11.76 um, k near 1.8 to 2.0
at tt, ss and ff, the in/inb swap turning hs_lsup_1 into an inverter that LVS and the
switch-level simulation can both catch, and a 0.3/1.0 um PMOS against a 2 um NMOS flipping at
VDD = 0.85 V at sf.

The second review
-----------------

Before the characteriser, hs_lsup_1, hs_isolo_1, hs_isohi_1 and hs_lsdn_2 were designed, the
plan was reviewed once more in the same way, by a reviewer with no part in it who worked those
parts through the template, the kit's rules and ngspice. Its three findings were accepted.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Thick-oxide devices on the thin rows. An HV NMOS with Activ at 0.48 um and ThickGateOx
       from 0.43 um, and an HV PMOS at 4.93 um in the VDD band, fail the kit's DRC on TGO.a,
       pSD.j1 (0.30 um from the flipped row's tap pSD against 0.40 um) and NW.c1 (0.31 um
       against 0.62 um). hs_lsup_1, hs_lsup_4 and hs_lsdn_2 would all fail DRC.
     - high
     - Thick oxide gets rows of its own: hv_nmos_bottom 0.77 um, hv_pmos_bottom 5.24 um and
       tgo_top_inset 0.43 um, with thick PMOS fingers in the band at most 1.55 um wide (the
       architecture, section Template).
     - signoff drc and abutment pass on hs_lsup_1 and hs_lsdn_2, whose HV NMOS start at
       hv_nmos_bottom, and on hs_lsdn_2's four thick PMOS fingers of 1.55 um in the band from
       hv_pmos_bottom, in every flip beside every other cell. A thick PMOS in the band is also
       drawn for tests/cases/stick/thick_inverter.stick, which
       ``test_thick_pmos_in_the_band_start_at_hv_pmos_bottom`` checks, and a finger of 1.56 um
       is refused. The template deck is not built yet, pending row ``project:deck:template``.
   * - 15
     - ngspice's default integration with only the 50 ps step cap, on an inverter the size of
       hs_inv_1 at fast_1p32V_3p60V_m40C: the 1 fF fall slew is 36.1 ps against 20.8 ps, the
       fall delay 23.9 ps against 30.4 ps, and the 1 fF column is off by 37 to 101 %.
       signoff's arcs check would fail thin-cell tables at every corner.
     - high
     - Every characterisation deck uses signoff's integration settings (gear, trtol 0.15,
       reltol 1e-3) and keeps the step cap. We also set chgtol to 1e-16 C, because the default
       left the smallest slews 6 to 7 % high (see the characterisation notes).
     - ``test_smallest_point_matches_a_fine_step_run``, which compares hs_inv_1's delays and
       slews at fast_1p32V_3p60V_m40C, 18.6 ps and 1 fF with a 0.1 ps step run within 2 %,
       and signoff's arcs check at the fast corner, which passes for hs_inv_1. hs_buf_8 is not
       built yet (pending row ``project:cell:hs_buf_8``).
   * - 16
     - hs_lsup_1 with a 0.3/1.0 um HV PMOS and a 2/0.45 um HV NMOS, VDDH 3.6 V: at sf and -40 C
       it flips at VDD = 0.85 V but not at 0.84 V, and the flip at 0.85 V takes 110 ns. A
       bench that waits less reports a failure, and no margin is left for mismatch or
       extraction.
     - medium
     - HV PMOS 0.3/2.0 um, which flips at 0.80 V, with a fall delay of 2.8 to 5.1 ns at ss and
       125 C. The contention bench waits at least 500 ns at each VDD step and counts a step
       that has not settled as a failure.
     - The locked row lsup_1_flip_vdd at every stress corner. With the 0.3/2.0 um PMOS and
       2.2/0.45 um NMOS the latch flips at 0.77 V at sf_1p08V_3p60V_m40C and takes 348.0 ns to
       do it, in the run that doc/results/hasp_stress_values.csv records. The bench waits
       500 ns after each edge and fails a step that has not settled (the table cases in
       tests/test_contention.py). The slowest flip at a flip voltage is 393.6 ns, at
       sf_1p08V_3p60V_125C.

The second review also found that the k of hs_lsdn_2's HV-on-VDD input pair moves with the
corner (about 24 at ff, 30 at tt, 31 at ss and 125 C, 90 at ss and -40 C), so classes are taken
at the typical corner and the other corners are reported beside them. Our k sweep, with four
copies of the stage as its load, measures 40.5, 49.5, 50.5 and 92.4 at those corners. The loads'
HV PMOS gates take more charge on a rising output than on a falling one, which raises k above the
review's figures except at ss and -40 C (doc/k_sweep.rst).

It also checked and found sound the characterisation budget (3,136 transients, 3 to 4 minutes
on 2 cores with the fix of row 15), Y referred to VDDH through related_power_pin and signoff's
bias, A of hs_lsdn_2 driven to VDDH through levels, the 50 % and 20/80 % thresholds, the
island's NW.b1, NW.d1 and P+ width, OpenSTA and Yosys reading the level-shifter and isolation
attributes without a warning, Icarus accepting a negative specify delay, and the stress
configuration's corners for kind analog.

Review of the characteriser as built
------------------------------------

The characteriser, the k sweep and the sizing of hs_inv_1 changed the plan in several places
(chgtol, the merged capacitors, the load's own charge in the energy, the k sweep's fixed driver
edge and the measured HV-on-VDD k). They were given, with the requirements and the architecture,
to one more reviewer with no part in them, who worked trial shifter netlists, hs_inv_1 and the
k sweep through them in ngspice and signoff. Its six findings follow.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - rise_power and fall_power swapped in ``assemble``: hs_inv_1's rise_power at 18.6 ps and
       1 fF drops from 4.38 fJ to 0.072 fJ, yet signoff's arcs check (which judges only their
       sum) and the whole pytest suite still passed.
     - high
     - Each edge's energy is held against a second simulation, and ``assemble``'s mapping of
       windows to edges is checked for both senses.
     - ``test_energy_of_each_edge_against_a_second_simulation`` (one input edge per transient,
       1 ps step, C V\ :sup:`2` taken away directly: 4.70 against 4.71 fJ and 0.43 against
       0.43 fJ at typ_1p20V_3p30V_25C, 18.6 ps and 23.4 fF), and the unit checks
       ``energy_edges_negative`` and ``energy_edges_positive``.
   * - 18
     - ``function Y = 1`` stops the compiler with "1 is not an input port", so hs_tiehi and
       hs_tielo could get no Liberty.
     - medium
     - The function grammar takes the constants 0 and 1, which give no arc and only the
       leakage deck. Any other number fails.
     - Unit checks ``function_constant`` and ``function_bad_constant``. The tie cells
       themselves are not built yet, pending rows ``project:cell:hs_tiehi`` and
       ``project:cell:hs_tielo``.
   * - 19
     - The Liberty writer has no is_level_shifter, level_shifter_type, input_signal_level,
       is_isolation_cell or isolation_cell_enable_pin, and no stick keyword supplies them, so a
       shifter's Liberty would lack what the dual-supply deck seeds its domains from.
     - medium
     - Shifter attributes follow from the pins' supplies (VDD to VDDH is LH, VDDH to VDD is HL),
       and the isolation enable pin gets a stick keyword. Built with those cells.
     - hs_lsup_1's Liberty has is_level_shifter, level_shifter_type LH, the voltage ranges and
       input_signal_level, and signoff's liberty check passes on it (the tests with
       tests/cases/liberty/tc_shift_up.stick and tc_shift_down.stick cover LH and HL). The
       stick keyword ``isolation`` names the enable pin of hs_isolo_1 and hs_isohi_1, whose
       Liberty has is_isolation_cell, isolation_cell_enable_pin and isolation_cell_data_pin,
       and signoff's liberty check passes on both. hs_lsdn_2's Liberty is of type HL.
   * - 20
     - The HV-on-VDD k depends on the bench: 49.5 at typ with the driver's edge of about 160 ps,
       37.4 and 48.3 with straight ramps of 20 and 200 ps, 35.3 with linear load capacitors
       and 63.7 with hs_lsdn_2's real load, a thin inverter of drive 2. A stage at P/N = 30 is
       low skew against one and normal against another.
     - medium
     - doc/k_sweep.rst names the driver edge and gives this dependence. The sizing study
       classes hs_lsdn_2's HV stage at its own input slew and load.
     - Pending row ``project:study:sizing``.
   * - 21
     - ``make`` and ``hasp-char`` default to one ngspice process per core, eight on the
       development machine.
     - low
     - None. Each run has one thread and its own folder, which is the project's rule, and CI
       on 2 cores runs two at a time.
     - The characterise step's time in ``.ci/run``.
   * - 22
     - A capacitor after ``.ends`` was dropped by the capacitor merge without an error (a
       500 fF input capacitor vanished from a trial netlist), and one before ``.subckt`` would
       have moved into the cell.
     - low
     - A capacitor outside the subcircuit stops the run with the file and line.
     - Unit checks ``merge_capacitor_after_ends`` and ``merge_capacitor_before_subckt``.

The reviewer also checked and found sound the fractional PMOS multiplier of the k sweep, negative
delays passing through the measurement and the Liberty, the 10 ns settle time (a trial shifter at
ss and 125 C gave the same delays and slews with 40 ns), the run time of a shifter (about 2.8
times hs_inv_1's arc), the agreement with signoff's leakage, energy and capacitance for hs_inv_1
at all four corners, the worst side state, and the capacitor merge itself.

Review of hs_lsup_1 as built
----------------------------

hs_lsup_1 brought the thick-oxide rows, the VDDH island and groups of rows into the stick format,
and its sizes were chosen by simulation. The cell, the compiler's new drawing and the
requirements were given to one more reviewer with no part in them, who ran the kit's DRC deck on
arrays of the cell in every flip and on trial cells, and ngspice on the schematic and the
extracted netlist. Its five findings follow.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The output inverter (HV NMOS 0.3/0.45 um, PMOS 0.68/0.40 um) drives the library's load
       axis up to 0.3 pF. At slow_1p08V_3p00V_125C it rises in 5.27 ns and falls in 7.53 ns
       there, so Y is still at 2.52 V and 0.78 V when the characteriser's 10 ns window ends,
       and hasp-char stops.
     - high
     - hasp-char runs a settling probe for each arc at the smallest slew and the largest load,
       and waits 1.5 times the longest settling time (at least 10 ns) after each edge. The 2 %
       settle check is unchanged. hs_lsup_1 waits 16 ns at typ and 26 ns at the slow hot
       corner. The output stage keeps its drive-1 size.
     - ``test_slow_shifter_gets_a_longer_window``, hasp-char at all four corners, and signoff's
       arcs check, which passes on hs_lsup_1 at every corner.
   * - 24
     - The stress corners put sf first, but for these sizes the HV NMOS at 0.85 V is slower at
       ss (16.2 against 23.4 uA at -40 C) while the long PMOS hardly moves. At ss, -40 C and
       VDDH 3.6 V the latch flips at 0.81 V, half the margin that sf shows.
     - medium
     - signoff/hasp_stress.toml adds ss_1p08V_3p60V_m40C and ss_1p08V_3p60V_125C to the five
       locked corners. The locked file is unchanged.
     - lsup_1_flip_vdd at all seven corners, 0.81 V at ss_1p08V_3p60V_m40C, in the run that
       doc/results/hasp_stress_values.csv records.
   * - 25
     - The router takes Metal2 wherever it is cheaper than a detour. hs_lsup_1 has 7 Metal2
       pieces, some wholly below the strip, and out and outb carry 5.9 and 4.1 fF of wiring. The
       falling delay at typ with 10 fF is 1.36 ns on the schematic and 2.01 ns extracted.
     - medium
     - The pull-downs now sit on either side of the island with their drains towards it. Metal2
       went from 7 pieces to 2 (the bridge of inb and one piece of outb below the strip), and
       the falling delay at typ with 10 fF and a 0.12 ns input ramp on the extracted netlist
       from 2.03 to 1.78 ns, for two more sites. Delays are quoted from the extracted netlist,
       on which the Liberty and the datasheet are made. Limiting Metal2 to strip bridges was
       tried and not kept. With Metal2 allowed only between tracks 7 and 9, the first
       floorplan and four other arrangements of the same devices each left a net unrouted.
       Wider limits (tracks 7 to 11, 6 to 10, 2 to 9) either failed too or still used 6 or 7
       Metal2 pieces.
     - Open, pending rows ``project:layout:hs_lsup_1_metal2`` and ``project:aim:hs_lsup_1_fall``.
   * - 26
     - Each VDDH island gets one N+ tie at its right end. A trial hs_lsup_4 with a 24.7 um island
       compiled without a message, and the kit's deck reported LU.a on the P+ farthest from
       the tie.
     - low
     - The compiler refuses an island whose PMOS reach farther than LU.a from its tie. A second
       tie for long islands comes with hs_lsup_4.
     - tests/cases/stick/island_within_latch_up.stick (19.55 um, compiles, clean in the kit's
       deck but for the tapless LU.b) and island_past_latch_up.stick (refused).
   * - 27
     - Pin bars were drawn without a spacing check. A bar 0.135 um from a VDD contact strip was
       accepted, and only the kit's deck reported M1.b.
     - low
     - A pin bar closer than M1.b to Metal1 of another net stops the compiler with its line.
     - tests/cases/stick/pin_on_supply_strip.stick.

The reviewer also found sound the cell alone and in a 66-instance array with hs_inv_1 and hs_tap
in every orientation under the kit's deck, a trial hs_lsdn_2 with a thick PMOS in the band beside
thin cells, taps and flipped rows, the schematic against the stick, power-up with VDDH first,
and the island's place. It judged that the area aim of 43 um2 is out of reach in this template:
the lower half of the first floorplan needed 14.0 um for the thick devices and the island, while
the band above holds only the thin input PMOS. Meeting it would need a band for VDDH PMOS above the strip,
an architecture change (pending row ``project:aim:hs_lsup_1_area``).

Review of hs_isolo_1, hs_isohi_1 and hs_lsdn_2 as built
-------------------------------------------------------

The isolation cells chose their own topology, and hs_lsdn_2 was sized by simulation at the cold
slow corner with four thick PMOS fingers in the band. The three cells, their benches and limits,
their views and the requirements were given to one more reviewer with no part in them, who ran
ngspice on the extracted netlists, the kit's DRC deck on single cells, OpenSTA's delay
calculation on hs_lsdn_2 and a landing count over the committed LEF. It did not run signoff,
OpenROAD or mismatch samples. Its four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - hs_lsdn_2 driven by the extracted hs_lsup_1 or an HV inverter at slow_1p08V_3p00V_m40C:
       the falling arc is slower than the Liberty gives for the measured 20/80 input slew, and
       a straight ramp of the same slew reproduces the tables, so the Liberty holds for ramps
       only. The delay is set by the last fifth of A's fall, below the cell's 0.6 V threshold,
       where a real edge slows down and a 20/80 slew says nothing about it. hs_lsup_1 and
       hs_lsup_4 on the present core end their falling Y with a slow tail there, so the margin
       found with the first hs_lsup_1 does not bound them. hs_inv_1 driving hs_inv_1 is off by 2.7 to 4 %.
     - high
     - Characterise every cell with a driver-shaped input edge and declare the same edge in the
       sign-off configuration's ``[models] waveform``, so that signoff's arcs check simulates it
       too. That changes every Liberty and the characterisation plan, and is not done here. The
       datasheet of hs_lsdn_2 says that a real driver makes its falling arc slower than the
       table and gives no fixed margin.
     - Open, pending row ``project:char:driver_waveform``.
   * - 29
     - hs_isolo_1's A had one Via1 landing. n1's Metal2 ran up column 3 through A's pin bar on
       track 11, columns 3 and 4. n1's Metal2 in hs_isolo_1 (tracks 7 to 11) and Y's in
       hs_lsdn_2 (tracks 5 to 9) also run past the strip bridge. The LEF put a port's own Metal2
       under OBS, so a landing 0.13 um from hs_lsdn_2's Y bridge was blocked by its own net.
     - medium
     - A's pin bar spans columns 4 and 5. A port's Metal2 is written under its PIN, and only
       inner nets' Metal2 under OBS.
     - The kit's deck on hs_isolo_1 with the moved bar (only the LU rules of a cell without
       taps, as before), signoff drc, lef and abutment, and ``test_metal2_of_a_port_is_in_its_pin``.
       The longer Metal2 pieces stay, pending rows ``project:layout:hs_isolo_1_metal2`` and
       ``project:layout:hs_lsdn_2_metal2``. The landing count per pin comes with the
       pin-access tool (pending row ``project:tool:pinaccess``).
   * - 30
     - hs_lsdn_2 with VDD up and VDDH off, A undriven and swept from 0 V to the corner's VDDH:
       the input stage conducts while A passes its threshold, 30.7 uA at typ_1p20V_3p30V_25C
       (A = 0.664 V) and 74.6 uA at fast_1p32V_3p60V_m40C, with Y undefined there. Nothing
       stated this case.
     - medium
     - The datasheet and the README state that A must be held at VSS while VDD is up and its
       driver is off. The lsdn_input bench records the peak as the stretch row
       lsdn_2_float_ivdd_peak_ua at every corner.
     - The stretch row in signoff/hasp.toml and signoff/hasp_stress.toml gives 30.8 uA at
       typ_1p20V_3p30V_25C and 74.8 uA at fast_1p32V_3p60V_m40C, in the run that
       doc/results/hasp_values.csv records. Its sweep steps A by 0.33 mV, because the output
       stage's crowbar current is a spike a few millivolts wide in A: with 3.3 mV steps the same
       row read 25.0 uA at typ. ``test_floating_input_against_each_stage_alone`` holds the peak
       between the input stage's own crowbar current and the sum of both stages'.
   * - 31
     - hs_lsdn_2's datasheet said that negative delays reach the Verilog model. The model holds
       only the point at 96.6 ps and 23.4 fF, where the delays are positive.
     - low
     - The datasheet says that the Liberty keeps negative delays and the Verilog model holds
       only that point. The Verilog generator still passes a negative value unchanged.
     - ``test_negative_shifter_delay_reaches_the_specify_block`` and the negative-delay cases
       of tests/test_views.py.

The reviewer also found sound the isolation cells with ISO asserted and A floating (no DC path
in either cell, and the 100 nA limit fails an ungated inverter on A at every locked corner, the
nearest at 1.66 times the limit), hs_lsdn_2's sizing (a fifth finger gains 2.5 % at the cold
slow corner), its thresholds, power-up with VDDH up and VDD off, 10 fF of coupling from a 3.3 V
aggressor onto A, that A reaches only thick gates, the lsdn_input current limit against the worst
recorded 4.31 nA at fs_1p08V_3p60V_125C, OpenSTA keeping the negative delays (-0.2427 ns at typ,
2.5074 ns and 23.4 fF), and the datasheet figures it spot-checked.

The third review: the routed block
----------------------------------

Before the block, the switch-level run and the shifter study, the plan was reviewed once more by
a reviewer with no part in it, who worked them through OpenROAD, Yosys, Icarus, ngspice and
signoff on the six cells that existed then. Its four findings were accepted.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A four-row block with the OpenROAD probe's pdngen settings puts a VDDH TopMetal1 strap at
       x = 36.18 to 38.38 um, with a Via1 stack whose Metal2 pad (x = 36.36 to 38.20, y =
       10.775 to 11.065 um) lies on row 0's strip. An hs_inv_1 placed at (35.52, 7.56) R0 has
       its Y bridge (Metal2 x = 36.62 to 36.82, y = 10.355 to 11.485) under that pad, so Y is
       shorted to VDDH, and detailed_route still reports no violation. Straps over taps can't
       help, because tapcell's checkerboard puts the taps at a different x in every row.
       Without ``-skip_trim``, pdngen also removed every VDDH shape of the block (PDN-0213).
     - high
     - A placement blockage covers every strap's via stack before placement, the flow stops
       when a cell with Metal2 overlaps one, and pdngen runs with ``-skip_trim``. Taps and fill
       hold no Metal2 and may stand under a stack (the architecture, section The block).
     - ``test_cell_under_a_strap_stops_the_flow`` places hs_inv_1 there with place_inst and sees
       the place step stop, ``test_cell_beside_a_strap_via`` holds the check one site either side
       of a stack, and ``test_trimmed_stripes_stop_the_flow`` removes ``-skip_trim`` in a copy
       of the flow. signoff's routed check passes the block through the kit's DRC and LVS.
   * - 33
     - With tests/faults/swapped_inputs.patch applied to a copy, ``signoff extract`` prints "the
       layout does not match the schematic" for hs_lsup_1 and writes no netlist, so a
       switch-level model built on it can never show the planted swap in simulation.
     - high
     - Switch-level models come from our own KLayout extraction with the kit's device names, and
       the fault's build regenerates the model from the faulted layout (the architecture, section
       The block).
     - Not built yet, pending rows ``project:views:switch_level`` and
       ``project:fault:swapped_inputs``.
   * - 34
     - With dont_use on the shifters and isolation cells, ``abc -liberty`` on ``assign y = ~a``
       stops with "ABC: Error: Current library is not available", and ``global_placement
       -timing_driven`` stops with RSZ-0022 (no buffers). The block can't run on the cells that
       exist.
     - high
     - While hs_inv_1 is the only plain logic cell, a Yosys techmap maps every inversion onto
       it. Placement is not timing-driven until a buffer exists, and the route step prints the
       worst path at typ either way. ABC was found to need a buffer as well as a two-input cell
       (it fails with an inverter, NAND2 and NOR2 alone), so ``scripts/block_mapping.py`` picks
       ``abc -liberty`` only once the Liberty has an inverter, a buffer and a cell of two inputs
       without dont_use.
     - tests/test_block_synth.py: the mapping for each kind of library, a techmap synthesis on
       the typical Liberty, an abc synthesis on a library with an inverter, a buffer and a NAND2,
       ABC failing on one without the buffer, and the techmap path stopping on an unmapped
       AND. The block step in CI synthesises with the techmap today.
   * - 35
     - signoff's routed check only notes a missing row cell whose schematic has no device, so a
       block with no two-site gap, and so no hs_fill_2, passes routed although every cell must
       be used.
     - medium
     - One fixed instance of each fill width, and the flow's census stops the flow, naming the
       cell, when the block lacks any cell of our LEF.
     - ``test_block_without_hs_fill_2_stops`` and ``test_block_without_a_tap_stops`` remove the
       cell from a copy of the finished block and see the census stop, and
       ``test_built_block_holds_every_row_cell`` compares the census with the LEF files.

The reviewer also found sound the VDDH stripe offsets landing on the strips in OpenROAD, the
island 1.80 um from the VDD band and from the mirrored island, pdngen's TopVia1 stack on the
0.24 um strip, a switch-level latch flipping both ways in Icarus and becoming an inverter under
the swap, the kit's sg13g2_LevelUp figures, and the block's step times against the budget.

The fourth review: the views and hs_lsdn_2's input stage
--------------------------------------------------------

After a trial of the library as a new user, an audit of its electrical views and a probe of its
tools with bad input, the plan gained supply-aware and flow-safe views and a new input stage for
hs_lsdn_2. One reviewer worked the changes through ngspice, OpenSTA, Yosys and Icarus at every
corner of both configurations. Its four findings were accepted. Rows 36 to 38 concern the new
input stage of hs_lsdn_2, which is not built yet (its row in signoff/pending), and join this
table with it.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A region of hs_site rows whose side meets the kit's 3.78 um rows fails the kit's DRC in
       every orientation: our VDDH island 0.28 um from the kit's NWell (NW.b1 1.8 um), our VDDH
       strip 0.08 um from the kit's middle rail (M1.b 0.18 um), and a core-wide VDDH stripe
       would cross kit cells' Metal1.
     - medium
     - hs_site regions are bands across the core's full width, or keep an empty gap of at least
       four sites at each side with the VDDH stripes stopped. The README says which.
     - README.md, section Using the views (Rows). ``tests/test_views_usage.py`` places a row of
       our cells from the README's LEF order; the mixed-row placement the section describes
       was run once in OpenROAD 26Q2 and is not a test.

Review of hs_block as built
---------------------------

The block flow chose its own strap pitch, blockages, tap distance and mapping rule, so the block
as built, its flow, tests and documents and the requirements were given to one more reviewer
with no part in them. It rebuilt the block in a copy, ran OpenROAD at other core widths and row
counts, the kit's DRC decks (the main deck and the one with latch-up rules) on the results, and
mutants of the flow against its tests. It did not run signoff or the kit's LVS. Its five
findings were accepted. They are numbered after the plan review's rows 36 to 39, which the
table takes up with the work that acts on them.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - Straps moved right by 0.28 um, so that a VDDH via stack's box starts on a site boundary
       (x = 21.12 um), and hs_inv_1 fixed at (19.68, 7.56) um: the flow's strap check looked
       for overlap only and passed, detailed_route reported no violation, and the kit's DRC
       found M2.b between the stack's Metal2 pad and the inverter's Y bridge (0.185 um against
       0.21 um).
     - medium
     - Every via stack is grown by Mn.b, from the kit's rule table, for both the placement
       blockage and the check.
     - ``test_straps_on_a_site_boundary`` runs that case in a copy of the flow and sees the place
       step stop. ``test_cell_beside_a_strap_via`` places the cell at the first site clear of
       the grown stack and one site further in.
   * - 41
     - The strap tests took the first stack that the flow listed, a VDD stack on a rail, where
       a cell shorts nothing. A copy of the flow that left the VDDH stacks out of the blockages
       and the check still passed every strap test, and let an hs_inv_1 stand with its Y bridge
       under a VDDH pad.
     - medium
     - The tests take the VDDH stack on the lowest strip, and a test holds every VDDH stack
       under blockages or taps.
     - ``test_cell_under_a_strap_stops_the_flow``, ``test_cell_beside_a_strap_via`` and
       ``test_every_vddh_via_is_kept_clear``.
   * - 42
     - The deliberate test bug that runs pdngen without ``-skip_trim`` said that the stripes
       were trimmed back from the row ends. On the 110-site block pdngen removes every VDDH
       shape instead (PDN-0213), and only on a core of 200 sites, with two VDDH straps, does it
       trim the stripes (to x = 20.70 to 62.82 um in a row from 5.76 to 101.76 um).
     - low
     - The patch says what it does in both cases, and a second test runs it on a 200-site core.
     - ``test_trimmed_stripes_stop_the_flow`` and
       ``test_trimmed_stripes_on_a_wide_core_stop_the_flow``.
   * - 43
     - The tap check allowed sqrt(20^2 - 2.94^2) = 19.78 um along an NWell band, taking off the
       band's height. The kit's LU.a grows each tie inside NWell in 0.1 um steps that keep
       corners square, so its reach is 20.00 um at any height. Taps at sites 0 and 85 of a row
       (19.92 um from the middle of the gap) stopped the flow, where both kit decks passed the
       placed and routed block.
     - low
     - The reach along the band is LU.a itself, measured from the tap's tie Activ, which spans
       the tap's width.
     - ``test_tap_distance_along_a_band`` with the taps at sites 0 and 85 (passes) and 0 and 86
       (stops), and cases just inside and past the limit at either end of the band.
   * - 44
     - The block's README said that ABC maps the core once any two-input cell exists, where
       ``scripts/block_mapping.py`` also waits for a buffer, which ABC needs. The floorplan put
       the pins on the left and right edges by its comment and at the top edge in fact. The
       README named a results file that only ``make reports`` writes, and did not say that the
       switch-level run is missing.
     - low
     - The README and the comment follow the code and the DEF, the README names the missing
       run and its pending row, and doc/results/hs_block.csv is written by ``make reports``
       from the flow's summary.
     - block/README.md, sections Synthesis, Place and route and Running it.

The reviewer also found sound the floorplan checks at 41 to 200 sites and at 2 to 8 rows (a
single row stops in pdngen, PDN-0185), blocks of 5 x 200 and 3 x 110 sites clean in both kit
decks, the VDDH stripes on the strips for odd row counts, the stacks' Metal1 inside the rails and
strips, every cell's Metal2 out of reach of the VDD and VSS pads, the taps' tie Activ and the
island's own tie, the mapping rule against Yosys and ABC, and the testbench's expected values
against the block's function.

Review of the shifter study's core
----------------------------------

The shifter study replaced hs_lsup_1's output inverter with an output stage whose pull-down is
driven from inb, a change to the plan's circuit, so the new core was given to one more reviewer
with no part in it, with the requirements and the plan. It ran ngspice on the schematic and the
extracted netlist at every corner of both configurations, hasp-contention, and mismatch offsets at
the worst flip corner. It did not run the kit's DRC or LVS on any variant. Its six findings were
accepted.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - With two pull-down fingers on Y, outb still low and inb at 1.08 V, Y stopped on a shelf at
       64 % of VDDH at sf -40 C, 69 % at sf 125 C, 50 % and 58 % at ss 3.6 V -40 C and 125 C, and
       the rest of the fall waited for outb. The fall slew at 10 fF and slow 125 C was 1.69 ns on
       the extracted netlist, and max_capacitance fell to 68.7 fF.
     - medium
     - Four fingers of Y's pull-down (38 sites, 137.9 um2).
     - max_capacitance in the Liberty and ``tests/test_liberty_sta.py``; the fall delays and slews
       of the shifter study's table.
   * - 46
     - With VDDH up and VDD off, Y sits at VDDH or floats, and a floating Y drifts from 0.3 to
       2.7 V within milliseconds (2.68 V within 10 ms at sf 125 C). An HV inverter on Y then drew
       12.8 uA at typ, 70 uA at fast -40 C and up to 124 uA at sf 125 C, where the first core held Y
       at 0 V. Keepers on Y either let the latch nodes sit mid-rail again or slow the rise.
     - medium
     - The condition of use says that while VDD is off the 3.3 V receiver must be gated or VDDH go
       down with VDD.
     - README.md, section Condition of use for the level shifters, and the shifters' datasheets.
       A power-sequencing run with a receiver on Y and a 10 ms hold is not built (its row in
       signoff/pending).
   * - 47
     - A and inb swapped on the latch pull-downs alone no longer make an inverter: Y floats high at
       A = 1 and sits at a ratioed low with 94 to 268 uA at A = 0, which reads as Y = A at typ.
     - medium
     - The deliberate test bug swaps A and inb on every thick gate, Y's pull-down included, which
       makes a clean inverter with no static current.
     - The [[fault]] swapped_inputs, which lvs must fail.
   * - 48
     - The output PMOS and the pull-down fight while outb rises: 265 fC from VDDH per cycle at
       10 fF and typ on the schematic, 348 fC extracted, against 111 to 135 fC for the first core,
       and a peak of 226 to 423 uA from VDDH on each falling edge.
     - low
     - Kept. The Liberty's internal power carries it.
     - signoff's arcs check of the energies, and the datasheets' energy column.
   * - 49
     - A low pulse on A too short for the latch to flip still pulls Y part way down: 0.2 ns gives
       1.55 V at typ, 1.6 ns gives 0.81 V at ss 3.6 V 125 C, and Y returns to VDDH.
     - low
     - A note in the datasheet of each shifter.
     - The datasheets of hs_lsup_1 and hs_lsup_4.
   * - 50
     - A drive-4 stage on the same core loads outb with four times the output PMOS, so the shelf
       of row 45 grows (fall slew 1.88 ns at slow 125 C with 40 fF on a schematic forecast).
     - low
     - hs_lsup_4's pull-down is sized against the shelf, like hs_lsup_1's.
     - The shifter study's figures for hs_lsup_4 and its max_capacitance.

Found after that review
-----------------------

One more case was found on the extracted netlists after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - hs_lsup_4, VDD cycled under VDDH, A back at the other level: Y's pull-down fights the
       output PMOS until the latch flips, past 100 uA at fast and slow -40 C, 10 us ramps.
     - medium
     - A stated condition of use.
     - ``project:spec:lsup_4_vdd_cycle_peak``
