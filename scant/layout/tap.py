"""Well and substrate taps."""

from .. import template as t
from .form import Layout, Tap

WIDTH = t.RULE["licon.1"] + 2 * t.RULE["licon.7"]
HEIGHT = 190  # above psd.10b's least tap area at that width


def tap(name, sites, ports):
    """A tap cell of the given sites: one ptap on VGND and one ntap on VPWR, centred across the row."""
    # A tap takes its contact's licon.7 enclosure across the row, which one site can't hold.
    centre = sites * t.SITE_WIDTH // 2
    left, right = centre - WIDTH // 2, centre + WIDTH // 2
    ptap = t.IMPLANT_BAND + t.RULE["n/psdm.5a"]
    ntap = t.IMPLANT + t.RULE["nsdm.1"] + t.RULE["n/psdm.5a"]
    return Layout(
        name, sites, list(ports), [],
        taps=[Tap("p", (left, ptap, right, ptap + HEIGHT), "VGND"), Tap("n", (left, ntap, right, ntap + HEIGHT), "VPWR")],
        lef_class="CORE WELLTAP",
    )
