"""Cells as make library drew them."""

import os
import pathlib
import shutil

import pytest

from scant import cells
from scant.layout import form
from scant.layout.form import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = pathlib.Path(os.environ.get("SCANT_BUILD", ROOT / "build"))


def drawn(name):
    """The cell's layout as make library drew it from its committed sizes, and its layout report text (None for a
    cell drawn without the placer and router). A missing or stale build fails the test that asked."""
    path = BUILD / "layout" / f"{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make library first, which lays every cell out once for the tests")
    try:
        layout = form.loads(path.read_text(), str(path))
    except LayoutError as error:
        pytest.fail(str(error))
    sizes = cells.devices(name, cells.read_sizes(name))
    if layout.devices != sizes:
        pytest.fail(f"{path} was drawn from other sizes than cells/sizes/{name}.toml; run make library again")
    report = BUILD / "reports" / "layout" / f"{name}.txt"
    if hasattr(cells.CELLS[name], "layout"):
        return layout, None
    if not report.is_file():
        pytest.fail(f"{report} is missing; run make library first")
    return layout, report.read_text()


def copy_built(names, target):
    """Copy the named cells' .mag, LEF and schematic from the library's build into another build folder."""
    target = pathlib.Path(target)
    for name in names:
        drawn(name)
        for folder, suffix in (("mag", "mag"), ("views/lef", "lef"), ("views/spice", "spice")):
            (target / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(BUILD / folder / f"{name}.{suffix}", target / folder)
    (target / "views" / "lef").mkdir(parents=True, exist_ok=True)
    shutil.copy(BUILD / "views" / "lef" / "unit7t.lef", target / "views" / "lef")
