"""Logical effort."""

import dataclasses
import math
import numbers

# steps of the bisection for rho, enough to reach the float's last bit
RHO_STEPS = 200
# more stages than any path of a cell, to refuse a count that would fill memory
MOST_STAGES = 1000


class EffortError(ValueError):
    """An argument outside the method's domain, named in the message."""


def number(name, value):
    """value as a finite float, refused by its argument name otherwise."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise EffortError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except OverflowError:
        raise EffortError(f"{name} must be finite, got {value!r}") from None
    if not math.isfinite(value):
        raise EffortError(f"{name} must be finite, got {value!r}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise EffortError(f"{name} must be positive, got {value:g}")
    return value


def not_negative(name, value):
    value = number(name, value)
    if value < 0:
        raise EffortError(f"{name} must not be negative, got {value:g}")
    return value


def count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise EffortError(f"{name} must be a whole number, got {value!r}")
    value = int(value)
    if value < least:
        raise EffortError(f"{name} must be at least {least}, got {value}")
    if value > MOST_STAGES:
        raise EffortError(f"{name} must be at most {MOST_STAGES}, got {value}")
    return value


def sequence(name, value):
    """value as a tuple, refusing a string, a mapping or anything but a list or tuple."""
    if not isinstance(value, (list, tuple)):
        raise EffortError(f"{name} must be a list, got {value!r}")
    return tuple(value)


def finite_result(name, value):
    if not math.isfinite(value) or value <= 0:
        raise EffortError(f"{name} give a result outside the float's range ({value:g})")
    return value


# single stages

def stage_delay(g, h, p):
    """d = g h + p, in units of tau."""
    return finite_result("g and h", positive("g", g) * positive("h", h)) + not_negative("p", p)


def series_width(widths):
    """Width of the one device that drives as well as the series stack of these widths."""
    widths = sequence("widths", widths)
    if not widths:
        raise EffortError("widths must hold at least one width")
    return 1 / sum(1 / positive(f"widths[{i}]", width) for i, width in enumerate(widths))


@dataclasses.dataclass(frozen=True)
class Gate:
    """One input of a gate: its efforts for the rising and the falling output against a reference inverter."""

    g_up: float
    g_dn: float
    reference_beta: float
    p_share: float

    def __post_init__(self):
        for field in ("g_up", "g_dn", "reference_beta"):
            object.__setattr__(self, field, positive(f"gate: {field}", getattr(self, field)))
        share = positive("gate: p_share", self.p_share)
        if share >= 1:
            raise EffortError(f"gate: p_share must be below 1, got {share:g}")
        object.__setattr__(self, "p_share", share)

    @property
    def g(self):
        return (self.g_up + self.g_dn) / 2


def skewed_gate(n_series, p_series, beta, mu, n_stack=1.0, p_stack=1.0):
    """Efforts of a gate with n_series N and p_series P devices in series on each path, whose
    equivalent inverter has P:N = beta, against the reference inverter of P:N = mu.

    n_stack and p_stack scale a stack's resistance against the sum of its devices' (1 in the plain
    model, below 1 where velocity saturation makes a stack faster)."""
    n_series = count("n_series", n_series)
    p_series = count("p_series", p_series)
    beta = positive("beta", beta)
    mu = positive("mu", mu)
    n_stack = positive("n_stack", n_stack)
    p_stack = positive("p_stack", p_stack)
    if n_series == 1 and n_stack != 1:
        raise EffortError(f"n_stack must be 1 for a single N device, got {n_stack:g}")
    if p_series == 1 and p_stack != 1:
        raise EffortError(f"p_stack must be 1 for a single P device, got {p_stack:g}")

    # widths of one input per unit of the equivalent inverter's N width
    n_width = n_series * n_stack
    p_width = p_series * p_stack * beta
    c_in = n_width + p_width

    # against an inverter with the same pull-up, then the same pull-down
    g_up = c_in / (beta * (1 + 1 / mu))
    g_dn = c_in / (1 + mu)
    return Gate(g_up, g_dn, mu, p_width / c_in)


def renormalise(gate, reference_beta):
    """The gate's efforts against a reference inverter of P:N = reference_beta instead of its own."""
    reference_beta = positive("reference_beta", reference_beta)
    if not isinstance(gate, Gate):
        raise EffortError(f"gate must be a Gate, got {gate!r}")
    old = gate.reference_beta
    g_up = gate.g_up * (1 + 1 / old) / (1 + 1 / reference_beta)
    g_dn = gate.g_dn * (1 + old) / (1 + reference_beta)
    return Gate(g_up, g_dn, reference_beta, gate.p_share)


# paths

@dataclasses.dataclass(frozen=True)
class Stage:
    """One stage of a path, b being the branching effort at its output."""

    name: str
    g: float
    p: float
    b: float = 1.0

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise EffortError(f"stage name must be a word, got {self.name!r}")
        label = f"stage {self.name}"
        object.__setattr__(self, "g", positive(f"{label}: g", self.g))
        object.__setattr__(self, "p", not_negative(f"{label}: p", self.p))
        b = positive(f"{label}: b", self.b)
        if b < 1:
            raise EffortError(f"{label}: b must be at least 1 (on-path plus off-path over on-path), got {b:g}")
        object.__setattr__(self, "b", b)


INVERTER = Stage("inverter", 1.0, 1.0)


def checked_stages(stages):
    stages = sequence("stages", stages)
    if not stages:
        raise EffortError("stages must hold at least one stage, got an empty path")
    for i, stage in enumerate(stages):
        if not isinstance(stage, Stage):
            raise EffortError(f"stages[{i}] must be a Stage, got {stage!r}")
    return stages


@dataclasses.dataclass(frozen=True)
class PathEffort:
    G: float
    B: float
    H: float

    @property
    def F(self):
        return self.G * self.B * self.H


def path_effort(stages, c_in, c_out):
    """G, B, H and F = G B H of a path from c_in to c_out."""
    stages = checked_stages(stages)
    c_in = positive("c_in", c_in)
    c_out = positive("c_out", c_out)
    return PathEffort(math.prod(stage.g for stage in stages), math.prod(stage.b for stage in stages), c_out / c_in)


@dataclasses.dataclass(frozen=True)
class SizedPath:
    """A path with the input capacitance of every stage, from the first to the last."""

    stages: tuple
    c_in: tuple
    c_out: float

    def __post_init__(self):
        if len(self.c_in) != len(self.stages):
            raise EffortError(f"c_in must list one input capacitance a stage, got {len(self.c_in)} "
                              f"for {len(self.stages)} stages")

    @property
    def effort(self):
        return path_effort(self.stages, self.c_in[0], self.c_out)

    @property
    def h(self):
        loads = self.c_in[1:] + (self.c_out,)
        return tuple(stage.b * load / c for stage, c, load in zip(self.stages, self.c_in, loads))

    @property
    def stage_efforts(self):
        return tuple(stage.g * h for stage, h in zip(self.stages, self.h))

    @property
    def stage_delays(self):
        return tuple(stage_delay(stage.g, h, stage.p) for stage, h in zip(self.stages, self.h))

    @property
    def effort_delay(self):
        return sum(self.stage_efforts)

    @property
    def parasitic_delay(self):
        return sum(stage.p for stage in self.stages)

    @property
    def delay(self):
        return sum(self.stage_delays)


def path_delay(stages, c_in, c_out):
    """The path as sized: c_in holds the input capacitance of every stage."""
    stages = checked_stages(stages)
    c_in = tuple(positive(f"c_in[{i}]", c) for i, c in enumerate(sequence("c_in", c_in)))
    return SizedPath(stages, c_in, positive("c_out", c_out))


def size_path(stages, c_in, c_out, n=None, inverter=INVERTER):
    """Size the path for equal stage effort, working back from the load.

    With n above the number of stages given, inverters are added at the output end. A branching
    effort on the last given stage stays at that gate's output."""
    stages = checked_stages(stages)
    c_in = positive("c_in", c_in)
    c_out = positive("c_out", c_out)
    if not isinstance(inverter, Stage):
        raise EffortError(f"inverter must be a Stage, got {inverter!r}")
    if n is not None:
        n = count("n", n)
        if n < len(stages):
            raise EffortError(f"n must be at least the {len(stages)} stages given, got {n}")
        stages += (inverter,) * (n - len(stages))

    # equal effort, back from the load; the first stage comes back at c_in
    effort = path_effort(stages, c_in, c_out)
    f = finite_result("stages, c_in and c_out", effort.F) ** (1 / len(stages))
    sizes = []
    load = c_out
    for stage in reversed(stages):
        load = finite_result("stages, c_in and c_out", stage.g * stage.b * load / f)
        sizes.append(load)
    sizes.reverse()
    return SizedPath(stages, tuple(sizes), c_out)


# stage count

@dataclasses.dataclass(frozen=True)
class StageCount:
    """log4: nearest whole number to log4 F. rho and exact: the optimum of p_inv + rho (1 - ln rho) = 0
    and ln F / ln rho. best: the whole count of least N F^(1/N) + N p_inv, of the parity asked for."""

    log4: int
    rho: float
    exact: float
    best: int


def optimum_stage_effort(p_inv):
    """rho, the stage effort of least delay: the root of p_inv + rho (1 - ln rho) = 0, at least e."""
    p_inv = not_negative("p_inv", p_inv)

    # rho (1 - ln rho) falls from 0 at e without bound, so the root is bracketed by doubling
    low, high = math.e, 2 * math.e
    while p_inv + high * (1 - math.log(high)) > 0:
        low, high = high, 2 * high
    for _ in range(RHO_STEPS):
        middle = (low + high) / 2
        if p_inv + middle * (1 - math.log(middle)) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def buffer_delay(F, n, p_inv):
    """N F^(1/N) + N p_inv, the part of the path delay that changes with the count."""
    F = positive("F", F)
    n = count("n", n)
    return n * F ** (1 / n) + n * not_negative("p_inv", p_inv)


def best_stage_count(F, p_inv=1.0, parity=None):
    """The stage count of a path of effort F, by the rule of thumb and by the exact optimum.
    parity "even" or "odd" keeps the best count to that sense of the output. A path has at
    least one stage, and a tie rounds up."""
    F = positive("F", F)
    p_inv = not_negative("p_inv", p_inv)
    steps = {None: (1, 1), "odd": (1, 2), "even": (2, 2)}
    if parity not in steps:
        raise EffortError(f"parity must be even, odd or None, got {parity!r}")
    rho = optimum_stage_effort(p_inv)
    exact = math.log(F) / math.log(rho)
    log4 = max(1, math.floor(math.log2(F) / 2 + 0.5))

    # the delay is convex in N, so the best count of a parity is one of the two around the exact one
    first, step = steps[parity]
    low = max(first, first + step * math.floor((exact - first) / step))
    best = min((low, low + step), key=lambda n: (buffer_delay(F, n, p_inv), -n))
    return StageCount(log4, rho, exact, best)
