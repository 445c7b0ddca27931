"""Solver limits of the placer and router."""

import subprocess
import sys
import pathlib

import pytest

from scant import cells
from scant.layout import generate, route
from scant.layout.form import LayoutError
from scant.layout.solve import Run, SolveError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tie():
    return cells.devices("TIEHL", cells.read_sizes("TIEHL")), cells.CELLS["TIEHL"].PORTS


def test_routing_stopped_by_too_small_a_conflict_limit_names_the_cell_and_limit():
    devices, ports = tie()
    with pytest.raises(SolveError) as error:
        generate.generate("TIEHL", devices, ports, conflicts=10)
    print(error.value)
    assert str(error.value).startswith("TIEHL: the ") and "at the conflict limit" in str(error.value)
    assert "of 10 conflicts" in str(error.value) and "nothing was written" in str(error.value)


def test_enough_conflicts_gives_optimal_placement_and_routing():
    devices, ports = tie()
    result = generate.generate("TIEHL", devices, ports)
    print("\n".join(result.log))
    runs = [line for line in result.log if ", try 1: " in line]
    print(runs)
    assert [line.split(",")[0] for line in runs] == ["placement width", "placement wire", "routing access", "routing wire"]
    assert all(" OPTIMAL after " in line for line in runs)


def test_unroutable_placements_stop_at_the_placement_limit(monkeypatch):
    devices, ports = tie()
    tried = []

    def refuse(placement, pins, conflicts):
        tried.append(placement.sites)
        return None, [Run("routing wire", 0, 0, "INFEASIBLE", 0, 0, 0, conflicts)]

    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(SolveError, match=r"TIEHL: no routable placement within the limit of 3 placements"):
        generate.generate("TIEHL", devices, ports, placements=3)
    print(tried)
    assert len(tried) == 3 and tried == sorted(tried)


def test_build_stopped_by_its_limit_writes_nothing(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "scant.build", "--build", str(build), "--conflicts", "10", "TIEHL"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stderr)
    assert done.returncode == 1 and "TIEHL: the " in done.stderr and "of 10 conflicts" in done.stderr
    assert not list(build.glob("mag/*")) and not list(build.glob("reports/**/*.txt"))
    assert not (build / "views" / "lef" / "TIEHL.lef").exists() and not (build / "views" / "spice" / "TIEHL.spice").exists()


def test_study_command_reports_where_its_search_stopped(tmp_path):
    report = tmp_path / "TIEHL.txt"
    case = tmp_path / "TIEHL.toml"
    case.write_text('ports = ["HI", "LO"]\n'
                    '[devices.MN]\nkind = "n"\ndrain = "LO"\ngate = "HI"\nsource = "VGND"\nfingers = 1\nwidth = 0.42\n'
                    '[devices.MP]\nkind = "p"\ndrain = "HI"\ngate = "LO"\nsource = "VPWR"\nfingers = 1\nwidth = 0.42\n')
    done = subprocess.run([sys.executable, "-m", "scant.layout.generate", str(case), "--report", str(report), "--conflicts", "10"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stderr)
    assert done.returncode == 1 and "TIEHL: the " in done.stderr and "conflict limit" in done.stderr
    text = report.read_text()
    print(text)
    assert "width: not proved" in text and "stopped: TIEHL: the " in text and "of 10 conflicts" in text


@pytest.mark.parametrize("text, says", [("ports = [\n", "not valid TOML"), ('ports = ["A"]\n', "names no devices")])
def test_bad_case_file_is_refused(tmp_path, text, says):
    case = tmp_path / "BROKEN.toml"
    case.write_text(text)
    with pytest.raises(LayoutError, match=f"BROKEN: case file .*{says}"):
        generate.read_case(case)


PLACED = [name for name, module in cells.CELLS.items() if not hasattr(module, "layout")]


@pytest.mark.parametrize("name", PLACED)
def test_committed_layout_report_is_what_the_placer_and_router_give(name):
    _, record = cells.draw(name, cells.devices(name, cells.read_sizes(name)))
    fresh = record.report(f"cells/sizes/{name}.toml")
    print(fresh)
    assert fresh == (ROOT / "reports" / "layout" / f"{name}.txt").read_text()
