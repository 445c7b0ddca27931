"""Magic layout emitter."""

import os
import pathlib
import shutil
import subprocess

from .. import template as t
from .form import LayoutError, contact_li

MAGIC_LAYER = {"li": "locali", "mcon": "viali", "m1": "metal1"}
DIFF = {"n": "ndiff", "p": "pdiff"}
DIFF_CONTACT = {"n": "ndc", "p": "pdc"}
FET = {"n": "scnfet", "p": "scpfethvt"}
TAP = {"n": "nsubdiff", "p": "psubdiff"}
TAP_CONTACT = {"n": "nsc", "p": "psc"}
RAIL_NET = {"n": "VGND", "p": "VPWR"}
TAP_ENCLOSURE = t.RULE["licon.7"]


def rcfile():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def um(value):
    return f"{value / 1000:g}um"


def internal(value):
    return str(value // t.GRID)


def diffusion_rows(kind, width):
    return (t.N_BOTTOM, t.N_BOTTOM + width) if kind == "n" else (t.P_TOP - width, t.P_TOP)


def strip_width(cell, strip):
    widths = {cell.device(name).width for name in strip.gates}
    if len(widths) != 1:
        raise LayoutError(cell.name, f"the {strip.kind} strip at column {strip.start} joins fingers of unequal widths {sorted(widths)} nm")
    return widths.pop()


# check the cell against the template

def check(cell):
    """Refuse a cell that the template can't draw, naming the cell and the limit."""
    for device in cell.devices:
        if device.kind not in ("n", "p"):
            raise LayoutError(cell.name, f"device {device.name} has kind {device.kind!r}, not 'n' or 'p'")
        low, high = t.finger_limits(device.kind)
        if not isinstance(device.fingers, int) or device.fingers < 1:
            raise LayoutError(cell.name, f"device {device.name} has {device.fingers} fingers; it needs at least 1")
        if not low <= device.width <= high:
            raise LayoutError(cell.name, f"device {device.name} has fingers of {device.width / 1000:g} um, outside the template's "
                                         f"{device.kind}-finger limits {low / 1000:g} to {high / 1000:g} um")
        if device.width % t.GRID:
            raise LayoutError(cell.name, f"device {device.name} has fingers of {device.width} nm, off the {t.GRID} nm grid")
        used = sum(strip.gates.count(device.name) for strip in cell.strips)
        if used != device.fingers:
            raise LayoutError(cell.name, f"device {device.name} has {device.fingers} fingers and the strips place {used}")
    for strip in cell.strips:
        strip_width(cell, strip)
        if len(strip.nets) != len(strip.gates) + 1:
            raise LayoutError(cell.name, f"the {strip.kind} strip at column {strip.start} has {len(strip.gates)} gates and {len(strip.nets)} nets")
        for index, name in enumerate(strip.gates):
            device = cell.device(name)
            if device.kind != strip.kind:
                raise LayoutError(cell.name, f"device {name} is {device.kind}-type and lies in the {strip.kind} strip")
            if {strip.nets[index], strip.nets[index + 1]} != {device.drain, device.source}:
                raise LayoutError(cell.name, f"device {name} joins {device.source} and {device.drain}, and its finger in the "
                                             f"{strip.kind} strip lies between {strip.nets[index]} and {strip.nets[index + 1]}")
        left, right = strip.column(0) - t.END, strip.column(len(strip.gates)) + t.END
        if left < t.SIDE or right > cell.width - t.SIDE:
            raise LayoutError(cell.name, f"the {strip.kind} strip at column {strip.start} spans {left} to {right} nm; diffusion must stay "
                                         f"{t.SIDE} nm inside the {cell.width} nm cell")
    for tap in cell.taps:
        x0, y0, x1, y1 = tap.box
        # psdm runs past the template's boundary by a full implant width before the ntap's nsdm island,
        # and each edge band is a full implant width
        band, implant = t.IMPLANT_BAND + t.RULE["n/psdm.5a"], t.IMPLANT + t.RULE["nsdm.1"] + t.RULE["n/psdm.5a"]
        low, high = (band, t.NWELL_BOTTOM - t.RULE["difftap.11"]) if tap.kind == "p" else (implant, t.ROW - band)
        if x0 < t.SIDE or x1 > cell.width - t.SIDE or y0 < low or y1 > high:
            raise LayoutError(cell.name, f"the {tap.kind} tap {tap.box} leaves x {t.SIDE} to {cell.width - t.SIDE}, y {low} to {high} nm")
        if x1 - x0 < t.RULE["licon.1"] + 2 * TAP_ENCLOSURE:
            raise LayoutError(cell.name, f"the {tap.kind} tap {tap.box} is narrower than a contact with licon.7 at both sides")
    gates = {(strip.kind, strip.gate_column(index)): cell.device(name).gate for strip in cell.strips for index, name in enumerate(strip.gates)}
    for contact in cell.contacts:
        if contact.x - t.BAND_PAD_HALF < 0 or contact.x + t.BAND_PAD_HALF > cell.width:
            raise LayoutError(cell.name, f"the gate contact on site {contact.site} lies outside the cell")
        for row in contact.rows:
            net = gates.get((row, t.COLUMN + t.SITE_WIDTH * contact.site))
            if net != contact.net:
                raise LayoutError(cell.name, f"the gate contact of {contact.net} on site {contact.site} joins the {row} row, "
                                             f"whose gate there is {net or 'missing'}")
    for port, point in cell.pins.items():
        if tuple(point) not in t.pin_points(cell.sites):
            raise LayoutError(cell.name, f"pin {port} at {point} is not a pin point of the template "
                                         f"(x = {t.COLUMN} + {t.SITE_WIDTH} k, y on {t.FREE_TRACKS} nm)")
        # a router drops an mcon centred on the pin point
        mcon = square(point, t.MCON)
        if not any(layer == "li" and net == port and holds(box, mcon) for layer, box, net in shapes(cell)):
            raise LayoutError(cell.name, f"pin {port} at {point}: no li1 of net {port} holds the router's mcon square {mcon} there")
    for wire in cell.wires:
        if wire.layer not in MAGIC_LAYER:
            raise LayoutError(cell.name, f"the wire {wire.box} of {wire.net} is on {wire.layer!r}, not one of {sorted(MAGIC_LAYER)}")
        x0, y0, x1, y1 = wire.box
        if x0 >= x1 or y0 >= y1 or any(value % t.GRID for value in wire.box):
            raise LayoutError(cell.name, f"the {wire.layer} wire {wire.box} of {wire.net} is empty or off the {t.GRID} nm grid")
        if x0 < 0 or x1 > cell.width:
            raise LayoutError(cell.name, f"the {wire.layer} wire {wire.box} of {wire.net} leaves the cell")
        if wire.layer == "li" and min(x1 - x0, y1 - y0) < t.RULE["li.1"]:
            raise LayoutError(cell.name, f"the li1 wire {wire.box} of {wire.net} is narrower than li.1")


def square(point, size):
    x, y = point
    return (x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def holds(box, inner):
    """Whether box holds inner whole."""
    return box[0] <= inner[0] and box[1] <= inner[1] and inner[2] <= box[2] and inner[3] <= box[3]


# derive the shapes

def shapes(cell):
    """[(layer, box, net)] of every shape that the cell draws, in paint order. Net is '' where none applies."""
    width, out = cell.width, []

    # rails
    for net, y in (("VGND", 0), ("VPWR", t.ROW)):
        out.append(("li", (0, y - t.LI_RAIL // 2, width, y + t.LI_RAIL // 2), net))
        out.append(("m1", (0, y - t.RAIL // 2, width, y + t.RAIL // 2), net))
        for x in t.site_columns(cell.sites):
            out.append(("mcon", (x - t.MCON // 2, y - t.MCON // 2, x + t.MCON // 2, y + t.MCON // 2), net))
    out.append(("nwell", (-t.NWELL_OVER, t.NWELL_BOTTOM, width + t.NWELL_OVER, t.ROW + t.NWELL_OVER), "VPB"))

    # diffusion, gates and contacts
    joined = {(contact.site, row): contact for contact in cell.contacts for row in contact.rows}
    for strip in cell.strips:
        y0, y1 = diffusion_rows(strip.kind, strip_width(cell, strip))
        out.append((DIFF[strip.kind], (strip.column(0) - t.END, y0, strip.column(len(strip.gates)) + t.END, y1), ""))
        for index, name in enumerate(strip.gates):
            x = strip.gate_column(index)
            bottom, top = y0 - t.RULE["poly.8"], y1 + t.RULE["poly.8"]
            contact = joined.get(((x - t.COLUMN) // t.SITE_WIDTH, strip.kind))
            if contact and strip.kind == "n":
                top = t.BAND_POLY[1]
            elif contact:
                bottom = t.BAND_POLY[0]
            out.append(("poly", (x - t.GATE_LENGTH // 2, bottom, x + t.GATE_LENGTH // 2, top), cell.device(name).gate))
            out.append((FET[strip.kind], (x - t.GATE_LENGTH // 2, y0, x + t.GATE_LENGTH // 2, y1), cell.device(name).gate))
        licon = t.contact_row(strip.kind, y1 - y0)
        for index, net in enumerate(strip.nets):
            x = strip.column(index)
            out.append((DIFF_CONTACT[strip.kind], (x - t.RULE["licon.1"] // 2, licon[0], x + t.RULE["licon.1"] // 2, licon[1]), net))
            low, high = contact_li(strip.kind, y1 - y0)
            if net == RAIL_NET[strip.kind]:
                low, high = (0, high) if strip.kind == "n" else (low, t.ROW)
            out.append(("li", (x - t.RULE["li.1"] // 2, low, x + t.RULE["li.1"] // 2, high), net))
    for contact in cell.contacts:
        x = contact.x
        out.append(("poly", (x - t.BAND_PAD_HALF, t.BAND_POLY[0], x + t.BAND_PAD_HALF, t.BAND_POLY[1]), contact.net))
        out.append(("pc", (x - t.RULE["licon.1"] // 2, t.BAND_LICON[0], x + t.RULE["licon.1"] // 2, t.BAND_LICON[1]), contact.net))
        out.append(("li", (x - t.RULE["li.1"] // 2, t.BAND_LI[0], x + t.RULE["li.1"] // 2, t.BAND_LI[1]), contact.net))

    # taps
    for tap in cell.taps:
        x0, y0, x1, y1 = tap.box
        out.append((TAP[tap.kind], tap.box, tap.net))
        if y1 - y0 < t.RULE["licon.1"]:
            raise LayoutError(cell.name, f"the {tap.kind} tap {tap.box} is lower than a contact")
        contact = square(((x0 + x1) // 2, (y0 + y1) // 2), t.RULE["licon.1"])
        out.append((TAP_CONTACT[tap.kind], contact, tap.net))
        centre, low, high = (x0 + x1) // 2, contact[1] - t.RULE["li.5"], contact[3] + t.RULE["li.5"]
        low, high = (0, high) if tap.net == "VGND" else (low, t.ROW)
        out.append(("li", (centre - t.RULE["li.1"] // 2, low, centre + t.RULE["li.1"] // 2, high), tap.net))

    out += [(wire.layer, wire.box, wire.net) for wire in cell.wires]
    return out


def implants(cell):
    """{mask: [box]} of the implants, which span the cell's width so that neighbours merge.

    A tap cell keeps a band of the row's own implant along each row edge. Between them psdm runs from
    the ptap up past the template's boundary to an nsdm island round the ntap. Every band and neck is a
    full implant width, and no two implant corners meet where cells abut.
    """
    width, row, band = cell.width, t.ROW, t.IMPLANT_BAND
    hvtp = (0, t.HVTP_BOTTOM, width, row)
    if cell.taps:
        ntaps = [tap.box for tap in cell.taps if tap.kind == "n"]
        island, top = min(box[1] for box in ntaps) - t.RULE["n/psdm.5a"], max(box[3] for box in ntaps) + t.RULE["n/psdm.5a"]
        return {"NSDM": [(0, 0, width, band), (0, island, width, top)], "PSDM": [(0, band, width, island), (0, top, width, row)],
                "HVTP": [hvtp], "STDCELL": [(0, 0, width, row)]}
    if not cell.devices:
        return {}
    return {"NSDM": [(0, 0, width, t.IMPLANT)], "PSDM": [(0, t.IMPLANT, width, row)], "HVTP": [hvtp]}


# write the Magic script

def script(cell, mag, lef):
    """A Magic Tcl script that draws the cell, saves it and writes its LEF."""
    lines = [f"# Generated by scant.layout.magic for {cell.name}; do not edit.",
             "drc off", "snap internal", f"load {cell.name} -silent",
             # the kit's rule deck locks the standard-cell device types against painting
             f"tech unlock {FET['n']}", f"tech unlock {FET['p']}",
             "select top cell", "erase"]
    for layer, box, _ in shapes(cell):
        name = MAGIC_LAYER.get(layer, layer)
        lines.append(f"box {' '.join(map(um, box))}; paint {name}")
    directions = {"VPWR": ("power", "inout"), "VGND": ("ground", "inout"), "VPB": ("power", "inout"), "VNB": ("ground", "inout")}
    for index, port in enumerate(cell.ports, 1):
        # Well labels take the first site and rail labels the last, so that one label lies under each box.
        last = t.site_columns(cell.sites)[-1]
        if port in ("VPWR", "VGND"):
            box, layer = square((last, 0 if port == "VGND" else t.ROW), t.RULE["li.1"]), "metal1"
        elif port == "VPB":
            box, layer = square((t.COLUMN, t.ROW), t.RULE["li.1"]), "nwell"
        elif port == "VNB":
            box, layer = square((t.COLUMN, 0), t.RULE["li.1"]), "pwell"
            lines.append(f"box {' '.join(map(um, box))}; paint pwell")
        else:
            box, layer = square(cell.pins[port], t.RULE["li.1"]), "locali"
        use, direction = directions.get(port, ("signal", "output" if port in cell.outputs else "input"))
        lines += [f"box {' '.join(map(um, box))}", f"label {port} c {layer}",
                  f"port make {index}", f"port use {use}", f"port class {direction}"]
    box = (0, 0, cell.width, t.ROW)
    lines.append(f"property FIXED_BBOX {{{' '.join(map(internal, box))}}}")
    lines += [f"property LEFclass {{{cell.lef_class}}}", f"property LEFsite {t.SITE}", "property LEFsymmetry {X Y}",
              f"save {mag}", f"lef write {lef}"]
    return "\n".join(lines) + "\n"


def run(cell, folder, magic=None):
    """Draw the cell with Magic under folder: (the .mag, the LEF). Errors name the cell and the cause."""
    magic = magic or os.environ.get("MAGIC", "magic")
    check(cell)
    folder = pathlib.Path(folder)
    mag, lef, work = folder / "mag" / f"{cell.name}.mag", folder / "views" / "lef" / f"{cell.name}.lef", folder / "magic" / cell.name
    for path in (mag.parent, lef.parent, work):
        path.mkdir(parents=True, exist_ok=True)
    body = script(cell, cell.name, cell.name)
    wrapped = (f"if {{[catch {{source {{{(work / 'draw.tcl').resolve()}}}}} message]}} {{\n"
               "    puts \"SCANT-ERROR: $message\"\n} else {\n    puts SCANT-DONE\n}\nquit -noprompt\n")
    (work / "draw.tcl").write_text(body)
    (work / "run.tcl").write_text(wrapped)
    if not shutil.which(magic):
        raise LayoutError(cell.name, f"Magic ({magic}) is not on PATH; install it to draw cells")
    for path in (mag, lef, work / f"{cell.name}.mag", work / f"{cell.name}.lef"):
        path.unlink(missing_ok=True)
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), "run.tcl"], cwd=work,
                              capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(cell.name, "Magic did not finish within 300 s") from None
    log = done.stdout + done.stderr
    (work / "magic.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("SCANT-ERROR") or line.startswith("Error")]
    if done.returncode or errors or "SCANT-DONE" not in log:
        cause = errors[0] if errors else f"exit code {done.returncode}, no completion mark"
        raise LayoutError(cell.name, f"Magic failed: {cause} (log {work / 'magic.log'})")
    for path, target in ((work / f"{cell.name}.mag", mag), (work / f"{cell.name}.lef", lef)):
        if not path.exists():
            raise LayoutError(cell.name, f"Magic wrote no {path.name}")
        shutil.move(path, target)
    add_mask_hints(cell, mag)
    lef.write_text(f"# {cell.name}\n# Generated by Magic's plain lef write from scant.layout.magic; do not edit.\n" + lef.read_text())
    return mag, lef


def add_mask_hints(cell, mag):
    """Write the implant mask hints into the saved .mag.

    Magic 8.3.629 drops MASKHINTS_ values set by the Tcl property command, while it reads them from
    a .mag file, so they go into the file's properties after Magic has saved it.
    """
    text = mag.read_text()
    unit = t.GRID if "\nmagscale 1 2\n" in text else 2 * t.GRID
    lines = []
    for mask, boxes in implants(cell).items():
        values = [value for box in boxes for value in box]
        if any(value % unit for value in values):
            raise LayoutError(cell.name, f"the {mask} hints {boxes} are off the .mag file's {unit} nm grid")
        lines.append(f"string MASKHINTS_{mask} {' '.join(str(value // unit) for value in values)}")
    if "<< properties >>\n" not in text or not text.endswith("<< end >>\n"):
        raise LayoutError(cell.name, f"{mag} has no properties section to take the implant hints")
    mag.write_text(text[:-len("<< end >>\n")] + "".join(line + "\n" for line in lines) + "<< end >>\n")
