"""FILL_1 and FILL_2."""

import types

from ..layout.form import Layout

PORTS = ["VGND", "VNB", "VPB", "VPWR"]


def filler(sites):
    """A filler of the given sites: rails and n-well only, so that the wells of its neighbours run through."""

    def layout(name, devices):
        return Layout(name, sites, PORTS, devices, lef_class="CORE SPACER")

    return types.SimpleNamespace(PORTS=PORTS, OUTPUTS=(), FUNCTIONS={}, DEVICES={}, SITES=sites, layout=layout)


FILL_1 = filler(1)
FILL_2 = filler(2)
