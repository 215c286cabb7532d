# taycell

taycell draws the matched analog structures of a SKY130 5 V photodetector receiver. It is a Python library of layout primitives for nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1, and each primitive passes DRC and LVS on its own. The first blocks built with it are the post amplifier and the receiver of the optoelectronic integrated sensor described in the Micromachines paper (sections 4.1 and 4.2).

A cell is one Python object that knows its devices, nets, ports and placement. From it we write three views, which are committed so that a cell can be opened without running Python:

| view | file | turned into |
|---|---|---|
| xschem symbol | views/CELL.sym | |
| xschem schematic | views/CELL.sch | SPICE by xschem (build/spice) |
| Magic script | views/CELL.tcl | GDS by Magic (build/gds) |

The schematic is written from the device list, and the layout from the placement and routing code, so LVS compares two descriptions that were made apart. Every matched device is split into equal unit transistors. Each unit is its own instance in the schematic (never m= on a subcircuit of ours) and is drawn by Magic's own generator (`magic::gencell`, `guard 0`). Before routing, taycell asks Magic to draw each distinct unit once and reads back its bounding box and terminal stripes, so no pitch is guessed. The results are cached in build/probe.

The primitives built so far:

| primitive | what is drawn | gallery cells |
|---|---|---|
| guard ring | closed mvpsubdiff ring on VSS, or mvnsubdiff ring in an HV nwell on VDD, contacted on li and metal1 | tc_ring_p, tc_ring_n |
| input pair | two groups in a 2D common centroid (ABBA over BAAB) in two rows, a tied-off dummy at each row end, a tap bar between the rows and a guard ring around the group | tc_pair_n8, tc_pair_p16, tc_pair_n2, tc_pair_p2 |
| well tile | two n-ring pair groups side by side at the 2.0 um HV nwell spacing, rings joined on metal1 | tc_tile_nwell |

Inside a pair, metal2 tracks run across the device rows (G1, G2, S, D1, D2 and the rail of the dummies), metal3 straps outside the ring join the two rows, and the ports are labelled on the straps. The rail of the dummies lands on the ring. The tap bar keeps every diffusion within 15 um of a tap of its well.

Cascode mirrors, resistor strings, MIM arrays, the post amplifier and the receiver are not built yet. signoff/pending lists every open item.

## Set-up

```
make         # installs the package (pip install -e .) and builds every view, GDS and netlist
make test    # make, then signoff run on every configuration, then pytest
```

CI runs `.ci/run`, which installs what the build uses, calls `make test` and prints signoff/pending.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, the specification rows over corners, rebuilt views and faults |
| magic | device generators, GDS, and the device probe |
| netgen | LVS, called by signoff |
| ngspice | benches, called by signoff |
| xschem | schematic to SPICE |
| klayout | the kit's DRC deck, called by signoff |
| sky130A under $PDK_ROOT | models, Magic technology and xschem symbols |

`signoff run signoff/NAME.toml` judges a configuration, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off. The locked specification files in signoff/*.limits.toml are copies and are never edited here.

## Folders

| folder | contents |
|---|---|
| taycell/ | the library: cell model, probe, Magic and xschem writers, primitives |
| gallery.toml | the cells that the gallery builds, with their sizes |
| views/ | committed .sym, .sch and .tcl of every gallery cell |
| benches/ | ngspice decks of the gallery characterisation |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review table and CI times |
| build/ | everything built (not committed) |

## Adding a size to the gallery

Add a `[[cell]]` table to gallery.toml, for example

```
[[cell]]
name = "tc_pair_n4"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 10
l = 1
units = 4
```

and add the name to `cells` in signoff/primitives.toml. Then run `make update-views` to write the committed views and `signoff run signoff/primitives.toml`. The rebuilt check fails as long as a committed view differs from a fresh build, so commit the views together with the change that made them. A pair needs an even number of units per side, and a width that leaves room for its six tracks (about 4.8 um).
