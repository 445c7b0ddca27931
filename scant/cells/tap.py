"""TAP."""

from ..layout import tap

PORTS = ["VGND", "VPWR"]
OUTPUTS = ()
FUNCTIONS = {}
DEVICES = {}
SITES = 2


def layout(name, devices):
    return tap.tap(name, SITES, PORTS)
