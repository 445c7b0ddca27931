"""Cell layout data form."""

import dataclasses

from .. import template as t


class LayoutError(ValueError):
    """A layout that the template can't draw."""

    def __init__(self, cell, message):
        super().__init__(f"{cell}: {message}")
        self.cell = cell


def contact_li(kind, width):
    """(bottom, top) of the li1 over the diffusion contacts of a finger of the given width."""
    bottom, top = t.contact_row(kind, width)
    return bottom - t.RULE["li.5"], top + t.RULE["li.5"]


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    fingers: int
    width: int  # nm per finger

    @property
    def body(self):
        return "VNB" if self.kind == "n" else "VPB"

    @property
    def model(self):
        return "sky130_fd_pr__nfet_01v8" if self.kind == "n" else "sky130_fd_pr__pfet_01v8_hvt"


@dataclasses.dataclass(frozen=True)
class Strip:
    """A run of diffusion along one row: nets[i] and nets[i + 1] lie either side of gates[i]."""

    kind: str
    start: int  # first diffusion column, at x = start * SITE_WIDTH
    nets: tuple
    gates: tuple  # one device name per finger

    def column(self, index):
        return self.start * t.SITE_WIDTH + index * t.SITE_WIDTH

    def gate_column(self, index):
        return self.column(index) + t.COLUMN


@dataclasses.dataclass(frozen=True)
class GateContact:
    """A poly contact in the gate-contact band on gate column x = COLUMN + SITE_WIDTH * site."""

    site: int
    net: str
    rows: str = "np"  # the rows whose gate poly it joins
    offset: int = 0  # nm, away from a neighbouring pad

    @property
    def x(self):
        return t.COLUMN + t.SITE_WIDTH * self.site + self.offset


@dataclasses.dataclass(frozen=True)
class Wire:
    layer: str  # "li", "mcon" or "m1"
    box: tuple  # x0, y0, x1, y1 in nm
    net: str


@dataclasses.dataclass(frozen=True)
class Tap:
    kind: str  # "n" ties the well, "p" the substrate
    box: tuple
    net: str


@dataclasses.dataclass
class Layout:
    name: str
    sites: int
    ports: list  # in the schematic's order
    devices: list = dataclasses.field(default_factory=list)
    strips: list = dataclasses.field(default_factory=list)
    contacts: list = dataclasses.field(default_factory=list)
    wires: list = dataclasses.field(default_factory=list)
    taps: list = dataclasses.field(default_factory=list)
    pins: dict = dataclasses.field(default_factory=dict)  # port: (x, y) pin point
    outputs: tuple = ()
    lef_class: str = "CORE"

    @property
    def width(self):
        return self.sites * t.SITE_WIDTH

    def device(self, name):
        for one in self.devices:
            if one.name == name:
                return one
        raise LayoutError(self.name, f"a strip names device {name}, which the cell does not have")
