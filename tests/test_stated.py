"""Stated delay of DLY4."""

import pathlib
import tomllib

import pytest

from scant import bench, cells, stated

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases" / "stated"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def say(text):
    print(f"  stated: {text}", flush=True)


def inside(rows):
    return {(corner, edge): ok for corner, edge, _, _, _, ok in rows}


# window

def test_window_is_the_stated_figure_up_to_five_percent_more():
    assert stated.window(700.0) == (700.0, 735.0)
    assert stated.window(790.4) == pytest.approx((790.4, 829.9))


@pytest.mark.parametrize("value, wanted", [(790.489, 790.4), (790.4, 790.4), (790.4999, 790.4), (694.43, 694.4), (1000.0, 1000.0)])
def test_measured_figure_is_rounded_down_to_a_tenth_of_a_ps(value, wanted):
    assert stated.rounded(value) == pytest.approx(wanted)
    assert stated.rounded(value) <= value


@pytest.mark.parametrize("value, ok", [(699.9, False), (700.0, True), (735.0, True), (735.1, False)])
def test_a_delay_just_past_either_end_of_the_window_is_outside(value, ok):
    held = {TT: {"rise": 700.0, "fall": 700.0}}
    rows = stated.judge(held, {TT: {"rise": value, "fall": 700.0}})
    say(f"rise {value} ps against 700.0 to 735.0 ps: {'inside' if rows[0][5] else 'outside'}")
    assert inside(rows) == {(TT, "rise"): ok, (TT, "fall"): True}
    rows = stated.judge(held, {TT: {"rise": 700.0, "fall": value}})
    assert inside(rows) == {(TT, "rise"): True, (TT, "fall"): ok}


def test_rise_above_fall_is_judged_edge_by_edge():
    held = {TT: {"rise": 800.0, "fall": 700.0}}
    assert all(inside(stated.judge(held, {TT: {"rise": 800.0, "fall": 700.0}})).values())
    # the edges swapped keep the worst edge and the mean, and both leave their windows
    assert not any(inside(stated.judge(held, {TT: {"rise": 700.0, "fall": 800.0}})).values())


def test_fall_above_rise_is_judged_edge_by_edge():
    held = {SS: {"rise": 1200.0, "fall": 1300.0}}
    assert all(inside(stated.judge(held, {SS: {"rise": 1200.0, "fall": 1300.0}})).values())
    assert not any(inside(stated.judge(held, {SS: {"rise": 1300.0, "fall": 1200.0}})).values())


def test_a_shorter_edge_that_leaves_its_window_is_outside_while_the_worst_edge_stays():
    # the failing case of the plan's review: tt fall 15 % shorter while the worst edge moves under 5 %
    held = {TT: {"rise": 555.0, "fall": 533.0}}
    rows = stated.judge(held, {TT: {"rise": 580.0, "fall": 454.0}})
    assert inside(rows) == {(TT, "rise"): True, (TT, "fall"): False}


@pytest.mark.parametrize("measured", [{}, {TT: {"rise": 700.0}}, {TT: {"rise": 700.0, "fall": "700"}},
                                      {TT: {"rise": 700.0, "fall": float("nan")}}, {TT: {"rise": 700.0, "fall": -1.0}}])
def test_a_missing_or_garbled_measured_figure_is_refused(measured):
    with pytest.raises(stated.StatedError):
        stated.judge({TT: {"rise": 700.0, "fall": 700.0}}, measured)


# sizes file

def test_stated_delay_is_read_from_the_sizes_file():
    found, run = stated.read("DLY4", CASES / "good.toml")
    assert found == {TT: {"rise": 800.0, "fall": 700.0}, SS: {"rise": 1200.0, "fall": 1300.0}}
    assert run == "written for a test"


@pytest.mark.parametrize("case, words", [("no_table", "no \\[stated\\] table"), ("no_run", "which run"), ("missing_corner", SS),
                                         ("missing_edge", SS), ("text_figure", "not a positive number"),
                                         ("nan_figure", "not a positive number"), ("negative_figure", "not a positive number"),
                                         ("other_corner", "no corner of the specification"), ("garbled", "not valid TOML"),
                                         ("absent", "missing")])
def test_a_missing_or_garbled_stated_delay_is_refused(case, words):
    with pytest.raises(stated.StatedError, match=words):
        stated.read("DLY4", CASES / f"{case}.toml")


@pytest.mark.parametrize("case", ["log_garbled", "log_missing", "log_failed", "log_error"])
def test_a_missing_or_garbled_printed_figure_is_refused(case):
    with pytest.raises(bench.BenchError):
        bench.figures((CASES / f"{case}.txt").read_text(), case, ("rise_ps", "fall_ps"))


def test_a_cell_without_a_stated_delay_is_refused():
    with pytest.raises(stated.StatedError, match="only a delay cell"):
        stated.bench_of("CLKINV_1")
    with pytest.raises(stated.StatedError, match="no such cell"):
        stated.bench_of("NOKIT_1")


def test_writing_replaces_only_the_stated_section():
    text = (ROOT / "cells" / "sizes" / "DLY4.toml").read_text()
    figures = {TT: {"rise": 812.3, "fall": 700.1}, SS: {"rise": 1300.0, "fall": 1250.5}}
    written = stated.replaced(text, "DLY4", figures, "a run of a test")
    head = text.split(f"\n{stated.MARK}")[0]
    assert written.startswith(head)
    again = stated.replaced(written, "DLY4", figures, "a run of a test")
    assert again == written
    assert tomllib.loads(written)["stated"][SS] == {"rise_ps": 1300.0, "fall_ps": 1250.5}
    with pytest.raises(stated.StatedError, match="without the line"):
        stated.replaced(head + "\n[stated]\nrun = \"x\"\n", "DLY4", figures, "a run of a test")


def test_command_refuses_a_cell_without_a_stated_delay_and_a_missing_sizes_file(tmp_path, capsys):
    assert stated.main(["CLKINV_1"]) == 1
    assert stated.main(["DLY4", "--sizes", str(tmp_path / "missing.toml"), "--write"]) == 1
    assert not (tmp_path / "missing.toml").exists()
    assert "scant.stated:" in capsys.readouterr().err


# committed figures

def test_committed_stated_delay_covers_every_corner_and_edge():
    found, run = stated.read("DLY4")
    say(f"DLY4 stated delay from {run}: " + ", ".join(f"{corner} {figures['rise']:.1f} / {figures['fall']:.1f} ps" for corner, figures in found.items()))
    assert set(found) == {TT, SS}
    assert "signoff sim" in run


def test_sizes_file_still_reads_as_the_devices_of_the_topology():
    assert set(cells.read_sizes("DLY4")) == set(cells.CELLS["DLY4"].DEVICES)


def test_spec_rows_hold_each_edge_at_each_corner_in_its_stated_window():
    found, _ = stated.read("DLY4")
    config = tomllib.loads((ROOT / "signoff" / "scant.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith(cells.CELLS["DLY4"].STATED_DELAY + ".")]
    seen = set()
    for row in rows:
        edge = row["figure"].split(".")[1].removesuffix("_ps")
        assert not row.get("stretch"), f"{row['name']} gates nothing"
        [corner] = row["corners"]
        least, greatest = stated.window(found[corner][edge])
        say(f"{row['name']}: {row['min']} to {row['max']} ps against the stated {least:.1f} to {greatest:.1f} ps")
        assert (row["min"], row["max"]) == pytest.approx((least, greatest), abs=1e-9)
        seen.add((corner, edge))
    assert seen == {(corner, edge) for corner in (TT, SS) for edge in stated.EDGES}
