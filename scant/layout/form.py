"""Cell layout data form."""

import dataclasses
import json

from .. import template as t


class LayoutError(ValueError):
    """A layout that the template can't draw."""

    def __init__(self, cell, message):
        super().__init__(f"{cell}: {message}")
        self.cell = cell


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
    """A run of diffusion along one row: nets[i] and nets[i + 1] lie either side of gates[i].

    x holds the centre of every column from left to right: nets[0], gates[0], nets[1], ..., nets[-1].
    The nets whose indexes are in bare have no contact, and lie between two gates.
    """

    kind: str
    nets: tuple
    gates: tuple  # one device name per finger
    x: tuple  # nm
    bare: tuple = ()

    @classmethod
    def packed(cls, kind, first, nets, gates):
        """A strip of contacted columns at the least pitch, its first contact at x = first."""
        count = 2 * len(gates) + 1
        return cls(kind, tuple(nets), tuple(gates), tuple(first + t.CONTACT_TO_GATE * k for k in range(count)))

    def net_x(self, index):
        return self.x[2 * index]

    def gate_x(self, index):
        return self.x[2 * index + 1]

    def contacted(self, index):
        return index not in self.bare


@dataclasses.dataclass(frozen=True)
class GateContact:
    """A poly contact in the gate-contact band at x, joined by a poly strap to the gate columns it lists."""

    x: int
    net: str
    gates: tuple  # (row, x) of every gate column that it joins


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


# the drawn cell as JSON, which the tests read back instead of drawing again

def dumps(cell):
    """The cell as JSON text."""
    data = dataclasses.asdict(cell)
    data["pins"] = {port: list(point) for port, point in cell.pins.items()}
    return json.dumps(data, indent=1) + "\n"


def loads(text, source="JSON"):
    """The Layout written by dumps; anything else is refused naming the source."""
    try:
        data = json.loads(text)
        devices = [Device(**one) for one in data.pop("devices")]
        strips = [Strip(one["kind"], tuple(one["nets"]), tuple(one["gates"]), tuple(one["x"]), tuple(one["bare"]))
                  for one in data.pop("strips")]
        contacts = [GateContact(one["x"], one["net"], tuple(tuple(gate) for gate in one["gates"])) for one in data.pop("contacts")]
        wires = [Wire(one["layer"], tuple(one["box"]), one["net"]) for one in data.pop("wires")]
        taps = [Tap(one["kind"], tuple(one["box"]), one["net"]) for one in data.pop("taps")]
        pins = {port: tuple(point) for port, point in data.pop("pins").items()}
        outputs = tuple(data.pop("outputs"))
        return Layout(devices=devices, strips=strips, contacts=contacts, wires=wires, taps=taps, pins=pins, outputs=outputs, **data)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise LayoutError(source, f"not a drawn cell: {type(error).__name__}: {error}") from None
