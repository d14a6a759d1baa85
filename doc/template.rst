Cell template
=============

Every HASP cell is 7.56 um tall, 18 Metal1 tracks of 0.42 um, and a whole number of 0.48 um
sites wide. The values live in ``template/hs_template.json`` and nowhere else. The compiler and
the LEF writer read that file, and every rule value comes from the kit's own rule table.
The compiler refuses a template whose height is not 18 tracks of m1_pitch, and any length off the
kit's 5 nm grid (0.01 um for rail_width, vddh_width, pin_height and tie_height, which are drawn
centred on a line), because every shape of a cell must lie on that grid.

Rows, rails and tracks
----------------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Key
     - Value
     - Reason
   * - height, m1_pitch
     - 7.56, 0.42 um
     - 18 tracks, so the flipped row's VDDH strip lands on a track (11.76 um)
   * - site, m2_offset
     - 0.48, 0.24 um
     - vertical Metal2 tracks at site centres
   * - rail_width
     - 0.44 um
     - VSS centred on y = 0 and VDD on y = 7.56 um. Tracks 1 and 17 stay empty because a wire
       there would sit 0.095 um from a rail.
   * - vddh_track, vddh_width
     - 8, 0.24 um
     - a strip under 0.30 um does not widen the Metal1 space to tracks 7 and 9 (M1.e)
   * - pin_height
     - 0.21 um
     - a pin bar holds a Via1 with its 0.01 um side and 0.05 um endcap enclosure
   * - side_insets
     - Activ 0.105, GatPoly 0.09, ThickGateOx 0.43, island NWell 0.52, Metal1 0.09 um
     - half the kit's spacing, so any two cells abut cleanly

Wells, implant and devices
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Key
     - Value
     - Reason
   * - nwell_bottom
     - 4.62 um
     - lower edge of the VDD NWell band, which runs past the top edge
   * - nwell_overhang, nwell_side_overhang
     - 0.39, 0.24 um
     - a tap's N+ tie (0.15 um past the top edge) stays 0.24 um inside the band (NW.e)
   * - psd_bottom, psd_top
     - 4.62, 7.38 um
     - pSD covers the thin PMOS with 0.30 um to spare below their gates (pSD.i) and stops
       0.03 um short of the tap's N+ tie under VDD (pSD.d1)
   * - psd_side_overhang
     - 0.075 um
     - with the Activ inset of 0.105 um this gives pSD.c (0.18 um) at the cell edge, and the
       bands of neighbouring cells merge
   * - pmos_bottom
     - 4.93 um
     - NW.c (0.31 um) above the band's lower edge
   * - nmos_bottom
     - 0.48 um
     - pSD.j keeps an NMOS gate 0.30 um from pSD, and the substrate tie's pSD under the VSS
       rail reaches 0.18 um, also from a tap in the flipped row below
   * - tie_height
     - 0.30 um
     - the tie's Activ holds a contact with the 0.07 um enclosure of Cnt.c
   * - island_top, island_bottom
     - 2.82, 0.90 um
     - a VDDH island stays NW.b1 (1.8 um) from the VDD band of its own row and from the mirrored
       island of the row below
   * - tgo_bottom_inset, tgo_top_inset
     - 0.43, 0.43 um
     - half of TGO.e, so ThickGateOx of two mirrored rows keeps 0.86 um apart at either edge
   * - hv_nmos_bottom
     - 0.77 um
     - tgo_bottom_inset plus TGO.c. It also keeps an HV NMOS gate pSD.j1 (0.40 um) from the tie
       pSD of a tap in the flipped row below.
   * - hv_pmos_bottom
     - 5.24 um
     - NW.c1 (0.62 um) above the band's lower edge. The gate must end TGO.c below the top inset,
       so a finger is at most 1.55 um wide.
   * - tap_pitch
     - 36 um
     - LU.a and LU.b allow 20 um to the nearest tie

Our first layout put the NMOS at 0.40 um, where their contact strips just clear the VSS rail.
signoff's abutment rows then showed pSD.j, because a tap of the flipped row below puts its tie
pSD right under an NMOS gate, so ``nmos_bottom`` is 0.48 um. The keys ``psd_top``,
``psd_side_overhang``, ``nwell_side_overhang``, ``pmos_bottom``, ``nmos_bottom`` and
``tie_height`` are not in the architecture's template table and were set with the first cells.

The thick-oxide rows were tried before they were drawn: an HV NMOS at the thin row's 0.48 um and
an HV PMOS at 4.93 um in the band fail the kit's deck on TGO.a, pSD.j1 and NW.c1, so they have
rows of their own (``hv_nmos_bottom``, ``hv_pmos_bottom``). Island PMOS need no key of their own.
They sit NW.c1 inside the island, centred on track 4 where they fit, which leaves 0.68 um of
Activ for each finger.

Taps, ties and fills
--------------------

Cells other than hs_tap have no ties, so their NWell and substrate reach VDD and VSS through the
taps of the row. hs_tap is two sites wide. Its ties run the full cell width with one contact on
each site centre, so ties of neighbouring and mirrored rows either merge or keep a whole site
apart. A tapless cell labels its NWell band VDD and its substrate VSS, and the sign-off
configuration declares those two ports as joined by the level above.

hs_fill_1, hs_fill_2 and hs_fill_4 hold no device and no tie. They draw the rails, the VDDH strip,
the NWell band and the pSD band across their width and nothing else, so a gap in a row that is
closed with fills leaves every band unbroken. Their LEF class is CORE SPACER, where hs_tap's is
CORE WELLTAP.

Area beside the kit
-------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Sites
     - Area (um2)
   * - hs_inv_1
     - 1.44 x 7.56
     - 3
     - 10.89
   * - sg13g2_inv_1 (kit)
     - 1.44 x 3.78
     - 3
     - 5.44
   * - hs_tap
     - 0.96 x 7.56
     - 2
     - 7.26
   * - hs_lsup_1
     - 18.24 x 7.56
     - 38
     - 137.89
   * - hs_lsup_4
     - 22.08 x 7.56
     - 46
     - 166.92

hs_inv_1 is as wide as the kit's inverter and twice as tall, so it takes twice the area.
hs_lsup_1 and hs_lsup_4 are set by the lower half of the cell, where all of their PMOS on VDDH
must sit in the island beside the thick NMOS (doc/shifter_study.rst gives the reasons, and the
datasheets the comparison with a shifter of another kit). Its
PMOS is 1.42 um wide against the kit's 1.12 um, at P/N = 1.92, the k that the k sweep bench
(``hasp-ksweep``) measures for sg13_lv devices on VDD at typ_1p20V_3p30V_25C (P/N ratio k for
SG13G2, section Results). 0.74 um times
1.917 is 1.419 um, which the 5 nm grid rounds to 1.42 um.

Sign-off time
-------------

With hs_inv_1 and hs_tap, their Liberty, the k sweep and the fo4 bench, ``.ci/run`` in a clean
clone on 2 cores (``taskset -c 0,1``) took 233 s. Of that, ``signoff run signoff/hasp.toml``
took about 150 s, with arcs at 125 s, drc at 79 s and abutment at 68 s running side by side
beside the two benches. The same signoff run on 8 cores took 73 s of wall time and 5 min 21 s of
CPU time, most of it in the k sweep.
