"""Benches of the sign-off configuration, run through signoff sim."""

import pathlib
import subprocess
import time
import tomllib

from . import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAME = "supply_charge"
DECK = "benches/supply_charge.sp"
CONFIG = "signoff/scant.toml"
FIGURES = ("cpin_a_rise_ff", "cpin_a_fall_ff", "slew_a_rise_ns", "slew_a_fall_ns", "energy_y_rise_fj", "energy_y_fall_fj",
           "energy_y_rise_raw_fj", "energy_y_fall_raw_fj", "leakage_a_low_nw", "leakage_a_high_nw", "load_ff", "supply_v")


class BenchError(Exception):
    """A bench that did not run, or printed what can't be read."""


def config(name=NAME):
    """The sign-off configuration, refused unless it holds the bench."""
    source = ROOT / CONFIG
    try:
        table = tomllib.loads(source.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read {source}: {error}") from None
    if not any(entry.get("name") == name for entry in table.get("bench", [])):
        raise BenchError(f"{CONFIG} has no [[bench]] named {name}")
    return CONFIG


def figures(text, where="the bench", wanted=FIGURES):
    """The bench's figures from what ngspice printed, refusing a missing, failed, repeated or non-finite one, and
    every figure of a run in which ngspice printed an error."""
    if failed := spice.FAILURE.search(text):
        raise BenchError(f"{where}: ngspice printed '{failed.group(0).strip()}'")
    try:
        return spice.printed(text, wanted, where)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def run(corner, build="build/benches", defines=(), name=NAME, wanted=FIGURES, judged=False):
    """Run a bench at one corner through `signoff sim`, on signoff's extracted netlist and models; returns (figures, seconds).
    defines are NAME=VALUE entries of [vars], such as mag=build/benches/mag for the layouts of another build. With judged,
    the bench's rows bind, so signoff sim exits 1 where they miss, and the figures are taken from a whole and clean log."""
    out = ROOT / build / "signoff"
    command = ["signoff", "sim", config(name), name, "--corner", corner, "--out", str(out)]
    command += [word for define in defines for word in ("-D", define)]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("signoff is not on PATH, so the bench can't run") from None
    seconds = time.monotonic() - start
    if done.returncode and not (judged and done.returncode == 1):
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}: {spice.tail(done.stdout + done.stderr, 4)}")
    log = out / "spec" / name / corner / "run.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise BenchError(f"{' '.join(command)} left no {log}: {spice.tail(done.stdout + done.stderr, 4)}") from None
    return figures(text, str(log), wanted), seconds
