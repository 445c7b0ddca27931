"""TAP."""

from .. import template as t
from ..layout.form import Layout, Tap

PORTS = ["VGND", "VPWR"]
OUTPUTS = ()
FUNCTIONS = {}
DEVICES = {}
SITES = 2
WIDTH = t.RULE["licon.1"] + 2 * t.RULE["licon.7"]
HEIGHT = 190  # above psd.10b's least tap area at that width


def layout(name, devices):
    # A tap takes its contact's licon.7 enclosure across the row, which one site can't hold.
    centre = SITES * t.SITE_WIDTH // 2
    left, right = centre - WIDTH // 2, centre + WIDTH // 2
    ptap = t.IMPLANT_BAND + t.RULE["n/psdm.5a"]
    ntap = t.IMPLANT + t.RULE["nsdm.1"] + t.RULE["n/psdm.5a"]
    return Layout(
        name, SITES, PORTS, devices,
        taps=[Tap("p", (left, ptap, right, ptap + HEIGHT), "VGND"), Tap("n", (left, ntap, right, ntap + HEIGHT), "VPWR")],
        lef_class="CORE WELLTAP",
    )
