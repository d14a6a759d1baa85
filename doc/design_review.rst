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
     - The power-sequencing bench, which ramps the supplies in both orders and reports Y and
       the VDDH current. Not built yet, pending row ``project:bench:power_sequencing``.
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
     - The arcs at the cold slow corner in signoff. They need Liberty, which is not built yet,
       pending row ``project:characterisation``.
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
     - The block flow's cell census and signoff's routed check. Not built yet, pending rows
       ``project:block`` and ``hasp:routed``.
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
     - The contention bench in the stress configuration, where the latch must flip at
       VDD = 0.85 V. Not built yet, pending rows ``project:bench:contention`` and
       ``project:stress``.
   * - 10
     - With island_top at 2.40 um the island's bottom can sit at most 0.86 um above VSS, so
       the islands of mirrored rows are 1.72 um apart. The kit's deck then fails NW.b1 wherever
       the rows' VDDH strips are not joined, as in signoff's abutment rows.
     - high
     - island_bottom 0.90 um, nwell_bottom 4.62 um, island_top 2.82 um and a ThickGateOx
       bottom inset (tgo_bottom_inset) of 0.43 um (the architecture, section Template).
     - The values are in template/hs_template.json now. The template deck cases are not built
       yet, pending row ``project:deck:template``. Signoff abutment runs now on hs_inv_1 and
       hs_tap, but no cell with a VDDH island exists yet. The first is hs_lsup_1, pending row
       ``project:cell:hs_lsup_1``.
   * - 11
     - With k = 2.03, P/N = sqrt(k) gives 1.424, just under the normal/low boundary
       k/sqrt(2) = 1.435. The class of every thin cell then turns on the third digit of k, and
       the halved-PMOS fault in hs_buf_2 may leave its class unchanged.
     - high
     - Thin static stages are sized at P/N = k. The sqrt(k) comparison is still reported (the
       architecture, section Circuits).
     - The sizing QA classes and the halved-PMOS fault. Not built yet, pending rows
       ``project:study:sizing`` and ``project:fault:halved_pmos``. Note that hs_inv_1 is sized
       at P/N = 2 for now, until the k sweep measures k (pending row
       ``project:study:k_sweep``).
   * - 12
     - The first stage of hs_lsdn_2 (HV PMOS on VDD, HV NMOS driven at 3.3 V) has a current
       ratio near 20. At P/N = 2 it is classified as normal skew, yet it simulates 0.37 ns
       against 0.08 ns.
     - medium
     - k is measured for each device and supply pairing, and each stage is classified against
       the k of its pairing (the architecture, section QA tools).
     - The k sweep per pairing and the sizing QA report. Not built yet, pending rows
       ``project:study:k_sweep`` and ``project:study:sizing``.
   * - 13
     - A poly crossunder under the VDDH strip adds about 58 ohm that Magic's IHP extraction
       rules leave out. The rise slew of a drive-8 stage then grows 7 % beyond what the
       Liberty and signoff both simulate.
     - medium
     - Drain nets cross the strip on short Metal2 bridges, whose Via1 are extracted with
       parasitics = "rc". Gates cross in GatPoly (the architecture, section Template).
     - ``hasp-compile`` draws the bridges now (the output Y of hs_inv_1 crosses on one), and
       signoff pex runs with parasitics = "rc". The arcs that would show the effect need
       Liberty, pending row ``project:characterisation``.

The review also checked the following points and found them sound: the side insets and the
island clearance against Act.b, Gat.b, TGO.e and NW.d1, the Metal1 spacing around the rails and
the VDDH strip, the flipped row's VDDH strip landing on a track at 11.76 um, k near 1.8 to 2.0
at tt, ss and ff, the in/inb swap turning hs_lsup_1 into an inverter that LVS and the
switch-level simulation can both catch, and a 0.3/1.0 um PMOS against a 2 um NMOS flipping at
VDD = 0.85 V at sf.
