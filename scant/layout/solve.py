"""CP-SAT runs of the placer and router."""

import dataclasses
import math
import time

from ortools.sat.python import cp_model

from .form import LayoutError

SEED = 1
# CP-SAT has no limit on branches, so the count that stops a search is its conflicts (backtracks)
CONFLICTS = 100_000
# callables told (cell, run) as each solve ends, so that a long layout shows its progress
WATCHERS = []


class SolveError(LayoutError):
    """A model that did not end OPTIMAL within its limit."""


@dataclasses.dataclass(frozen=True)
class Run:
    """What one solve cost and gave."""

    what: str  # placement or routing
    variables: int
    constraints: int
    status: str
    branches: int
    conflicts: int
    objective: int
    limit: int
    seconds: float = 0.0  # wall time, which the reports leave out because it is not repeatable
    note: str = ""  # where the search started, if not from scratch

    def line(self):
        return (f"{self.variables} variables, {self.constraints} constraints, {self.status} "
                f"after {self.branches} branches and {self.conflicts} conflicts (limit {self.limit} conflicts), "
                f"objective {self.objective}" + (f"; {self.note}" if self.note else ""))

    def progress(self, cell):
        """The line printed as the solve ends, with its time."""
        return f"  {cell}: {self.what} {self.status} in {self.seconds:.2f} s, {self.branches} branches, {self.conflicts} conflicts"


def solve(model, cell, what, conflicts=CONFLICTS, linearization=1, search=None):
    """Solve with one worker and a fixed seed; anything but OPTIMAL raises SolveError naming the cell and limit.

    search holds further CP-SAT parameters of the search, by name.
    """
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflicts
    solver.parameters.linearization_level = linearization
    for key, value in (search or {}).items():
        setattr(solver.parameters, key, value)
    began = time.monotonic()
    status = solver.solve(model)
    proto = model.proto
    run = Run(what, len(proto.variables), len(proto.constraints), solver.status_name(status), solver.num_branches,
              solver.num_conflicts, round(solver.objective_value) if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) else 0,
              conflicts, time.monotonic() - began)
    for watcher in WATCHERS:
        watcher(cell, run)
    if status == cp_model.INFEASIBLE:
        return solver, run
    if status != cp_model.OPTIMAL:
        limit = f"the conflict limit of {conflicts}" if solver.num_conflicts >= conflicts else f"its search, under the conflict limit of {conflicts}"
        found = f", best found {run.objective}" if status == cp_model.FEASIBLE else ", nothing found"
        raise SolveError(cell, f"the {what} model ended {run.status} at {limit} ({solver.num_conflicts} conflicts counted, "
                               f"{solver.num_branches} branches{found}, bound {math.ceil(solver.best_objective_bound - 1e-9)}); "
                               f"nothing was written")
    return solver, run
