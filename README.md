# scant

scant is a library of clock-path standard cells for the SKY130 process on a dense 7-track row, 2.38 um tall. Every cell is generated from a transistor topology and a sizes file: two CP-SAT models place and route the devices on the row template, Magic draws the layout and writes the LEF, and the SPICE schematic is written from the topology alone, so that LVS compares two independent views. Each cell is then extracted and characterised in ngspice at the typical and the slow corner, and its Liberty and Verilog model are written from those runs.

The cells built so far:

| Cell | Function | Ports | Sites | Area | Kit cell and its area |
|---|---|---|---|---|---|
| CLKINV_1 | Y = !A, one N finger of 0.42 um and two P fingers of 0.71 um | A, Y, VPWR, VGND, VPB, VNB | 3 | 3.2844 um2 | sky130_fd_sc_hd__clkinv_1, 3.7536 um2 |
| CLKBUF_4 | X = A, a unit inverter driving an inverter of four units (N 4 x 0.42 um, P 8 x 0.71 um) | A, X, VPWR, VGND, VPB, VNB | 11 | 12.0428 um2 | sky130_fd_sc_hd__clkbuf_4, 7.5072 um2 |
| DLY4 | X = A after four inverting stages, the unit inverter at both ends and three-high N and P stacks of 0.42 um in stages 2 and 3 | A, X, VPWR, VGND, VPB, VNB | 11 | 12.0428 um2 | sky130_fd_sc_hd__dlygate4sd3_1, 10.0096 um2 |
| FILL_1 | filler, rails, n-well and implants only | VPWR, VGND, VPB, VNB | 1 | 1.0948 um2 | sky130_fd_sc_hd__fill_1, 1.2512 um2 |
| FILL_2 | filler, rails, n-well and implants only | VPWR, VGND, VPB, VNB | 2 | 2.1896 um2 | sky130_fd_sc_hd__fill_2, 2.5024 um2 |
| TAP | ties the n-well to VPWR and the substrate to VGND | VPWR, VGND | 2 | 2.1896 um2 | sky130_fd_sc_hd__tapvpwrvgnd_1, 1.2512 um2 |
| TIEHL | HI = 1, LO = 0 | HI, LO, VPWR, VGND, VPB, VNB | 3 | 3.2844 um2 | sky130_fd_sc_hd__conb_1, 3.7536 um2 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/scant.toml` (signoff 1.6c, 2026-12-19, on the commit that moved the columns off the site grid, for FILL_1 and FILL_2 on the commit that added them, for CLKBUF_4 on 2026-12-20 on the commit that added it, and for DLY4 on 2026-12-21 on the commit that added it). The kit's areas are the SIZE of its LEF, given for comparison only.

FILL_1 and FILL_2 close the gaps that placement leaves in a row, so that the n-wells of neighbouring cells join (nwell.2a asks for 1.27 um between wells, and a gap of one to three sites leaves 0.08 to 1.00 um). Besides the rails and the n-well they carry the row's nsdm, psdm and hvtp across their width, as every cell with devices does. Without the implants, two cells diagonally across a shared rail with a filler beside each meet at a single implant corner. The kit's KLayout deck reports that corner as a width and a spacing of zero (hvtp.1, hvtp.2, psdm.1 and psdm.2), which is what `signoff run` abutment found on a first FILL_1 drawn without implants.

TAP takes two sites where the kit's tap takes one. A tap's contact needs licon.7 (0.12 um of tap on two opposite sides), and on a 2.38 um row the implant bands and necks that let a tap abut any cell leave no room for that enclosure along the row, so the contact takes it across the row instead. DLY4 is the library's delay cell. Its delay comes from the depth of its stacks, because every device keeps L = 0.15 um, where the kit's dlygate4sd3_1 uses 0.5 um gates. The placer proves 11 sites (`reports/layout/DLY4.txt`), with one break in each row. The stack gates stand 0.36 um apart across each bare node, and the two islands of each row meet at 0.52 um between contacts, the least pitches that the template allows. DLY4 holds a stated delay (see Stated delay).

TIEHL takes three sites, the fewest for any cell with a transistor, because a finger with a contact on each side spans 0.26 + 0.42 + 0.26 = 0.94 um and two sites are 0.92 um. Its HI gate (N row) and LO gate (P row) stand 0.36 um apart and each has its own pad, HI's near the left side and LO's 0.42 um from HI's gate.

## Set-up

On a fresh machine, from the project's root:

```
make          # builds the library and the routed block under build/
make check    # runs the tests and the sign-off
```

`make` creates a Python 3.11 virtual environment in `.venv` with the pinned packages of `pyproject.toml`, then draws and characterises every cell and places and routes the block. `make check` also runs pytest and `signoff run signoff/scant.toml`, and prints the pending list. The Makefile takes `python3.11` from PATH where there is one, and `python3` otherwise, which it refuses unless it is 3.11. To use another interpreter, set `PYTHON` (`make PYTHON=/opt/python3.11/bin/python3`).

`make check` after `make` reuses what is up to date. A cell is laid out again only when its sizes file or the code that draws it (`scant/layout/`, `scant/cells/`, `scant/template.py`, `scant/build.py`) is newer than its drawn form `build/layout/CELL.json`, which the build writes after every other view of the cell. The Liberty is written again only when a layout or the characteriser changed, and the block only when a layout, the Liberty or `block/` changed. The tests read the cells from `build/` as `make library` drew them, and a test fails with the command to run when they are missing or were drawn from other sizes.

You need these tools on PATH: Magic, Netgen, ngspice 45, KLayout, Icarus Verilog, OpenROAD and `signoff`, and the SKY130 kit under `$PDK_ROOT` (sky130A). `signoff` is the project's sign-off and a tool the project needs. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list, and `make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Building and views

| Command | What it does |
|---|---|
| `make library` | places and routes each cell, draws it into `build/mag/CELL.mag` and writes its LEF, schematic, layout report and drawn form under `build/`, the cells in parallel over the machine's cores (`JOBS`, default `nproc`) |
| `make characterise` | also extracts and characterises every cell and writes the Liberty of each corner and the Verilog models to `build/views/` |
| `make` or `make block` | also places and routes a block of every row cell under `build/block/` (see Routed block) |
| `make block-report` | copies the block's timing report and picture into `reports/` and `doc/` |
| `make views` | copies `build/views/` into the committed `lef/`, `lib/`, `verilog/` and `cells/spice/`, and the placer's reports into `reports/layout/` |
| `make div2-width` | lays DIV2 out by its blocks, draws it beside TAP under `build/div2/`, copies its record to `reports/layout/DIV2.txt` and runs the sign-off's drc, lvs and lef on it (see DIV2's width) |
| `make mu` | fits mu from the bootstrap inverter, checks it with an inverter at beta = mu and writes `cells/sizes/mu.toml` (see Logical effort) |
| `make starts` | writes the start sizes of CLKINV_1, CLKBUF_4 and DLY4 at the fitted mu into `cells/sizes/` |
| `make stated` | measures DLY4's rise and fall at each corner on the drawn start and writes them into `cells/sizes/DLY4.toml` as its stated delay (see Stated delay) |
| `make test` | builds the block, whose routed files and extracted cells the block tests read, and runs pytest |
| `make signoff` | runs `signoff run signoff/scant.toml` on what was just built |
| `make widest` | draws CLKINV_1, TIEHL and CLKBUF_4 at the widest fingers (`tests/cases/widest/`) into `build/widest/`, beside copies of the library's other cells, and runs the sign-off's drawn checks and logic on them |
| `make bootstrap` | draws the bootstrap inverter of the mu fit (`tests/cases/bootstrap/`, N 0.42 um and P 0.84 um, one finger each) into `build/bootstrap/` beside copies of the other cells of `make library` and runs the same checks |
| `make compare` | measures each library cell beside its nearest kit cell and writes `reports/kit_comparison.md` |
| `make layout-bench` | lays out the bench's cells and cases one after another, one process each, prints each solve's time, branches and conflicts, and writes `build/reports/layout_bench.md` (see Layout time) |
| `make check` | all of the above but `make views`, `make block-report`, `make mu`, `make starts`, `make stated`, `make div2-width`, `make compare` and `make layout-bench`, then prints `signoff/pending` |

Generators write only under `build/`. When you change a sizes file or a topology, run `make views` and commit the views it changes. The sign-off's `rebuilt` check compares each committed view with the one just built, so a view you forget to copy fails it. To build a few cells, or from other sizes files, run `.venv/bin/python -m scant.build [--sizes DIR] [--jobs N] [--record-stopped] [CELL ...]`. With `--record-stopped`, a cell whose layout stops leaves the record of where it stopped in `build/reports/layout/CELL.txt`, and nothing else. It prints each placement and routing solve as it ends, with its time, branches and conflicts, so that a layout that runs for minutes shows its progress.

The widest set of `make widest` is CLKINV_1, TIEHL and CLKBUF_4 (`tests/cases/widest/`). Each is drawn with N fingers of 0.45 um and P fingers of 0.86 um, the widest on the 0.01 um sizes grid under the template's limits of 0.45 and 0.865 um, so each reaches N + P = 1.31 of the 1.315 um that a column with a contact in the band allows. CLKINV_1 reaches them with its two P fingers folded about a shared contact, TIEHL with single fingers whose gates reach the band from opposite rows, and CLKBUF_4 with folded units of 2, 4 and 8 fingers and VPWR shared between its stages. The library's TIEHL is drawn at the least fingers (N 0.42 um, P 0.42 um), so the two sets together reach both ends of both limits. FILL_1, FILL_2 and TAP have no devices, and the widest set takes them from the library as they are.

A cell's widths are in `cells/sizes/CELL.toml`, one table per device with its finger count and the width of one finger in um, on a 0.01 um grid:

```
[MN]
fingers = 1
width = 0.42
```

A garbled sizes file, a finger outside the template's limits, a missing Magic or a Magic error stops the build with a message that names the cell and the cause. The committed folders are never touched by a build.

## Row template

The numbers of the row are in `scant/template.py`, and `tests/test_template.py` derives each of them from the kit's rule that sets it. The rule figures themselves are read from the kit's KLayout and Magic decks by the same tests.

| Item | Value |
|---|---|
| Row, site | 2.38 um (7 met1 pitches of 0.34 um), site `unit7t` of 0.46 x 2.38 um |
| Rails | met1 0.34 um wide on y = 0 (VGND) and y = 2.38 um (VPWR), li1 0.17 um under them, mcon on x = 0.23 + 0.46 k |
| Columns | any x on the 5 nm grid, no closer than the least pitches below |
| Diffusion | 0.235 um inside the top and bottom edges, 0.135 um inside the side edges |
| N-well | lower edge at y = 1.10 um in every cell, 0.19 um past the top and sides |
| Implants | nsdm below and psdm above y = 1.155 um, hvtp from y = 1.10 um, each across the cell |
| Gate-contact band | poly licon at y = 0.875 to 1.045 um, poly pad 0.27 um wide, li1 pad from y = 0.765 to 1.125 um; a pad joins its gates by a poly strap across the band and may sit off them |
| Diffusion contacts | one licon a finger, on its row-edge side, which leaves an li1 lane at y = 1.295 to 1.625 um |
| Fingers | N 0.42 to 0.45 um, P 0.42 to 0.865 um |
| Pins | li1, each holding the 0.17 um mcon square centred on a point x = 0.23 + 0.46 k, y = 0.51, 0.85, 1.19, 1.53 or 1.87 um, reached by an li1 stub where the net's li1 does not already hold it |

Columns follow the kit's rules inside areaid.sc rather than the site grid. These are the least distances between centres that the generator accepts. Each is refused one 5 nm step closer, with the rule named.

| Pitch | Least | Rule |
|---|---|---|
| Contacted columns either side of one gate | 0.42 um (0.21 um contact to gate) | licon.11a, 0.05 um inside areaid.sc |
| Gates either side of an uncontacted node | 0.36 um | poly.2 |
| Last contact of one island to the first of the next | 0.52 um | difftap.3 |
| First contact to the cell side | 0.26 um | difftap.3, half of it to the side |
| First contact at an edge that a net crosses on li1 | 0.30 um | li.3, to the pad on the first gate |
| Pads of different nets in the band | 0.48 um | poly.2 |
| Pad to other poly in the band | 0.42 um | poly.2 |
| N and P gates of different nets that both reach the band | 0.36 um | poly.2 |
| Pad to the cell side | 0.32 um | npc.2, half of it to the side, as Magic merges npc only inside a cell |
| li1 to the cell side | 0.085 um | li.3, half of it to the side |

The band pitches apply across both rows, because a pad in the band sees the poly of the N and the P row alike. The old site-grid positions (gates on x = 0.23 + 0.46 k, contacts on x = 0.46 k) keep every pitch, so a cell laid out on them is still legal.

The narrowest N finger is 0.42 um, not the 0.36 um that areaid.sc allows, because the kit's combined ngspice models bin nfet_01v8 from 0.42 um and refuse anything narrower. This stays on the pending list as a `tool:` row.

A cell is described in the data form of `scant.layout.form`, which the placer and router fill (see Placement and routing): its devices as fingers times width, diffusion strips with the x of each contact and gate column, gate contacts with the gate columns they join, and li1, mcon and met1 wires. `scant.layout.geometry` holds the geometry of contacts, pads, gates and pins, derives every shape of the cell from the form and checks the cell against the template. `scant.layout.magic` paints the shapes that the geometry gives it. It writes a Magic Tcl script that paints it with the kit's layers (`scnfet`, `scpfethvt`, `ndiff`, `pc`, `li`, `mcon`, `m1`, `nwell` and so on), labels the ports, sets `FIXED_BBOX` and the LEF properties, saves the `.mag` and writes the LEF with plain `lef write`. The implants are written as mask hints into the saved `.mag`, because Magic 8.3.629 drops mask hints set through its `property` command.

The fit study of DIV2 on this template is in `doc/div2_fit.rst`. It was made on the site-grid template that came first, and it led to the single contact a finger and the lower li1 pad. It found no wired order of DIV2's 28 devices at 20 to 26 sites. The placer and router have since laid the same 28 devices out as one flat model, whose search found no routed placement, and by DIV2's six blocks, which route alone at 27 sites in all but not whole in the orders tried (see DIV2's width and `reports/layout/DIV2.txt`). DIV2's width, planned at 22 sites, therefore stays open. The design review's faults with what covers each are in `doc/design_review.rst`.

## Placement and routing

Every cell with devices is placed and routed from its device list by two OR-Tools CP-SAT models, and no coordinate is written by hand. `scant.layout.place` orders the fingers of each row and `scant.layout.route` wires the placed cell on li1, mcon and met1. `scant.layout.generate` runs the two in turn and writes the cell in the data form of `scant.layout.form`, which `scant.layout.geometry` checks and `scant.layout.magic` draws.

### Placer

A device of several fingers of one width is placed as one folded unit, whose fingers alternate drain and source, so that they share every inner column. A unit of an even finger count has both ends on its drain or both on its source, and one of an odd count has one end on each. The placer orders units, not fingers, so a stage of drive k is two units (its N and its P device) whatever k is. A topology can keep a device unfolded by naming it in `UNFOLDED` (a case file in `unfolded`), and each of its fingers is then a unit of its own that keeps its listed order along the row. The layout report names the model on its `model:` line.

Every unit takes a slot in its row (N below the band, P above) and an orientation. The row order is a circuit through a depot, so the model holds any order of the units. Two neighbours share a diffusion column when their touching ends are the same net and their widths are equal. A shared column is contacted (gates 0.42 um apart) unless the net joins only two one-finger device ends and nothing else, in which case it is left uncontacted (0.36 um). Any other pair of neighbours is split by a break (0.94 um between the gates).

In the gate-contact band every gate of either row has poly, so each unit joins one pad of its net by a poly strap, and the model chooses which units share a pad. A pad and the gates it joins form a group whose strap spans them, and the groups keep poly.2 to each other across both rows. This holds 0.36 um between gates of different nets, 0.42 um from a pad to other poly and 0.48 um between pads of different nets. A pad may sit off its gates.

The model minimises three goals in turn, each proved optimal before the next is minimised with the ones before it held: the width in sites, then the number of breaks, then a wire estimate (the x span of each routed net's diffusion columns, its gates and the left end of each of its pad groups, plus the extent of each row, so that a shared diffusion is not stretched). The longest-path pass puts every pad at the least x that its group allows, near the group's left end, so the estimate takes that end and not the pad's own x in the model. With the pads' x in it, the proof of the least estimate searched ranges of equal placements a nanometre apart, and in a `make layout-bench` run DELAY_CHAIN spent 17.6 s of its 19.4 s placement on that goal. Without the groups' left ends, the estimate could not tell BUF_8 from its mirror image, whose pad for an lies at the far end of stage 2, 7 um from an's contacts, and whose start route was 38 530 long against 20 400. The x of every column is then found by a longest-path pass over the solution's orders: the pitch between row neighbours, the band pitches between every item of neighbouring groups, and one offset for N and P gates of a group that the solution lines up. Any width left inside the last site moves the columns right, up to 0.04 um, so that the first contact sits at 0.30 um where a net crosses the band at the cell edge.

Two bounds hold for every order, and the model states them so that its linear relaxation sees them, because the relaxation of a circuit can close sub-tours. The units of one width form a trail through their nets, each unit an edge between its end nets (an even unit is a loop), so a row has at least one island a width, and at least half as many as the nets of odd degree among that width's units. And a net can be shared at most half as many times as there are unit ends that can lie on it. With them the relaxation proves the least width at once, and the width goal searches upwards from that bound (CP-SAT's `use_objective_lb_search`), where the default search began at the start placement and improved it one site at a time. `tests/test_place_route.py` checks both bounds against every order of every row of one to three units on three nets, two widths and one or two fingers.

### Router

The router's grid has a column at every contact, pad and pin x, and one 0.17 um inside each side, and five levels at the free met1 tracks (y = 0.51, 0.85, 1.19, 1.53 and 1.87 um). The li1 levels are 0.34 um apart, so li1 on neighbouring levels keeps li.3 exactly. Each grid point carries an li1 square, an mcon and a met1 landing (the 0.29 x 0.23 um landing of the kit's L1M1_PR), and li1 and met1 edges join neighbouring points along a level and between levels.

| Conflict | Rule |
|---|---|
| li1 of different nets, or li1 of one net with a notch between, closer than 0.17 um | li.3 |
| met1 closer than 0.14 um | m1.2 |
| two mcons closer than 0.19 um, whatever their nets | ct.2 |
| li1 closer than li.3 to another net's contact or pad | li.3 |
| another net's met1 or any other mcon beside a pin's access point, where a block router drops its own landing | m1.2, ct.2 |

Spacing is measured corner to corner as the larger of the x and y gaps, which is stricter than the Euclidean distance. A notch between two pieces of one net is allowed only where another piece of the net fills it. Each net is a flow of one unit from a root terminal to each other contact and pad, one commodity each. A rail net that drives a gate, or has a contact in the other row, takes its flow from any contact of its own row, and one with no contact in its own row is refused. Each pin asks for two access points on the site grid (x = 0.23 + 0.46 k), each a commodity of its own that reaches the point on li1 from any contact or pad of the net, so that no small li1 piece under an mcon breaks li.6. The second point is fed only where it is taken, and the router minimises, in turn, the pins that get only one, and then the wire length (met1 counted twice and each mcon as 0.5 um of li1). A net may not run more than two sites past its own terminals.

Every edge and mcon of a net has a forward and a backward literal, at most one of them set, and the flows of the net's contacts and pads may use an edge only in its set direction. Every route allows this (orient a tree of the net away from its root), so nothing is cut, but the linear relaxation becomes that of a directed Steiner tree, whose bound is far tighter than that of undirected edges. On BUF_8's placement, from the same start of 20 400, the wire goal without the directions stopped at a limit of 2 000 conflicts after 55 s with its bound at 16 110, and with them it was proved at 19 990 after 841 conflicts in 42 s (runs of the wire goal alone on one core during this change). The flows to access points may still take an edge either way, because they start at any terminal.

### Routing start

The router begins from a route of its own (`scant.layout.greedy`). It routes net by net with shortest paths on the model's own grid and costs, growing each tree one terminal at a time, and repairs the rules that this first pass breaks by negotiation: every pass raises the price of each rule still broken, and a rule that stays broken costs more on every later pass. It keeps the rules that the model keeps (the spacing pairs, the notches, the keep-clear round access points and the lone nodes) and gives each pin two access points where it can. A legal start is then shortened by routing each net, and each pair of nets, again against the others. The passes are counted (at most 30, ending after 5 without progress), never timed.

The model then holds every use and access literal at the start's values and solves that copy for the access goal. Where the model accepts the start, the copy's whole assignment is the hint of the searches. Where the start still breaks rules, the copy frees every literal within 0.46 um of what the broken rules name and holds the rest, and then within 0.92 and 1.84 um, until the model finds a route there. A window that holds nothing is the whole model, so no larger one is tried, and where it finds no route the placement is proved unroutable by that solve. Where no window works, the search begins without a hint. A start that leaves no pin short of a second access point meets the access goal's least, 0, and that goal is not searched again. The report's `routing access` or `routing start repair` line says which of these happened. Either way the answer is the one that CP-SAT proves OPTIMAL or INFEASIBLE, and the start only changes where its search begins.

The start's wire against the least that CP-SAT proves, from the `make layout-bench` run of the Layout time section:

| Cell or case | Start | Start wire | Proved least wire |
|---|---|---|---|
| CLKINV_1 | accepted | 2 010 | 2 010 |
| TIEHL | accepted | 2 400 | 2 400 |
| CLKBUF_4 | accepted | 11 430 | 11 430 |
| DELAY_CHAIN | accepted | 30 070 | 28 510 |
| BUF_8 | accepted | 20 400 | 19 990 |
| CLKBUF_4_DRAW_1 | accepted | 9 000 | 9 000 |
| CLKBUF_4_DRAW_2 and _3 | accepted | 7 720 | 7 720 |

Where the start is the optimum, the search only proves its bound. CLKBUF_4's routing took 139 s on one core from no start in a run of the router as it was before the start (most of it spent finding routes from one 6 times longer than the optimum), and takes about 9 s from the start. The start is furthest from the optimum on DELAY_CHAIN (5 % above it). On the mirror image of the present placement of the two CLKBUF_4 size sets whose stage 2 has five P fingers, which an earlier estimate chose, the start was 18 % above the optimum and the routing took about 20 s.

### Widths that are proved

When the router proves a placement unroutable, it routes the same columns once more with one more site at the right. If that routes, the route is kept as found, and the search goes on at the narrower width: the placement's order is cut and the next best placement is tried packed. The route one site wider is the least width only once the placement model has no uncut order of the narrower width left, and otherwise, when the count of 12 placements runs out, the report calls it the least found within that many placements, not proved, and the cell goes on the pending list as `own:layout:CELL`. A placement that does not route one site wider either is cut, and the next is tried. The report's `width:` line says which of these gave the cell its width, and its `placements:` line how many placements were tried. Every cell and case of the layout bench but DIV2 routes at its first placement. No bound on the nets that cross each column has been added to the placement model yet. Such a bound is meant to cut placements that the router must refuse, and DIV2's blocks, each placed without the nets that pass through it in the whole cell, are where it is wanted (`unbuilt:part:crossing_bound` on the pending list).

### Cells by blocks

A flat model does not scale past about a dozen devices, so a larger cell is laid out by blocks. Its topology names them (`BLOCKS` in its module, or a `[blocks]` table in a case file), each a list of its devices, and every device must be in exactly one. A block holds at most 6 devices, unless the topology gives the reason for a larger one (`REASONS`, or `[reasons]`), and a larger block must route alone within 2 placements. A cell without blocks is laid out as above. `scant.layout.blocks` then works in three steps.

1. Each block is placed alone by the placer, with the nets that leave it as its pins, and routed alone with those pins, only to choose a placement that routes. A placement that does not is cut and the next is placed, under the rules of the section above, so each block has a width that is proved least or found within 12 placements.
2. The top level takes every order of the blocks and each block as placed or mirrored, and abuts them. Each block keeps its own placement, and the next one starts as near as poly.2 to the last block's poly and the pitch in each row allow. Where the touching ends of a row are the same net and width, the blocks share that column (0.42 um between their gates), and otherwise a break lies between them (0.94 um). The orders are sorted by the cell's width.
3. At each boundary, the nets with a contact or pad on both sides, less a net that a shared column joins there, are counted against the five met1 tracks and the li1 levels that no contact or pad of another net closes at the cut, midway between the last diffusion column of the one block and the first of the next. An order with a boundary that more nets cross than it has tracks is refused without a solve. The others are routed whole, narrowest first, every net in one model, from the router's start and under the same rules and conflict limit, until one routes or 4 have been tried (`ORDERS`, `--orders` of `scant.layout.generate`). A whole route of DIV2 takes 3 to 8 minutes on one core, so a count of 12 would hold DIV2 for over an hour.

A whole route is needed because a block routed alone cannot see the others. Pins chosen block by block can't be joined where the crossing nets need a track that another block's pin took.

The cell's width is the least within its partition only when every narrower order was refused or proved unroutable and every block's width is proved least. Otherwise the report calls it the least found. Either way it is the least of the blocks' placements and the orders and orientations that the top level tries, not the least of the flat model. The report adds a line for each block (its devices, its width and whether that is proved), the order of the blocks (`~` marking a mirrored one) and the count of orders refused by their crossings, and each order tried has its own lines with the nets across each of its boundaries against their tracks. A cell whose orders are all refused, or whose tried orders do not route, fails with its name and nothing of it is written, and `scant.build` writes the record of where it stopped to `build/reports/layout/CELL.txt`.

### Solver use and reports

Every solve runs on one worker with seed 1 and stops after a count of conflicts (100 000 by default, `--conflicts` of `scant.build`). CP-SAT offers no limit on search branches, so its conflict count is the limit, and the report gives the branches beside it. Both models use CP-SAT's full linear relaxation (linearization level 2), which bounds the width of a large cell and the wire of a routing far sooner than the default. The placer's width goal searches upwards from its bound (`use_objective_lb_search`), and the router skips CP-SAT's probing in presolve (`cp_model_probing_level = 0`), which proved CLKBUF_4's least wire from the start's hint in 6.6 s where probing took 9.1 s. Neither changes what a conflict is, because both run the same search and presolve counts no conflicts. `optimize_with_lb_tree_search` was not taken: it proved CLKBUF_4's wire in 139 conflicts against 404, but each of its conflicts carries a tree of linear programs, and it took 17.9 s against 9.1 s.

The limit of 100 000 conflicts bounds the work of one solve. The most that a solve of the layout bench needs is about 2 000 (see Layout time), so the limit leaves a margin of 50, and at the slowest rate the bench measures, about 28 conflicts a second on the routing of DELAY_CHAIN and BUF_8, it stops a solve within about an hour on one core. Under the width goal's upward search the count that CP-SAT reports can pass the limit: in the flat DIV2 run of commit 6549424 the width goal stopped with 191 231 conflicts counted against a limit of 100 000, so there the limit bounded the work at about twice its value. On commit 3c7d531 it stopped at 100 010. `make div2-width` uses the same limit. A solve that ends anything but OPTIMAL or INFEASIBLE stops the build with the cell's name and the limit, and nothing of the cell is written.

`scant.build` writes each placed cell's record to `build/reports/layout/CELL.txt`, and `make views` copies it into `reports/layout/`. It names the placement model, gives the width and whether it is proved least, the placements tried, the breaks, every solve with its model size, branches, conflicts and objective (with a note where the routing began from a start), each pin's access points and the order of each row. The solve times are left out, because they are not repeatable, and `scant.build` prints them instead as each solve ends.

| Cell | Width | Breaks N / P | Pins and access points | Report |
|---|---|---|---|---|
| CLKINV_1 | 3 sites, the least that the placement model allows | 0 / 0 | A 2, Y 2 | `reports/layout/CLKINV_1.txt` |
| CLKBUF_4 | 11 sites, the least that the placement model allows | 0 / 0 | A 2, X 2 | `reports/layout/CLKBUF_4.txt` |
| TIEHL | 3 sites, the least that the placement model allows | 0 / 0 | HI 2, LO 2 | `reports/layout/TIEHL.txt` |

CLKBUF_4 takes 11 sites, the P row's 0.26 + 10 x 0.42 + 0.26 = 4.72 um rounded up to whole sites, with VPWR shared between the stages. Its devices are three folded units (MP1 of 2 fingers, MN2 of 4 and MP2 of 8) and MN1. One pad joins A's three gates and one joins the twelve gates of the internal net an across the band. X joins its four P contacts on li1 along the lane below them (y = 1.53 um), crosses the band on li1 at x = 2.40 um, where one of its N contacts lies, and joins its other N contact on met1 along y = 0.51 um, because a VGND contact lies between them. Its placement takes 0.1 s and its routing about 9 s on one core (see Layout time), where the flat placer and the router without a start took 9 s and about 2.3 minutes. CLKBUF_4 was the first cell whose pin can be reached on li1 only from a contact other than its net's first. It showed two faults of the router, both now fixed with a test each in `tests/test_solve.py`: access points were fed on li1 only from the net's first terminal, and the flow of the second access point had to end somewhere, so a pin with room for only one point made the cell unroutable.

### What the models leave out

Each model is optimal only over what it holds, and these are its limits:

- The pads stay where the longest-path pass puts them (the least x that their groups allow), and the router does not move them.
- The router's grid has no column at a gate, so li1 never crosses the band between two uncontacted nodes.
- A net runs at most two sites past its own terminals.
- Every finger of a device stays in its folded unit, unless the topology keeps the device unfolded. The layout bench compares each cell's and case's width with the flat model's, and folding has cost no width on any of them.
- A cut removes an order at every width, after its packed columns and the same columns one site wider have failed to route.
- The router keeps other nets' met1 and every other mcon clear of a pin's access points, but not the pin's own met1, which can come within 0.14 um of the landing that a block router drops there.
- An access point must be reached on li1 from a contact or pad of its net, never through met1 alone, so a dense cell can lose a pin point that met1 could reach. Under this rule the flat DIV2's start order was proved unroutable after 1 669 conflicts (the run of commit 3c7d531 in the DIV2 fit study).
- A block keeps the one placement that routed alone, and the cell's route can't move a device into another block or reorder a block. A block's width is the least that routes alone with its own pins, which is not the least that lets other nets pass through it in the whole cell.
- Two blocks share a column only where their touching columns in both rows carry the same net at one x and their poly keeps poly.2. Of one width, the orders with the fewest nets across their boundaries are tried first, which orders the search and bounds nothing.
- The router asks for a second access point before it weighs wire, so a pin may carry more li1, and more capacitance, than one point needs. CLKINV_1's A has 1 % more pin capacitance than the hand-laid cell had (2.727 against 2.699 fF at tt).

The placer refuses a device list it can't take (a device kind other than n or p, a finger count or width outside the template, a terminal on VPB or VNB, a drain and source on one net, a port that touches no device, ports that leave out the rails or name one twice, a device to keep unfolded that the cell does not have, and limits that are not whole numbers of at least 1) with a message that names the cell.

### DIV2's width

DIV2 is laid out by the six blocks that its topology names (`BLOCKS` in `scant/cells/div2.py`), none of more than 6 devices:

| Block | Devices | What it is |
|---|---|---|
| `clock` | MN1, MP1, MN2, MP2 | the two inverters that make ckb and ck from CLK |
| `master_in` | MN3, MN4, MP3, MP4, MN5, MP5 | the master's clocked inverter from qn and its inverter from m1 to m2 |
| `master_back` | MN6, MN7, MN8, MP6, MP7, MP8 | the master's clocked NAND2 of m2 and RESET_B back to m1 |
| `slave_in` | MN9, MP9, MN10, MN11, MP10, MP11 | the transmission gate from m2 to s1 and the NAND2 of s1 and RESET_B to qn |
| `slave_back` | MN12, MN13, MP12, MP13 | the slave's clocked inverter from qn back to s1 |
| `output` | MN14, MP14 | the inverter from qn to Q, at CLKINV_1's sizes |

Its sizes file (`cells/sizes/DIV2.toml`) gives every other device one finger, N 0.42 um and P 0.84 um. `make div2-width` lays DIV2 out with the library's limits (100 000 conflicts a solve, 12 placements a block and 4 orders routed whole), draws it beside TAP under `build/div2/`, copies its record to `reports/layout/DIV2.txt` and runs `signoff run signoff/div2.toml --only drc,lvs,lef`. That configuration lists DIV2 and TAP and includes the locked limits, and the library's own configuration does not list DIV2 yet. Where the layout stops, the target copies the record of where and fails before the sign-off.

`make div2-width` on commit 417c716 on 2026-12-20 took about 25 minutes on one core, while the layout bench ran on another, and gave the following. DIV2 has no layout yet, so the target stopped before the sign-off, and no drc, lvs or lef has judged DIV2.

| Block | Devices | Pins alone | Width alone | Proof |
|---|---|---|---|---|
| `clock` | 4 | CLK, ck, ckb | 3 sites | the least that the placement model allows |
| `master_in` | 6 | ck, ckb, m1, m2, qn | 6 sites | the least found within 12 placements, not proved: 12 placements at 5 sites each proved unroutable, and the first one routed one site wider |
| `master_back` | 6 | RESET_B, ck, ckb, m1, m2 | 5 sites | the least that the placement model allows |
| `slave_in` | 6 | RESET_B, ck, ckb, m2, qn, s1 | 6 sites | the least that the placement model allows once 2 placements that did not route at 6 or 7 sites were cut |
| `slave_back` | 4 | ck, ckb, qn, s1 | 4 sites | the least that the placement model allows |
| `output` | 2 | Q, qn | 3 sites | the least that the placement model allows |

The blocks add up to 27 sites (29.6 um², 1.18 times dfrtp_1), as the plan measured. No two blocks can share a column: over all 120 ordered pairs of blocks in either orientation, the touching nets differ or a block's two rows end at different x (a one-off count on these placements, not part of the project). Every one of the 46 080 orders and orientations is therefore 27 sites wide, and none has a boundary that more nets cross than it holds (at most 5 nets against 10 tracks). The four orders routed whole were the plan's order (clock, master_in, master_back, slave_in, slave_back, output) with slave_back and output each as placed or mirrored. Each was proved unroutable, after 550 to 2 721 conflicts a solve, and the count of 4 orders ran out. DIV2 therefore has no width, and it stays on the pending list.

The routes of the blocks alone show where the room goes. A one-off reading of the wires of master_in, master_back and slave_in as routed alone (on commit f7d832e, whose block placements `make div2-width` repeats) found that each joins an output net's N and P contacts by a met1 jumper across the band (m1 in master_in and master_back, qn and s1 in slave_in). Such a jumper closes all five met1 tracks at its x, as the fit study found, so the nets that pass through the block in the whole cell have only li1 there, and above the band li1 has one lane. That is the likely reason that no order routes whole. It is not proved, and the whole route itself was not read for it.

The flat model of the fit study's 28 devices (`tests/cases/layout/DIV2.toml`, laid out with `.venv/bin/python -m scant.layout.generate tests/cases/layout/DIV2.toml`) found no routed placement either. Its figures, from the run on commit 3c7d531 that `make div2-width` made before DIV2 had blocks, are in the DIV2 fit study (`doc/div2_fit.rst`, section Placed and routed).

### Cases with a known optimum

`tests/cases/layout/` holds cells whose optimum is worked out from the pitches in each file's comments, and `tests/test_place_route.py` requires that exact optimum of each. It also checks that folding costs no width against the flat model on the cases with a device of several fingers.

| Case | Devices | Worked optimum | Measured width, breaks N / P | Access points |
|---|---|---|---|---|
| `BALANCED_INV` | one N finger, two P fingers of 0.71 um | 3 sites, no break, 2 a pin | 3 sites, 0 / 0 | A 2, Y 2 |
| `NAND2_STACK` | N stack with an uncontacted middle node, P in parallel, A and B both pins | 3 sites, no break | 3 sites, 0 / 0 | A 2, B 2, Y 2 |
| `FOLDED_INV` | drive 2: N 2 fingers, P 4 fingers | 5 sites, no break, 2 a pin | 5 sites, 0 / 0 | A 2, Y 2 |
| `SPLIT_BUF` | two stages of unequal finger widths | 5 sites, one break a row | 5 sites, 1 / 1 | A 2, Y 2 |
| `CLOCKED_INV` | clocked inverter, CK on the N row and CKB on the P row, both on the rail side | 4 sites, no break | 4 sites, 0 / 0 | A 2, CK 2, CKB 2, Y 2 |
| `DELAY_CHAIN` | DLY4's topology, 18 fingers | 11 sites, one break a row | 11 sites, 1 / 1 | A 2, X 2 |
| `BUF_8` | buffer of drive 8, 30 fingers | 20 sites, no break | 20 sites, 0 / 0 | A 2, X 2 |
| `CLKBUF_4_DRAW_1` | CLKBUF_4 with MN1 1 x 0.42, MP1 2 x 0.52, MN2 4 x 0.44, MP2 8 x 0.79 um | 12 sites, one break a row | 12 sites, 1 / 1 | A 2, X 2 |
| `CLKBUF_4_DRAW_2` | CLKBUF_4 with MN1 1 x 0.43, MP1 2 x 0.58, MN2 3 x 0.45, MP2 5 x 0.44 um | 9 sites, one break a row | 9 sites, 1 / 1 | A 2, X 2 |
| `CLKBUF_4_DRAW_3` | CLKBUF_4 with MN1 1 x 0.44, MP1 2 x 0.85, MN2 3 x 0.43, MP2 5 x 0.72 um | 9 sites, one break a row | 9 sites, 1 / 1 | A 2, X 2 |
| `BLOCK_PAIR` | two inverters in blocks of their own, joined by the net mid | 3 sites, no break, the second block mirrored onto the first block's rails | 3 sites, 0 / 0 | A 2, X 2 |

Two more cases of blocks have no width to reach. In `CROSSING_OVER` eleven nets cross between two blocks, one more than the ten tracks of a cut at a break between them, and ten where a shared column joins one of them, one more than the nine left beside that column's contact, so every order is refused before any solve. In `CROSSING_FULL` ten nets cross, as many as the tracks, both blocks route alone, and the router proves the order that it routes whole unroutable, so the cell fails with its name and nothing written. `tests/test_blocks.py` runs the three, with a router that records every whole route, so that it checks that the refused orders were never routed.

The measured figures are from `pytest -s tests/test_place_route.py` on 2026-12-20 on commit 3c7d531, and those of `BLOCK_PAIR` from `pytest -s tests/test_blocks.py` on 2026-12-20 on commit 417c716. The first runs of `NAND2_STACK` and `CLOCKED_INV`, on the commit that added them, missed their optimum, because a met1 run between landings on neighbouring tracks was narrower than the landings and left a notch that the router would not draw, so no net could cross the band on met1. The run is now as wide as a landing.

### Layout time

`make layout-bench` lays out the library's placed cells (CLKINV_1, TIEHL, CLKBUF_4 and DLY4) and DIV2, by its blocks, from their sizes files, and five cases of `tests/cases/layout/`: `DELAY_CHAIN`, a chain of DLY4's topology (stages 1 and 4 as CLKINV_1, stages 2 and 3 three-high N and P stacks of 0.42 um, 18 fingers), `BUF_8`, a buffer of drive 8 (stage 1 N 2 x 0.42 um and P 4 x 0.71 um, stage 2 N 8 x 0.42 um and P 16 x 0.71 um, 30 fingers), and `CLKBUF_4_DRAW_1` to `_3`, the three size sets of a random width draw of CLKBUF_4 that took 33 to 34 minutes each with the placer and router as they were before the folded units and the start. Each is laid out in a process of its own, one after another, and the bench prints every solve as it ends. It writes the tables below to `build/reports/layout_bench.md`. It fails where a missed budget has no `own:budget:layout_CELL` row on the pending list, where a met budget still has one, and where a case's width is not its worked optimum. The flat model's least width is solved after the timed layout, for comparison only, except for DIV2, whose flat model is what its blocks stand in for.

The budgets are the plan's, in seconds of placement and routing on one core. These figures are from `taskset -c 5 .venv/bin/python -m scant.layout.bench`, the command of `make layout-bench`, on commit 417c716 on 2026-12-20, while other jobs ran on the machine's other cores. Every budget is met but DIV2's, which stopped after 1 029.9 s without a routed cell (see DIV2's width) and is on the pending list as `own:budget:layout_DIV2`. DLY4's row is from a later run of the bench on DLY4 alone (`taskset -c 3 .venv/bin/python -m scant.layout.bench DLY4`, 2026-12-21, on the tree of commit 1df44fc with DLY4 added to the bench's items), while other jobs ran on the machine's other cores. Its placement and routing are those of the `DELAY_CHAIN` case, whose devices and sizes it shares, and its 83.6 s against that case's 58.5 s are the same solves with the same branches and conflicts on a busier machine. Its placement column counts the solves of the blocks' placements, and its routing column the solves of the blocks' routes alone (165 s of the 869.4 s) and of its four whole routes.

| Cell or case | Width | Least proved | Flat model | Placements | Routing start | Least wire | Placement | Routing | Whole layout | Budget |
|---|---|---|---|---|---|---|---|---|---|---|
| CLKINV_1 | 3 sites | yes | 3 sites | 1 | accepted, wire 2010 | 2010 | 0.0 s | 0.3 s | 0.4 s | 15 s, met |
| TIEHL | 3 sites | yes | 3 sites | 1 | accepted, wire 2400 | 2400 | 0.0 s | 0.7 s | 1.0 s | 15 s, met |
| CLKBUF_4 | 11 sites | yes | 11 sites | 1 | accepted, wire 11430 | 11430 | 0.0 s | 5.5 s | 6.5 s | 30 s, met |
| DLY4 | 11 sites | yes | 11 sites | 1 | accepted, wire 30070 | 28510 | 12.2 s | 67.8 s | 83.6 s | 90 s, met |
| DELAY_CHAIN | 11 sites | yes | 11 sites | 1 | accepted, wire 30070 | 28510 | 8.2 s | 48.1 s | 58.5 s | 90 s, met |
| BUF_8 | 20 sites | yes | 20 sites | 1 | accepted, wire 20400 | 19990 | 0.0 s | 30.8 s | 35.2 s | 90 s, met |
| CLKBUF_4_DRAW_1 | 12 sites | yes | 12 sites | 1 | accepted, wire 9000 | 9000 | 0.0 s | 6.2 s | 7.6 s | 30 s, met |
| CLKBUF_4_DRAW_2 | 9 sites | yes | 9 sites | 1 | accepted, wire 7720 | 7720 | 0.0 s | 5.5 s | 6.4 s | 30 s, met |
| CLKBUF_4_DRAW_3 | 9 sites | yes | 9 sites | 1 | accepted, wire 7720 | 7720 | 0.0 s | 5.5 s | 6.4 s | 30 s, met |
| DIV2 | stopped: DIV2: no order of the blocks routed within the limit of 4 orders (widths 27 sites and up, 0 orders refused by their crossings); nothing was written | | | | none, searched from scratch | | 10.7 s | 869.4 s | 1029.9 s | 180 s, missed |

The solves of the same run, but for DIV2's 106, which `build/reports/layout_bench.md` lists:

| Cell or case | Solve | Status | Time | Branches | Conflicts |
|---|---|---|---|---|---|
| CLKINV_1 | placement width | OPTIMAL | 0.01 s | 30 | 2 |
| CLKINV_1 | placement wire | OPTIMAL | 0.00 s | 14 | 0 |
| CLKINV_1 | routing access | OPTIMAL | 0.02 s | 7 | 0 |
| CLKINV_1 | routing wire | OPTIMAL | 0.23 s | 912 | 59 |
| TIEHL | placement width | OPTIMAL | 0.00 s | 18 | 0 |
| TIEHL | placement wire | OPTIMAL | 0.03 s | 531 | 190 |
| TIEHL | routing access | OPTIMAL | 0.03 s | 5 | 0 |
| TIEHL | routing wire | OPTIMAL | 0.71 s | 10777 | 717 |
| CLKBUF_4 | placement width | OPTIMAL | 0.02 s | 226 | 19 |
| CLKBUF_4 | placement breaks | OPTIMAL | 0.01 s | 29 | 0 |
| CLKBUF_4 | placement wire | OPTIMAL | 0.01 s | 143 | 5 |
| CLKBUF_4 | routing access | OPTIMAL | 0.16 s | 2 | 0 |
| CLKBUF_4 | routing wire | OPTIMAL | 5.33 s | 35842 | 357 |
| DELAY_CHAIN | placement width | OPTIMAL | 0.13 s | 2557 | 27 |
| DELAY_CHAIN | placement breaks | OPTIMAL | 1.06 s | 20894 | 1822 |
| DELAY_CHAIN | placement wire | OPTIMAL | 7.03 s | 229080 | 3401 |
| DELAY_CHAIN | routing access | OPTIMAL | 0.17 s | 13 | 0 |
| DELAY_CHAIN | routing wire | OPTIMAL | 47.95 s | 86610 | 2140 |
| BUF_8 | placement width | OPTIMAL | 0.02 s | 230 | 8 |
| BUF_8 | placement breaks | OPTIMAL | 0.01 s | 29 | 0 |
| BUF_8 | placement wire | OPTIMAL | 0.02 s | 175 | 14 |
| BUF_8 | routing access | OPTIMAL | 0.58 s | 32 | 0 |
| BUF_8 | routing wire | OPTIMAL | 30.17 s | 69515 | 841 |
| CLKBUF_4_DRAW_1 | placement width | OPTIMAL | 0.02 s | 76 | 5 |
| CLKBUF_4_DRAW_1 | placement wire | OPTIMAL | 0.03 s | 315 | 21 |
| CLKBUF_4_DRAW_1 | routing access | OPTIMAL | 0.19 s | 13 | 0 |
| CLKBUF_4_DRAW_1 | routing wire | OPTIMAL | 5.98 s | 37315 | 297 |
| CLKBUF_4_DRAW_2 | placement width | OPTIMAL | 0.01 s | 62 | 0 |
| CLKBUF_4_DRAW_2 | placement wire | OPTIMAL | 0.03 s | 419 | 14 |
| CLKBUF_4_DRAW_2 | routing access | OPTIMAL | 0.14 s | 13 | 0 |
| CLKBUF_4_DRAW_2 | routing wire | OPTIMAL | 5.32 s | 30351 | 274 |
| CLKBUF_4_DRAW_3 | placement width | OPTIMAL | 0.01 s | 62 | 0 |
| CLKBUF_4_DRAW_3 | placement wire | OPTIMAL | 0.02 s | 419 | 14 |
| CLKBUF_4_DRAW_3 | routing access | OPTIMAL | 0.13 s | 13 | 0 |
| CLKBUF_4_DRAW_3 | routing wire | OPTIMAL | 5.34 s | 30351 | 274 |

Every cell and case but DIV2 routes at its first placement, and each of their widths is proved least. Their slowest is DELAY_CHAIN, whose least wire took 48 s to prove in this run from a start 5 % above it. On the placement of an earlier estimate, which left out the left ends of the pad groups, DELAY_CHAIN's start broke 24 spacing rules, and the model repaired it within 0.92 um of them. For comparison, CLKBUF_4 took 161 s on one core on the commit before this change (67f7ada, 11 s of placement and the rest routing). With the folded placer but the router before its start and its directed flows, DELAY_CHAIN took 60 s, and BUF_8's access goal took 593 s and its wire goal had not ended 7 minutes later, when the run was stopped.

## Logical effort

`scant.effort` is the library's logical-effort engine. `scant.start` takes the start sizes of CLKINV_1 and CLKBUF_4 from it at the fitted mu (see Start sizes below), and the sizing loop, which is not built yet, is to begin from those sizes. The engine works in the units of the method: efforts are ratios of capacitance, delays are in tau (the slope of the reference inverter's delay against fan-out), and capacitance is in any unit you keep throughout a path.

| Function | Result |
|---|---|
| `stage_delay(g, h, p)` | d = g h + p |
| `skewed_gate(n_series, p_series, beta, mu, n_stack=1, p_stack=1)` | a `Gate` with g_up, g_dn, their mean g, and the P share of the input's gate width |
| `renormalise(gate, reference_beta)` | the same gate against a reference inverter of P:N = reference_beta |
| `series_width(widths)` | the width of the single device that drives as well as a series stack |
| `path_effort(stages, c_in, c_out)` | G, B, H and F = G B H |
| `path_delay(stages, c_in, c_out)` | a path as you sized it (c_in lists the input capacitance of every stage), with h, g h and d of every stage and the path delay |
| `size_path(stages, c_in, c_out, n=None)` | the path sized for equal stage effort, working back from the load, with its delay |
| `best_stage_count(F, p_inv=1, parity=None)` | the nearest whole number to log4 F, rho and the exact optimum ln F / ln rho, and the best whole count, even or odd if you ask |
| `optimum_stage_effort(p_inv)` | rho, the root of p_inv + rho (1 - ln rho) = 0 |

A gate's beta is the P:N width ratio of its equivalent inverter, whose P and N drive as the gate's pull-up and pull-down paths do, and mu is the beta of the reference inverter, the balanced one. g_up compares the gate's input capacitance with that of the reference inverter of the same pull-up, and g_dn with the one of the same pull-down. n_stack and p_stack scale a stack's resistance against the sum of its devices, 1 in the plain model and below 1 where velocity saturation makes a stack faster (Logical Effort, Lecture 5, slide 8 uses 3/4 for two N devices). A stack factor on a single device is refused.

`renormalise` follows Logical Effort, Lecture 5, slide 9: it refers g_up and g_dn each to the same edge of the new reference and averages them. Note that when reference_beta is not mu, the new reference rises and falls at different speeds, so that mean no longer scales the mean delay. The ratio of mean delays is the gate's g against mu over the new reference's. For the slide's NAND2 at beta 3 against the inverter at beta 1.7, this is 1.25 / 0.933 = 1.34, where the slide's method gives 1.45.

A path is a list of `Stage(name, g, p, b)` from the input to the load, where b is the branching effort at the stage's output (on-path plus off-path capacitance over on-path). With n above the number of stages you give, `size_path` adds inverters (g = 1, p = 1, or the `inverter` stage you pass) at the output end. A branching effort on the last stage you give stays at that gate's output, so its off-path load becomes a copy of the first added inverter. The first stage's input capacitance comes back from the load at c_in, which the tests check on every sized example. For the stage count, a path has at least one stage, and a tie rounds to the larger count, because a path with too many stages loses less than one with too few. The delay N F^(1/N) + N p_inv is convex in N, so the best whole count is one of the two next to the exact optimum. Each added inverter inverts the output, and the best count does not look at the sense. Pass `parity="even"` or `"odd"` to keep it. The 8-input AND below takes 5 stages at best, which makes it a NAND, and its best even count is 4 (28.09 tau against 27.98).

```
from scant.effort import Stage, size_path, best_stage_count

nand8 = Stage("nand8", 10 / 3, 8)
count = best_stage_count(1000 / 3)                 # log4 4, rho 3.59, exact 4.54, best 5
path = size_path([nand8], 1, 100, n=count.best)    # four inverters after the NAND
print(path.c_in, path.delay)                       # delay 27.98 tau
```

A zero, negative or non-finite effort, load, input capacitance, width or ratio, a branching effort below 1, a negative parasitic delay, an empty path and a stage count below 1 or above 1000 each raise `EffortError`, whose message begins with the argument's name (`c_out must be positive, got 0`, or `stage nand2: g must be positive, got 0` for a field of a stage). A path whose effort or sizes leave the float's range is refused in the same way.

### Worked examples

`tests/test_effort.py` recomputes the worked examples of the three reference documents from their inputs in `tests/cases/lecture_examples.toml`: the skewed inverter and NAND2 at beta 1.7 and mu 3, the velocity-saturated NAND2, the renormalised gates, the three-stage path with and without branches, its sizing, the unequal branches, the 8-input AND as one NAND with 1 to 6 stages, as 2-input and 4-input trees and in the NOR form, the efforts from widths of the CMOS Logic Circuit Design notes, and the asicpoint tutorial's path (F = 64, D = 16 tau, 25 tau unsized) with its model column for a load of 64 (65, 18, 15, 15.3 and 16.5 tau for 1 to 5 stages). Every figure that the file lists is asserted at its recomputed value within 1e-5. The file also names the worked material that no test recomputes and why (a figure whose widths are not legible in the captured text, quizzes without answers, figures read off a plot).

The path of Logical Effort, Lecture 5, slides 22 and 23 is read from the products printed on slide 23, because the captured text has no figure: an inverter of input 10, a NOR2, a NAND2 and an inverter into 20.

A printed figure differs when the recomputed one, rounded to the printed decimals, is not the printed one. These are the printed figures that differ. Most come from carrying a rounded figure (slide 12 rounds G to 3, slide 24 divides by 5.6), and F = 235 on slide 31 and WP = 12.5 W0 on slide 32 do not follow from the slides' own figures ((4/3)^3 x 100 = 237.0, and 1.5 x 8.16 = 12.24). Every other printed figure agrees with its recomputation.

| Source | Example | Figure | Printed | Recomputed |
|---|---|---|---|---|
| Logical Effort, Lecture 5, slides 12 and 13 | lecture5_slide12_three_stages | F | 45 | 44.44 |
| Logical Effort, Lecture 5, slides 12 and 13 | lecture5_slide12_three_stages | effort_delay | 10.66 | 10.67 |
| Logical Effort, Lecture 5, slides 12 and 13 | lecture5_slide12_three_stages | D | 16.66 | 16.67 |
| Logical Effort, Lecture 5, slide 17 | lecture5_slide17_branched_path | f.2 | 6.66 | 6.667 |
| Logical Effort, Lecture 5, slides 22 and 23 | lecture5_slide23_sizing | c_in.y | 12.7 | 12.65 |
| Logical Effort, Lecture 5, slide 24 | lecture5_slide24_branched_sizing | c_in.3 | 17.9 | 17.78 |
| Logical Effort, Lecture 5, slide 24 | lecture5_slide24_branched_sizing | c_in.2 | 8.5 | 8.434 |
| Logical Effort, Lecture 5, slide 24 | lecture5_slide24_branched_sizing | wp.3 | 14.3 | 14.23 |
| Logical Effort, Lecture 5, slide 24 | lecture5_slide24_branched_sizing | wp.2 | 4.25 | 4.217 |
| Logical Effort, Lecture 5, slide 29 | lecture5_slide29_and8_2_stages | effort_delay | 36.6 | 36.51 |
| Logical Effort, Lecture 5, slide 29 | lecture5_slide29_and8_2_stages | D | 45.6 | 45.51 |
| Logical Effort, Lecture 5, slide 29 | lecture5_slide29_and8_4_stages | D | 28.2 | 28.09 |
| Logical Effort, Lecture 5, slide 29 | lecture5_slide29_and8_5_stages | f | 3.19 | 3.196 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | F | 235 | 237 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | f | 2.48 | 2.488 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | effort_delay | 14.88 | 14.93 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | D | 23.88 | 23.93 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | wp.G5 | 17.4 | 17.32 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | c_in.G4 | 4.7 | 4.642 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | c_in.G3 | 1.88 | 1.866 |
| Logical Effort, Lecture 5, slide 31 | lecture5_slide31_and8_nand2_tree | wp.G3 | 3.8 | 3.732 |
| Logical Effort, Lecture 5, slide 32 | lecture5_slide32_and8_nand4_tree | F | 266 | 266.7 |
| Logical Effort, Lecture 5, slide 32 | lecture5_slide32_and8_nand4_tree | wp.G5 | 50 | 49.49 |
| Logical Effort, Lecture 5, slide 32 | lecture5_slide32_and8_nand4_tree | wp.G4 | 12.5 | 12.25 |
| Logical Effort, Lecture 5, slide 33 | lecture5_slide33_and8_nor_form | f | 4.14 | 4.149 |
| Logical Effort, Lecture 5, slide 33 | lecture5_slide33_and8_nor_form | effort_delay | 16.56 | 16.6 |
| Logical Effort, Lecture 5, slide 33 | lecture5_slide33_and8_nor_form | c_in.G4 | 7.76 | 7.746 |
| Logical Effort, Lecture 5, slide 33 | lecture5_slide33_and8_nor_form | c_in.G3 | 3.125 | 3.112 |

### Fitting mu

The start sizes are taken at a fitted mu, the P:N width ratio at which an inverter's rise and fall balance. `make mu` fits it. It draws the bootstrap inverter (`tests/cases/bootstrap/`, N 0.42 um and P 0.84 um, one finger each) into `build/bootstrap/`, extracts it with `signoff extract` and measures it at tt_025C_1v80 in one ngspice run. The inverter is driven by an identical inverter, whose input is a straight ramp of 0.12 ns (20 % to 80 %), and its output is loaded by 5 fF and then by 20 fF. Each delay runs from the inverter's input at 50 % to its output at 50 %. mu is the bootstrap's beta (2) times the slope of the rise delay over load divided by the slope of the fall delay. Slopes are used because a delay at one load also holds the parasitic delay, which does not scale with the P width. `python -m scant.fit` does the work and writes `build/fit/mu.toml`, and `make mu` copies it to `cells/sizes/mu.toml`, which says that it is generated and records the run.

The fit is then checked by an inverter at beta = mu, with N 0.42 um in one finger and P in two equal fingers of mu x 0.21 um on the 0.01 um grid. It is driven by an identical inverter and loaded by four more (a true fan-out of 4) at tt, and it passes where |rise - fall| <= 0.05 x min(rise, fall). The result goes into the `[balance]` table of the mu file. A missed check is printed and recorded there, and the fit is still written.

| Figure at tt_025C_1v80 | Rise | Fall |
|---|---|---|
| Bootstrap inverter into 5 fF | 78.57 ps | 56.52 ps |
| Bootstrap inverter into 20 fF | 210.38 ps | 134.88 ps |
| Slope over load | 8.788 ps/fF | 5.225 ps/fF |
| Inverter at beta = mu (P 2 x 0.71 um) at FO4 | 87.76 ps | 72.54 ps |

These figures give mu = 3.364, so the unit inverter's P fingers are 0.71 um (3.364 x 0.21 = 0.706 um on the grid), the width that CLKINV_1 already had. The balance check misses, because at FO4 the rise is 21.0 % slower than the fall. mu balances the slopes of the two delays over load, not the delays themselves, and the kit comparison shows the same sense with a capacitor of FO4 on CLKINV_1 (its rise is 8 % slower than its fall at tt). How much of the gap comes from the parasitic delay and how much from the gate load has not been studied yet, and the miss stands on the pending list with both delays. The figures are from `make mu` on 2026-12-20 on commit d3100d9, whose placer and router drew the bootstrap inverter and CLKINV_1 on other routes. The fit gave 3.368 on the commit that added it, and the start sizes that `make starts` takes from mu are the same at both values.

`tests/test_fit.py` redraws the bootstrap inverter, fits mu again and requires the committed value within 0.002 and each delay within 0.5 ps. As a second simulation by other code, it measures the same extracted inverter with the characteriser's benches (a straight ramp of 0.12 ns into the inverter itself) at both loads, which gives mu = 3.299 (`pytest -s tests/test_fit.py` on commit 080c69b on 2026-12-20), and holds that within 5 % of the committed fit, so a factor of 2 or a swapped edge fails. It also runs the balance check at the committed mu and requires the committed `[balance]` figures within 0.5 ps. That test is a listed expected miss while the check misses, and it fails if the check cannot run or its figures are stale.

### Start sizes

`make starts` runs `python -m scant.start`, which reads `cells/sizes/mu.toml`, sizes each cell's stages with `size_path` for equal stage effort from one unit input into the cell's rated load, and writes its sizes file to `build/sizes/`, which `make starts` copies to `cells/sizes/`. The rated load is four unit inputs for each unit of drive (FO4 of the drive). A stage's input comes back as a number of unit inverters, which is rounded to a whole drive k, and a stage of drive k is drawn as k N fingers of 0.42 um and 2k P fingers of the unit P width. The first stage must come back as the unit inverter, because the clock pin of every cell is the unit inverter's. Delays are in tau at the engine's p_inv of 1, as g and p are not fitted yet.

| Cell | Path effort F | Stage efforts | Stage inputs (unit inputs) | Delay | Sizes |
|---|---|---|---|---|---|
| CLKINV_1 | 4 | 4 | 1 | 5 tau | MN 1 x 0.42 um, MP 2 x 0.71 um |
| CLKBUF_4 | 16 | 4 and 4 | 1 and 4 | 10 tau | MN1 1 x 0.42 um, MP1 2 x 0.71 um, MN2 4 x 0.42 um, MP2 8 x 0.71 um |

DLY4 is not sized by effort. Its start is the unit inverter in stages 1 and 4 (MN1 and MN4 1 x 0.42 um, MP1 and MP4 2 x 0.71 um) and every finger of the stacks of stages 2 and 3 at the floor of 0.42 um, because the stacks are there to set the delay. `make starts` rewrites `cells/sizes/DLY4.toml` without its stated delay, so run `make stated` after it.

Each sizes file carries these figures in its header. A mu that asks for a P finger outside the template, a missing or garbled mu file and a cell without a start are refused with a message that names the cause, and nothing is written. `tests/test_start.py` requires the committed sizes files to equal a fresh start at the committed mu.

## Characterisation

Every figure of the Liberty files is measured on the netlist that `signoff extract signoff/scant.toml CELL` writes (Magic's extraction of the cell's layout, with wiring capacitance), with the kit's combined models (`libs.tech/combined`) at the corners of the specification.

| Corner | Models | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | tt, nominal R and C | 1.80 V | 25 C | `lib/scant_tt_025C_1v80.lib` |
| ss_100C_1v60 | ss, high R and C | 1.60 V | 100 C | `lib/scant_ss_100C_1v60.lib` |

Note that at the slow process and 1.60 V every cell's worst edge is slower at 25 C than at 100 C, so the ss_100C_1v60 Liberty does not bound delay below 100 C, and no Liberty covers that condition.

`make characterise` runs `python -m scant.char`. It extracts every cell that has devices into `build/extracted/`, then runs one ngspice process for each cell and corner, in parallel over the cores (`-j N` sets how many). Each process has one thread, its own folder `build/char/CELL/CORNER/` and one deck, whose `.control` loop alters the input ramps and the load between the transients of every table point and then runs the leakage operating points. ngspice writes each transient with `wrdata`, and Python reads the waveforms and takes the figures from them. The folder keeps the deck, the log, the waveforms and `figures.json`.

| Figure | How it is measured |
|---|---|
| Delay | 50 % of the input to 50 % of the output, driven by a straight ramp whose 20 % to 80 % time is the table's input slew |
| Transition | 20 % to 80 % of the output (80 % to 20 % when it falls) |
| Pin capacitance | the charge that the input's source delivers over the whole run of an edge, divided by VDD, rise and fall, at the nominal point; `capacitance` is the larger of the two |
| Energy per edge | VDD times the charge from VPWR and VPB over the whole run, less each input state's leakage over its share of the run, and less the load's C V^2 when the output rises. It goes into `internal_power` as `rise_power` and `fall_power` of the output edge |
| Leakage | the power of every source at the operating point of each input state, with gmin at 1e-15 S so that the simulator's shunts do not mask the devices' own leakage, and only where every output sits within 10 % of VDD of its function's level; `cell_leakage_power` is the mean over the states |

The tables are 5 x 5, input slew by output load, and a cell of drive N takes N times the loads of drive 1.

| Index | Values |
|---|---|
| Input slew (ns) | 0.02, 0.05, 0.12, 0.3, 0.75 |
| Load of drive 1 (pF) | 0.001, 0.0025, 0.006, 0.015, 0.04 |

The third slew and the third load (0.12 ns and 0.006 pF for drive 1) are the library's nominal point. The Verilog models are written by `scant.char.verilog` from the typical corner's Liberty, and each specify delay is the cell_rise and cell_fall of that point, which the header of the file states. An input's `max_transition` is the last slew and an output's `max_capacitance` is the last load. TAP has no devices, so its Liberty cell holds only its area and its two power pins. TIEHL has the constant functions `1` and `0` and no arcs. Its two devices are on with no voltage across them, so its leakage is 0 at the 1e-7 nW (0.1 fW) resolution to which every leakage figure is kept. Below that resolution an operating point gives only rounding noise.

The Liberty files use the kit's units (ns, pF, V, mA, kohm and nW) and its thresholds (50 % for delay, 20 % and 80 % for slew, no slew derating), so energies are in pJ. Their header states the driver as a `normalized_driver_waveform`, a straight ramp whose 20 % to 80 % time is the input slew.

A run that fails stops the characterisation with a message that names the deck, and so do a missing or garbled waveform, a missing figure in the log, an edge that never crosses a threshold, a pin charge of the wrong sign and an output that has not settled to within 1 % of its rail by the end of the run.

These are the figures of CLKINV_1 and CLKBUF_4 at the nominal point (0.12 ns and 6 fF for CLKINV_1, 0.12 ns and 24 fF for CLKBUF_4), from `make characterise` on 2026-12-20 on a clean clone of commit 6549424, whose router drew other routes of equal wire for CLKINV_1's Y and CLKBUF_4's X.

| Figure | CLKINV_1 at tt_025C_1v80 | CLKINV_1 at ss_100C_1v60 | CLKBUF_4 at tt_025C_1v80 | CLKBUF_4 at ss_100C_1v60 |
|---|---|---|---|---|
| Pin capacitance of A, rise / fall | 2.727 / 2.725 fF | 2.668 / 2.664 fF | 2.876 / 2.871 fF | 2.813 / 2.811 fF |
| Delay, output rise / fall | 97.6 / 87.2 ps | 119.9 / 124.2 ps | 181.4 / 197.8 ps | 273.3 / 280.0 ps |
| Transition, output rise / fall | 61.8 / 59.5 ps | 78.3 / 84.4 ps | 64.2 / 60.1 ps | 95.6 / 96.6 ps |
| Energy, output rise / fall | 7.49 / -2.48 fJ | 6.06 / -1.68 fJ | 26.16 / 32.65 fJ | 21.05 / 26.19 fJ |
| Leakage, A = 0 / A = 1 | 0.058 / 5.22 pW | 1.67 / 3.34 pW | 20.9 / 5.45 pW | 15.0 / 6.18 pW |

A falling output of CLKINV_1 gives a negative energy because the input's rise returns the charge of the P gates to VPWR. The sum of both edges is the energy of one cycle. At the typical corner CLKINV_1's output rises 12 % slower than it falls at the nominal point, and at the slow corner it falls 4 % slower than it rises. CLKBUF_4 falls 9 % slower than it rises at tt and 2 % slower at ss. Its pin capacitance is 5 % above CLKINV_1's although its first stage has the same devices. The extracted wiring on A and the Miller charge of the first stage's load (stage 2's gates rather than a capacitor) both differ between the two, and they have not been separated. The hand-laid CLKINV_1 that came before the placer gave a pin capacitance 1 % lower (2.699 / 2.696 fF at tt) and delays within 0.3 ps of these. The difference lies in the li1 of A, which the placed cell takes to two access points, (0.23, 0.85) and (0.23, 1.19), and which was not measured apart.

Characterisation took 2.6 to 2.7 s for CLKINV_1, 4.5 to 5.4 s for CLKBUF_4 and 0.9 to 1.1 s for TIEHL at each corner, one ngspice process each, in the same run on 2 cores, while other jobs ran on the machine's other cores.

DLY4's output follows its input only after the stacks, so every transient of its deck runs 2.5 ns longer (`LATENCY_NS` of `scant/cells/dly4.py`) and its output still settles within 1 % of its rail at the slowest point. These are its figures at the nominal point (0.12 ns and 6 fF), from `make characterise` on 2026-12-21 on the commit that added DLY4 (22c3af0), which took 12.1 s at tt and 12.6 s at ss, one ngspice process each on 4 cores.

| Figure | DLY4 at tt_025C_1v80 | DLY4 at ss_100C_1v60 |
|---|---|---|
| Pin capacitance of A, rise / fall | 3.081 / 3.077 fF | 3.023 / 3.018 fF |
| Delay, output rise / fall | 761.1 / 690.5 ps | 1322.1 / 1179.7 ps |
| Transition, output rise / fall | 73.7 / 108.7 ps | 113.0 / 181.6 ps |
| Energy, output rise / fall | 24.68 / 34.71 fJ | 19.58 / 27.06 fJ |
| Leakage, A = 0 / A = 1 | 9.33 / 9.33 pW | 9.36 / 9.36 pW |

DLY4's pin capacitance is 13 % above CLKINV_1's, although its first stage has CLKINV_1's devices. Its A pad sits 0.52 um left of the gate column, over a column with no diffusion, and the first stage drives six stack gates. Neither share has been measured apart.

### Second method

`benches/supply_charge.sp` measures CLKINV_1's clock-pin capacitance and edge energy another way, so that the characteriser's own code is not the only witness of those figures. An inverter of kit devices on its own supply drives A, and an identical inverter with nothing on its output runs beside it. The difference of their supply charges over an edge, divided by VDD, is the pin capacitance. VDD times the charge from VPWR and VPB over an edge, less leakage and the 40 fF load's C V^2, is the edge energy. The bench is a `[[bench]]` of `signoff/scant.toml`, so `signoff` runs it on its own extracted netlist and models at both corners and prints its figures as stretch rows, which gate nothing. `tests/test_benches.py` runs it through `signoff sim` at the typical corner and compares it with the characteriser and with a hand figure that the test computes from the kit's oxide thickness and overlap capacitance and from the extracted wiring on A.

| Figure at tt_025C_1v80 | Bench | Characteriser | Hand |
|---|---|---|---|
| Pin capacitance of A, rise | 2.730 fF | 2.728 fF | 3.372 fF |
| Pin capacitance of A, fall | 2.730 fF | 2.726 fF | 3.372 fF |
| Energy of Y rising into 40 fF | 7.97 fJ | 7.91 fJ | |
| Energy of Y falling into 40 fF | -1.78 fJ | -1.82 fJ | |
| Supply energy of Y rising, before the load's C V^2 is taken off | 137.6 fJ | | 129.6 fJ (C V^2) |

The test holds the two simulations within 2 % on capacitance and 10 % on energy, and each within 25 % of its hand figure, which catches a factor of 2 or a swapped edge. The simulated capacitance is 0.81 of the hand figure, because the channel charge of a full swing is less than the gate area times the oxide capacitance. These figures are from `pytest -s tests/test_benches.py` on 2026-12-20 on a clean clone of commit 6549424, whose router drew CLKINV_1's Y on another route of equal wire.

### Stated delay

DLY4's delay is its function, so it is stated and held. A shorter delay would cost hold margin in your design, and a longer one would be a different cell. The stated delay is four figures, the rise and the fall of X at tt_025C_1v80 and at ss_100C_1v60, each measured on the extracted netlist of DLY4's start by the bench `benches/dly4_delay.sp`.

| Bench item | Value |
|---|---|
| Input | a straight ramp on A whose 20 % to 80 % time is the nominal 0.12 ns, rising at 0.5 ns and falling at 5 ns |
| Load | DLY4's rated load of four unit inputs, the A pins of four extracted CLKINV_1, whose outputs are left open |
| Figures | `rise_ps` and `fall_ps`, A at 50 % to X at 50 %, and the 20 % to 80 % transition of X on each edge |

`make stated` runs `python -m scant.stated DLY4 --write`. It runs the bench through `signoff sim signoff/scant.toml dly4_delay` at each corner on the layout in `build/mag`, rounds each figure down to 0.1 ps and writes the four into the `[stated]` table at the end of `cells/sizes/DLY4.toml`, with the run that made them. Without `--write` it measures the cell as drawn and prints each figure beside its window, and exits with 1 where one lies outside. A figure that ngspice did not print, printed as no finite number or printed beside an error, and a `[stated]` table that lacks a corner or an edge or holds anything but positive numbers, stop it with a message. Because the bench's own rows bind, `signoff sim` exits with 1 where they miss, which is when a changed cell must be measured again. The command then takes the figures only from a log that holds all of them and no error.

| Figure | Stated | Window |
|---|---|---|
| Rise at tt_025C_1v80 | 790.4 ps | 790.4 to 829.9 ps |
| Fall at tt_025C_1v80 | 694.4 ps | 694.4 to 729.1 ps |
| Rise at ss_100C_1v60 | 1362.0 ps | 1362.0 to 1430.1 ps |
| Fall at ss_100C_1v60 | 1180.3 ps | 1180.3 to 1239.3 ps |

The figures are from `make stated` on 2026-12-21 on commit 9a75919, whose DLY4 is the one that the library draws. Each window runs from the stated figure to 5 % more, rounded down to 0.1 ps. The four rows `dly4_rise_tt`, `dly4_fall_tt`, `dly4_rise_ss` and `dly4_fall_ss` of `signoff/scant.toml` hold these windows, each at its own corner, so every `signoff run` simulates the bench again and fails a DLY4 whose edge has left its window. The window holds each edge on its own, because a window on the worst edge alone would let the shortest edge, your hold margin, drop while the worst edge stayed inside. `tests/test_stated.py` holds the rows equal to the sizes file, and judges delays just past each end of a window, rise above fall and fall above rise (each swapped pair leaves both windows), and missing or garbled figures, which must be refused.

Against the nominal point of its Liberty (a 6 fF capacitor), DLY4 rises 3.9 % slower at tt and 3.0 % slower at ss into the four CLKINV_1 inputs (about 11 fF), while its fall changes by under 0.6 %. The hvt P gates of the load draw more charge up to the 50 % point on a rising edge than on a falling one, which no capacitor shows. The stated figures are 1.4 to 1.5 times the schematic figures into 6 fF that the architecture gives in its section Central cells (0.53 / 0.50 ns at tt and 0.90 / 0.82 ns at ss). The shares of the extracted wiring, the stacks' diffusion and the load in that difference have not been measured apart.

## Kit comparison

`make compare` runs `python -m scant.compare`, which extracts each library cell and its nearest kit cell with `signoff extract`, measures both with the characterisation benches at both corners and writes `reports/kit_comparison.md`. It measures the pin capacitance and the leakage, then the delay and energy of each edge at a fan-out of 4 (four times the cell's own larger pin capacitance) and at 10 fF, with the nominal input slew of 0.12 ns. For each load it also gives the worst edge (the slower of rise and fall) and the rise-fall difference. For DLY4 it also gives the change of each delay from tt_025C_1v80 to ss_100C_1v60 as a percentage, 100 (ss / tt - 1). The kit's figures are a comparison and never a pass mark. You can name the cells to compare (`python -m scant.compare DLY4`), and a cell with no kit pair is refused.

| Figure at tt_025C_1v80, ratio to the kit's cell | CLKINV_1 to clkinv_1 | CLKBUF_4 to clkbuf_4 | DLY4 to dlygate4sd3_1 |
|---|---|---|---|
| Area | 0.88 | 1.60 | 1.20 |
| Pin capacitance of A | 0.85 | 1.25 | 1.60 |
| Delay at FO4, output rise / fall | 1.00 / 0.90 | 1.06 / 0.97 | 1.22 / 1.11 |
| Worst-edge delay at FO4 / at 10 fF | 0.97 / 1.06 | 0.97 / 0.95 | 1.19 / 1.15 |
| Rise-fall difference at FO4 | 3.12 | 0.52 | 3.32 |
| Energy at FO4, output rise / fall | 0.83 / 0.98 | 1.24 / 1.21 | 1.00 / 1.15 |

CLKBUF_4's start is 1.6 times clkbuf_4's area and has 1.25 times its clock-pin capacitance, as the plan expected of a start whose stage 2 is balanced with P fingers of 0.71 um, where clkbuf_4's stage 2 has beta 2.4 with P fingers of 1 um. Its worst edge is 3 % faster at FO4 and 5 % faster at 10 fF, its rise and fall are half as far apart (16 against 31 ps at tt), and it draws about 1.2 times the energy per edge. Note that FO4 is four times the cell's own pin capacitance, about 11.5 fF for CLKBUF_4, which is light for a buffer of drive 4. Its Liberty tables run from 4 to 160 fF. Winning back the area and the pin capacitance is the sizing loop's work.

DLY4 is set beside sky130_fd_sc_hd__dlygate4sd3_1. Both put two slow stages between two inverters, DLY4 with three-high N and P stacks of 0.42 um fingers at L 0.15 um and dlygate4sd3_1 with single devices at L 0.5 um. These are DLY4's figures at both corners and the kit cell's at the typical corner.

| Figure | DLY4 at tt_025C_1v80 | DLY4 at ss_100C_1v60 | dlygate4sd3_1 at tt_025C_1v80 | dlygate4sd3_1 at ss_100C_1v60 |
|---|---|---|---|---|
| Area | 12.04 um2 | 12.04 um2 | 10.01 um2 | 10.01 um2 |
| Pin capacitance of A, rise / fall | 3.081 / 3.077 fF | 3.023 / 3.018 fF | 1.922 / 1.922 fF | not simulated |
| FO4 load | 12.32 fF | 12.09 fF | 7.689 fF | not simulated |
| Delay at FO4, output rise / fall | 799.9 / 745.5 ps | 1379 / 1267 ps | 653.3 / 669.7 ps | not simulated |
| Delay at 10 fF, output rise / fall | 786.3 / 726.8 ps | 1360 / 1239 ps | 671.6 / 682.9 ps | not simulated |
| Delay change from tt to ss at FO4, rise / fall / worst edge | | +72.4 / +70.0 / +72.4 % | | not simulated |
| Delay change from tt to ss at 10 fF, rise / fall / worst edge | | +73.0 / +70.5 / +73.0 % | | not simulated |
| Energy at FO4, output rise / fall | 24.85 / 34.92 fJ | 19.70 / 27.21 fJ | 24.84 / 30.30 fJ | not simulated |
| Leakage, A = 0 / A = 1 | 9.33 / 9.33 pW | 9.36 / 9.36 pW | 4.06 / 5.55 pW | not simulated |

DLY4 takes 1.2 times the kit cell's area and 1.6 times its clock-pin capacitance. Its A also takes 0.35 fF more than CLKINV_1's, whose inverter is DLY4's first stage, and the cause was not measured apart. At tt its worst edge is 1.19 times the kit cell's at FO4 and 1.15 times at 10 fF, and its rise and fall are 54 ps apart where the kit cell's are 16 ps. Note that the two cells see different FO4 loads (12.3 and 7.7 fF), so the 10 fF figures are the closer comparison. From tt to ss every delay of DLY4 grows by 70 to 73 %. Its rise takes the same energy as the kit cell's and its fall 1.15 times as much. DLY4 leaks 9.3 pW in either input state at both corners, and why its leakage hardly changes with the corner was not looked into. The loads of this comparison are capacitors, so its delays are not DLY4's stated delay, which is measured into four CLKINV_1 inputs.

You get no figure of dlygate4sd3_1 at ss_100C_1v60. ngspice 45 stops every analysis of it there at BSIM4's parameter check of its sky130_fd_pr__pfet_01v8_hvt at W 0.42 um and L 0.5 um, where the combined models' ss bin (phighvt_model.46) gives a negative Dsub (-0.1396) and a negative Pclm (-0.1865). The same cell runs at tt. The comparison knows this stop by name. It runs that cell at ss alone and takes the stop only when the log holds exactly that check, with no failure before it, fatal lines that name only Dsub and Pclm, and that device at that size in the extracted netlist. The report then states the reason under the pair's heading and says "not simulated" in the kit cell's ss rows. Any other failure of that run still stops the comparison with the simulator's message. Both cells of the pair get DLY4's 2.5 ns added to every run, so that X settles within each run. A run of `scant.compare.measure` on the same netlists with the kit cell's allowance set to 0 gave its tt figures within 0.03 % of these.

The report holds the figures of both corners, and TIEHL beside sky130_fd_sc_hd__conb_1 (area only, since conb_1 has no transistors and so no leakage to compare). The ratios and figures above are from the report as committed, which `taskset -c 4,5 make compare` wrote on 2026-12-21 on commit 84771f2, with the ngspice processes on 2 cores. Its figures of CLKINV_1, CLKBUF_4 and TIEHL are the same as those of its run on commit 6549424.

## Routed block

`make block` places and routes a small block of the library's cells with OpenROAD, which shows that the cells abut, take taps and route in a real flow. `block/generate.py` writes the block's structural Verilog from the library's list of cells (`scant.cells.CELLS`). Each cell has a role in the block, and a cell without one stops the generator with an error that names it, so the block always uses every row cell. Until more cells exist, the block is a clock tree with delay taps and a tie cell. The tree is drawn for CLKINV_1 in the inverter role and CLKBUF_4 in the branch role, and the taps for DLY4 in the delay role. The generator stops and names the cells when two cells take one of these roles, when the two tree cells are swapped, or when another cell takes the delay role. The root inverter drives four branch buffers, and each branch drives four leaf inverters and one delay tap. Every CLK_OUT output is therefore CLK after two inversions, and every CLK_DLY output is the complement of CLK, delayed by a DLY4 (X = A) after its branch. A library without a cell in the delay role gives a block without taps and without CLK_DLY.

| Instance | Cell | Inputs | Outputs |
|---|---|---|---|
| root | CLKINV_1 | CLK | clk_root |
| branch_0 to branch_3 | CLKBUF_4 | clk_root | clk_branch_0 to clk_branch_3 |
| leaf_0 to leaf_15 | CLKINV_1 | clk_branch_0 to clk_branch_3, four each | CLK_OUT[0] to CLK_OUT[15] |
| delay_0 to delay_3 | DLY4 | clk_branch_0 to clk_branch_3, one each | CLK_DLY[0] to CLK_DLY[3] |
| tie | TIEHL | | TIE_HI, TIE_LO |

The flow places TAP at both ends of every row and every 14 um between, and fills every gap with FILL_1 and FILL_2. A row narrower than the tap distance gets no tap from OpenROAD's `tapcell` checkerboard alone, which is why the row ends take one too. The 15 um tap distance of the kit's latch-up rules (LU.2 and LU.3) is among Magic's full rules, which `signoff run` routed applies to the block's GDS.

| Step | Tool and script | What it does |
|---|---|---|
| Netlist | `block/generate.py` | writes `build/block/scant_block.v` and the floorplan, a core at 35 % utilisation whose corner lies on the site grid and a whole number of met1 pitches from the die edge |
| Floorplan | OpenROAD, `block/flow.tcl` | reads the kit's `sky130_fd_sc_hd__nom.tlef` and the library's LEF, site and typical Liberty, and makes `unit7t` rows with tracks at the technology LEF's pitches and offsets |
| Taps, power and pins | OpenROAD, `block/flow.tcl` | places the taps, joins the met1 rails by met4 straps, which are the supply pins, and places the signal pins on met2 and met3 |
| Place and route | OpenROAD, `block/flow.tcl` | places, routes on met1 to met5, stops on any violation that the detailed router leaves, fills the rows and writes `6_final.odb`, `6_final.def` and `6_final.v` |
| Cell GDS | Magic, `block/cells.tcl` | writes each cell's GDS from its `.mag` under `build/mag` |
| Block GDS | KLayout, `block/stream.py` | reads the DEF with the kit's layer map (`sky130A.map`), takes every cell from its Magic GDS and writes `6_final.gds`, and stops if any placed cell has no layout |
| Timing | OpenROAD, `block/timing.tcl` | extracts the wires with OpenRCX and the kit's rules (nominal at tt, maximum at ss), times the tree with the corner's Liberty and writes the latest path to each of CLK_OUT and CLK_DLY, and stops if an output of either has no timed path |
| Report | `block/report.py`, `block/picture.py` | writes `build/block/block_timing.md` and a KLayout picture `build/block/block.png` |

Everything is written under `build/block/`. The tools are used where they lie, and every seed is fixed. `make block-report` runs `make block` and copies the timing report and the picture to `reports/block_timing.md` and `doc/block.png`. `signoff/scant.toml` points `[routed]` at `build/block/6_final.odb` and `6_final.gds`, and `signoff run` checks that the block uses every row cell as now drawn and that its GDS passes DRC in KLayout and Magic and LVS. On the block below, `taskset -c 6,7 signoff run signoff/scant.toml --only routed` passed (10 of 10 items, signoff 1.6c, 2026-12-21, commit b967471).

These are the block's figures from `taskset -c 6,7 make block-report` on 2026-12-21 on commit b967471, with `build/block/` removed first and the cells and Liberty that `make characterise` had built from the same cell sources. The run time is read from the times at which make printed each step.

| Figure | Value |
|---|---|
| Die | 30.36 x 30.94 um |
| Core | 21.16 x 21.42 um, 9 rows of 46 sites |
| Instances | 170: 17 CLKINV_1, 4 CLKBUF_4, 4 DLY4, 1 TIEHL, 23 TAP, 16 FILL_1 and 105 FILL_2 |
| Router violations | 0 |
| Run time on 2 cores (`taskset -c 6,7`) | 9.1 s after characterisation, of which OpenROAD's place and route takes 1.6 s, Magic's cell GDS 0.6 s, KLayout's stream 2.7 s, timing at both corners 0.3 s and the picture 3.0 s |

![The routed block, drawn by KLayout with the kit's layer colours](doc/block.png)

OpenSTA times the tree from CLK to each output against a virtual clock, because the tree has no registers. CLK_OUT and CLK_DLY take the same clock, output delay and load. The input slew is the library's nominal 0.12 ns and each output carries 6 fF (`block/block.sdc`). The earliest arrival of each bus is taken over its min paths and the latest over its max paths, and the skew is their difference within the bus. Because a tap follows the inverted clock of its branch, a rising CLK_DLY comes from a falling CLK.

| Corner | Outputs | Output edge | Earliest | Latest | Skew |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK_OUT | rise | 374.8 ps | 379.9 ps | 5.0 ps |
| tt_025C_1v80 | CLK_OUT | fall | 370.3 ps | 375.3 ps | 5.1 ps |
| tt_025C_1v80 | CLK_DLY | rise | 1054.0 ps | 1056.7 ps | 2.8 ps |
| tt_025C_1v80 | CLK_DLY | fall | 971.0 ps | 974.7 ps | 3.7 ps |
| ss_100C_1v60 | CLK_OUT | rise | 580.8 ps | 588.3 ps | 7.5 ps |
| ss_100C_1v60 | CLK_OUT | fall | 559.3 ps | 568.1 ps | 8.9 ps |
| ss_100C_1v60 | CLK_DLY | rise | 1763.2 ps | 1768.4 ps | 5.1 ps |
| ss_100C_1v60 | CLK_DLY | fall | 1646.6 ps | 1654.1 ps | 7.6 ps |

On the latest paths to CLK_DLY, the DLY4 stage itself takes 751 ps rising and 666 ps falling at tt, and 1319 ps rising and 1174 ps falling at ss, into the 6 fF output load and its wire (1.2 fF at tt). CLK_OUT arrives 3 to 6 ps later at tt than on the block before the taps (commit 6549424). Each branch now also drives a DLY4 input, but the placement changed too, so the difference is not from the taps alone. No pin exceeds its Liberty slew or capacitance limit at either corner. The figures are those of `reports/block_timing.md` as committed, which also prints the latest path to each bus at each corner.

`tests/test_block_delay.py` checks OpenSTA's insertion delay against ngspice, once on the latest path to CLK_OUT and once on the latest path to CLK_DLY. For each bus it takes OpenSTA's latest path from a rising CLK at tt, reads each stage's cell from the routed netlist and builds a chain of those extracted cells (CLKINV_1, CLKBUF_4 and CLKINV_1 to a leaf, and CLKINV_1, CLKBUF_4 and DLY4 to a tap). Each stage is loaded with its net's extracted wire capacitance and the Liberty pin capacitance of its other loads, at the edge that net sees, so the tap counts on the path to a leaf and the leaves count on the path to the tap. The test holds each stage within 15 % and the whole path within 10 %. It also checks that every node switches in the sense that the cells' functions give (CLKINV_1 inverts, and CLKBUF_4 and DLY4 do not), so a leaf's output rises and a tap's output falls after a rising CLK. A stage whose cell is not a library cell, or has no function for its output, stops the test with an error that names it.

| Stage at tt_025C_1v80 | OpenSTA | ngspice | Ratio |
|---|---|---|---|
| root, clk_root falling | 130.8 ps | 127.2 ps | 0.972 |
| branch_2, clk_branch_2 falling | 177.7 ps | 187.0 ps | 1.052 |
| leaf_8, CLK_OUT[8] rising | 71.4 ps | 74.8 ps | 1.048 |
| CLK to CLK_OUT[8] | 379.9 ps | 389.0 ps | 1.024 |
| branch_3, clk_branch_3 falling | 177.8 ps | 186.9 ps | 1.051 |
| delay_3, CLK_DLY[3] falling | 666.1 ps | 670.9 ps | 1.007 |
| CLK to CLK_DLY[3] | 974.7 ps | 985.0 ps | 1.011 |

The path to CLK_DLY[3] starts at the same root stage as the path to CLK_OUT[8], so its root row is not repeated.

The branch and the leaf come out slower in ngspice because their input is the previous stage's real waveform, whose slow tail switches the next stage later than a straight ramp of the same 20 % to 80 % time, the driver that the Liberty tables were measured with. A one-off run of each of the two stages alone on the layouts of the commit that gave CLKBUF_4 the branch role, driven by a straight ramp of OpenSTA's slew at its input (108 ps and 41 ps) into the same load, matched its OpenSTA delay within 0.2 ps (173.9 ps and 68.8 ps). That run is not kept in the test suite and was not repeated on the present layouts. The latest rising and falling arrivals at tt differ by only 4.6 ps at CLK_OUT[8] and by 82.0 ps at CLK_DLY[3], less than that path's 10 % bound, so only the sense checks would catch a swapped edge, and the delay bounds alone would not. These figures are from `taskset -c 6,7 .venv/bin/python -m pytest -s tests/test_block_delay.py` on 2026-12-21 on commit b967471, on the block of the figures above.

## Sign-off

`signoff/scant.toml` configures the sign-off. It includes the locked `signoff/scant.limits.toml` (the specification's kind, kit and corners), which the project never edits. `signoff/pending` is the one list of what is not met or not built: rows keyed `scant:CHECK` are the sign-off's own, rows keyed `unbuilt:` name every cell, fault, specification row, study and second-phase item that does not exist yet, and rows keyed `own:` are the project's own misses. A row whose reason starts with `tool:` names a place where a tool or the kit can't serve the design, with the test that stands in. CI prints the list. The list is empty only when the whole library is built and met.

At this stage the drawn checks (drc, abutment, lvs, pex, lef, original), logic, liberty, arcs and rebuilt pass on all seven cells at both corners, and routed passes on the block of `make block` with its CLKBUF_4 branches and DLY4 taps. `make widest` and `make bootstrap` pass drc, abutment, lvs, lef and logic on their size sets. The `spec` check judges DLY4's four rows of stated delay, each at its own corner, and prints the second method's figures as stretch rows. No `[[goal]]` or `[[fault]]` exists yet. The verdict of `signoff run signoff/scant.toml` is therefore `SIGNOFF PASS` (signoff 1.6c, 2026-12-21, 13 checks passed, in the CI run on a clean clone of commit 43568f5 that the CI budget gives). The pending list still holds the cells, faults, specification rows, parts and studies that are not built, and no release is cut while it holds a row.

## CI budget

CI must end within 60 minutes on 2 cores, and the plan sets 54. These are the stages of `.ci/run`, read from the modification times of the files that each stage writes first or last, in one `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone beside the project, on 2026-12-21 on commit 43568f5. The run took 582 s and ended `SIGNOFF PASS`. The stages after the tests write no file of their own at their ends, so the times of `make widest`, `make bootstrap` and `make signoff` are about a second either way.

| Stage | What it runs | Measured on 2 cores | Planned for the whole library |
|---|---|---|---|
| Install | apt, the virtual environment and pip | 26 s | 3 min |
| `make library` | places, routes and draws 7 cells, one process a cell, two at a time, and DLY4 ends last, 43 s after the others | 56 s | 8 min (the 930 s of layout budgets of the 12 cells over 2 cores) |
| `make characterise` | extracts 4 cells and runs 8 ngspice processes (4 cells at 2 corners) | 16 s | 10 min with extraction |
| `make block` | places and routes the block of 170 instances, streams its GDS, times it at 2 corners and draws its picture | 8 s | 5 min |
| `make test` | 737 tests and one listed expected miss; the cells come from `build/` | 407 s | 10 min with proof and loop check |
| `make widest` | places, routes and draws CLKINV_1, TIEHL and CLKBUF_4 at the widest fingers, and runs drc, abutment, lvs, lef and logic on them beside the library's other cells | 28 s | 1 min (30 s of layout budgets over 2 cores, and the checks) |
| `make bootstrap` | draws the bootstrap inverter beside copies of the library's cells and runs the same checks | 17 s | in the tests' 10 min |
| `make signoff` | `signoff run`, with arcs, routed, DLY4's four rows of stated delay and the supply-charge bench at 2 corners, and no faults yet | 22 s | 10 min with faults |
| `.ci/run` in all | | 582 s | 54 min |

Each cell of each size set is laid out once a run: the library by `make library`, the widest set by `make widest` and the bootstrap inverter by `make bootstrap`. The tests read the library's cells from `build/`. The start sizes of `make proof` are the third size set of the plan, and they come with the sizing loop. The layout budgets add up to 930 s for the library's twelve cells, 60 s for the widest set and 915 s for the starts of the eight sized cells, about 16 minutes on 2 cores, and the layout bench measures them cell by cell (see Layout time). DIV2 (`make div2-width`, about 25 minutes on one core) is not part of CI.

One transient of CLKINV_1 takes about 40 ms, so its 50 transients and the model load of about 0.5 s fit in 2.5 to 3 s a corner. The plan's 8 minutes for characterisation assume that a transient costs in proportion to the device count (about 0.4 s for DIV2's 28 devices and 0.8 s for the mux's 60) and that DIV2 and the mux need about 300 transients a corner each with their constraint bisections, which is 5 to 6 minutes of one core for the two of them and leaves the rest for the other ten cells. The block's 5 minutes assume a netlist of every cell with a few hundred instances, whose detailed route and DRC in `signoff` grow with the block. The plan is measured again when the first sequential cell is characterised.
