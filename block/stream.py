# scant block: GDS from the routed DEF and the cells' own GDS

import glob
import os
import sys

import pya

for name in ("design", "gds", "out", "lefs", "map"):
    if name not in globals():
        print(f"block/stream.py: -rd {name}=... is missing; run klayout -b -r block/stream.py -rd design=... -rd gds=... -rd out=... -rd lefs=\"...\" -rd map=...", file=sys.stderr)
        sys.exit(1)

# KLayout takes a relative LEF or GDS path from the DEF's folder, so every path is made absolute first
lefs = [os.path.abspath(path) for path in lefs.split()]
missing = [path for path in lefs + [design, map] if not os.path.isfile(path)]
if missing:
    print(f"block/stream.py: no such file: {' '.join(missing)}", file=sys.stderr)
    sys.exit(1)
cells = sorted(os.path.abspath(path) for path in glob.glob(os.path.join(gds, "*.gds")))
if not cells:
    print(f"block/stream.py: no cell GDS in {gds}", file=sys.stderr)
    sys.exit(1)

# read the DEF with the LEF for geometry and the GDS for each cell
options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = map
config.read_lef_with_def = False
config.lef_files = lefs
config.macro_layout_files = cells
config.macro_resolution_mode = 2  # each cell from its GDS, never from its LEF
config.produce_cell_outlines = False
layout = pya.Layout()
layout.read(design, options)

# every placed cell must come from its GDS
top = layout.top_cell()
used = [layout.cell(index) for index in top.called_cells()]
missing = sorted(cell.name for cell in used if cell.is_ghost_cell() or cell.is_empty())
if missing:
    print(f"block/stream.py: no layout in {gds} for {' '.join(missing)}", file=sys.stderr)
    sys.exit(1)

layout.write(out)
print(f"wrote {out}: top {top.name}, {len(used)} cells, {sum(1 for _ in top.each_inst())} instances")
