"""ngspice runner."""

import collections
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "scant.limits.toml"
# a line that voids a run, wherever ngspice prints it
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|could not find a valid modelname|simulation\(s\) aborted|timestep too small"
                     r"|no such vector|no such command|singular matrix|is not available or has zero length", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


Done = collections.namedtuple("Done", "output seconds")


class SpiceError(Exception):
    """A run that failed or printed what can't be read, named by its deck."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners(path=LIMITS):
    """The specification's corners by name, from the locked limits file."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"corners: can't read {path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "nom"), entry.get("cap", "nom"))
        except KeyError as error:
            raise SpiceError(f"corners: a corner in {path} has no {error.args[0]}") from None
    if not found:
        raise SpiceError(f"corners: {path} names no corner")
    return found


def models(corner):
    """The kit's combined models for the corner's process, resistance and capacitance, as .include lines."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    rescap = {"nom": "typical", "low": "low", "high": "high"}
    if corner.process not in ("tt", "ss", "ff", "sf", "fs") or corner.res not in rescap or corner.cap not in rescap:
        raise SpiceError(f"corner {corner.name}: no kit models for process {corner.process}, res {corner.res}, cap {corner.cap}")
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}.spice",
              f"rescap/res_{rescap[corner.res]}__cap_{rescap[corner.cap]}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise SpiceError(f"corner {corner.name}: the kit has no {kit / missing[0]}")
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {kit / name}" for name in files]
    return "\n".join(lines)


def run(deck, folder, name="deck"):
    """Run one deck in its own folder with one thread, and return what ngspice printed and the seconds it took."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode:
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}: {tail(output)}")
    if bad := FAILURE.search(output):
        line = output[output.rfind("\n", 0, bad.start()) + 1:].splitlines()[0].strip()
        raise SpiceError(f"{path}: ngspice says '{line}'")
    return Done(output, time.monotonic() - start)


def run_many(jobs, cores=None):
    """Run (deck, folder, name) jobs in parallel, one ngspice process a core, and return what each printed and took, in order."""
    cores = max(1, min(cores or os.cpu_count() or 1, len(jobs) or 1))
    with concurrent.futures.ThreadPoolExecutor(cores) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        concurrent.futures.wait(futures)
    errors = [str(future.exception()) for future in futures if future.exception()]
    if errors:
        raise SpiceError("\n".join(errors))
    return [future.result() for future in futures]


def tail(text, lines=3):
    return " / ".join(line.strip() for line in text.strip().splitlines()[-lines:]) or "no output"


def printed(output, names, deck="deck"):
    """The named 'name = value' figures that a run printed, refusing one that is missing, not a finite number
    or printed twice with two values."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2).strip()
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"{deck}: can't read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"{deck}: {name} is {word}")
        if name in found and found[name] != value:
            raise SpiceError(f"{deck}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    if missing := [name for name in names if name.lower() not in found]:
        raise SpiceError(f"{deck}: ngspice printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def waveform(path, columns):
    """The table that wrdata wrote with wr_singlescale and wr_vecnames, as {column: array}."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice wrote no waveform") from None
    heads = lines[0].split() if lines else []
    if heads[:1] != ["time"] or len(heads) != len(columns) + 1:
        raise SpiceError(f"{path}: expected the columns time {' '.join(columns)}, found '{lines[0].strip() if lines else ''}'")
    rows = [line for line in lines[1:] if line.strip()]
    try:
        table = np.array([[float(word) for word in row.split()] for row in rows])
    except ValueError as error:
        raise SpiceError(f"{path}: garbled waveform: {error}") from None
    if table.ndim != 2 or len(table) < 3 or table.shape[1] != len(heads):
        raise SpiceError(f"{path}: garbled waveform: {len(rows)} rows, not {len(heads)} numbers each")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise SpiceError(f"{path}: garbled waveform: a value is not finite or time runs backwards")
    return {"time": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(columns)}}
