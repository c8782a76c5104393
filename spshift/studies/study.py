"""Ten-point study of the current-mode up-shifter candidates"""

import argparse
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spshift.benches import clock, delay, ngspice
from spshift.benches import history as edge_history
from spshift.benches import waveform as wf
from spshift.benches.datasheet import replace_section
from spshift.studies import candidates as registry
from spshift.studies import draw as drawing
from spshift.studies.candidates import SetupError, StudyError
from spshift.studies.points import GRID_CORNERS, GRID_STATES, GRID_TEMPS, GRID_VDD, GRID_VDDH, POINTS
from spshift.studies.runs import BUILD, Job, markdown, read_waves, run_jobs

ROOT = registry.ROOT
DOC = ROOT / "doc" / "second_design.md"
LIMITS = ROOT / "signoff" / "spshift.limits.toml"
COMMAND = "python3 -m spshift.studies.study"
SECTION_BEGIN = "<!-- study figures: begin, written by python3 -m spshift.studies.study -->"
SECTION_END = "<!-- study figures: end -->"

# Delay deck
DELAY_VARIANTS = tuple(variant[0] for variant in delay.VARIANTS)
VDDH_STEP = 0.1
STEP_VARIANTS = (("low", "a_low", "x_low", -VDDH_STEP), ("high", "a_high", "x_high", VDDH_STEP))
OVERSHOOT_START = 1e-9

# Clock deck: label, period
CLOCKS = (("500", 2e-9), ("100", 10e-9))

# Sequencing decks, X judged against VDDH only where VDDH reaches SEQUENCE_FLOOR
SEQUENCE_FLOOR = 0.5
RAMPS = (("1u", 1e-6), ("100u", 100e-6))
RAMP_STEPS = 500
RAMP_SETTLE = 1e-6
LOSS_START = 2e-6
LOSS_FALL = 100e-9
LOSS_WAIT = 1e-6
LOSS_STOP = 6e-6
LOSS_STEP = 2e-9
HIGH_SHARE = 0.9

# Enable deck
EN_FALL = 1e-6
EN_EDGE = 100e-12
EN_WAIT = 1e-6
EN_STOP = EN_FALL + 3e-6
EN_STEP = 2e-9

# Switching deck: one transient per edge of A, ramp labels as in the delay deck
SWITCH_RAMPS = (("fast", "20 ps"), ("slow", "200 ps"))
SWITCH_EDGES = (("rise", "A rising"), ("fall", "A falling"))
SWITCH_STOP = 10e-9
SWITCH_STEP = 2e-12

# Recovery runs of the chosen design: nodes read this long before the edge that ends each idle time,
# the largest departures kept
RECOVERY_IDLES = (2e-9, 10e-9)
RECOVERY_LEAD = 50e-12
RECOVERY_TOP = 10
DEFAULT_RECOVERY = ("cm_second",)

# Process ratings and bench floors
THICK_OXIDE_RATING = 3.3
SATURATION_FLOOR = 0.0
TAIL_SHARE_FLOOR = 0.70
LOAD_TAU_CEILING = 0.28e-9

# rppd geometry of the kit model: segment spacing ps and head length lhead
RPPD_SPACING = 0.18e-6
RPPD_HEAD = 0.86e-6

# Limit rows by name
ROWS = (
    "cm_x1_tplh", "cm_x1_tphl", "cm_x1_mismatch", "cm_x1_dcd_500", "cm_x1_dcd_100",
    "cm_x1_ripple_tplh", "cm_x1_ripple_tphl", "cm_x1_swing", "cm_x1_static_vddh_ff",
    "cm_x1_sequencing", "cm_x1_thin_vdd_off", "cm_x1_history", "cm_x1_pulse",
)

# Sequencing runs: name, label
SEQUENCES = (
    ("vdd_off", "VDD off, settled"),
    ("vdd_ramp_1u", "VDD ramp, 1 us"),
    ("vdd_ramp_100u", "VDD ramp, 100 us"),
    ("vddh_ramp_1u", "VDDH ramp, 1 us, VDD off"),
    ("vddh_ramp_100u", "VDDH ramp, 100 us, VDD off"),
    ("vdd_loss", "VDD lost from X = 1"),
)


# limits

@dataclass(frozen=True)
class Limit:
    row: str
    sense: str
    value: float
    unit: str


def read_limits(path=LIMITS, rows=ROWS):
    """Return {row: Limit} of the named specification rows."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no limits file {path}")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path.name}: {error}") from None
    found = {}
    for row in rows:
        matches = [spec for spec in specs if spec.get("name") == row]
        if len(matches) != 1:
            raise SetupError(f"{path.name} has {len(matches)} rows named {row}, one expected")
        spec = matches[0]
        senses = [sense for sense in ("min", "max") if sense in spec]
        if len(senses) != 1 or "unit" not in spec:
            raise SetupError(f"{path.name} row {row} needs one of min or max, and a unit")
        found[row] = Limit(row, senses[0], float(spec[senses[0]]), spec["unit"])
    return found


# measurements

def node_name(net):
    """Deck node of a net of the cell under test, xdut in the op decks."""
    if net.upper() in registry.STUDY_PINS:
        return net.lower()
    return f"xdut.{net.lower()}"


def largest_terminal_voltage(devices, voltages):
    """Return (value, device, terminal pair) of the largest |V| across any two terminals of the devices."""
    worst = None
    terminals = "dgsb"
    for device in devices:
        try:
            levels = [voltages[node_name(net)] for net in device.nets[:4]]
        except KeyError as missing:
            raise StudyError(f"no voltage for node {missing} of {device.name}") from None
        for first in range(len(levels)):
            for second in range(first + 1, len(levels)):
                value = abs(levels[first] - levels[second])
                if worst is None or value > worst[0]:
                    worst = (value, device.name, terminals[first] + terminals[second])
    if worst is None:
        raise StudyError("no devices to judge")
    return worst


def node_extremes(voltages, vddh):
    """Highest and lowest node of the cell under test, and the highest above VDDH."""
    pins = {pin.lower() for pin in registry.STUDY_PINS}
    nodes = {name: value for name, value in voltages.items()
             if (name.startswith("xdut.") and name.count(".") == 1) or name in pins}
    high = max(nodes.items(), key=lambda item: item[1])
    low = min(nodes.items(), key=lambda item: item[1])
    return {"node_high": high[1], "node_high_at": high[0], "node_low": low[1], "node_low_at": low[0],
            "node_over_vddh": high[1] - vddh}


def blocks(text, marker):
    """Split a log into {label: text} at lines that start with the marker."""
    found = {}
    label = None
    for line in text.splitlines():
        if line.startswith(marker + " "):
            label = line[len(marker) + 1:].strip()
            if label in found:
                raise StudyError(f"{marker} {label} appears twice in the log")
            found[label] = []
        elif label is not None:
            found[label].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


OP_KEYS = ("x", "vddh", "load1", "load2", "tail", "drain1", "drain2", "vc", "ivddh", "ivdd") + tuple(
    f"{role}_{item}" for role in ("tail", "pair1", "pair2", "cascode1", "cascode2") for item in ("ids", "vds", "vdss"))


def direction(device):
    """+1 for an n-channel device, -1 for a p-channel one, whose VDS and vdss are negative."""
    return -1.0 if device.model.endswith("pmos") else 1.0


def measure_op(job, folder, log):
    """Operating-point figures with A low (a0) and A high (a1)."""
    candidate = job.candidate
    netlist = registry.parse(job.netlist, candidate.name)
    results = ngspice.parse_results(log, tuple(f"{state}_{key}" for state in GRID_STATES for key in OP_KEYS))
    states = blocks(log, "STATE")
    if set(states) != set(GRID_STATES):
        raise StudyError(f"op log has states {', '.join(sorted(states)) or 'none'}, a0 and a1 expected")
    thin = netlist.of_models(registry.THIN_OXIDE_MODELS)
    thick = netlist.of_models(registry.THICK_OXIDE_MODELS)
    figures = {}

    # supply current, negative in ngspice while sourced
    for state in GRID_STATES:
        figures[f"ivddh_{state}"] = -results[f"{state}_ivddh"]
    figures["ivddh"] = max(figures["ivddh_a0"], figures["ivddh_a1"])

    # load levels and swing, with xm1 pulling load1 low while A is high
    highs = {"load1": results["a0_load1"], "load2": results["a1_load2"]}
    lows = {"load1": results["a1_load1"], "load2": results["a0_load2"]}
    figures.update({f"{net}_high": value for net, value in highs.items()})
    figures.update({f"{net}_low": value for net, value in lows.items()})
    figures["swing"] = min(highs[net] - lows[net] for net in highs)
    figures["load_high"] = min(highs.values())
    figures["load_low"] = max(lows.values())
    figures["vc"] = results["a1_vc"]
    figures["i0"] = direction(netlist.device(candidate.tail)) * results["a1_tail_ids"]

    # saturation margins of the conducting side
    def margin(state, role, name):
        sign = direction(netlist.device(name))
        return sign * (results[f"{state}_{role}_vds"] - results[f"{state}_{role}_vdss"])

    figures["pair_margin"] = min(margin("a1", "pair1", candidate.pair[0]), margin("a0", "pair2", candidate.pair[1]))
    figures["cascode_margin"] = min(margin("a1", "cascode1", candidate.cascodes[0]),
                                    margin("a0", "cascode2", candidate.cascodes[1]))
    figures["tail_margin"] = min(margin(state, "tail", candidate.tail) for state in GRID_STATES)
    figures["off_drain"] = max(results["a1_drain2"], results["a0_drain1"])

    # terminal voltages and node extremes of both states
    thin_worst = thick_worst = None
    extremes = None
    for state in GRID_STATES:
        voltages = ngspice.parse_node_voltages(states[state])
        value, device, pair = largest_terminal_voltage(thin, voltages) if thin else (0.0, "none", "")
        if thin_worst is None or value > thin_worst[0]:
            thin_worst = (value, f"{state} {device} {pair}")
        if thick:
            value, device, pair = largest_terminal_voltage(thick, voltages)
            if thick_worst is None or value > thick_worst[0]:
                thick_worst = (value, f"{state} {device} {pair}")
        found = node_extremes(voltages, results[f"{state}_vddh"])
        if extremes is None or found["node_high"] > extremes["node_high"]:
            extremes = dict(found, node_high_at=f"{state} {found['node_high_at']}")
    figures["thin_max"], figures["thin_max_at"] = thin_worst
    if thick_worst:
        figures["thick_max"], figures["thick_max_at"] = thick_worst
    figures.update({key: value for key, value in extremes.items() if key.startswith("node_high") or key == "node_over_vddh"})
    figures["x_a0"] = results["a0_x"]
    figures["x_a1"] = results["a1_x"]
    return figures, []


def measure_delay(job, folder, log):
    """Settled and clocked delays of every drive variant, the VDDH step and the output overshoot."""
    runs = wf.read_runs(folder, delay.RUNS)
    vdd, vddh = job.point.vdd, job.point.vddh
    figures = {}
    errors = []

    # six drive variants at the point's VDDH
    for name, a_node, x_node, instance in delay.VARIANTS:
        try:
            found = delay.measure(runs, vdd, vddh, a_node, x_node, instance)
        except wf.BenchError as error:
            errors.append(f"{name}: {error}")
            continue
        for history in delay.HISTORIES:
            for edge in ("tplh", "tphl", "skew"):
                figures[f"{name}_{history}_{edge}"] = found[history][edge]

    # standard driver, 20 fF, at VDDH less and more than the point's
    for name, a_node, x_node, offset in STEP_VARIANTS:
        try:
            found = delay.measure(runs, vdd, vddh + offset, a_node, x_node)
        except wf.BenchError as error:
            errors.append(f"VDDH {offset:+g} V: {error}")
            continue
        for history in delay.HISTORIES:
            for edge in ("tplh", "tphl"):
                figures[f"step_{name}_{history}_{edge}"] = found[history][edge]
    for history in delay.HISTORIES:
        if all(f"{key}_{history}_tplh" in figures for key in ("drive20", "step_low", "step_high")):
            for edge in ("tplh", "tphl"):
                nominal = figures[f"drive20_{history}_{edge}"]
                shifted = [figures[f"step_{name}_{history}_{edge}"] for name, _, _, _ in STEP_VARIANTS]
                figures[f"step_{history}_{edge}_down"] = shifted[0] - nominal
                figures[f"step_{history}_{edge}_up"] = shifted[1] - nominal
                figures[f"step_{history}_{edge}_pp"] = max(shifted + [nominal]) - min(shifted + [nominal])

    # undershoot and overshoot of every output after the first nanosecond of every run
    lows, highs = [], []
    for waves in runs.values():
        late = wf.vector(waves, "time") >= OVERSHOOT_START
        outputs = [(wf.vector(waves, f"v({x_node})"), wf.vector(waves, "v(vddh)")) for _, _, x_node, _ in delay.VARIANTS]
        outputs += [(wf.vector(waves, f"v({x_node})"), wf.vector(waves, f"v(vddh_{name})"))
                    for name, _, x_node, _ in STEP_VARIANTS]
        lows += [float(np.min(x[late])) for x, _ in outputs]
        highs += [float(np.max(x[late] - rail[late])) for x, rail in outputs]
    figures["undershoot"] = min(lows)
    figures["overshoot"] = max(highs)
    return figures, errors


def measure_clock(job, folder, log):
    label = job.run.split("_", 1)[1]
    found = clock.measure(read_waves(folder, "clock.txt"), job.point.vdd, job.point.vddh, dict(job.params)["period"])
    return {f"dcd_{label}": found["dcd_signed_pct"]}, []


def run_end(log):
    """The transient must reach the stop time that the deck asked for."""
    results = ngspice.parse_results(log, ("stop_time", "end_time"))
    if results["end_time"] < results["stop_time"] * (1 - 1e-9):
        raise StudyError(f"the run stopped at {results['end_time']:.4g} s of {results['stop_time']:.4g} s")
    return results["stop_time"]


def read_to_end(folder, name, log):
    """Waveforms of a run that must reach the stop time its log reports."""
    return read_until(folder, name, run_end(log))


def read_until(folder, name, stop):
    """Waveforms that must reach the stop time."""
    waves = read_waves(folder, name)
    last = wf.vector(waves, "time")[-1]
    if last < stop * (1 - 1e-9):
        raise StudyError(f"{name} ends at {last:.4g} s of {stop:.4g} s")
    return waves


def output_share(time_axis, x, vddh, start=0.0):
    """Largest X, and largest X over the instantaneous VDDH where VDDH is at least SEQUENCE_FLOOR (None where it never is)."""
    inside = time_axis >= start
    if not np.any(inside):
        raise StudyError(f"no time point after {start:g} s")
    x_max = float(np.max(x[inside]))
    judged = inside & (vddh >= SEQUENCE_FLOOR)
    share = float(np.max(x[judged] / vddh[judged])) if np.any(judged) else None
    return x_max, share


def measure_sequence(job, folder, log):
    """X during a supply ramp or after VDD is lost."""
    waves = read_to_end(folder, "sequence.txt", log)
    time_axis = wf.vector(waves, "time")
    x = wf.vector(waves, "v(x)")
    vddh = wf.vector(waves, "v(vddh)")
    figures = {}
    start = 0.0
    if job.run == "vdd_loss":
        before = time_axis <= LOSS_START
        figures["x_before"] = float(x[before][-1])
        if figures["x_before"] < HIGH_SHARE * job.point.vddh:
            raise StudyError(f"X is {figures['x_before']:.3f} V before VDD is lost, not high")
        start = LOSS_START + LOSS_FALL + LOSS_WAIT
    x_max, share = output_share(time_axis, x, vddh, start)
    figures["x_max"] = x_max
    figures["x_share"] = share
    return {f"{job.run}_{key}": value for key, value in figures.items()}, []


def measure_vdd_off(job, folder, log):
    netlist = registry.parse(job.netlist, job.candidate.name)
    results = ngspice.parse_results(log, ("x", "vddh"))
    states = blocks(log, "STATE")
    if "off" not in states:
        raise StudyError("no node voltages in the VDD-off log")
    voltages = ngspice.parse_node_voltages(states["off"])
    if "xdut.vc" not in voltages:
        raise StudyError("no VC in the VDD-off log")
    value, device, pair = largest_terminal_voltage(netlist.of_models(registry.THIN_OXIDE_MODELS), voltages)
    x_max, share = output_share(np.array([0.0]), np.array([results["x"]]), np.array([results["vddh"]]))
    return {"vdd_off_x_max": x_max, "vdd_off_x_share": share, "vdd_off_vc": voltages["xdut.vc"],
            "vdd_off_thin_max": value, "vdd_off_thin_max_at": f"{device} {pair}"}, []


def measure_switching(job, folder, log):
    """Least tail current over its settled value while A switches, and the time constant of load1."""
    netlist = registry.parse(job.netlist, job.candidate.name)
    sign = direction(netlist.device(job.candidate.tail))
    stop = ngspice.parse_results(log, ("stop_time",))["stop_time"]
    vdd = job.point.vdd
    waves = {}
    shares = {}

    # tail current of every edge against its value at the operating point
    for ramp, _ in SWITCH_RAMPS:
        for edge, _ in SWITCH_EDGES:
            name = f"{edge}_{ramp}.txt"
            found = read_until(folder, name, stop)
            a = wf.vector(found, "v(a)")
            first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            if abs(a[0] - first) > 0.1 * vdd or abs(a[-1] - last) > 0.1 * vdd:
                raise StudyError(f"A runs from {a[0]:.3f} V to {a[-1]:.3f} V in {name}, "
                                 f"{first:g} V to {last:g} V expected")
            tail = sign * wf.vector(found, "tail_ids")
            if tail[0] <= 0:
                raise StudyError(f"no settled tail current in {name}")
            shares[ramp, edge] = float(np.min(tail) / tail[0])
            waves[ramp, edge] = found
    figures = {f"tail_share_{ramp}": min(shares[ramp, edge] for edge, _ in SWITCH_EDGES) for ramp, _ in SWITCH_RAMPS}
    ramp, edge = min(shares, key=shares.get)
    figures["tail_share"] = shares[ramp, edge]
    figures["tail_share_at"] = f"{dict(SWITCH_RAMPS)[ramp]} ramp, {dict(SWITCH_EDGES)[edge]}"

    # load1 rises after A falls, between the levels of the two operating points
    fall = waves["fast", "fall"]
    load1 = wf.vector(fall, "v(xdut.load1)")
    low = load1[0]
    high = wf.vector(waves["fast", "rise"], "v(xdut.load1)")[0]
    if high <= low:
        raise StudyError(f"load1 is {high:.3f} V with A low and {low:.3f} V with A high, so it does not rise when A falls")
    time_axis = wf.vector(fall, "time")
    ten = first_rise(time_axis, load1, low + 0.1 * (high - low), 0.0, "load1 at 10% of its swing")
    ninety = first_rise(time_axis, load1, low + 0.9 * (high - low), ten, "load1 at 90% of its swing")
    figures["load_tau"] = (ninety - ten) / math.log(9)
    return figures, []


def first_rise(time_axis, values, level, after, name):
    """Time of the first rising crossing of a level after a moment."""
    for crossing in wf.crossings(time_axis, values, level):
        if crossing.rising and crossing.time > after:
            return crossing.time
    raise StudyError(f"{name} is never crossed rising after {after:.4g} s")


def history_target(folder):
    """The study's cell under test for the history bench, its EN tied to VDD."""
    return edge_history.Target(includes=(str(Path(folder) / "point.inc"), str(Path(folder) / "cell.spice")),
                               dut="x{name} {a} en {x} vdd vddh 0 study_dut", supplies=("ven en 0 {vdd}",))


def measure_history(job, folder, log):
    """Least pulse width and the delay of each edge after every idle time and in steady clocks."""
    bench = edge_history.Bench(history_target(folder), folder, job.point.vdd, job.point.vddh)
    try:
        found, absent = edge_history.measure(bench)
    except edge_history.SimulationError as error:
        raise StudyError(str(error)) from None
    figures = {key: found[key] for key in ("least_pulse_settled", "least_pulse_clock") if key in found}
    for edge in ("tplh", "tphl"):
        if f"{edge}_spread" in found:
            figures[f"history_{edge}_spread"] = found[f"{edge}_spread"]
    if "idle" in found:
        least = min(found["idle"])
        figures["history_least_idle"] = least
        figures["history_settled"] = list(found["settled"])
        figures["history_idle"] = {edge_history.idle_label(idle, least): list(pair)
                                   for idle, pair in found["idle"].items()}
        figures["history_clocks"] = {label: list(pair) for label, pair in found.get("clocks", {}).items()}
    return figures, absent


def measure_recovery(job, folder, log):
    """Nodes furthest from their settled level just before the edge that ends an idle time."""
    idle = dict(job.params)["idle"]
    netlist = registry.parse(job.netlist, job.candidate.name)
    pins = {pin.lower() for pin in registry.STUDY_PINS}
    nets = sorted(net for net in netlist.nets() if net.lower() not in pins | {"0"})
    stimuli = edge_history.pulses(idle)
    probes = [f"v(x{stimulus.name}.{net.lower()})" for stimulus in stimuli for net in nets]
    try:
        waves = edge_history.simulate(history_target(folder), folder, "recovery", stimuli, probes)
    except edge_history.SimulationError as error:
        raise StudyError(str(error)) from None
    time_axis = wf.vector(waves, "time")
    before = int(np.searchsorted(time_axis, edge_history.START + idle - RECOVERY_LEAD)) - 1
    if before <= 0:
        raise StudyError("the recovery run has no time point before its second edge")

    # A high for the idle time against A settled high, and A low against A settled low
    rows = []
    for net in nets:
        for state, now, settled in (("A high", "positive", "negative"), ("A low", "negative", "positive")):
            level = wf.vector(waves, f"v(x{now}.{net.lower()})")[before]
            reference = wf.vector(waves, f"v(x{settled}.{net.lower()})")[0]
            rows.append({"net": net, "state": state, "level": float(level), "settled": float(reference),
                         "departure": float(level - reference)})
    rows.sort(key=lambda row: abs(row["departure"]), reverse=True)
    return {"recovery": {"idle": idle, "rows": rows[:RECOVERY_TOP]}}, []


def measure_disabled(job, folder, log):
    """Settled state with EN low: supply current, node extremes and thick-oxide terminal voltage."""
    figures, errors = measure_op(job, folder, log)
    keys = ("ivddh_a0", "ivddh_a1", "ivddh", "thick_max", "thick_max_at", "node_high", "node_high_at",
            "node_over_vddh", "x_a0", "x_a1", "thin_max", "thin_max_at")
    return {f"disabled_{key}": figures[key] for key in keys if key in figures}, errors


def measure_enable(job, folder, log):
    """X from EN_WAIT after EN falls to the end, with A low (x0) and A high (x1)."""
    waves = read_to_end(folder, "enable.txt", log)
    time_axis = wf.vector(waves, "time")
    en = wf.vector(waves, "v(en)")
    if en[-1] > 0.1 * job.point.vdd:
        raise StudyError(f"EN is {en[-1]:.3f} V at the end, not low")
    figures = {}
    for state, node in (("a0", "x0"), ("a1", "x1")):
        x_max, share = output_share(time_axis, wf.vector(waves, f"v({node})"),
                                    wf.vector(waves, f"v(vddh{node[1]})"), EN_FALL + EN_WAIT)
        figures[f"enable_x_max_{state}"] = x_max
        figures[f"enable_x_share_{state}"] = share
    return figures, []


def measure_grid(job, folder, log):
    """Largest thin-oxide terminal voltage over the grid of one corner, with its place."""
    netlist = registry.parse(job.netlist, job.candidate.name)
    thin = netlist.of_models(registry.THIN_OXIDE_MODELS)
    found = blocks(log, "GRID")
    if "done" not in found:
        raise StudyError("the grid log stops before its end")
    del found["done"]
    temperatures = grid_temperatures(log)
    expected = [(vdd, vddh, celsius, state) for vdd in GRID_VDD for vddh in GRID_VDDH
                for celsius in GRID_TEMPS for state in GRID_STATES]
    if len(found) != len(expected) or len(temperatures) != len(expected):
        raise StudyError(f"the grid log has {len(found)} operating points and {len(temperatures)} analyses, "
                         f"{len(expected)} expected")
    worst = None
    for (label, text), analysed, (vdd, vddh, celsius, state) in zip(found.items(), temperatures, expected):
        fields = label.split()
        if len(fields) != 4 or fields[3] != state or any(
                abs(float(field) - value) > 1e-6 for field, value in zip(fields[:3], (vdd, vddh, celsius))):
            raise StudyError(f"grid point {label!r} out of order, {vdd:g} {vddh:g} {celsius:g} {state} expected")
        if abs(analysed - celsius) > 1e-6:
            raise StudyError(f"grid point {label!r} ran at {analysed:g} C")
        voltages = ngspice.parse_node_voltages(text)
        levels = {"vdd": vdd, "vddh": vddh, "a": vdd if state == "a1" else 0.0}
        for node, level in levels.items():
            if abs(voltages.get(node, math.inf) - level) > 1e-6:
                raise StudyError(f"grid point {label!r} has {node} at {voltages.get(node)} V")
        value, device, pair = largest_terminal_voltage(thin, voltages)
        if worst is None or value > worst["value"]:
            worst = {"value": value, "corner": job.run, "vdd": vdd, "vddh": vddh, "temp": celsius,
                     "state": state, "device": device, "terminals": pair}
    return {"grid": worst, "grid_points": len(expected)}, []


def grid_temperatures(log):
    """Temperature of every analysis, from the lines ngspice writes before each op."""
    found = []
    for line in log.splitlines():
        if line.startswith("Doing analysis at TEMP"):
            try:
                found.append(float(line.split("=")[1].split()[0]))
            except (IndexError, ValueError):
                raise StudyError(f"unparsed line {line!r}") from None
    return found


# jobs

def point_jobs(candidate, text, point):
    """Every run of one candidate at one point."""
    enable = candidate.enable
    jobs = [
        Job(candidate, text, point, point.name, "op", "op.sp", measure_op, params=(("enable", point.vdd),)),
        Job(candidate, text, point, point.name, "delay", "delay.sp", measure_delay, params=(("vddh_step", VDDH_STEP),)),
        Job(candidate, text, point, point.name, "vdd_off", "vdd_off.sp", measure_vdd_off),
        Job(candidate, text, point, point.name, "switching", "switching.sp", measure_switching,
            csparams=(("max_step", SWITCH_STEP), ("stop", SWITCH_STOP))),
        Job(candidate, text, point, point.name, "vdd_loss", "vdd_loss.sp", measure_sequence,
            params=(("loss_start", LOSS_START), ("ramp", LOSS_FALL)),
            csparams=(("max_step", LOSS_STEP), ("stop", LOSS_STOP))),
    ]
    jobs.append(Job(candidate, text, point, point.name, "history", None, measure_history))
    for label, period in CLOCKS:
        jobs.append(Job(candidate, text, point, point.name, f"clock_{label}", "clock.sp", measure_clock,
                        params=(("period", period),)))
    for label, ramp in RAMPS:
        for supply in ("vdd", "vddh"):
            jobs.append(Job(candidate, text, point, point.name, f"{supply}_ramp_{label}", f"{supply}_ramp.sp",
                            measure_sequence, params=(("ramp", ramp),),
                            csparams=(("max_step", ramp / RAMP_STEPS), ("stop", 2 * ramp + RAMP_SETTLE))))
    if enable:
        jobs.append(Job(candidate, text, point, point.name, "disabled", "op.sp", measure_disabled,
                        params=(("enable", 0.0),)))
        jobs.append(Job(candidate, text, point, point.name, "enable", "enable.sp", measure_enable,
                        params=(("en_fall", EN_FALL), ("en_edge", EN_EDGE)),
                        csparams=(("max_step", EN_STEP), ("stop", EN_STOP))))
    return jobs


def recovery_report(jobs, results):
    """{candidate: {idle label: {point: rows or the error}}} of the recovery runs."""
    found = {}
    for job in jobs:
        result = results[job]
        entry = result["figures"].get("recovery")
        idle = f"{dict(job.params)['idle'] * 1e9:g} ns"
        found.setdefault(job.candidate.name, {}).setdefault(idle, {})[job.place] = (
            {"rows": entry["rows"]} if entry is not None else {"error": "; ".join(result["errors"]) or "no rows"})
    return found


def recovery_jobs(candidate, text, points):
    return [Job(candidate, text, point, point.name, f"recovery_{idle * 1e9:g}n", None, measure_recovery,
                params=(("idle", idle),)) for point in points for idle in RECOVERY_IDLES]


def grid_jobs(candidate, text):
    return [Job(candidate, text, corner, "grid", corner.name, "grid.sp", measure_grid) for corner in GRID_CORNERS]


# judging

def in_unit(limit, value):
    """A figure in SI units (fractions for shares) in the unit of its limit row."""
    scales = {"ps": 1e12, "%": 1.0, "uA": 1e6, "V": 1.0, "% of VDDH": 100.0, "nA": 1e9}
    if limit.unit not in scales:
        raise SetupError(f"row {limit.row} has the unknown unit {limit.unit!r}")
    return value * scales[limit.unit]


def check(figure, value, limit, unit, sense, row=None):
    passed = value >= limit if sense == "min" else value <= limit
    return {"figure": figure, "value": value, "limit": limit, "unit": unit, "sense": sense, "row": row, "pass": passed}


def row_check(figure, value, limit):
    """Check a figure in SI units against a specification row."""
    return check(figure, in_unit(limit, value), limit.value, limit.unit, limit.sense, limit.row)


def judge_point(figures, limits):
    """Checks of one candidate at one point; figures that were not measured are not judged here."""
    checks = []

    def have(*keys):
        return all(figures.get(key) is not None for key in keys)

    # delays, every variant and history
    for history in delay.HISTORIES:
        for name in DELAY_VARIANTS:
            key = f"{name}_{history}"
            if have(f"{key}_tplh", f"{key}_tphl"):
                checks.append(row_check(f"{name} {history} tpLH", figures[f"{key}_tplh"], limits["cm_x1_tplh"]))
                checks.append(row_check(f"{name} {history} tpHL", figures[f"{key}_tphl"], limits["cm_x1_tphl"]))
                checks.append(row_check(f"{name} {history} |tpLH - tpHL|", abs(figures[f"{key}_skew"]),
                                        limits["cm_x1_mismatch"]))

    # clock distortion, either sign
    for label, _ in CLOCKS:
        if have(f"dcd_{label}"):
            checks.append(row_check(f"distortion {label} MHz", abs(figures[f"dcd_{label}"]), limits[f"cm_x1_dcd_{label}"]))

    # delay change over VDDH +-0.1 V, peak to peak
    for history in delay.HISTORIES:
        for edge, label in (("tplh", "tpLH"), ("tphl", "tpHL")):
            if have(f"step_{history}_{edge}_pp"):
                checks.append(row_check(f"{history} {label} change over VDDH +-{VDDH_STEP:g} V",
                                        figures[f"step_{history}_{edge}_pp"], limits[f"cm_x1_ripple_{edge}"]))

    # history and least pulse width
    for edge, label in (("tplh", "tpLH"), ("tphl", "tpHL")):
        if have(f"history_{edge}_spread"):
            checks.append(row_check(f"{label} spread over the history", figures[f"history_{edge}_spread"],
                                    limits["cm_x1_history"]))
    for kind, label in (("settled", "from a settled state"), ("clock", "inside a clock")):
        if have(f"least_pulse_{kind}"):
            checks.append(row_check(f"least pulse width {label}", figures[f"least_pulse_{kind}"], limits["cm_x1_pulse"]))

    # operating points
    if have("swing"):
        checks.append(row_check("swing", figures["swing"], limits["cm_x1_swing"]))
    if have("ivddh"):
        checks.append(row_check("static VDDH current", figures["ivddh"], limits["cm_x1_static_vddh_ff"]))
    for key, label in (("pair_margin", "pair"), ("tail_margin", "tail"), ("cascode_margin", "cascode")):
        if have(key):
            checks.append(check(f"{label} VDS - vdss", figures[key], SATURATION_FLOOR, "V", "min"))
    if have("thin_max"):
        checks.append(row_check("thin-oxide terminal voltage", figures["thin_max"], limits["cm_x1_thin_vdd_off"]))

    # switching from a settled start
    if have("tail_share"):
        checks.append(check("least tail current while switching", 100 * figures["tail_share"],
                            100 * TAIL_SHARE_FLOOR, "%", "min"))
    if have("load_tau"):
        checks.append(check("load1 time constant", figures["load_tau"] * 1e12, LOAD_TAU_CEILING * 1e12, "ps", "max"))

    # sequencing
    for run, label in SEQUENCES:
        if have(f"{run}_x_share"):
            checks.append(row_check(f"X, {label}", figures[f"{run}_x_share"], limits["cm_x1_sequencing"]))
    if have("vdd_off_thin_max"):
        checks.append(row_check("thin-oxide terminal voltage, VDD off", figures["vdd_off_thin_max"],
                                limits["cm_x1_thin_vdd_off"]))

    # enable variant with EN low
    for state, label in (("a0", "A low"), ("a1", "A high")):
        if have(f"enable_x_share_{state}"):
            checks.append(row_check(f"X after EN falls, {label}", figures[f"enable_x_share_{state}"],
                                    limits["cm_x1_sequencing"]))
    if have("disabled_ivddh"):
        checks.append(row_check("static VDDH current, EN low", figures["disabled_ivddh"],
                                limits["cm_x1_static_vddh_ff"]))
    if have("disabled_thick_max"):
        checks.append(check("thick-oxide terminal voltage, EN low", figures["disabled_thick_max"],
                            THICK_OXIDE_RATING, "V", "max"))
    return checks


def judge_grid(grid, limits):
    return [row_check("thin-oxide grid", grid["value"], limits["cm_x1_thin_vdd_off"])]


def worst_grid(corners):
    """The worst of the per-corner grid maxima."""
    found = [corner for corner in corners if corner]
    if not found:
        raise StudyError("no grid corner was measured")
    return max(found, key=lambda corner: corner["value"])


def worst_of(values):
    """(key, value) of the largest magnitude, keeping its sign."""
    present = {key: value for key, value in values.items() if value is not None}
    if not present:
        return None, None
    key = max(present, key=lambda item: abs(present[item]))
    return key, present[key]


# resistors

def resistors(text, candidate):
    """rppd segment lengths and estimated area of one candidate."""
    netlist = registry.parse(text, candidate.name)
    rows = []
    for device in netlist.of_models(registry.RESISTOR_MODELS):
        width = device.number("w")
        length = device.number("l")
        bends = device.number("b", 0.0)
        count = device.number("m", 1.0)
        segments = (bends + 1) * length
        rows.append({
            "name": device.name, "w": width, "l": length, "b": bends, "m": count,
            "length": segments, "drawn": segments * count,
            "area": (segments + 2 * RPPD_HEAD) * (width + RPPD_SPACING) * count,
        })
    return {"resistors": rows, "drawn": sum(row["drawn"] for row in rows), "area": sum(row["area"] for row in rows)}


def gate_area(text, candidate):
    """Device count and the sum of w l m of the thin-oxide and thick-oxide MOS devices."""
    netlist = registry.parse(text, candidate.name)
    areas = {}
    for kind, models in (("thin", registry.THIN_OXIDE_MODELS), ("thick", registry.THICK_OXIDE_MODELS)):
        areas[kind] = sum(device.number("w") * device.number("l") * device.number("m", 1.0)
                          for device in netlist.of_models(models))
    areas["devices"] = len(netlist.of_models(registry.MOS_MODELS))
    return areas


# points of one candidate

def collect(jobs, results):
    """Merge the figures and errors of every job into {candidate: {place: {figures, errors}}}."""
    merged = {}
    for job in jobs:
        result = results[job]
        place = merged.setdefault(job.candidate.name, {}).setdefault(job.place, {"figures": {}, "errors": []})
        if job.measure is measure_grid:
            place["figures"][job.run] = result["figures"].get("grid")
        else:
            place["figures"].update(result["figures"])
        place["errors"] += [f"{job.run}: {error}" for error in result["errors"]]
    return merged


def evaluate(candidates, texts, merged, limits, points):
    """Figures, checks and errors of every candidate."""
    report = {}
    for candidate in candidates:
        places = merged.get(candidate.name, {})
        entry = {"points": {}, "checks": [], "errors": []}
        for point in points:
            place = places.get(point.name, {"figures": {}, "errors": []})
            checks = judge_point(place["figures"], limits)
            entry["points"][point.name] = {"figures": place["figures"], "checks": checks, "errors": place["errors"]}
            entry["checks"] += [dict(item, point=point.name) for item in checks]
            entry["errors"] += [{"point": point.name, "error": error} for error in place["errors"]]

        # grid
        grid = places.get("grid", {"figures": {}, "errors": []})
        entry["grid_corners"] = grid["figures"]
        entry["errors"] += [{"point": "grid", "error": error} for error in grid["errors"]]
        try:
            entry["grid"] = worst_grid(grid["figures"].values())
            entry["checks"] += [dict(item, point="grid") for item in judge_grid(entry["grid"], limits)]
        except StudyError as error:
            entry["grid"] = None
            entry["errors"].append({"point": "grid", "error": str(error)})
        if grid["figures"] and len([value for value in grid["figures"].values() if value]) != len(GRID_CORNERS):
            entry["grid_incomplete"] = True

        # resistors and gate area
        try:
            entry["rppd"] = resistors(texts[candidate.name], candidate)
            entry["gate_area"] = gate_area(texts[candidate.name], candidate)
        except StudyError as error:
            entry["rppd"] = None
            entry["gate_area"] = None
            entry["errors"].append({"point": "netlist", "error": str(error)})
        report[candidate.name] = entry
    return report


# tables

def fmt(value, scale=1.0, form="{:.0f}", none="n/a"):
    if value is None:
        return none
    return form.format(value * scale)


def cell(figures, columns):
    """Values of one table cell: columns of (key, scale, format, text where the value is None)."""
    parts = []
    for key, scale, form, none in columns:
        parts.append(fmt(figures[key], scale, form, none) if key in figures else "no value")
    return " / ".join(parts)


def figure_tables(report, points, enable):
    """(title, header, {candidate: {point: text}}) of every doc table."""
    tables = []

    def add(title, header, columns, enable_only=False):
        columns = [column + ("n/a",) if len(column) == 3 else column for column in columns]
        rows = {}
        for name, entry in report.items():
            if enable_only and not registry.find(name).enable:
                rows[name] = {point.name: "no EN" for point in points}
            else:
                rows[name] = {point.name: cell(entry["points"][point.name]["figures"], columns) for point in points}
        tables.append((title, header, rows))

    labels = {"drive5": "standard driver, 5 fF", "drive20": "standard driver, 20 fF",
              "fast5": "20 ps ramp, 5 fF", "fast20": "20 ps ramp, 20 fF",
              "slow5": "200 ps ramp, 5 fF", "slow20": "200 ps ramp, 20 fF"}
    for history in delay.HISTORIES:
        for name in DELAY_VARIANTS:
            key = f"{name}_{history}"
            add(f"Delay, {labels[name]}, {history} edges", "tpLH / tpHL / tpLH - tpHL (ps)",
                [(f"{key}_tplh", 1e12, "{:.0f}"), (f"{key}_tphl", 1e12, "{:.0f}"), (f"{key}_skew", 1e12, "{:+.0f}")])
    for history in delay.HISTORIES:
        for edge, label in (("tplh", "tpLH"), ("tphl", "tpHL")):
            add(f"{label} change with VDDH, standard driver, 20 fF, {history} edges",
                f"at -{VDDH_STEP:g} V / at +{VDDH_STEP:g} V / peak to peak (ps)",
                [(f"step_{history}_{edge}_down", 1e12, "{:+.1f}"), (f"step_{history}_{edge}_up", 1e12, "{:+.1f}"),
                 (f"step_{history}_{edge}_pp", 1e12, "{:.1f}")])
    add("Least pulse width on A", "from a settled state / inside a clock (ps)",
        [("least_pulse_settled", 1e12, "{:.0f}"), ("least_pulse_clock", 1e12, "{:.0f}")])
    add("Edge history, standard driver, 5 fF", "spread of tpLH / spread of tpHL (ps)",
        [("history_tplh_spread", 1e12, "{:.1f}"), ("history_tphl_spread", 1e12, "{:.1f}")])
    add("Output undershoot and overshoot", "lowest X / highest X above its VDDH (mV)",
        [("undershoot", 1e3, "{:+.0f}"), ("overshoot", 1e3, "{:+.0f}")])
    add("Clock distortion, X less A", "500 MHz / 100 MHz (%)", [("dcd_500", 1, "{:+.2f}"), ("dcd_100", 1, "{:+.2f}")])
    add("Static current", "VDDH with A low / with A high / I0 (uA)",
        [("ivddh_a0", 1e6, "{:.1f}"), ("ivddh_a1", 1e6, "{:.1f}"), ("i0", 1e6, "{:.1f}")])
    add("Load nodes", "swing / low level / high level / VC (V)",
        [(key, 1, "{:.3f}") for key in ("swing", "load_low", "load_high", "vc")])
    add("Saturation margins, conducting side", "pair / tail / cascode VDS - vdss (V)",
        [(key, 1, "{:+.3f}") for key in ("pair_margin", "tail_margin", "cascode_margin")])
    add("Off-side pair drain and thin oxide", "off-side drain / largest thin-oxide terminal voltage (V)",
        [("off_drain", 1, "{:.3f}"), ("thin_max", 1, "{:.3f}")])
    add("Switching from a settled start",
        "least tail current over settled, 20 ps / 200 ps ramp (%) / load1 time constant (ps)",
        [("tail_share_fast", 100, "{:.1f}"), ("tail_share_slow", 100, "{:.1f}"), ("load_tau", 1e12, "{:.0f}")])
    for run, label in SEQUENCES:
        add(f"Sequencing, {label}", "largest X (V) / largest X over VDDH (%)",
            [(f"{run}_x_max", 1, "{:.3f}"), (f"{run}_x_share", 100, "{:.1f}", "not judged")])
    add("Thin oxide with VDD off", "largest thin-oxide terminal voltage / VC (V)",
        [("vdd_off_thin_max", 1, "{:.3f}"), ("vdd_off_vc", 1, "{:.3f}")])
    if enable:
        add("Enable variant, EN high", "settled tpLH / tpHL, standard driver, 20 fF (ps)",
            [("drive20_settled_tplh", 1e12, "{:.0f}"), ("drive20_settled_tphl", 1e12, "{:.0f}")], True)
        add("Enable variant, X after EN falls", "A low / A high (V)",
            [("enable_x_max_a0", 1, "{:.3f}"), ("enable_x_max_a1", 1, "{:.3f}")], True)
        add("Enable variant, VDDH current with EN low", "A low / A high (uA)",
            [("disabled_ivddh_a0", 1e6, "{:.2f}"), ("disabled_ivddh_a1", 1e6, "{:.2f}")], True)
        add("Enable variant, settled nodes with EN low",
            "highest node / highest node less VDDH / thick-oxide terminal voltage (V)",
            [(key, 1, "{:.3f}") for key in ("disabled_node_high", "disabled_node_over_vddh", "disabled_thick_max")],
            True)
    return tables


def text_table(header, rows):
    lines = [header] + rows
    widths = [max(len(row[column]) for row in lines) for column in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)) for row in lines)


def summary_rows(report, points):
    """One line per candidate and point with the worst of each figure group."""
    header = ["candidate", "point", "tpLH ps", "tpHL ps", "skew ps", "dcd500 %", "dcd100 %", "dLH pp ps",
              "dHL pp ps", "history ps", "pulse ps", "IVDDH uA", "swing V", "margin V", "seq %", "thin V", "tail %",
              "tau ps", "misses"]
    rows = []
    for name, entry in report.items():
        for point in points:
            data = entry["points"][point.name]
            figures = data["figures"]
            keys = [f"{variant}_{history}" for history in delay.HISTORIES for variant in DELAY_VARIANTS]
            tplh = [figures.get(f"{key}_tplh") for key in keys]
            tphl = [figures.get(f"{key}_tphl") for key in keys]
            _, skew = worst_of({key: figures.get(f"{key}_skew") for key in keys})
            steps = {edge: max_present([figures.get(f"step_{history}_{edge}_pp") for history in delay.HISTORIES])
                     for edge in ("tplh", "tphl")}
            spread = max_present([figures.get(f"history_{edge}_spread") for edge in ("tplh", "tphl")])
            pulse = max_present([figures.get(f"least_pulse_{kind}") for kind in ("settled", "clock")])
            margins = [figures.get(key) for key in ("pair_margin", "tail_margin", "cascode_margin")]
            shares = [figures.get(f"{run}_x_share") for run, _ in SEQUENCES]
            misses = len([item for item in data["checks"] if not item["pass"]]) + len(data["errors"])
            rows.append([
                name, point.name,
                fmt(max_present(tplh), 1e12), fmt(max_present(tphl), 1e12), fmt(skew, 1e12, "{:+.0f}"),
                fmt(figures.get("dcd_500"), 1, "{:+.2f}"), fmt(figures.get("dcd_100"), 1, "{:+.2f}"),
                fmt(steps["tplh"], 1e12, "{:.1f}"), fmt(steps["tphl"], 1e12, "{:.1f}"),
                fmt(spread, 1e12, "{:.1f}"), fmt(pulse, 1e12, "{:.0f}"), fmt(figures.get("ivddh"), 1e6, "{:.1f}"), fmt(figures.get("swing"), 1, "{:.3f}"),
                fmt(min_present(margins), 1, "{:+.3f}"), fmt(max_present(shares), 100, "{:.1f}"),
                fmt(figures.get("thin_max"), 1, "{:.3f}"), fmt(figures.get("tail_share"), 100, "{:.1f}"),
                fmt(figures.get("load_tau"), 1e12, "{:.0f}"), str(misses),
            ])
    return header, rows


def max_present(values):
    present = [value for value in values if value is not None]
    return max(present) if present else None


def min_present(values):
    present = [value for value in values if value is not None]
    return min(present) if present else None


def misses(report):
    """Rows of candidate, point, figure, value and limit for every failed check."""
    rows = []
    for name, entry in report.items():
        for item in entry["checks"]:
            if not item["pass"]:
                bound = "at least" if item["sense"] == "min" else "at most"
                rows.append([name, item["point"], item["figure"], f"{item['value']:.4g} {item['unit']}",
                             f"{bound} {item['limit']:g} {item['unit']}"])
    return rows


def unmeasured(report):
    rows = []
    for name, entry in report.items():
        for item in entry["errors"]:
            rows.append([name, item["point"], item["error"]])
    return rows


def git_commit():
    """Short hash of HEAD, with '+' when the work tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SetupError("git cannot name the commit") from None
    return commit + ("+" if dirty else "")


def history_tables(report, points):
    """(title, {candidate: {point: text}}) of the delay after each idle time and in each clock."""
    columns = [("settled", "settled")] + [(f"{idle * 1e9:g}ns".replace(".", "p"), f"{idle * 1e9:g} ns")
                                         for idle in edge_history.IDLES]
    columns = [("least", "least pulse width")] + columns + [(label, f"{label} MHz clock") for label, _, _ in edge_history.CLOCKS]
    tables = []
    for name, entry in report.items():
        rows = []
        for point in points:
            figures = entry["points"][point.name]["figures"]
            if "history_idle" not in figures:
                rows.append([point.name] + ["no value"] * len(columns))
                continue
            found = dict(figures["history_idle"]) | {"settled": figures["history_settled"]} | figures.get("history_clocks", {})
            rows.append([point.name] + [" / ".join(f"{value * 1e12:.0f}" for value in found[key]) if key in found else "n/a"
                                        for key, _ in columns])
        tables.append((name, markdown(["Point"] + [label for _, label in columns], rows)))
    return tables


def recovery_tables(recovery):
    """Markdown of the nodes furthest from their settled level when an idle time ends, for each candidate."""
    parts = []
    for name, idles in recovery.items():
        for idle, places in idles.items():
            rows = []
            for place, entry in places.items():
                if "error" in entry:
                    rows.append([place, "no value", "", "", "", entry["error"]])
                    continue
                for item in entry["rows"]:
                    rows.append([place, item["net"], item["state"], f"{item['settled']:.3f}", f"{item['level']:.3f}",
                                 f"{item['departure'] * 1e3:+.1f}"])
            parts.append(f"#### {name}, {idle} after an edge\n\n" + markdown(
                ["Point", "Node", "A for the idle time", "Settled (V)", "At the edge (V)", "Departure (mV)"], rows))
    return "\n\n".join(parts)


def section(report, points, draws, command, commit, recovery=None):
    """Body of the generated section of doc/second_design.md."""
    names = list(report)
    enable = any(registry.find(name).enable for name in names)
    parts = [f"These figures were written by `{command}` on commit {commit}. "
             f"Each run has its own folder under `build/study/CANDIDATE/POINT/RUN/`, and every figure is also "
             f"in `build/study/report.json`. You regenerate this section with `make study`, which runs every "
             f"registered candidate, or with `make study CANDIDATES=\"cm_first cm_feasible\"` for the listed ones. "
             f"`STUDY_DRAW=\"NAME ...\"` lists the candidates of the mismatch draw, "
             f"{' and '.join(drawing.DEFAULT_CANDIDATES)} by default."]

    # points
    parts.append("### Points\n\n" + markdown(
        ["Point", "Models", "VDD (V)", "VDDH (V)", "Temperature (C)"],
        [[point.name, f"{point.mos}, {point.res}, {point.cap}", f"{point.vdd:g}", f"{point.vddh:g}", f"{point.temp:g}"]
         for point in points]))

    # stimulus and wiring
    wiring = (f"Wiring capacitance stands in for layout: {registry.LOAD_WIRING * 1e15:g} fF from each load node "
              f"to VSS, and {registry.NODE_WIRING * 1e15:g} fF from each restoring node and each output-driver gate "
              f"to VSS. The bench adds them inside a copy of each candidate netlist.")
    runs = [
        ["delay", "each edge of A settled, in its own transient from the operating point, and clocked, as the third "
                  f"and fourth edges of a clock of {delay.CLOCK_HALF * 1e9:g} ns half periods; the standard driver "
                  "(two inverters sized as sg13g2_inv_1) and ideal ramps of 20 ps and 200 ps (20% to 80%) into "
                  "5 fF and 20 fF, and the standard driver into 20 fF with VDDH lowered and raised by "
                  f"{VDDH_STEP:g} V from sources of their own"],
        ["history", "the history bench of signoff on the standard driver into 5 fF: the least pulse width from a "
                    "settled state and inside a clock, each edge after idle times from the least pulse width to "
                    f"{edge_history.IDLES[-1] * 1e9:g} ns and from a settled state, and the last period of steady "
                    "clocks of " + " and ".join(f"{label} MHz" for label, _, _ in edge_history.CLOCKS)],
        ["clock", "50% clock at 500 MHz and 100 MHz through the standard driver into 20 fF, "
                  f"{clock.SETTLE_PERIODS} periods to settle and {clock.MEASURED_PERIODS} measured"],
        ["op", "operating points with A low and A high"],
        ["switching", "A rising from its settled low and falling from its settled high, one transient per edge, "
                      "ideal ramps of 20 ps and 200 ps (20% to 80%) into 5 fF"],
        ["vdd_off", "operating point with VDDH on, VDD, A and EN at 0 V"],
        ["vdd_ramp", "VDDH on, A low, VDD ramped from 0 V in 1 us and in 100 us, EN following VDD"],
        ["vddh_ramp", "VDD, A and EN at 0 V, VDDH ramped from 0 V in 1 us and in 100 us"],
        ["vdd_loss", f"A and EN following VDD, VDD falling to 0 V in {LOSS_FALL * 1e9:g} ns at "
                     f"{LOSS_START * 1e6:g} us, X judged from {LOSS_WAIT * 1e6:g} us after VDD reaches 0 V to "
                     f"{LOSS_STOP * 1e6:g} us"],
        ["grid", "operating points at tt, ss, ff, sf and fs over VDD " + " and ".join(f"{value:g}" for value in GRID_VDD)
                 + " V, VDDH " + " and ".join(f"{value:g}" for value in GRID_VDDH) + " V, "
                 + ", ".join(f"{value:g}" for value in GRID_TEMPS) + " C, A low and high"],
    ]
    if enable:
        runs.append(["enable", f"EN falling at {EN_FALL * 1e6:g} us with A low and with A high, X judged from "
                               f"{EN_WAIT * 1e6:g} us after EN falls to {EN_STOP * 1e6:g} us, and the operating "
                               f"points with EN low"])
    parts.append("### Stimulus\n\n" + wiring + "\n\n" + markdown(["Run", "Stimulus"], runs) + "\n\n" + (
        f"The ramps run with a largest time step of a {RAMP_STEPS}th of the ramp, and each deck reports the time "
        f"it reached, so a run that stops early is an error. X during sequencing is judged as a share of the "
        f"instantaneous VDDH only where VDDH is at least {SEQUENCE_FLOOR:g} V, because below that no device "
        f"conducts and the ratio means nothing. The signoff ripple bench puts a 10 MHz sine on VDDH, while "
        f"this study steps VDDH by {VDDH_STEP:g} V at DC, and the peak-to-peak delay change over the three "
        f"VDDH values is judged against the ripple rows. Saturation margins use the vdss operating-point value "
        f"of the PSP model. The thick-oxide rating of {THICK_OXIDE_RATING:g} V is the process specification's. "
        f"The least tail current while A switches must stay at least {TAIL_SHARE_FLOOR:.0%} of its value at the "
        f"operating point before the edge (finding R4 of the design review), and the time constant of load1, "
        f"its 10% to 90% rise after A falls with the 20 ps ramp over ln 9, at most {LOAD_TAU_CEILING * 1e12:.0f} ps "
        f"(the plan's load-node row). Neither is a row of the specification."))

    # figure tables
    tables = figure_tables(report, points, enable)
    for title, header, rows in tables:
        parts.append(f"### {title}\n\n" + markdown(
            ["Point"] + [f"{name}: {header}" for name in names],
            [[point.name] + [rows[name][point.name] for name in names] for point in points]))

    # delay against history
    parts.append("### Delay against the time since the last edge\n\n" + (
        "Each entry reads tpLH / tpHL in ps, the standard driver into 5 fF, after the idle time of its column "
        "(a negative pulse on A for tpLH and a positive one for tpHL, each from a settled state), from a settled "
        "state, or in the last period of a steady clock. The least pulse width is the column of the shortest idle "
        "time, and an idle time shorter than it is not run.\n\n")
        + "\n\n".join(f"#### {name}\n\n{table}" for name, table in history_tables(report, points)))
    if recovery:
        parts.append("### Nodes that recover after an edge\n\n" + (
            f"Each row names a node of the cell {RECOVERY_LEAD * 1e12:.0f} ps before the edge of the source that "
            f"ends an idle time of " + " or ".join(f"{idle * 1e9:g} ns" for idle in RECOVERY_IDLES) + ", against the "
            f"same node at the operating point with A "
            f"at the same level, the {RECOVERY_TOP} largest departures at each point. A node still far from its "
            "settled level when the next edge comes makes that edge's delay depend on the time since the last "
            "one.\n\n") + recovery_tables(recovery))

    # resistors
    resistor_rows = []
    for name in names:
        found = report[name]["rppd"]
        if not found:
            resistor_rows.append([name, "no value", "no value", "no value"])
            continue
        listed = ", ".join(f"{row['name']} {row['w'] * 1e6:g}/{row['l'] * 1e6:g} um b={row['b']:g} m={row['m']:g}"
                           for row in found["resistors"]) or "none"
        resistor_rows.append([name, listed, f"{found['drawn'] * 1e6:.1f}", f"{found['area'] * 1e12:.1f}"])
    parts.append("### rppd resistors\n\n" + (
        f"The drawn segment length is the sum of (b + 1) l m over every rppd instance, because the kit model "
        f"adds the bend lengths. The area is estimated as the sum of ((b + 1) l + 2 x {RPPD_HEAD * 1e6:g} um) "
        f"(w + {RPPD_SPACING * 1e6:g} um) m, with the model's head length lhead and segment spacing ps.\n\n")
        + markdown(["Candidate", "Resistors (w/l)", "Drawn length (um)", "Estimated area (um2)"], resistor_rows))

    # gate area
    area_rows = []
    for name in names:
        found = report[name].get("gate_area")
        if not found:
            area_rows.append([name, "no value", "no value", "no value"])
            continue
        area_rows.append([name, str(found["devices"]), f"{found['thin'] * 1e12:.2f}", f"{found['thick'] * 1e12:.2f}"])
    parts.append("### MOS gate area\n\n" + (
        "The gate area is the sum of w l m over the devices of each oxide. It is not a layout area, but it "
        "compares the cost of sizing between candidates.\n\n")
        + markdown(["Candidate", "MOS devices", "Thin-oxide gate area (um2)", "Thick-oxide gate area (um2)"],
                   area_rows))

    # grid
    grid_rows = []
    for name in names:
        grid = report[name]["grid"]
        if grid:
            grid_rows.append([name, f"{grid['value']:.3f}", grid["corner"], f"{grid['vdd']:g}", f"{grid['vddh']:g}",
                              f"{grid['temp']:g}", "A high" if grid["state"] == "a1" else "A low",
                              f"{grid['device']} {grid['terminals']}"])
        else:
            grid_rows.append([name, "no value"] + [""] * 6)
    parts.append("### Thin-oxide grid\n\n" + markdown(
        ["Candidate", "Largest thin-oxide voltage (V)", "Corner", "VDD (V)", "VDDH (V)", "Temperature (C)",
         "Input", "Device and terminals"], grid_rows))

    # mismatch draws
    for draw in draws:
        parts.append(drawing.section(draw))

    # misses
    missed = misses(report)
    parts.append("### Misses\n\n" + (markdown(["Candidate", "Point", "Figure", "Value", "Limit"], missed)
                                     if missed else "No figure missed its limit."))
    errors = unmeasured(report)
    parts.append("### Figures that could not be measured\n\n" + (
        "Each of these is a miss of its candidate, because the figure has no value.\n\n"
        + markdown(["Candidate", "Point", "Run and reason"], errors) if errors else "Every figure was measured."))
    return "\n\n".join(parts)


# command line

def check_tools():
    for tool in ("ngspice", "xschem", "bash", "git"):
        if shutil.which(tool) is None:
            raise SetupError(f"{tool} is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        raise SetupError("the kit's .spiceinit is not found under $PDK_ROOT")


def select(names, known, kind):
    if not names:
        return list(known)
    unknown = [name for name in names if name not in [item.name for item in known]]
    if unknown:
        raise SetupError(f"unknown {kind}: {', '.join(unknown)}")
    return [item for item in known if item.name in names]


def to_json(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="ten-point study of the current-mode up-shifter candidates")
    parser.add_argument("--candidates", nargs="+", help="candidates to run (default: every registered one)")
    parser.add_argument("--points", nargs="+", help="points to run (default: all ten)")
    parser.add_argument("--workers", type=int, default=3, help="parallel ngspice runs")
    parser.add_argument("--draw", nargs="+", default=list(drawing.DEFAULT_CANDIDATES),
                        help="candidates of the mismatch draw")
    parser.add_argument("--samples", type=int, default=drawing.SAMPLES, help="samples of the mismatch draw")
    parser.add_argument("--no-draw", action="store_true", help="skip the mismatch draw")
    parser.add_argument("--recovery", nargs="*", default=list(DEFAULT_RECOVERY),
                        help="candidates whose slowest nodes after an edge are listed (none with no names)")
    parser.add_argument("--no-doc", action="store_true", help="leave doc/second_design.md alone")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND] + [shlex.quote(argument) for argument in (argv if argv is not None else sys.argv[1:])])
    started = time.monotonic()

    # bench setup; any fault here stops the study
    try:
        check_tools()
        limits = read_limits()
        candidates = select(arguments.candidates, registry.CANDIDATES, "candidates")
        points = select(arguments.points, POINTS, "points")
        draw_candidates = [] if arguments.no_draw else select(arguments.draw, registry.CANDIDATES, "draw")
        recovery_candidates = select(arguments.recovery, registry.CANDIDATES, "recovery") if arguments.recovery else []
        registry.check_schematics(candidates + draw_candidates + recovery_candidates)
        if arguments.workers < 1 or arguments.samples < 2:
            raise SetupError("--workers must be at least 1 and --samples at least 2")
        texts = {}
        for candidate in candidates + draw_candidates + recovery_candidates:
            if candidate.name not in texts:
                texts[candidate.name] = registry.write_netlist(candidate)
                registry.check_candidate(candidate, registry.parse(texts[candidate.name], candidate.name))
                print(f"study: {candidate.name} netlist done", flush=True)
        commit = git_commit()
    except (SetupError, StudyError) as error:
        print(f"study: bench error: {error}", file=sys.stderr)
        return 1

    # jobs
    jobs = []
    for candidate in candidates:
        for point in points:
            jobs += point_jobs(candidate, texts[candidate.name], point)
        jobs += grid_jobs(candidate, texts[candidate.name])
    draw_jobs = {}
    try:
        for candidate in draw_candidates:
            draw_jobs[candidate.name] = drawing.jobs(candidate, texts[candidate.name], arguments.samples)
    except (SetupError, StudyError) as error:
        print(f"study: bench error: {error}", file=sys.stderr)
        return 1
    every_draw_job = [job for found in draw_jobs.values() for job in found]
    every_recovery_job = [job for candidate in recovery_candidates
                          for job in recovery_jobs(candidate, texts[candidate.name], points)]
    every_job = jobs + every_draw_job + every_recovery_job
    print(f"study: {len(every_job)} runs on {arguments.workers} workers", flush=True)
    results = run_jobs(every_job, arguments.workers)

    # figures and checks
    report = evaluate(candidates, texts, collect(jobs, results), limits, points)
    recovery = recovery_report(every_recovery_job, results)
    bench_errors = []
    draws = []
    for candidate in draw_candidates:
        try:
            draw = drawing.summarize(candidate, texts[candidate.name], draw_jobs[candidate.name], results)
        except (SetupError, StudyError) as error:
            bench_errors.append(f"mismatch draw of {candidate.name}: {error}")
            continue
        draws.append(draw)
        if not draw["comparison"]["pass"]:
            bench_errors.append(f"mismatch draw of {candidate.name}: {draw['comparison']['verdict']}")

    # report
    BUILD.mkdir(parents=True, exist_ok=True)
    document = {"command": command, "commit": commit, "points": [point.__dict__ for point in points],
                "candidates": report, "draws": draws, "recovery": recovery, "bench_errors": bench_errors,
                "seconds": round(time.monotonic() - started, 1), "workers": arguments.workers}
    (BUILD / "report.json").write_text(json.dumps(document, indent=1, default=to_json) + "\n")
    header, rows = summary_rows(report, points)
    print(text_table(header, rows))
    for draw in draws:
        print(drawing.summary_text(draw))
    for row in misses(report):
        print(f"study: miss {' '.join(row)}")
    for row in unmeasured(report):
        print(f"study: not measured {' '.join(row)}")
    if not arguments.no_doc:
        replace_section(DOC, SECTION_BEGIN, SECTION_END, section(report, points, draws, command, commit, recovery))
        print(f"study: wrote the study section of {DOC.relative_to(ROOT)}")
    print(f"study: {len(every_job)} runs took {time.monotonic() - started:.0f} s on {arguments.workers} workers")
    for error in bench_errors:
        print(f"study: bench error: {error}", file=sys.stderr)
    return 1 if bench_errors else 0


if __name__ == "__main__":
    sys.exit(main())
