# HASP

HASP is a dual-supply boundary cell library for IHP SG13G2. Blocks on a mixed-voltage chip
cross between 1.2 V core logic (VDD) and 3.3 V I/O logic (VDDH), and HASP gives them level
shifters, isolation cells, drivers, ties, a tap and fill on one 7.56 um template whose pins sit
on the Metal1/Metal2 track grid. Every cell is drawn as a stick diagram in `cells/` and compiled
to GDS and LEF by our own C++ compiler and grid router (`hasp-compile`). Schematics in
`cells/*.cdl` are written directly and never derived from the layout. `hasp-char` characterises
every cell in ngspice on the netlist that `signoff extract` writes and produces Liberty at the
four locked corners, from which the Verilog models and the datasheets are generated.

## Set-up on a fresh machine

| Command | What it does |
|---|---|
| `make` | builds the C++ tools, every cell (GDS under `build/gds`), its extracted netlist, its Liberty at every corner and its other views (under `build/views`), then places and routes the block hs_block (under `build/block`) |
| `make test` | runs pytest, then `signoff run signoff/hasp.toml` and `signoff run signoff/hasp_stress.toml`, each whole |

`make views` copies the built LEF, Liberty and Verilog into `views/` and the datasheets into
`doc/datasheets` for a commit. After a whole `signoff run signoff/hasp.toml`, `make reports`
writes the k sweep report and the comparison with the kit's cells from the run's figures. `.ci/run` installs the Debian packages and the Python packages
that the build and tests use, then runs both commands and prints the time of each step.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| KLayout 0.30, Magic, netgen, ngspice 45 | run by `signoff` on the kit's decks and models, and ngspice by `hasp-char` |
| CMake, g++ (C++17), Boost.Polygon, Boost.Graph, Boost.PropertyTree | the compiler and router |
| Python with pytest and the `klayout` module | the view generators in `scripts/` and the tests |
| Yosys, OpenROAD | synthesise, place and route hs_block, the block that uses every row cell (`block/`) |
| Icarus Verilog | runs the block's testbench on the RTL and on the routed netlist, and reads the generated Verilog in the tests |

The process kit is read from `$PDK_ROOT/ihp-sg13g2` at run time.

`signoff/hasp.toml` holds the library to the four locked corners. `signoff/hasp_stress.toml`
holds the level shifters to five skewed corners (sf and fs at VDD 1.08 V and VDDH 3.6 V, cold
and hot, and typical), where a ratioed latch is hardest to flip and hs_lsdn_2's input sees the
highest VDDH against the lowest VDD.
A run ends with `SIGNOFF OPEN` when a check that it runs fails under a row of
`signoff/pending`, as hs_tap's lvs item in `signoff/hasp_stress.toml` does (a row whose reason
starts with 'tool:'). The rows under `project:` list every cell, check, study and planted fault
of our own that is not built or not met yet, each with its reason. signoff does not judge them,
so `signoff run signoff/hasp.toml` ends with `SIGNOFF PASS` while they stand, and no release is
cut until the list is empty. CI prints that list.

## Condition of use for the level shifters

A level shifter's output is defined only while VDD is valid. With VDDH up and VDD off, both
pull-downs of hs_lsup_1's latch are off and the latch keeps whatever state it powered up in, so
Y can be 0 or VDDH. VDD must therefore be up before a 3.3 V output is used. The isolation cells
run on VDD and cannot help there. `benches/power_sequencing` ramps the supplies in both orders
and shows Y once both are up (see the datasheet of hs_lsup_1).

hs_lsdn_2's input stage runs on VDD, so its switching threshold lies far below half of VDDH
(0.60 to 0.71 V over the locked corners, in the run that doc/results/hasp_values.csv records). Its input must come from a 3.3 V CMOS output that
swings to within a few hundred millivolts of VSS, and not from a TTL-level source. While VDD is
up, that input must be held at VSS whenever the 3.3 V side is off, because a floating input near
the threshold makes the input stage conduct from VDD to VSS.

## Documents

- `doc/template.rst`: the cell template and why its numbers are what they are
- `doc/stick_format.rst`: the stick diagram format, with hs_inv_1 and hs_lsup_1 as the examples
- `doc/characterisation.rst`: how `hasp-char` measures each Liberty figure, and its run time
- `doc/datasheets/`: one page per cell, generated from the Liberty and the layout
- `doc/k_sweep.rst`: k for each device and supply pairing at every corner, generated from a signoff run
- `doc/comparison.rst`: our cells beside the kit's, generated from the Liberty and a signoff run
- `doc/design_review.rst`: the design review's findings and what covers each one
- `block/README.md`: hs_block, its ports, its OpenROAD flow and the flow's own checks
