# hs_block

hs_block is a small mixed-voltage block that uses every row cell of the library, so that a
placed and routed block holds each cell as it is drawn today. Two 3.3 V inputs enter through
hs_lsdn_2, a 1.2 V core of inversions works on them and on three 1.2 V inputs, and two results
leave as 3.3 V outputs after isolation under `iso`, `y_h[0]` through hs_lsup_1 and `y_h[1]`
through hs_lsup_4. hs_isolo_1 clamps `y_h[0]` low and hs_isohi_1 clamps `y_h[1]` high while `iso`
is asserted.

| Port | Direction | Domain | Function |
|---|---|---|---|
| `a_h[1:0]` | input | 3.3 V (VDDH) | 3.3 V CMOS data |
| `b[1:0]` | input | 1.2 V (VDD) | core data |
| `iso` | input | 1.2 V (VDD) | isolation enable, high active |
| `y[0]` | output | 1.2 V (VDD) | `!a_h[1]` |
| `y[1]` | output | 1.2 V (VDD) | `!b[1]` |
| `y_h[0]` | output | 3.3 V (VDDH) | `!a_h[0] & !iso` |
| `y_h[1]` | output | 3.3 V (VDDH) | `!b[0] \| iso` |
| `VDD`, `VSS`, `VDDH` | supply | | on the TopMetal1 straps |

The 3.3 V outputs are defined only while VDD is up. With VDDH up and VDD off, the latch of each
shifter holds whatever state it powered up in and `y_h` sits at VDDH or floats, and the isolation
cells run on VDD, so they can't clamp it either. VDD must therefore be valid before `y_h` is used. The 3.3 V inputs must
come from a 3.3 V CMOS driver and be held at VSS while VDD is up and their driver is off, as the
datasheet of hs_lsdn_2 explains.

## Synthesis

The level shifters and isolation cells are instantiated in `rtl/hs_block.v` and carry
`dont_use` in the Liberty, so synthesis never maps plain logic onto them. The core is RTL.
ABC refuses a library of fewer than three usable cell classes ("Current library is not
available" with hs_inv_1 alone), and it fails with an inverter, a NAND2 and a NOR2 but no
buffer. `scripts/block_mapping.py` therefore reads the typical Liberty and chooses the mapping.
Until the library holds an inverter, a buffer and a cell of two inputs without `dont_use`,
`synth/inverter_map.v` maps every inversion onto hs_inv_1, and from then on `abc -liberty` maps
the core. The synthesis script stops when a Yosys internal cell is left unmapped.

## Place and route

`flow/` holds one OpenROAD script per step, each reading the database of the step before it in
build/block:

| Step | Script | Writes |
|---|---|---|
| floorplan, tracks, power, taps, strap blockages, fixed fill, pins | `flow/floorplan.tcl` | 1_floorplan.odb |
| placement, strap check, fill, census | `flow/place.tcl` | 2_place.odb |
| global and detailed routing, worst path at typ | `flow/route.tcl` | hs_block.odb, hs_block.def, hs_block.routed.v |
| GDS with every cell's own layout and labelled ports | `flow/merge.py` (KLayout) | hs_block.gds |

The core holds rows of hs_site only, and no row of the kit's 3.78 um cells (the library's
README, section Rows, says how a block that holds both must be laid out). Rows of hs_site
alternate R0 and MX, so neighbours share a rail and the NWell bands of a VDD-shared pair merge.
The Metal1 and Metal2 tracks and every height come from template/hs_template.json. VDD and VSS
run on the rails, VDDH on Metal1 stripes that lie exactly on the cells' strips from one core
edge to the other, and TopMetal1 straps feed all three. VDDH is given to OpenROAD with
`set_voltage_domain -secondary_power VDDH`, because OpenROAD does not route a secondary supply
pin to a strap and the strips carry it by abutment instead. Signals route on Metal2 to Metal4,
and place_pins puts the pins on Metal3 and Metal4 at the die's edges. Placement is not
timing-driven, because OpenROAD's timing-driven placement stops without a buffer in the library
(RSZ-0022). The route step still reads the typical Liberty and prints the worst path.

The flow stops, naming the place, when any of its own checks fails:

| Check | Why |
|---|---|
| a row's VDDH strip has no Metal1 stripe exactly on it from one core edge to the other | a stripe that ends short meets a cell's strip end to end (M1.b). pdngen trims the stripes unless it runs with `-skip_trim`, and with a single VDDH strap it removes every VDDH shape (PDN-0213). |
| a point of an NWell band lies more than 20 um along the band from every tap | LU.a allows 20 um from P+ Activ in NWell to an NWell tie. The kit grows each tie inside NWell with square corners, so the height of the P+ Activ in the band takes nothing off. |
| a cell with Metal2 comes within Mn.b (0.21 um) of the via stack under a strap | the stack's Metal2 pad shorts a cell's Metal2 bridge to the strap's net, or stands too close to it, and detailed_route reports neither. A placement blockage covers every stack, grown by Mn.b, before placement. Taps and fill hold no Metal2 and may stand there. |
| a site of a row is empty | a gap leaves the NWell band open between its neighbours (NW.b) |
| the block lacks a cell of our LEF | signoff's routed check only notes a missing cell that has no device, such as hs_tap or a fill. One fixed instance of each fill width stands at the left end of the top row. |
| detailed_route leaves a violation | |

signoff's routed check then holds hs_block.gds to the kit's DRC and LVS.

## Results

The block is 64.32 x 45.36 um, with a core of four rows of 110 sites (52.8 x 30.24 um), and
detailed_route leaves no violation, in the run that doc/results/hs_block.csv records:

| Cell | Instances |
|---|---|
| hs_fill_1 | 6 |
| hs_fill_2 | 6 |
| hs_fill_4 | 67 |
| hs_inv_1 | 4 |
| hs_isohi_1 | 1 |
| hs_isolo_1 | 1 |
| hs_lsdn_2 | 2 |
| hs_lsup_1 | 1 |
| hs_lsup_4 | 1 |
| hs_tap | 8 |

The worst path at typ_1p20V_3p30V_25C, with the typical Liberty and no parasitics, runs from
`a_h[0]` through hs_lsdn_2, hs_inv_1, hs_isolo_1 and hs_lsup_1 to `y_h[0]` in 0.69 ns, of which
hs_lsup_1's rising output takes 0.37 ns.

## Running it

`make block` runs every step after the cells' views are built, and `make test` runs the block's
testbench on the RTL and on the routed netlist with the cells' Verilog views
(tests/test_block_sim.py). `tb/hs_block_tb.v` drives every combination of the five inputs and
checks each output against the function in the table above.

The routed netlist holds the connections that OpenROAD was given, so its simulation can't see a
short or an open in the layout. signoff's LVS of hs_block.gds is what covers those. A run on
switch-level models extracted from each cell's layout, which would also see a fault inside a
cell such as A and inb swapped on hs_lsup_1's thick gates, is not built yet (pending row
`project:block:icarus`).
