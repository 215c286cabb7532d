# taycell

taycell draws the matched analog structures of a SKY130 5 V photodetector receiver. It is a Python library of layout primitives for nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1, and each primitive passes DRC and LVS on its own. The first blocks built with it are the post amplifier and the receiver of the optoelectronic integrated sensor described in the Micromachines paper (sections 4.1 and 4.2).

A cell is one Python object that knows its devices, nets, ports and placement. From it we write three views, which are committed so that a cell can be opened without running Python:

| view | file | turned into |
|---|---|---|
| xschem symbol | views/CELL.sym | |
| xschem schematic | views/CELL.sch | SPICE by xschem (build/spice) |
| Magic script | views/CELL.tcl | GDS by Magic (build/gds) |

The schematic is written from the device list, and the layout from the placement and routing code, so LVS compares two descriptions that were made apart. Every matched device is split into equal unit transistors. Each unit is its own instance in the schematic (never m= on a subcircuit of ours) and is drawn by Magic's own generator (`magic::gencell`, `guard 0`). Before routing, taycell asks Magic to draw each distinct unit once and reads back its bounding box and terminal stripes, so no pitch is guessed. It reads the rule values it needs (spacings, via and contact sizes) and each generator's size limits from Magic in the same way. The results are cached in build/probe. A gallery's results reach build/probe only once the whole gallery has been accepted: until then the probe writes to a scratch folder under the system's temporary folder, which a refusal removes. A Magic failure keeps the scratch folder, because its message names the magic.out there.

The primitives built so far:

| primitive | what is drawn | gallery cells |
|---|---|---|
| guard ring | closed mvpsubdiff ring on VSS, or mvnsubdiff ring in an HV nwell on VDD, contacted on li and metal1, around the smallest matched pair (AB over BA with tied-off end dummies) in the middle of its inner box | tc_ring_p, tc_ring_n, tc_ring_n40 |
| input pair | two groups in a 2D common centroid (ABBA over BAAB) in two rows, a tied-off dummy at each row end, a tap bar between the rows and a guard ring around the group | tc_pair_n8, tc_pair_p16, tc_pair_p12, tc_pair_n2, tc_pair_p2 |
| cascode mirror | a reference and outputs in a ratio list (1:2:2), each a mirror unit under a cascode, with a common-centroid mirror row and cascode row, end dummies, a tap bar between the rows and a guard ring | tc_mirror_n, tc_mirror_p, tc_mirror_n1, tc_mirror_p1, tc_mirror_n30, tc_mirror_p12, tc_mirror_n11, tc_mirror_p1x |
| resistor string | res_high_po units of one length in a row, or in an odd number of rows, each resistor's units in series and sharing the middle, two equal resistors mirrored into each other, a resistor without a partner strapped on both sides, a tied-off dummy at both ends of every row (and down the middle of a grid) and a p tap ring on VSS | tc_res_pair, tc_res_pair2, tc_res_three, tc_res_diff |
| capacitor array | cap_mim_m3_1 units in a grid, two capacitors in a common centroid that reads the same turned half a turn with the two exchanged, a ring of dummy units on VSS, plates on metal3 and metal4 buses and metal5 straps beside the array | tc_cap_comp, tc_cap_pair2 |
| well tile | two placed instances of the signed-off cell tc_pair_p2, one above the other at the 2.0 um HV nwell spacing, rings joined on metal1 | tc_tile_nwell |

Inside a pair, metal2 tracks run across the device rows: RAIL, D1, S, D2, RAIL over the source and drain stripes, G2 on the top gate pads and G1 on the bottom ones. The order reads the same with the sides exchanged and the row upside down, so both sides see the same wiring, and the wiring balance check holds them to it. Metal3 straps outside the ring join the two rows (G1, D1, S on the left, G2, D2, S on the right), and the ports are labelled on the straps. The rail tracks land on the ring. The row placer, track router and strap builder are shared in taycell/primitives/rows.py, and the subcircuit's ports follow the cell's port list (D1 D2 G1 G2 S and the rail for a pair, IREF, the outputs, VCASC, S and the rail for a mirror). A mirror's S joins the sources of its mirror units and its rail is the well or substrate with the dummies, so that a bench can meter the well current apart from the sources. A block ties the two together. The node between each mirror unit and its cascode (X0 of the reference, X1, X2, ... of the outputs) is labelled on its strap but is no port. With `nodes = "ports"` every such node becomes a port, placed after the outputs in the port list and pinned on its strap, because the input pairs and compensation capacitors of a folded cascode join the mirrors there (tc_mirror_p1x is tc_mirror_p1 drawn this way).

Every diffusion must lie within 15 um of a tap of its well (LU.2 and LU.3). Each row of units therefore sits between two tap bars, which are the ring itself or a bar across the ring. Where a unit is so tall that the middle of its diffusion is more than 14 um from both bars (W above about 25.8 um), tap columns are placed between the units so that every diffusion is within 14 um of one, and one more at the end of the row where the ring is wider than its content. The columns lie symmetric about the middle of the row. In a mirror they stand only where each of two branches mirrored into each other has as many units to the left, because a column that splits a block BCCB moves one output's units further than the other's. doc/gallery.rst explains the 1 um kept in hand. tc_pair_p12, tc_mirror_n30 and tc_ring_n40 are the gallery's sizes past the reach of a plain ring. A ring whose inner box is larger than its content keeps the content at its lower left corner.

A pair or a mirror can take a second ring of the other type outside its own (`ring = "double"`, tc_pair_n2d), because the blocks sit beside a 900 um photodiode whose carriers diffuse through the substrate. A pfet pair can sit in a well of its own tied to S (`body = "source"`, tc_pair_p2s). A cell can place other gallery cells as Magic subcells: the layout script reads their built GDS and places them with `getcell`, and the schematic holds their xschem symbols, whose pins follow the placed cell's port list.

The post amplifier (cell postamp) is a schematic so far. Its input pairs, its summing mirrors and its compensation array are gallery cells placed as instances (pa_pair_n, pa_pair_p, pa_top, pa_bottom, pa_comp), and every other transistor is a plain kit device, each unit its own instance as in the primitives. The sizes of all six cells are in blocks/postamp/sizes.toml, which gallery.toml includes, so the block's cells are built, signed off and checked with the rest of the gallery. The primitive says `drawn = False` while it has no layout, so `taycell views` writes only its .sym and .sch, and make netlists it but leaves it out of the GDS and of `make check` (the generated include lists the drawn cells as DRAWN). signoff/postamp.toml judges every row on the schematic netlist build/spice/postamp.spice until the layout exists.

| port | direction | |
|---|---|---|
| VDD | inout | 5.0 V (every figure is held at 5.0 V, and no supply tolerance is characterised) |
| VSS | inout | 0 V |
| INP, INN | in | inputs |
| OUT | out | rail-to-rail output |
| IBIAS | in | 5 uA bias current |

blocks/postamp/sizing.py is the block's hand analysis. It reads the device tables of blocks/devices, sizes the summing mirrors, the output stage and the compensation from the budget, prints the predicted figures at every corner and writes blocks/postamp/sizes.toml, which make regenerates when the analysis changes. doc/postamp.rst is the block's datasheet. The hand-figure check (taycell/handfigures.py) runs in pytest, tests/test_handfigures.py, on the report of the last `signoff run signoff/postamp.toml`, which `make test` runs first. It holds each simulated figure at tt to a band around the prediction. The block's benches are benches/postamp_*.sp: openloop, loopgain, swing, offset and supply for the binding rows, startup (VDD ramped from a discharged circuit), and edgegain, icmr, cmrr, psrr and noise for the stretch rows. The icmr and noise benches print figures through post scripts (benches/postamp_icmr_figures.py, benches/noise_contributions.py).

The receiver is not built yet. signoff/pending lists every open item.

## Set-up

```
make         # makes the checkout's own venv in build/venv, then builds every view, GDS and netlist
make test    # make, then signoff run on every configuration, make check, then pytest
```

Each checkout runs its own Python environment, build/venv, so that no other checkout's package is imported. `make` creates it with `python3 -m venv --system-site-packages`, which keeps klayout and pytest of the machine's Python importable, and puts the checkout on the venv's path with a taycell.pth file. Nothing is built or fetched while klayout and pytest are present (the machine's setuptools 65 would need wheel, which the project does not use, to build an editable install). Every command of the Makefile and of CI runs with build/venv/bin/python, and a command typed by hand should too (`build/venv/bin/python -m taycell check tc_pair_n2`, from the checkout's root). `make clean` removes the venv with the rest of build/.

`make build GALLERY=FILE` builds another gallery. Before building, make has taycell write the gallery's cells and layout dependencies to build/make/, one file per gallery path, and includes that file. When the gallery is missing or cannot be read (not UTF-8, not TOML, no cells, a refused name, size or net), make stops with the `taycell:` message and leaves build/ as it was. A gallery is read only when every cell has also been drawn once, so a size that only the layout refuses (a pair too narrow for its tracks) stops make here too.

`make check` runs our own layout checks on every gallery cell, after `signoff extract` has written Magic's extraction of each one to build/extracted. Each cell's three inputs are read once: the built GDS, the schematic's netlist with the `matched` marks of its .sch, and Magic's extraction. Every placed generator cell of the GDS is a unit, and what the checks judge of it comes from the layout alone. Its model, W, L and fingers (a resistor's body width and length, a capacitor's plate) are read from the generator cell, and its orientation from the placement. Its nets come from Magic's extraction, which lists every device with its nets but not its place. To tie the two together, KLayout traces the conductors of the flattened GDS (diffusion split by the gates, poly without the resistor bodies, li, the metal stack and the MIM top plate) and reads the net on each terminal of each unit. A net takes the name of its labels, and a net without a label takes the name of the net that stands in the same place of Magic's netlist. The traced units must then be exactly the devices of Magic's extraction, or every column of the cell fails, so the trace only places the extraction's devices and never stands in for it. A unit belongs to the schematic device whose units have its nets and size, whatever its instance name, and a dummy is judged by the nets and size that the layout gives it. The matched groups come from the schematic (the units of one device, and devices with the same mark). A missing, unreadable or garbled input fails every column of the cell's row, with the file and, for a netlist, the line.

| check | fails when |
|---|---|
| centroid | the area centroids of two matched devices (gates, resistor bodies, MIM plates) lie more than the 5 nm layout grid apart, or the layout wires fewer or more units as a device than the schematic has |
| structure | a unit of a row lies off the row's line or pitch by any amount, a place on the pitch between two units holds no unit, dummy or tap column, or a row does not end at both ends in a dummy whose every terminal the layout wires to the group's tie net and whose model, W, L and fingers equal the units'; the units of one half of a row, dummies included, are not drawn in one orientation, or the right half is drawn neither as the left nor as its mirror image; the group is not enclosed by a closed tap ring of its well type, which with every tap bar and column inside it has a contact cut within 1.0 um of every point of its edges, and which carries the label of the body net; a ring outside it is open on a side, lacks contacts, or carries no label of a port that the group's units do not use on a gate, source or drain; a capacitor unit of a group lacks a neighbour on any side (a unit or a dummy with both plates on VSS); the layout places a unit that the schematic lacks, or lacks one that it has |
| wiring balance | two matched nets (D1 and D2, the outputs of a mirror, the nodes of two mirrored resistors, the plates of two capacitors) differ in extracted capacitance to any other net, or in total, by more than 5 % or 0.5 fF, whichever is larger; matched nets are those that an exchange of two equal devices pairs, where the exchange maps the schematic onto itself (with the gates on a diode net held in place where nothing else does, as for a 1:1 mirror below), and a group with no two devices of equal unit count (a mirror with one output of another size) has none, which passes |

Each prints a table with one row per cell, and `taycell check` exits non-zero when a cell fails or an input is missing or unreadable. `build/venv/bin/python -m taycell corners build/signoff/primitives/spec/values.csv` lists the least and greatest figure of every row with its corner.

A 1:1 mirror with one output has two equal branches, but exchanging them is no symmetry of the schematic, because IREF is both the reference drain (through its cascode) and the gate net of every mirror unit. Where a group takes part in no exchange, the balance check tries again with the gates on each diode net held in place, so that only the drain side of IREF is exchanged for OUT1. A diode net is a net on the gates of matched transistors and on the drain or source of one. Such an exchange compares the midpoints X0 and X1 in total and against every other net, and counts IREF and OUT1 together as one neighbour, because a midpoint's coupling to the two summed does not depend on how IREF divides into drain and gate wiring. IREF and OUT1 are not compared with each other, since the extraction gives IREF as one net. The table lists such a group as `X0/X1 with IREF+OUT1 as one neighbour`. The retry is refused where it would move the gate wiring (a diode connection on one side of a pair) or leave nothing besides the diode pair to compare (a 1:1 mirror without cascodes), and such a group fails as before.

A 1:1 mirror with one output (tc_mirror_n11) draws its reference as the image of the output, so that a half turn of either row exchanges the two branches. For four units a branch the mirror row reads ABBABAAB, the tracks over the cascode row run RAIL, OUT1, X1, X0, IREF, RAIL from top to bottom (those over the mirror row already read RAIL, S, X1, X0, S, RAIL), and X0 and IREF have their straps on the left of the ring where X1 and OUT1 have theirs on the right. Every mirror whose reference has as many units as one of its outputs is drawn in this way when no two of its outputs are mirrored into each other, and its other outputs then take tracks and straps on both sides. Where outputs pair, the reference stays in the middle as its own image, because the pair is compared with X0 held in place. `make check` on the commit that added tc_mirror_n11 finds at most 0.01 fF between X0 and X1 (11.18 fF and 11.18 fF to IREF and OUT1 together, 32.44 fF and 32.43 fF in total). The drawing used before read the same turned (ABABBABA), ran X0 between two IREF tracks and strapped it on both sides, and at the same size it failed with X0 to S at 10.95 fF against 6.91 fF for X1.

Because a unit is tied to its device by its wiring, a layout that exchanges the wiring of two units and keeps their names moves the centroids, and the centroid check fails it (tests/test_check_gallery.py builds tc_pair_n8 with tests/faults/wiring_against_names.patch). LVS cannot see that case, nor a dummy whose terminals all sit on one net, because it drops such a device.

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
| taycell/ | the library: cell model, probe, Magic and xschem writers, primitives, our own checks |
| gallery.toml | the cells that the gallery builds, with their sizes |
| views/ | committed .sym, .sch and .tcl of every gallery cell |
| benches/ | ngspice decks of the gallery characterisation and of the post amplifier |
| blocks/ | device tables for the hand analysis, and each block's sizes |
| studies/ | scripts of studies run outside CI, whose results are in doc/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review table and CI times |
| build/ | everything built, and the checkout's venv (not committed) |

## Adding a primitive

A primitive is a frozen dataclass in taycell/primitives/ with three methods: `cell()` returns the cell model (ports, and devices of the kit families in taycell/kit.py, each unit its own schematic instance), `draw(probe)` returns the layout, and the constructor refuses what it cannot draw with a `ParameterError` that names the parameter. It is registered by name with `@primitive("name")` from taycell/registry.py, and each field that a gallery file may set is declared with `key(gallery_key, reader, default)`, where the reader is one of those in taycell/gallery.py (text, number, positive, whole, ring_width, inner, ratio, resistors, capacitors, devices, and placed_pair, placed_mirror, placed_array for a cell listed above it). Nothing else lists the primitive: the gallery takes its keys from its fields, and the schematic, symbol and layout script come from the same writers as every other cell. Rows of units are placed with taycell/primitives/rows.py (`centred_row`, `plan_row`, `route_row`, `build_straps`), and rings with taycell/primitives/ring.py, whose `draw_group` puts rows of units of one MOS device into a ring with tap bars, columns, tracks and straps (the pair and the gallery ring use it). Unit sizes and ring widths are checked when a gallery is loaded, and every cell is then drawn once, so that a refusal of `draw` refuses the gallery before anything is built. The sizes are checked against limits that the probe reads from the kit: the generators' default procedures (wmin, lmin, and wmax, lmax where they give them), the MOS model bins of the kit's combined models, and Magic's rules. Units are drawn by Magic's generator, whose geometry `Probe.device` reads back for each family. The checks tie a unit to its device by its wiring, but messages name it by the instance name under which the layout places it, so a unit is placed as the schematic names it (M1_3 for unit 3 of M1). Every ring carries a label of its net on li or metal1 (`pin_rings` in ring.py puts a pin there, or a plain label on a ring tied to S), and the net of a ring outside the first must be a port of the cell. Each half of a row is drawn in one orientation, and the right half as the left or as its mirror image (a `flipped` slot). Dummies and pins are decided by the drawing code itself, never read from `cell()`, so that a mistake in one view shows as a difference. Names that a gallery gives (cells, ports, resistors, capacitors) are compared as SPICE reads them, without case, by `refuse_repeats` in taycell/cell.py, and a cell model refuses two ports or two instances of its schematic that SPICE would read as one. Give the new primitive a small gallery size and the size a block needs, tests of its refusals, and make sure `taycell check` finds its matched groups.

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

and add the name to `cells` in signoff/primitives.toml. A gallery can also take cells from other files with a top-level `include = ["blocks/postamp/sizes.toml"]` (paths relative to the gallery's folder). Their `[[cell]]` tables follow the gallery's own, in order. An included file may give the same `kit` or none, and may not include others. Then run `make update-views` to write the committed views, `signoff run signoff/primitives.toml` and `make check`. The rebuilt check fails as long as a committed view differs from a fresh build, so commit the views together with the change that made them. A pair needs an even number of units per side (64 at most) and a width that leaves room for the five tracks over its stripes (about 4 um). A mirror's ratio may hold at most one branch with an odd unit count, which goes in the centre of its rows, and only where no two outputs are mirrored into each other, because the unit in the middle of an odd row would give them different wiring; `units = 2` doubles every branch where it has more. Its mirror row carries seven tracks and its cascode row nine for two outputs, so the units need about 7 um of width. A reference drawn as the image of an output (see Set-up) needs a multiple of four units a branch, as two equal outputs do, because its row is built from blocks ABBA. This is the trade of the 1:1 mirror. Two or six units a branch, which the gallery accepted before and which failed wiring balance, are refused now. No row of two units a branch is common-centroid and reads the same turned with the branches exchanged, and six units would need a pattern that the row placer does not draw.

A string or an array takes its nets from the gallery, which refuses nets that would join what must stay apart. Every plate of an array needs a net of its own, and none may be VSS, which holds the dummy units. A resistor must end on another net than it starts on, and never on a node inside a chain (R1_2 is the node after unit 2 of R1), but resistors may share an end net, as R4A, R3LA and R3HA of tc_res_diff do at NA. No cell may name a port twice, no string or array a resistor or capacitor twice, and no gallery a cell twice, and because SPICE does not tell case apart, VSS and vss count as one name, as do R1 and r1, and tc_a and TC_A. A resistor that ends on VSS is refused for this reason, since VSS is already the port of the string's ring. The dummy units of a string are RD_1, RD_2, ... and those of an array CD_1, CD_2, ..., so a resistor may not be named RD or begin RD_, nor a capacitor CD or CD_, in any case.
