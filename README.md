# scant

scant is a library of clock-path standard cells for the SKY130 process on a dense 7-track row, 2.38 um tall. Every cell is generated from a transistor topology and a sizes file: Python places the devices on the row template, Magic draws the layout and writes the LEF, and the SPICE schematic and Verilog model are written from the topology alone, so that LVS compares two independent views.

The cells built so far:

| Cell | Function | Ports | Sites | Area | Kit cell and its area |
|---|---|---|---|---|---|
| CLKINV_1 | Y = !A | A, Y, VPWR, VGND, VPB, VNB | 3 | 3.2844 um2 | sky130_fd_sc_hd__clkinv_1, 3.7536 um2 |
| TAP | ties the n-well to VPWR and the substrate to VGND | VPWR, VGND | 2 | 2.1896 um2 | sky130_fd_sc_hd__tapvpwrvgnd_1, 1.2512 um2 |
| TIEHL | HI = 1, LO = 0 | HI, LO, VPWR, VGND, VPB, VNB | 4 | 4.3792 um2 | sky130_fd_sc_hd__conb_1, 3.7536 um2 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/scant.toml` (signoff 1.6c, 2026-12-19, on the commit that added this table). The kit's areas are the SIZE of its LEF, given for comparison only.

TAP takes two sites where the kit's tap takes one. A tap's contact needs licon.7 (0.12 um of tap on two opposite sides), and on a 2.38 um row the implant bands and necks that let a tap abut any cell leave no room for that enclosure along the row, so the contact takes it across the row instead. TIEHL takes four sites because its two gates are on different nets and each needs its own contact in the gate-contact band.

## Set-up

On a fresh machine, from the project's root:

```
make          # builds the library under build/
make check    # runs the tests and the sign-off
```

`make` creates a Python 3.11 virtual environment in `.venv` with the pinned packages of `pyproject.toml`, then draws every cell. `make check` also runs pytest and `signoff run signoff/scant.toml`, and prints the pending list.

You need these tools on PATH: Magic, Netgen, ngspice 45, KLayout, Icarus Verilog and `signoff`, and the SKY130 kit under `$PDK_ROOT` (sky130A). `signoff` is the project's sign-off and a tool the project needs. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list, and `make check` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Building and views

| Command | What it does |
|---|---|
| `make` | draws each cell into `build/mag/CELL.mag` and writes its views to `build/views/` |
| `make views` | copies `build/views/` into the committed `lef/`, `verilog/` and `cells/spice/` |
| `make test` | runs pytest |
| `make signoff` | runs `signoff run signoff/scant.toml` on what was just built |
| `make widest` | draws the cells at the widest fingers (`tests/cases/widest/`) into `build/widest/` and runs the sign-off's drawn checks and logic on them |
| `make check` | all of the above but `make views`, then prints `signoff/pending` |

Generators write only under `build/`. When you change a sizes file or a topology, run `make views` and commit the views it changes. The sign-off's `rebuilt` check compares each committed view with the one just built, so a view you forget to copy fails it. To build a few cells, or from other sizes files, run `.venv/bin/python -m scant.build [--sizes DIR] [CELL ...]`.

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
| Columns | gates on x = 0.23 + 0.46 k (site centres), source and drain contacts on x = 0.46 k |
| Diffusion | 0.235 um inside the top and bottom edges, 0.135 um inside the side edges |
| N-well | lower edge at y = 1.10 um in every cell, 0.19 um past the top and sides |
| Implants | nsdm below and psdm above y = 1.155 um, hvtp from y = 1.10 um, each across the cell |
| Gate-contact band | poly licon at y = 0.875 to 1.045 um, li1 pad from y = 0.765 um; a run of up to five pads on neighbouring gates moves 0.02 um apart |
| Diffusion contacts | one licon a finger, on its row-edge side, which leaves an li1 lane at y = 1.295 to 1.625 um |
| Fingers | N 0.42 to 0.45 um, P 0.42 to 0.865 um |
| Pins | li1, each holding the 0.17 um mcon square centred on a point x = 0.23 + 0.46 k, y = 0.51, 0.85, 1.19, 1.53 or 1.87 um |

The narrowest N finger is 0.42 um, not the 0.36 um that areaid.sc allows, because the kit's combined ngspice models bin nfet_01v8 from 0.42 um and refuse anything narrower.

A cell is described in the data form of `scant.layout.form`: its devices as fingers times width, diffusion strips in fixed columns, gate contacts and li1, mcon and met1 wires. `scant.layout.magic` checks it against the template, writes a Magic Tcl script that paints it with the kit's layers (`scnfet`, `scpfethvt`, `ndiff`, `pc`, `li`, `mcon`, `m1`, `nwell` and so on), labels the ports, sets `FIXED_BBOX` and the LEF properties, saves the `.mag` and writes the LEF with plain `lef write`. The implants are written as mask hints into the saved `.mag`, because Magic 8.3.629 drops mask hints set through its `property` command.

The fit study of DIV2 on this template is in `doc/div2_fit.rst`. It led to the single contact a finger, the lower li1 pad and the runs of band pads above. It found no wired order of DIV2's 28 devices at 20 to 26 sites, so DIV2's width (planned at 22 sites) stays open until the placer and router exist. The design review's faults with what covers each are in `doc/design_review.rst`.

## Sign-off

`signoff/scant.toml` configures the sign-off. It includes the locked `signoff/scant.limits.toml` (the specification's kind, kit and corners), which the project never edits. `signoff/pending` is the one list of what is not met or not built: rows keyed `scant:CHECK` are the sign-off's own, and rows keyed `unbuilt:` name every cell, fault, specification row, study and second-phase item that does not exist yet. CI prints it. The list is empty only when the whole library is built and met.

At this stage the drawn checks (drc, abutment, lvs, pex, lef, original), logic and rebuilt pass on all three cells. liberty and arcs wait for the characteriser and routed waits for the first block, so the verdict is `SIGNOFF OPEN`.

| Run | Time | Cores |
|---|---|---|
| `signoff run signoff/scant.toml` | 11 s | 8 |
| `signoff run signoff/scant.toml` | 16 s | 2 (taskset) |
| `make check` (pytest, the widest-finger run and signoff, after `make`) | 38 s | 2 (taskset) |
| `.ci/run` on a clean clone with an empty HOME, install included | 78 s | 8 |

These times were measured on 2026-12-19 on the development machine, on the commit that added this table. CI runs `.ci/run`, which installs make with apt, checks that the tools are on PATH and calls `make check`.
