"""Layout time bench: its verdicts and its pending rows."""

import pathlib
import subprocess
import sys

import pytest

from scant.layout import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]


def record(item="CLKBUF_4", seconds=10.0, budget=30, sites=11, expected=None, **more):
    run = {"what": "routing wire", "status": "OPTIMAL", "seconds": seconds, "branches": 5, "conflicts": 2, "objective": 900}
    return {"item": item, "seconds": seconds, "budget": budget, "sites": sites, "expected": expected, "least": True,
            "placements": 1, "flat_sites": sites, "runs": [run], **more}


def pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# what is not met\n" + "".join(f"{key}  a reason\n" for key in keys))
    return bench.pending_rows(path)


def test_time_just_past_the_budget_needs_its_pending_row(tmp_path):
    late = record(seconds=30.05)
    problems = bench.check_pending([late], pending(tmp_path))
    print(problems)
    assert problems == ["CLKBUF_4 took 30.1 s of its 30 s budget, and signoff/pending has no own:budget:layout_CLKBUF_4"]
    assert bench.check_pending([late], pending(tmp_path, "own:budget:layout_CLKBUF_4")) == []
    assert "| 30 s, missed |" in bench.table([late])


def test_time_at_the_budget_is_met_and_may_not_keep_a_pending_row(tmp_path):
    in_time = record(seconds=30.0)
    assert bench.check_pending([in_time], pending(tmp_path)) == []
    problems = bench.check_pending([in_time], pending(tmp_path, "own:budget:layout_CLKBUF_4"))
    assert problems == ["CLKBUF_4 took 30.0 s, within its 30 s budget, but signoff/pending still lists own:budget:layout_CLKBUF_4"]
    assert "| 30 s, met |" in bench.table([in_time])


def test_each_item_is_judged_against_its_own_budget_in_either_order(tmp_path):
    fast, slow = record("CLKINV_1", 16.0, 15), record("BUF_8", 80.0, 90)
    for order in ([fast, slow], [slow, fast]):
        problems = bench.check_pending(order, pending(tmp_path))
        assert problems == ["CLKINV_1 took 16.0 s of its 15 s budget, and signoff/pending has no own:budget:layout_CLKINV_1"]


def test_layout_that_stopped_is_a_miss(tmp_path):
    stopped = {"item": "BUF_8", "error": "BUF_8: the routing wire model ended UNKNOWN", "seconds": 5.0, "budget": 90,
               "expected": 20, "runs": []}
    assert bench.check_pending([stopped], pending(tmp_path)) == [
        "BUF_8 took 5.0 s of its 90 s budget, and signoff/pending has no own:budget:layout_BUF_8"]
    assert "stopped: BUF_8: the routing wire model ended UNKNOWN" in bench.table([stopped])


def test_width_other_than_the_worked_optimum_is_reported(tmp_path):
    for sites in (10, 12):
        problems = bench.check_pending([record("DELAY_CHAIN", 10.0, 90, sites=sites, expected=11)], pending(tmp_path))
        assert problems == [f"DELAY_CHAIN took {sites} sites where its case works out 11"]


def test_missing_pending_list_and_unknown_item_are_refused(tmp_path):
    missing = subprocess.run([sys.executable, "-m", "scant.layout.bench", "CLKINV_1", "--pending", str(tmp_path / "nokit")],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(missing.stderr)
    assert missing.returncode == 1 and "nokit" in missing.stderr
    unknown = subprocess.run([sys.executable, "-m", "scant.layout.bench", "NOKIT_CELL"], cwd=ROOT, capture_output=True, text=True,
                             timeout=120)
    assert unknown.returncode == 2 and "no budget for NOKIT_CELL" in unknown.stderr


def test_cell_drawn_without_the_placer_has_no_layout_time():
    with pytest.raises(bench.BenchError, match="TAP is drawn without the placer and router"):
        bench.devices_of("TAP")


def test_bench_lays_out_a_cell_in_its_own_process_and_writes_its_table(tmp_path):
    out, empty = tmp_path / "bench.md", tmp_path / "empty"
    empty.write_text("")
    done = subprocess.run([sys.executable, "-m", "scant.layout.bench", "CLKINV_1", "--out", str(out), "--pending", str(empty)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "  CLKINV_1: placement width OPTIMAL in " in done.stdout and "  CLKINV_1: routing wire OPTIMAL in " in done.stdout
    text = out.read_text()
    assert "| CLKINV_1 | 3 sites | yes | 3 sites | 1 | accepted, wire 2010 | 2010 |" in text and "| CLKINV_1 | routing wire | OPTIMAL |" in text


@pytest.mark.parametrize("note, says", [
    ("start route after 1 pass (0 rules broken after the first), access 0, wire 2010, which the model accepts and takes as its whole hint",
     "accepted, wire 2010"),
    ("start route breaks 24 rules after 24 passes (spacing), repaired by the model within 0.92 um of them, whose route is the whole hint",
     "repaired within 0.92 um"),
    ("start route breaks 2 rules after 16 passes (notch), which the model could not repair round them, so the search starts without a hint",
     "none, searched from scratch"),
    ("", "no start"),
])
def test_routing_start_is_read_from_the_notes(note, says):
    log = [f"routing access, try 1: 1610 variables, OPTIMAL, objective 0{'; ' + note if note else ''}",
           "routing wire, try 1: 1610 variables, OPTIMAL, objective 2010"]
    assert bench.start_of(log) == says
