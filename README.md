# HASP

HASP is a dual-supply boundary cell library for IHP SG13G2. Blocks on a mixed-voltage chip
cross between 1.2 V core logic (VDD) and 3.3 V I/O logic (VDDH), and HASP gives them level
shifters, isolation cells, an inverter, a tap and fill cells on one 7.56 um template whose pins
sit on the Metal1/Metal2 track grid. Every cell is drawn as a stick diagram in `cells/` and
compiled to GDS and LEF by our own C++ compiler and grid router (`hasp-compile`). Schematics in
`cells/*.cdl` are written directly and never derived from the layout. `hasp-char` characterises
every cell in ngspice on the netlist that `signoff extract` writes and produces Liberty at the
four locked corners, from which the Verilog models and the datasheets are generated.

| Cell | Function | Supplies |
|---|---|---|
| hs_inv_1 | `Y = !A` | VDD |
| hs_lsup_1, hs_lsup_4 | level shifter up, `Y = A`, drive 1 and 4 | A on VDD, Y on VDDH |
| hs_lsdn_2 | level shifter down, `Y = A` | A from a 3.3 V driver, Y on VDD |
| hs_isolo_1 | isolation, `Y = A & !ISO` | VDD |
| hs_isohi_1 | isolation, `Y = A \| ISO` | VDD |
| hs_tap | NWell tie to VDD, substrate tie to VSS | |
| hs_fill_1, hs_fill_2, hs_fill_4 | fill of 1, 2 and 4 sites | |

Each cell has a datasheet in `doc/datasheets`. The drivers hs_inv_4, hs_buf_2 and hs_buf_8, the
ties hs_tiehi and hs_tielo and the logic cells hs_inv_2, hs_nand2_1 and hs_nor2_1 are not built
yet. Each of them stands as a row of `signoff/pending`.

## Set-up on a fresh machine

| Command | What it does |
|---|---|
| `make` | builds the C++ tools, every cell (GDS under `build/gds`), its extracted netlist, its Liberty at every corner and its other views (under `build/views`), then places and routes the block hs_block (under `build/block`) |
| `make test` | runs pytest, then `signoff run signoff/hasp.toml` and `signoff run signoff/hasp_stress.toml`, each whole |

`make views` copies the built LEF, Liberty and Verilog into `views/` and the datasheets into
`doc/datasheets` for a commit. After a whole run of both configurations, `make reports` writes
the k sweep report, the comparison with the kit's cells and the recorded figures in
`doc/results` from the runs' figures. `.ci/run` installs the Debian packages and the Python
packages that the build and tests use, then runs both commands and prints the time of each step.

The build reads two process kits under `$PDK_ROOT`. The IHP kit (`ihp-sg13g2`) gives the layers,
the rule values, the device models and the stdcell views that every cell and the block use. The
sky130 kit (`sky130A`) gives only the Liberty `sky130_fd_sc_hd__tt_025C_1v80`, whose shifter and
isolation cells the comparison and the datasheets set ours beside. When a file of either kit is
missing, make stops at the first rule that reads it and names the file and the kit.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the machine's sign-off command, installed under /opt/signoff and described by `signoff help`; it is not part of this repository, and only a last line of `SIGNOFF PASS` is signed off |
| KLayout 0.30, Magic, netgen, ngspice 45 | run by `signoff` on the kit's decks and models, and ngspice by `hasp-char` |
| CMake, g++ (C++17), Boost.Polygon, Boost.Graph, Boost.PropertyTree | the compiler and router |
| Python with pytest and the `klayout` module | the view generators in `scripts/` and the tests |
| Yosys, OpenROAD, OpenSTA | synthesise, place and route hs_block, the block that uses every row cell (`block/`), and read the views in the tests |
| Icarus Verilog | runs the block's testbench on the RTL and on the routed netlist, and reads the generated Verilog in the tests |

signoff's lock check compares `signoff/hasp.limits.toml` and `signoff/hasp_stress.limits.toml`,
the specification's part of each configuration, with the locked copies in `../shared/lock`
beside the project. Only the project's own machines and CI have that folder. In any other clone
the check prints "there is no ../shared/lock, so nothing was compared" and counts as not
applicable, so a whole run there ends with `SIGNOFF PASS` without showing that the limits are
the locked ones (a whole run of `signoff/hasp.toml` in a copy under /tmp did exactly that).

## Sign-off configurations

`signoff/hasp.toml` holds the library to the four locked corners, which are also the corners of
the Liberty files:

| Corner | Process | VDD (V) | VDDH (V) | Temperature (C) |
|---|---|---|---|---|
| typ_1p20V_3p30V_25C | tt | 1.2 | 3.3 | 25 |
| slow_1p08V_3p00V_125C | ss | 1.08 | 3.0 | 125 |
| slow_1p08V_3p00V_m40C | ss | 1.08 | 3.0 | -40 |
| fast_1p32V_3p60V_m40C | ff | 1.32 | 3.6 | -40 |

`signoff/hasp_stress.toml` holds the level shifters to seven skewed corners, where a ratioed
latch is hardest to flip and hs_lsdn_2's input sees the highest VDDH against the lowest VDD. The
first five are the specification's, and the two at ss are our own (design review, row 24),
because the latch's HV NMOS at 0.85 V is slower at ss than at sf:

| Corner | Process | VDD (V) | VDDH (V) | Temperature (C) |
|---|---|---|---|---|
| typ_1p20V_3p30V_25C | tt | 1.2 | 3.3 | 25 |
| sf_1p08V_3p60V_m40C | sf | 1.08 | 3.6 | -40 |
| sf_1p08V_3p60V_125C | sf | 1.08 | 3.6 | 125 |
| fs_1p08V_3p60V_m40C | fs | 1.08 | 3.6 | -40 |
| fs_1p08V_3p60V_125C | fs | 1.08 | 3.6 | 125 |
| ss_1p08V_3p60V_m40C | ss | 1.08 | 3.6 | -40 |
| ss_1p08V_3p60V_125C | ss | 1.08 | 3.6 | 125 |

A run ends with `SIGNOFF OPEN` when a check that it runs fails under a row of
`signoff/pending`, as hs_tap's lvs item in `signoff/hasp_stress.toml` does (a row whose reason
starts with 'tool:'). The rows under `project:` list every cell, check, study and planted fault
of our own that is not built or not met yet, each with its reason. signoff does not judge them,
so `signoff run signoff/hasp.toml` ends with `SIGNOFF PASS` while they stand, and no release is
cut until the list is empty. CI prints that list.

## Using the views

`views/` holds what a flow reads: `lef/` (the site `hs_site.lef` and one file per cell), `lib/`
(one Liberty file per corner) and `verilog/` (one model per cell). Every file is generated, and
signoff's rebuilt check holds each to the one that the build makes from the sources.

### LEF

Read the kit's technology LEF, then `hs_site.lef`, then the cells. Every cell names the site
`hs_site`, and `hs_site.lef` sorts after nine of the cells' files, so a flow that reads
`views/lef/*.lef` in file-name order reads those cells before their site exists. OpenROAD then
drops the site from them (ODB-0186) and detailed placement fails (DPL-0036). In OpenROAD:

```tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef views/lef/hs_site.lef
foreach lef [lsort [glob views/lef/hs_*.lef]] {
    if {[file tail $lef] ne "hs_site.lef"} {
        read_lef $lef
    }
}
```

Every pin carries ANTENNAGATEAREA and ANTENNADIFFAREA, drawn from the layout, for the router's
antenna repair.

### Liberty

There is one Liberty file per corner, and all four hold the same cells, so each must go to a
corner of its own. Read into one corner, as a plain `read_liberty` of all four does, the last
file read sets every delay: OpenSTA 3.1.0 then timed hs_block's worst path at the fast corner's
0.45 ns where the typical corner gives 0.69 ns. In OpenSTA, after `make`:

```tcl
define_corners typ slow_hot slow_cold fast
read_liberty -corner typ views/lib/hasp_typ_1p20V_3p30V_25C.lib
read_liberty -corner slow_hot views/lib/hasp_slow_1p08V_3p00V_125C.lib
read_liberty -corner slow_cold views/lib/hasp_slow_1p08V_3p00V_m40C.lib
read_liberty -corner fast views/lib/hasp_fast_1p32V_3p60V_m40C.lib
read_verilog build/block/hs_block.routed.v
link_design hs_block
read_sdc block/hs_block.sdc
report_checks -corner slow_hot
report_checks -corner fast -path_delay min
```

hs_lsup_1 and hs_lsup_4 declare an input voltage range of 1.08 to 1.32 V and an output range
of 3.0 to 3.6 V, but the slow files pair 1.08 V with 3.0 V only, so the four files do not bound
their falling arcs where VDDH is above 3.0 V while VDD is at its low end. That fall is a fight
between Y's pull-down, driven from inb at VDD, and the output PMOS on VDDH until the latch flips,
and it is slower there than at the slow corners. A block that allows that pairing must time
those arcs at a corner of its own or with a margin.

The level shifters, the isolation cells and the fills are `dont_use`, so synthesis never maps
plain logic onto them, and a block instantiates them by name. Each output's max_capacitance is
the largest load at which its output slew stays within the last input slew of the tables
(2.5074 ns) at every corner, so a capacitance violation comes before a slew that the tables
can't look up. Internal and leakage power are given per rail with `related_pg_pin`. OpenSTA's
`report_power` adds the rails up, and its power debug (`sta::set_debug power 2`) prints each
rail's internal power and leakage apart. Each shifter names VDD, the row's rail, as its main rail
with `std_cell_main_rail`.

### Verilog

The Verilog models are for simulation. Each module holds the cell's function and a specify block
with cell_rise and cell_fall of the typical corner at 96.6 ps and 23.4 fF, the kit's point
nearest a fanout of four, so a gate-level simulation shows that one delay per edge whatever the
load. Timing at the corners and loads of a real block comes from the Liberty. With
`USE_POWER_PINS` defined, every module also has the ports VDD, VSS and VDDH, in the order of the
cell's schematic. Under `USE_POWER_PINS` an output is driven to x while a supply that it needs
is down. Each module carries a blackbox attribute that Yosys honours and simulators ignore, so
synthesis that reads the models keeps the cells as they are.

### Rows

Every cell is 7.56 um tall and a whole number of 0.48 um sites wide, with VSS on a Metal1 rail
at the bottom edge, VDD at the top edge and VDDH on a Metal1 strip inside the cell, 3.36 um above
VSS. Rows of `hs_site` alternate R0 and MX, so neighbouring rows share a rail and the NWell
bands of a pair that shares VDD merge. Rows need an hs_tap every 36 um, and a gap in a row is
closed with fill, because an empty site opens the NWell band.

Our cells can't share rows with the kit's cells, which are 3.78 um tall. OpenROAD's
`initialize_floorplan -additional_sites hs_site` lays both kinds of row over the same core. In
OpenROAD 26Q2, with hs_isolo_1 in an MX row of `hs_site` and an sg13g2_inv_1 beside it in a kit
row, detailed_placement left both where they were, with hs_isolo_1's VDD rail ending where the
inverter's VSS rail begins, and check_placement reported nothing.

A block that holds both must therefore give our cells bands of `hs_site` rows that run across
the core's full width. At each edge of a band the row is oriented so that its rail meets a kit
rail of the same net (VDD to VDD, VSS to VSS). A band's side can't meet the kit's rows at all,
because our VDDH island would end 0.28 um from the kit's NWell, where NW.b1 asks for 1.8 um, and
our VDDH strip 0.08 um from the kit's middle rail, where M1.b asks for 0.18 um (design review,
row 39). A region of our rows narrower than the core needs an empty gap of at least four sites
at each side, and the VDDH stripes must stop at the region. The block in `block/` uses only our
rows.

## Condition of use for the level shifters

A level shifter's output is defined only while VDD is valid. With VDDH up and VDD off, both
pull-downs of the latch in hs_lsup_1 and hs_lsup_4 are off and the latch keeps whatever state it
powered up in. Y's own pull-down follows inb, which is at 0 V, so the output stage draws nothing
from VDDH, but Y then sits at VDDH or floats, and a floating Y drifts anywhere from 0.3 to 2.7 V
within milliseconds. VDD must therefore be up before a 3.3 V output is used, and while VDD is off
the 3.3 V receiver on Y must be gated, or VDDH must go down with VDD, or the receiver draws
current. The isolation cells run on VDD and cannot help there. `benches/power_sequencing` ramps
both supplies from 0 V in both orders and shows Y once both are up (see the datasheets of the
shifters).

When VDD is cycled while VDDH stays up, the latch keeps the last Y. If A returns at the other
level, inb turns on Y's pull-down while the output PMOS are still fully on, and the two fight
until VDD passes the flip voltage and the latch flips. Y is correct once VDD is up, but the VDDH
current of hs_lsup_4 on that cycle goes over the 100 uA limit of the power-sequencing figures at
fast_1p32V_3p60V_m40C and slow_1p08V_3p00V_m40C with the bench's 10 us ramps, and a faster VDD
ramp raises it. The bench does not run this cycle, and it stands as a row of `signoff/pending`.

hs_lsdn_2's input stage runs on VDD, so its switching threshold lies far below half of VDDH
(0.60 to 0.71 V over the locked corners, in the run that doc/results/hasp_values.csv records).
Its input must come from a 3.3 V CMOS output that swings to within a few hundred millivolts of
VSS, and not from a TTL-level source. While VDD is up, that input must be held at VSS whenever
the 3.3 V side is off, because a floating input near the threshold makes the input stage
conduct from VDD to VSS.

## Documents

- `doc/template.rst`: the cell template and why its numbers are what they are
- `doc/stick_format.rst`: the stick diagram format, with hs_inv_1 and hs_lsup_1 as the examples
- `doc/characterisation.rst`: how `hasp-char` measures each Liberty figure, and its run time
- `doc/datasheets/`: one page per cell, generated from the Liberty, the layout and the recorded figures
- `doc/k_sweep.rst`: k for each device and supply pairing at every corner, generated from a signoff run
- `doc/comparison.rst`: our cells beside the kit's, generated from the Liberty and a signoff run
- `doc/results/`: the figures of the last whole run of each configuration, each rounded to the
  digits that its bench repeats on a second extraction of the same layout, with the precision of
  each unit and the runs that showed it in the first lines of each file
- `doc/design_review.rst`: the design review's findings and what covers each one
- `block/README.md`: hs_block, its ports, its OpenROAD flow and the flow's own checks
