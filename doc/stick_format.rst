Stick diagram format
====================

A cell's source is ``cells/CELL.stick``. It names the ports, lists the transistors of each row
from left to right, and marks where the gate contacts and the pin bars go. ``hasp-compile`` places the columns, draws every
layer, and hands the signal nets to the grid router. Nothing in a stick file is a coordinate in
micrometres except device sizes, so a template change moves every cell with it.

Here is hs_inv_1:

.. code-block:: text

   # Y = !A, normal skew: P/N = 1.92, the k of sg13_lv on VDD at typ_1p20V_3p30V_25C from benches/k_sweep
   cell hs_inv_1
   about Inverter of drive 1, the reference inverter of the library's sizing study
   port A input VDD
   port Y output VDD
   port VDD power
   port VSS ground
   port VDDH power
   function Y = !A
   sites 3

   nrow sg13_lv_nmos w=0.74 l=0.13 : VSS A Y
   prow sg13_lv_pmos w=1.42 l=0.13 : VDD A Y

   contact A track 4
   pin A track 4 columns 0 1
   pin Y track 2 columns 1 2

Keywords
--------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Meaning
   * - ``cell NAME``
     - the cell name, also the GDS top cell and the LEF macro
   * - ``about TEXT``
     - one line on what the cell does, for its datasheet
   * - ``note TEXT``
     - a sentence of design notes (why this topology, how it was sized), printed on the datasheet
       after the function; the notes of a cell form one paragraph in their order
   * - ``port NAME USE [SUPPLY]``
     - one port, in the order of the ``.SUBCKT`` line; USE is ``input``, ``output``, ``power`` or ``ground``.
       An input or output names the power port that sets its level (VDD, or VDDH for a 3.3 V pin),
       which becomes its Liberty related_power_pin. Every cell has VDD, VSS and VDDH.
   * - ``function OUT = EXPR``
     - the logic of output OUT in Liberty's operators (``!``, ``^``, ``&``, ``|`` in Liberty's order of
       precedence, and parentheses), or the constant 0 or 1 of a tie cell; every output has one
   * - ``isolation PIN``
     - the enable input of an isolation cell, whose other inputs are its data pins. The line may stand
       before or after the port lines, at most once, and the cell needs at least one other input.
       ``--describe`` writes PIN as ``isolation_enable``, and the Liberty marks the cell and its pins
   * - ``sites N``
     - width in 0.48 um sites; without it the cell is as narrow as its devices allow
   * - ``nrow MODEL w=W l=L : D G D ... D``
     - NMOS below the VDDH strip (sg13_lv_nmos or sg13_hv_nmos): diffusion and gate nets
       alternate, starting and ending on diffusion
   * - ``prow MODEL w=W l=L : D G D ... D``
     - PMOS in the VDD NWell band (sg13_lv_pmos or sg13_hv_pmos), with as many gates as the
       group's row below the strip
   * - ``irow sg13_hv_pmos w=W l=L : D G D ... D``
     - PMOS in a VDDH NWell island below the strip
   * - ``group NAME``
     - starts a group of at most one row below the strip and one in the band, sharing gate
       columns; groups are placed left to right
   * - ``contact NET track T [group NAME]``
     - a poly contact on every gate column of NET, or only on those of one group, centred on
       Metal1 track T
   * - ``pin NET track T columns C1 C2``
     - a pin bar on track T from Metal2 column C1 to C2, holding a Via1 landing at each column
   * - ``tie VSS`` or ``tie VDD``
     - a substrate tie under the VSS rail or an NWell tie under the VDD rail, across the whole cell

A cell without ``group`` lines has one group, as hs_inv_1 does. Text after ``#`` is a comment. A line that cannot be read stops the compiler with the file and
line number.

Device widths must be whole multiples of the kit's 5 nm grid, and gate lengths of 0.01 um
because each gate is centred on its column. The compiler also refuses a contact or pin on tracks
0, 1, 17, 18 or the VDDH strip's track, and more than 1000 sites.

A stick with no rows draws only the template, that is the rails, the VDDH strip, the NWell band
and the pSD band. With ``tie`` lines it is a tap (LEF class CORE WELLTAP), and with no tie and no
signal port it is a fill (CORE SPACER). hs_fill_2 holds nothing beyond its ``cell`` and ``about``
lines, the three supply ports and ``sites 2``.

The stick file is the only place that holds a cell's function, pin directions and pin supplies.
``hasp-compile --describe FILE`` writes them as JSON (``build/cells/CELL.json``) for the view
generators, and ``hasp-char`` reads the stick file itself.

How a stick becomes a layout
----------------------------

Gates with the same index in both rows share one x and, when their nets agree, one poly line
that crosses the VDDH strip. A diffusion net used nowhere else is a bare series node and gets no
contact, so stacked gates sit at the poly pitch (0.31 um) and contacted ones at 0.51 um. The
columns are packed from the left with the kit's rules for contacts, poly and Activ, read from
the kit's rule table at run time.

A contacted diffusion gets a column of contacts and a Metal1 strip over them. A VSS source in
the NMOS row runs its strip into the VSS rail, and a VDD source in the PMOS row into the VDD
rail. Every other strip, every gate contact and every pin bar is a terminal for the router.

The router works on Metal1 tracks (y = 0.42 k um) crossed by x positions at the Metal2 columns
(x = 0.24 + 0.48 k um) and at the device columns. Metal1 runs along tracks and vertically at
those x positions, and Metal2 runs only along the columns. The VDDH strip on track 8 blocks
Metal1, so a drain net reaches from one row to the other on a short Metal2 bridge with a Via1
at each end, while gates cross in poly. In hs_inv_1 the router puts Y's bridge on column 2
between tracks 7 and 9, because A's pin bar blocks column 1. A net that cannot be routed stops
the build with the cell and net named.

Pin bars are 0.21 um tall, so they hold a Via1 with its endcap on any column they span, and the
LEF lists each signal pin with its bars first and the rest of the net's Metal1 after them.

Each signal pin also carries its antenna areas, which the compiler measures on the drawn layout.
GatPoly over Activ is gate and the rest of the Activ is diffusion, and each piece takes its net
from the Metal1 over its contacts. ANTENNAGATEAREA is the gate area on the pin's net, thin and
thick oxide together, and ANTENNADIFFAREA the diffusion area on it. As in the kit's LEF, the
areas are in um2 with four decimals (rounded down here), an area of zero is left out, and the gate
area stands under ANTENNAMODEL OXIDE1, the only oxide model in the kit's technology LEF. For example,
hs_inv_1's A shows 0.2808 um2 of gate and its Y 0.7344 um2 of diffusion, and hs_lsdn_2's
A shows 2.615 um2, all of it thick. A gate whose poly reaches no contact stops the build.

Thick oxide and the VDDH island
-------------------------------

The model name decides the oxide. Every sg13_hv device is drawn under ThickGateOx on a row of its
own, because the kit's rules for thick oxide (TGO.a, TGO.c, pSD.j1 and NW.c1) do not fit the thin
rows. An sg13_hv_nmos row starts at ``hv_nmos_bottom`` (0.77 um) and an sg13_hv_pmos ``prow``,
which runs on VDD, at ``hv_pmos_bottom`` (5.24 um) with fingers of at most 1.55 um. PMOS that
run on VDDH go in an ``irow``. The compiler draws a VDDH NWell island around each run of
neighbouring island groups, between ``island_bottom`` and ``island_top``, and puts an N+ tie to
VDDH at its right end, strapped up to the VDDH strip. Island PMOS are at most 0.68 um wide,
which is what fits inside the island's NW.c1 enclosure.

Groups are packed from the left. Each row keeps the kit's distance to the row before it in its
own half of the cell: Act.b between rows of one kind, TGO.a plus TGO.b between thin and thick
devices, and NW.d1 plus NW.c1 (1.24 um) between thick NMOS and an island. A group that holds a
row in each half, such as the input inverter below, keeps both distances. ThickGateOx covers each
run of neighbouring thick devices with TGO.a to spare, from ``tgo_bottom_inset`` below the strip
or up to ``tgo_top_inset`` under the top edge.

hs_lsup_1 uses every kind of row except the thick ``prow`` (its notes left out):

.. code-block:: text

   cell hs_lsup_1
   about Level shifter from the 1.2 V core (VDD) to 3.3 V (VDDH), drive 1
   port A input VDD
   port Y output VDDH
   port VDD power
   port VSS ground
   port VDDH power
   function Y = A

   group input
   nrow sg13_lv_nmos w=1.0 l=0.13 : VSS A inb
   prow sg13_lv_pmos w=1.9 l=0.13 : VDD A inb

   group pulldown_inb
   nrow sg13_hv_nmos w=2.2 l=0.45 : VSS inb Y inb VSS inb Y inb VSS inb out

   group driver_p
   irow sg13_hv_pmos w=0.68 l=0.40 : Y outb VDDH

   group latch
   irow sg13_hv_pmos w=0.3 l=2.4 : out outb VDDH out outb

   group pulldown_a
   nrow sg13_hv_nmos w=2.2 l=0.45 : outb A VSS

   contact A track 10
   contact inb track 9 group pulldown_inb
   contact out track 6 group latch
   contact outb track 2 group latch
   contact outb track 2 group driver_p
   pin A track 11 columns 0 1
   pin Y track 3 columns 4 5

The gates of the HV NMOS fill their Activ from track 2 to track 7, so their contacts sit above
the strip on tracks 9 and 10, and their poly crosses the strip to reach them. For the same reason
the contact strips of a 2.2 um NMOS cross every track below the strip, so the pull-downs sit on
either side of the island with their drains towards it: on the left the row of five fingers on
inb (four of Y's pull-down and the one of out), on the right the pull-down of outb. The output
PMOS and the latch share one island, which ends in the VDDH tie. A VDDH source in an ``irow`` is
strapped up to the VDDH strip, as a VSS source runs down to the rail.

Drawing details
---------------

Where two rows of one gate column have different lengths, the wider line ends inside its own
row. If a contact pad or another line lies closer than Gat.b beyond that end, the neck between
them is filled to the narrower of the two widths, so the kit's deck sees no notch. The same is
done on Metal1 for each net (a closing by half of M1.b), because a wire that turns beside a
contact strip of its own net can leave such a notch.

A diffusion strip that covers no whole track, or holds less Metal1 than M1.d, is lengthened to
the nearest free track of its half, and a piece that the router reaches only through a Via1 is
lengthened along its track until it holds M1.d.

Where the room left beside a column of contacts is an odd number of 5 nm steps, the column sits
half a step below the middle of its Activ, so that the contacts stay on the grid.
