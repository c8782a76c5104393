"""Waveforms of the signoff benches"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# X counts as settled within this share of the rail
SETTLED_FRACTION = 0.10

# A has left its old level once it is this share of VDD away from it
LEAVE_FRACTION = 0.10

# Least rows a transient must write
MIN_ROWS = 10


class BenchError(Exception):
    """A run whose figures cannot be trusted."""


@dataclass(frozen=True)
class Crossing:
    time: float
    rising: bool


def read_wrdata(path):
    """Return {vector name: array} of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"empty waveform file {path}")

    # header of vector names
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path.name}: the first line is not a header of unique names starting with time")

    # rows of numbers, as many as names
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(fields)} values for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: unparsed value") from None
    if len(rows) < MIN_ROWS:
        raise BenchError(f"{path.name}: {len(rows)} rows, at least {MIN_ROWS} expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path.name}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise BenchError(f"no vector {name} in the waveform file") from None


def crossings(time, values, level):
    """Return every crossing of values through level (a number or an array), linearly interpolated."""
    offset = np.asarray(values, dtype=float) - level
    found = []
    for index in range(len(offset) - 1):
        before, after = offset[index], offset[index + 1]
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            moment = time[index] + share * (time[index + 1] - time[index])
            found.append(Crossing(float(moment), after >= 0))
    return found


@dataclass(frozen=True)
class Edge:
    rising: bool
    input_time: float
    output_time: float

    @property
    def delay(self):
        return self.output_time - self.input_time


def follow(time, a, x, input_level, output_level, rail, name="X"):
    """Pair each edge of A with the edge of X that it causes, non-inverting.

    X starts at the level of A and crosses its threshold once for every edge of A, in the
    same direction and order, after A leaves its old level and before A next switches the
    same way. It reaches within SETTLED_FRACTION of VSS or of the rail between its own
    edges and after its last one. An edge of A without its edge of X fails, with its time.
    """
    time = np.asarray(time, dtype=float)
    inputs = crossings(time, a, input_level)
    outputs = crossings(time, x, output_level)
    if not inputs:
        raise BenchError("A never switches")
    if not outputs:
        first = inputs[0]
        raise BenchError(f"A {'rising' if first.rising else 'falling'} at {first.time * 1e9:.3f} ns has no edge of "
                         f"{name}, which never toggles")

    edges = []
    for number, edge_in in enumerate(inputs, start=1):
        sense = "rising" if edge_in.rising else "falling"
        where = f"A {sense} at {edge_in.time * 1e9:.3f} ns"
        if number > len(outputs):
            raise BenchError(f"{where} has no edge of {name}")
        edge_out = outputs[number - 1]
        if edge_in.rising != edge_out.rising:
            raise BenchError(f"{name} edge {number} goes the other way from A ({where})")

        # A slow ramp may let X cross before A's midpoint, but never before A leaves its old level
        leave_level = (LEAVE_FRACTION if edge_in.rising else 1 - LEAVE_FRACTION) * 2 * input_level
        left = [crossing.time for crossing in crossings(time, a, leave_level)
                if crossing.rising == edge_in.rising and crossing.time <= edge_in.time]
        if not left or edge_out.time < left[-1]:
            raise BenchError(f"{name} edge {number} comes before A leaves its old level ({where})")

        # an X edge after A's next edge of the same sense belongs to a later pulse
        if number + 1 < len(inputs) and edge_out.time >= inputs[number + 1].time:
            raise BenchError(f"{where} has no edge of {name} before A is {sense} again")
        edges.append(Edge(edge_in.rising, edge_in.time, edge_out.time))
    if len(outputs) != len(inputs):
        raise BenchError(f"{name} crosses its threshold {len(outputs)} times for {len(inputs)} edges of A")

    # levels before the first edge, between edges and after the last one
    check_levels(time, x, [edge.time for edge in outputs], rail, name, starts_high=not inputs[0].rising)
    return edges


def check_levels(time, x, moments, rail, name="X", starts_high=False):
    """X must reach within SETTLED_FRACTION of VSS or the rail in every phase between its crossings."""
    rail_values = np.broadcast_to(np.asarray(rail, dtype=float), np.shape(time))
    bounds = [time[0]] + list(moments) + [time[-1]]
    for phase in range(len(bounds) - 1):
        inside = (time >= bounds[phase]) & (time <= bounds[phase + 1])
        if not np.any(inside):
            raise BenchError(f"no time point between edges {phase} and {phase + 1} of {name}")
        if (phase % 2 == 1) != starts_high:
            reached = np.max(x[inside] - (1 - SETTLED_FRACTION) * rail_values[inside])
            if reached < 0:
                raise BenchError(f"{name} stays {-reached:.3f} V short of its high level after edge {phase}")
        else:
            reached = np.min(x[inside] - SETTLED_FRACTION * rail_values[inside])
            if reached > 0:
                raise BenchError(f"{name} stays {reached:.3f} V above its low level after edge {phase}")


def transition_time(time, values, low, high, edge_time, rising):
    """Return the low-to-high (or high-to-low) crossing interval around one edge."""
    before = [crossing for crossing in crossings(time, values, low if rising else high)
              if crossing.rising == rising and crossing.time <= edge_time]
    after = [crossing for crossing in crossings(time, values, high if rising else low)
             if crossing.rising == rising and crossing.time >= edge_time]
    if not before or not after:
        raise BenchError("an edge of A has no 20% or 80% crossing")
    return after[0].time - before[-1].time


def emit(name, value, unit_scale=1.0):
    """Print one figure as signoff reads it."""
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value * unit_scale:.6g}", flush=True)


def environment(name):
    """A number that signoff sets for the run, such as SIGNOFF_VDD."""
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set; run this through signoff")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None


def run_folder():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise BenchError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(text)


def read_runs(folder, files):
    """Waveforms of every run of a deck, {run: waves}, from {run: file name}."""
    return {run: read_wrdata(Path(folder) / name) for run, name in files.items()}


def post(bench, file_name, measure_and_report):
    """Run a bench's post-processing on its waveform file; return the exit status for signoff."""
    return post_runs(bench, {None: file_name},
                     lambda runs, vdd, vddh: measure_and_report(runs[None], vdd, vddh))


def post_runs(bench, files, measure_and_report):
    """Run a bench's post-processing on the waveform files of its runs; return the exit status for signoff."""
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        folder = run_folder()
        vdd = environment("SIGNOFF_VDD")
        vddh = environment("SIGNOFF_VDDH")
        measure_and_report(read_runs(folder, files), vdd, vddh)
    except BenchError as error:
        print(f"{bench}{f' at {corner}' if corner else ''}: {error}", file=sys.stderr)
        return 1
    return 0
