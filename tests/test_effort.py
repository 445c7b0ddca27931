"""Logical-effort engine against the worked examples, and its bad input."""

import decimal
import fractions
import math
import pathlib
import re
import tomllib

import numpy
import pytest
from scipy import optimize

from scant import effort
from scant.effort import EffortError, Stage

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "lecture_examples.toml"
README = ROOT / "README.md"
TOLERANCE = 1e-5


def value(text):
    """A number of the case file: int, float or a fraction in a string."""
    if isinstance(text, str):
        return float(fractions.Fraction(text))
    return float(text)


def load():
    with CASES.open("rb") as handle:
        return tomllib.load(handle)


EXAMPLES = load()["example"]


# figures of each kind

def gate_figures(example):
    gate = effort.skewed_gate(example["n_series"], example["p_series"], value(example["beta"]), value(example["mu"]),
                              n_stack=value(example.get("n_stack", 1)), p_stack=value(example.get("p_stack", 1)))
    figures = {"g_own": gate.g, "p_share": gate.p_share}
    if "reference_beta" in example:
        gate = effort.renormalise(gate, value(example["reference_beta"]))
    figures.update(g_up=gate.g_up, g_dn=gate.g_dn, g=gate.g)
    return figures


def widths_figures(example):
    inverter_p = effort.series_width(example["pull_up"])
    inverter_n = effort.series_width(example["pull_down"])
    c_in = sum(example["input"])
    g = c_in / (inverter_p + inverter_n)
    return {"inverter_p": inverter_p, "inverter_n": inverter_n, "c_in": c_in, "g": g,
            "g_total": g * example.get("alike_inputs", 1)}


def stages_of(example):
    """The example's stages, and the P share of each stage's input."""
    stages, shares = [], {}
    for spec in example["stages"]:
        if "g" in spec:
            g, share = value(spec["g"]), None
        else:
            gate = effort.skewed_gate(spec["n_series"], spec["p_series"], value(example["beta"]), value(example["mu"]))
            g, share = gate.g, gate.p_share
        stages.append(Stage(spec["name"], g, value(spec["p"]), value(spec.get("b", 1))))
        shares[spec["name"]] = share
    return stages, shares


def path_figures(example):
    stages, shares = stages_of(example)
    c_out = value(example["c_out"])
    if isinstance(example["c_in"], list):
        path = effort.path_delay(stages, [value(c) for c in example["c_in"]], c_out)
    else:
        path = effort.size_path(stages, value(example["c_in"]), c_out, n=example.get("n"))
        assert path.c_in[0] == pytest.approx(value(example["c_in"]), rel=1e-12), "sizing did not come back at c_in"
    total = path.effort
    figures = {"G": total.G, "B": total.B, "H": total.H, "F": total.F, "GH": total.G * total.H,
               "f": total.F ** (1 / len(path.stages)), "effort_delay": path.effort_delay,
               "P": path.parasitic_delay, "D": path.delay}
    width_per_c = value(example.get("width_per_c", 1))
    for i, stage in enumerate(path.stages):
        # stages added by n are inverters at beta = mu, named after their place
        if i < len(stages):
            name, share = stage.name, shares[stage.name]
        else:
            name, share = str(i + 1), effort.skewed_gate(1, 1, value(example["beta"]), value(example["mu"])).p_share
        figures.update({f"g.{name}": stage.g, f"h.{name}": path.h[i], f"f.{name}": path.stage_efforts[i],
                        f"d.{name}": path.stage_delays[i], f"c_in.{name}": path.c_in[i]})
        if share is not None:
            figures[f"wp.{name}"] = share * width_per_c * path.c_in[i]
    return figures


def stage_count_figures(example):
    count = effort.best_stage_count(value(example["F"]), value(example["p_inv"]))
    return {"log4": count.log4, "rho": count.rho, "exact": count.exact, "best": count.best}


def branches_figures(example):
    """Both branches at equal delay: one inverter of delay 2 d_inv, or two of d_inv each; p is ignored."""
    g_nand, h1, h2 = value(example["g_nand"]), value(example["H1"]), value(example["H2"])

    def delay(d_inv):
        c1 = h1 / (2 * d_inv)
        c2 = h2 / d_inv ** 2
        return effort.stage_delay(g_nand, c1 + c2, 0) + 2 * d_inv

    best = optimize.minimize_scalar(delay, bounds=(0.1, 10), method="bounded",
                                    options={"xatol": 1e-10, "maxiter": 500})
    assert best.success, best.message
    d_inv = best.x
    return {"d_inv": d_inv, "d_nand": delay(d_inv) - 2 * d_inv}


KINDS = {"gate": gate_figures, "widths": widths_figures, "path": path_figures,
         "stage_count": stage_count_figures, "branches": branches_figures}


def rounded(number, printed):
    """number rounded half up to the decimals of the printed figure."""
    places = len(printed.split(".")[1]) if "." in printed else 0
    step = decimal.Decimal(1).scaleb(-places)
    return decimal.Decimal(repr(number)).quantize(step, rounding=decimal.ROUND_HALF_UP)


def differs(figure):
    printed = figure["printed"]
    if "/" in printed:
        return not math.isclose(figure["recomputed"], value(printed), rel_tol=TOLERANCE)
    return rounded(figure["recomputed"], printed) != decimal.Decimal(printed)


# every worked example

@pytest.mark.parametrize("example", EXAMPLES, ids=[example["id"] for example in EXAMPLES])
def test_worked_example_recomputes(example):
    computed = KINDS[example["kind"]](example)
    for figure in example["figures"]:
        name = figure["name"]
        assert name in computed, f"{example['id']}: the engine gives no figure {name}"
        assert "recomputed" in figure, f"{example['id']}: {name} has no recomputed figure"
        assert computed[name] == pytest.approx(figure["recomputed"], rel=TOLERANCE), f"{example['id']}: {name}"
        printed = figure.get("printed", "none")
        note = " (printed figure differs)" if "printed" in figure and differs(figure) else ""
        print(f"{example['id']}: {name} = {computed[name]:.6g}, printed {printed}{note}")


def test_case_file_is_whole():
    ids = [example["id"] for example in EXAMPLES]
    assert len(ids) == len(set(ids)), "an example id is used twice"
    for example in EXAMPLES:
        assert example["kind"] in KINDS, f"{example['id']}: unknown kind {example['kind']}"
        assert example["source"] and example["figures"], f"{example['id']}: no source or no figures"
    titles = {example["source"].split(",")[0] for example in EXAMPLES}
    assert titles == {"Logical Effort", "CMOS Logic Circuit Design", "Logical Effort and Sizing a Path"}, titles


# printed against recomputed, as the README lists it

def listed_differences():
    """(source, example, figure, printed, recomputed) of every row of the README's list."""
    text = README.read_text()
    match = re.search(r"^## Logical effort$(.*?)^## ", text, re.M | re.S)
    assert match, "the README has no Logical effort chapter"
    ids = {example["id"] for example in EXAMPLES}
    rows = set()
    for line in match.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == 5 and cells[1] in ids:
            rows.add(tuple(cells))
    assert rows, "the Logical effort chapter has no list of printed figures that differ"
    return rows


def test_readme_lists_every_printed_figure_that_differs():
    expected = set()
    for example in EXAMPLES:
        for figure in example["figures"]:
            if "printed" in figure and differs(figure):
                expected.add((example["source"], example["id"], figure["name"], figure["printed"],
                              f"{figure['recomputed']:.4g}"))
    listed = listed_differences()
    assert listed == expected, (f"missing from the README: {sorted(expected - listed)}; "
                                f"listed but not differing: {sorted(listed - expected)}")
    print(f"{len(expected)} printed figures differ from the recomputation, all listed")


@pytest.mark.parametrize("figure, expected", [
    ({"printed": "235", "recomputed": 237.037}, True),
    ({"printed": "237", "recomputed": 237.037}, False),
    ({"printed": "5.62", "recomputed": 5.62488}, False),
    ({"printed": "5.62", "recomputed": 5.625}, True),
    ({"printed": "4/3", "recomputed": 1.333333}, False),
    ({"printed": "4/3", "recomputed": 1.34}, True),
])
def test_difference_rule(figure, expected):
    assert differs(figure) is expected


# single stages and gates

def test_stage_delay():
    assert effort.stage_delay(4 / 3, 3, 2) == pytest.approx(6)


@pytest.mark.parametrize("beta, mu", [(1.7, 3), (3, 1.7), (2, 2)])
def test_skewed_inverter_is_one_against_itself_only(beta, mu):
    gate = effort.skewed_gate(1, 1, beta, mu)
    if beta == mu:
        assert gate.g_up == pytest.approx(1) and gate.g_dn == pytest.approx(1)
    else:
        # a P-heavy gate pulls up with less input and down with more, and the other way round
        assert (gate.g_up < 1 < gate.g_dn) == (beta > mu)
        assert (gate.g_dn < 1 < gate.g_up) == (beta < mu)


def test_renormalise_back_and_forth():
    gate = effort.skewed_gate(2, 1, 1.7, 3)
    there = effort.renormalise(gate, 2.4)
    back = effort.renormalise(there, 3)
    assert back.g_up == pytest.approx(gate.g_up) and back.g_dn == pytest.approx(gate.g_dn)


def test_renormalised_reference_is_one():
    reference = effort.renormalise(effort.skewed_gate(1, 1, 1.7, 3), 1.7)
    assert reference.g_up == pytest.approx(1) and reference.g_dn == pytest.approx(1)


def test_series_width():
    assert effort.series_width([0.42, 0.42, 0.42]) == pytest.approx(0.14)
    assert effort.series_width([8, 24]) == pytest.approx(6)


# stage count

@pytest.mark.parametrize("F, log4", [(32, 3), (31.9, 2), (1, 1), (0.5, 1), (4 ** 7, 7)])
def test_log4_rounds_half_up_to_at_least_one(F, log4):
    assert effort.best_stage_count(F).log4 == log4


def test_rho_without_parasitics_is_e():
    assert effort.optimum_stage_effort(0) == pytest.approx(math.e, rel=1e-12)


@pytest.mark.parametrize("p_inv", [0, 0.5, 1, 10, 1000])
def test_rho_solves_the_equation(p_inv):
    rho = effort.optimum_stage_effort(p_inv)
    assert p_inv + rho * (1 - math.log(rho)) == pytest.approx(0, abs=1e-9 * max(1, p_inv))


@pytest.mark.parametrize("F, best", [(1000 / 3, 5), (64, 3)])
def test_best_count_takes_the_lesser_delay_above_and_below(F, best):
    # the exact optimum is 4.54 for the first, 3.25 for the second: one rounds up, one down
    count = effort.best_stage_count(F)
    assert count.best == best
    others = [n for n in range(1, 10) if n != best]
    assert all(effort.buffer_delay(F, best, 1) < effort.buffer_delay(F, n, 1) for n in others)


@pytest.mark.parametrize("F, parity, best", [
    (1000 / 3, "even", 4), (1000 / 3, "odd", 5), (64, "even", 4), (64, "odd", 3), (2, "even", 2), (0.5, "odd", 1),
])
def test_best_count_of_a_parity(F, parity, best):
    # the exact optimum is 4.54 and 3.25: the even count lies below it for one, above it for the other
    count = effort.best_stage_count(F, parity=parity)
    assert count.best == best
    same = [n for n in range(1, 12) if n % 2 == best % 2 and n != best]
    assert all(effort.buffer_delay(F, best, 1) < effort.buffer_delay(F, n, 1) for n in same)


def test_best_count_of_a_small_effort_is_one():
    assert effort.best_stage_count(0.25).best == 1


def test_best_count_tie_takes_more_stages(monkeypatch):
    monkeypatch.setattr(effort, "buffer_delay", lambda F, n, p_inv: 1.0)
    assert effort.best_stage_count(100).best == math.floor(effort.best_stage_count(100).exact) + 1


# paths

def test_sized_path_has_equal_stage_efforts():
    stages = [Stage("a", 4 / 3, 2, 2), Stage("b", 5 / 3, 2), Stage("c", 1, 1, 3)]
    path = effort.size_path(stages, 2, 150)
    f = path.effort.F ** (1 / 3)
    assert path.stage_efforts == pytest.approx((f, f, f))
    assert path.delay == pytest.approx(3 * f + 5)


def test_added_stages_are_inverters():
    path = effort.size_path([Stage("nand", 10 / 3, 8)], 1, 100, n=3)
    assert [stage.name for stage in path.stages] == ["nand", "inverter", "inverter"]


def test_size_path_keeps_the_callers_list():
    stages = [Stage("nand", 10 / 3, 8)]
    effort.size_path(stages, 1, 100, n=4)
    assert len(stages) == 1


# bad input names its argument

GOOD = [Stage("a", 1, 1)]


@pytest.mark.parametrize("call, name", [
    (lambda: effort.stage_delay(0, 1, 1), "g"),
    (lambda: effort.stage_delay(-1, 1, 1), "g"),
    (lambda: effort.stage_delay(1, 0, 1), "h"),
    (lambda: effort.stage_delay(1, -2, 1), "h"),
    (lambda: effort.stage_delay(1, 1, -1e-12), "p"),
    (lambda: effort.stage_delay(float("nan"), 1, 1), "g"),
    (lambda: effort.stage_delay("1", 1, 1), "g"),
    (lambda: Stage("x", 0, 1), "stage x: g"),
    (lambda: Stage("x", -1, 1), "stage x: g"),
    (lambda: Stage("x", 1, -1), "stage x: p"),
    (lambda: Stage("x", 1, 1, 0), "stage x: b"),
    (lambda: Stage("x", 1, 1, 0.999), "stage x: b"),
    (lambda: effort.path_effort(GOOD, 0, 1), "c_in"),
    (lambda: effort.path_effort(GOOD, -1, 1), "c_in"),
    (lambda: effort.path_effort(GOOD, 1, 0), "c_out"),
    (lambda: effort.path_effort(GOOD, 1, -5), "c_out"),
    (lambda: effort.path_effort([], 1, 1), "stages"),
    (lambda: effort.path_effort([1.0], 1, 1), "stages[0]"),
    (lambda: effort.path_effort("inv", 1, 1), "stages"),
    (lambda: effort.size_path([], 1, 1), "stages"),
    (lambda: effort.size_path(GOOD, 0, 1), "c_in"),
    (lambda: effort.size_path(GOOD, 1, 0), "c_out"),
    (lambda: effort.size_path(GOOD, 1, 4, n=0), "n"),
    (lambda: effort.size_path(GOOD, 1, 4, n=-1), "n"),
    (lambda: effort.size_path(GOOD * 3, 1, 4, n=2), "n"),
    (lambda: effort.size_path(GOOD, 1, 4, n=2.0), "n"),
    (lambda: effort.size_path([Stage("x", 1e300, 1)] * 3, 1, 4), "stages, c_in and c_out"),
    (lambda: effort.size_path([Stage("x", 1e-200, 1)] * 2, 1, 1), "stages, c_in and c_out"),
    (lambda: effort.size_path([Stage("a", 1e-300, 1), Stage("b", 1e300, 1), Stage("c", 1e300, 1)], 1, 1),
     "stages, c_in and c_out"),
    (lambda: effort.size_path(GOOD, 1, 4, n=10 ** 12), "n"),
    (lambda: effort.size_path(GOOD, 1, 4, inverter="inverter"), "inverter"),
    (lambda: effort.path_delay(GOOD, {1: 2}, 4), "c_in"),
    (lambda: effort.SizedPath(tuple(GOOD * 2), (1.0,), 4.0), "c_in"),
    (lambda: effort.stage_delay(1e200, 1e200, 0), "g and h"),
    (lambda: Stage(None, 1, 1), "stage name"),
    (lambda: Stage("a", 10 ** 400, 1), "stage a: g"),
    (lambda: effort.best_stage_count(10 ** 400), "F"),
    (lambda: effort.best_stage_count(64, parity="inverting"), "parity"),
    (lambda: effort.buffer_delay(-64, 3, 1), "F"),
    (lambda: effort.buffer_delay(64, 0, 1), "n"),
    (lambda: effort.Gate(-1, 2, 2, 0.5), "gate: g_up"),
    (lambda: effort.Gate(1, float("nan"), 2, 0.5), "gate: g_dn"),
    (lambda: effort.Gate(1, 1, 0, 0.5), "gate: reference_beta"),
    (lambda: effort.Gate(1, 1, 2, 1), "gate: p_share"),
    (lambda: effort.renormalise(effort.skewed_gate(1, 1, 2, 2), -1), "reference_beta"),
    (lambda: effort.renormalise(effort.skewed_gate(1, 1, 2, 2), "x"), "reference_beta"),
    (lambda: effort.skewed_gate(1, 1, 2, 2, n_stack=0.75), "n_stack"),
    (lambda: effort.skewed_gate(2, 1, 2, 2, p_stack=0.5), "p_stack"),
    (lambda: effort.series_width(4), "widths"),
    (lambda: effort.series_width(None), "widths"),
    (lambda: effort.series_width("12"), "widths"),
    (lambda: effort.path_delay(GOOD, [0], 4), "c_in[0]"),
    (lambda: effort.path_delay(GOOD, [1, 2], 4), "c_in"),
    (lambda: effort.path_delay(GOOD, 1, 4), "c_in"),
    (lambda: effort.best_stage_count(0), "F"),
    (lambda: effort.best_stage_count(-64), "F"),
    (lambda: effort.best_stage_count(64, -0.1), "p_inv"),
    (lambda: effort.optimum_stage_effort(-1), "p_inv"),
    (lambda: effort.skewed_gate(0, 1, 2, 2), "n_series"),
    (lambda: effort.skewed_gate(1, 0, 2, 2), "p_series"),
    (lambda: effort.skewed_gate(1, 1, 0, 2), "beta"),
    (lambda: effort.skewed_gate(1, 1, 2, -2), "mu"),
    (lambda: effort.skewed_gate(2, 1, 2, 2, n_stack=0), "n_stack"),
    (lambda: effort.renormalise(effort.skewed_gate(1, 1, 2, 2), 0), "reference_beta"),
    (lambda: effort.renormalise(1.0, 2), "gate"),
    (lambda: effort.series_width([]), "widths"),
    (lambda: effort.series_width([0.42, 0]), "widths[1]"),
])
def test_bad_input_names_the_argument(call, name):
    with pytest.raises(EffortError) as error:
        call()
    assert str(error.value).startswith(f"{name} "), str(error.value)
    print(error.value)


@pytest.mark.parametrize("call", [
    lambda: effort.stage_delay(1e-150, 1e-150, 0),
    lambda: Stage("x", 1e-9, 0, 1),
    lambda: effort.path_effort(GOOD, 1e-18, 1e-18),
    lambda: effort.size_path(GOOD, 1, 4, n=1),
    lambda: effort.size_path(GOOD * 3, 1, 4, n=3),
    lambda: effort.size_path([Stage("x", 1e100, 1)] * 3, 1, 4),
    lambda: effort.size_path(GOOD, 1, 4, n=effort.MOST_STAGES),
    lambda: effort.size_path(GOOD, 1, 4, n=numpy.int64(3)),
    lambda: effort.Stage("x", fractions.Fraction(4, 3), numpy.float32(2)),
    lambda: effort.Gate(1, 1, 2, 0.999),
    lambda: effort.skewed_gate(2, 2, 2, 2, n_stack=0.75, p_stack=0.8),
    lambda: effort.best_stage_count(1e-9, 0),
    lambda: effort.skewed_gate(1, 1, 1e-3, 1e3),
])
def test_input_at_each_limit_is_taken(call):
    call()
