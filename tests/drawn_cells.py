"""Cells drawn once a test run."""

import time

from scant import cells

DRAWN = {}  # cell name: (layout, placer's record) from cells.draw


def drawn(name):
    """The cell's layout and record as cells.draw gives them from its committed sizes, drawn once for every test module."""
    if name not in DRAWN:
        start = time.monotonic()
        DRAWN[name] = cells.draw(name, cells.devices(name, cells.read_sizes(name)))
        print(f"drew {name} in {time.monotonic() - start:.1f} s: {DRAWN[name][0].sites} sites", flush=True)
    return DRAWN[name]
