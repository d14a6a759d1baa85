Stick diagram format
====================

A cell's source is ``cells/CELL.stick``. It names the ports, lists the transistors of the NMOS
row (below the VDDH strip) and of the PMOS row (in the NWell band) from left to right, and marks
where the gate contacts and the pin bars go. ``hasp-compile`` places the columns, draws every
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
   * - ``port NAME USE [SUPPLY]``
     - one port, in the order of the ``.SUBCKT`` line; USE is ``input``, ``output``, ``power`` or ``ground``.
       An input or output names the power port that sets its level (VDD, or VDDH for a 3.3 V pin),
       which becomes its Liberty related_power_pin. Every cell has VDD, VSS and VDDH.
   * - ``function OUT = EXPR``
     - the logic of output OUT in Liberty's operators (``!``, ``^``, ``&``, ``|`` in Liberty's order of
       precedence, and parentheses), or the constant 0 or 1 of a tie cell; every output has one
   * - ``sites N``
     - width in 0.48 um sites; without it the cell is as narrow as its devices allow
   * - ``nrow MODEL w=W l=L : D G D ... D``
     - the NMOS row: diffusion and gate nets alternate, starting and ending on diffusion
   * - ``prow MODEL w=W l=L : D G D ... D``
     - the PMOS row, with the same number of gates as the NMOS row
   * - ``contact NET track T``
     - a poly contact on every gate column of NET, centred on Metal1 track T
   * - ``pin NET track T columns C1 C2``
     - a pin bar on track T from Metal2 column C1 to C2, holding a Via1 landing at each column
   * - ``tie VSS`` or ``tie VDD``
     - a substrate tie under the VSS rail or an NWell tie under the VDD rail, across the whole cell

Text after ``#`` is a comment. A line that cannot be read stops the compiler with the file and
line number.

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
