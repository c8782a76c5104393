"""Pre-layout bench of sp_lsup_cm_x1."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CELL = "sp_lsup_cm_x1"
ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / f"{CELL}.spice"
BENCHES = ROOT / "benches" / "prelayout"
BUILD = ROOT / "build" / "prelayout"
DOC = ROOT / "doc" / "prelayout.md"
COMMAND = "python3 -m spshift.prelayout"

SWING_FLOOR = 1.05
TAIL_SHARE_FLOOR = 0.70
SATURATION_FLOOR = 0.0
OFF_DRAIN_CEILING = 1.65
THIN_OXIDE_CEILING = 1.65
VDDH_CURRENT_CEILING = 200e-6
OUTPUT_FRACTION = 0.10
LOAD_TAU_CEILING = 0.28e-9
DELAY_CEILING = 500e-12
DUTY_DISTORTION_CEILING = 0.01
VDDH_STEP = 0.1

THIN_OXIDE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PORTS = ("A", "X", "VDD", "VDDH", "VSS")


class BenchError(Exception):
    """A run that cannot be judged."""


@dataclass(frozen=True)
class Point:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    vddh: float
    temp: float


POINTS = (
    Point("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 3.3, 25),
    Point("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.0, 125),
    Point("ss_cold", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.0, -40),
    Point("ff_cold", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.3, -40),
    Point("ff_hot", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.3, 125),
    Point("ff_low_cold", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.0, -40),
    Point("ff_low_hot", "mos_ff", "res_bcs", "cap_bcs", 1.32, 3.0, 125),
    Point("ss_high_cold", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.3, -40),
)

OP_STATE_KEYS = (
    "x", "load1", "load2", "tail", "drain1", "drain2", "vc", "ivddh", "ivdd",
    "m0_ids", "m1_ids", "m1_vds", "m1_vdss", "m2_ids", "m2_vds", "m2_vdss",
    "m3_ids", "m3_vds", "m3_vdss", "m4_ids", "m4_vds", "m4_vdss",
)
DELAY_RUNS = ("fast5", "fast20", "slow5", "slow20")
DELAY_KEYS = tuple(
    f"{run}_{item}" for run in DELAY_RUNS
    for item in ("tplh", "tphl", "high1", "low1", "high2", "low2")
) + ("fast_tail_min", "fast_tail_settled", "slow_tail_min", "slow_tail_settled", "load_rise")

CLOCK_KEYS = ("fast_high", "fast_low", "slow_high", "slow_low")
STEP_KEYS = tuple(f"step{step}_{item}" for step in (1, 2, 3) for item in ("vddh", "tplh", "tphl"))
SEQUENCE_RUNS = ("vddh_ramp", "vdd_ramp_1u", "vdd_ramp_100u", "vdd_loss", "vdd_off")

# run name, deck, extra parameters, expected results
RUNS = (
    ("op", "op.sp", {}, tuple(f"a{state}_{key}" for state in (0, 1) for key in OP_STATE_KEYS)),
    ("delay", "delay.sp", {}, DELAY_KEYS),
    ("vddh_ramp", "vddh_ramp.sp", {}, ("x_max", "vddh_final", "vc_final")),
    ("vdd_ramp_1u", "vdd_ramp.sp", {"ramp": "1u"}, ("x_max", "vddh_final")),
    ("vdd_ramp_100u", "vdd_ramp.sp", {"ramp": "100u"}, ("x_max", "vddh_final")),
    ("vdd_loss", "vdd_loss.sp", {}, ("x_before", "x_after", "vddh_final")),
    ("vdd_off", "vdd_off.sp", {}, ("vc", "x")),
    ("clock", "clock.sp", {}, CLOCK_KEYS),
    ("vddh_step", "vddh_step.sp", {}, STEP_KEYS),
)


# ngspice output

def parse_results(text, expected):
    """Return the RESULT lines of a log as floats, failing on any gap."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"unparsed result line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"unparsed result line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"non-finite result: {line!r}")
        found[fields[1]] = value
    missing = [key for key in expected if key not in found]
    if missing:
        raise BenchError(f"missing results: {', '.join(missing)}")
    return {key: found[key] for key in expected}


def parse_node_voltages(text):
    """Return the node voltages that `print all` wrote after an op."""
    voltages = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z0-9_.]+) = (\S+)\s*", line)
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise BenchError("no node voltages in the log")
    return voltages


def thin_oxide_devices(netlist_text):
    """Return (name, nets) of every thin-oxide device in the cell netlist."""
    devices = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in THIN_OXIDE_MODELS:
            devices.append((fields[0], tuple(fields[1:5])))
    if not devices:
        raise BenchError("no thin-oxide devices found in the netlist")
    return devices


def node_name(net):
    if net in PORTS:
        return net.lower()
    return f"xdut.{net.lower()}"


def largest_thin_oxide_voltage(devices, voltages):
    """Return (value, device, terminal pair) of the largest settled |V| across thin-oxide terminals."""
    worst = None
    terminals = ("d", "g", "s", "b")
    for name, nets in devices:
        try:
            levels = [voltages[node_name(net)] for net in nets]
        except KeyError as missing:
            raise BenchError(f"no voltage for node {missing} of {name}") from None
        for first in range(4):
            for second in range(first + 1, 4):
                value = abs(levels[first] - levels[second])
                if worst is None or value > worst[0]:
                    worst = (value, name, terminals[first] + terminals[second])
    return worst


# judging

def least(named):
    """Return (name, value) of the smallest value."""
    if not named:
        raise BenchError("nothing to compare")
    return min(named.items(), key=lambda item: item[1])


def greatest(named):
    """Return (name, value) of the largest value."""
    if not named:
        raise BenchError("nothing to compare")
    return max(named.items(), key=lambda item: item[1])


def check(name, value, limit, sense):
    if sense == "min":
        passed = value >= limit
    else:
        passed = value <= limit
    return {"name": name, "value": value, "limit": limit, "sense": sense, "pass": passed}


def evaluate_op(point, op):
    """Figures and checks from the two operating points."""
    figures = {}
    checks = []

    # load-node levels and swing
    high = {"load1": op["a0_load1"], "load2": op["a1_load2"]}
    low = {"load1": op["a1_load1"], "load2": op["a0_load2"]}
    swings = {net: high[net] - low[net] for net in high}
    figures["load_low"] = least(low)[1]
    figures["load_high"] = greatest(high)[1]
    figures["swing"] = least(swings)[1]
    checks.append(check("swing", figures["swing"], SWING_FLOOR, "min"))

    # tail current
    figures["i0"] = op["a1_m0_ids"]

    # on-side pair and cascode, off-side pair drain
    pair = {"m1": op["a1_m1_vds"] - op["a1_m1_vdss"], "m2": op["a0_m2_vds"] - op["a0_m2_vdss"]}
    cascode = {"m3": op["a1_m3_vds"] - op["a1_m3_vdss"], "m4": op["a0_m4_vds"] - op["a0_m4_vdss"]}
    off_drain = {"drain2": op["a1_drain2"], "drain1": op["a0_drain1"]}
    figures["pair_margin"] = least(pair)[1]
    figures["cascode_margin"] = least(cascode)[1]
    figures["off_drain"] = greatest(off_drain)[1]
    figures["vc"] = op["a1_vc"]
    checks.append(check("pair_saturation", figures["pair_margin"], SATURATION_FLOOR, "min"))
    checks.append(check("cascode_saturation", figures["cascode_margin"], SATURATION_FLOOR, "min"))
    checks.append(check("off_drain", figures["off_drain"], OFF_DRAIN_CEILING, "max"))

    # static current from VDDH, sourced current is negative in ngspice
    supply = {"a0": -op["a0_ivddh"], "a1": -op["a1_ivddh"]}
    figures["ivddh"] = greatest(supply)[1]
    checks.append(check("ivddh", figures["ivddh"], VDDH_CURRENT_CEILING, "max"))
    return figures, checks


def evaluate_delay(point, delay):
    figures = {}
    checks = []

    # delays
    for run in DELAY_RUNS:
        figures[f"{run}_tplh"] = delay[f"{run}_tplh"]
        figures[f"{run}_tphl"] = delay[f"{run}_tphl"]
        figures[f"{run}_mismatch"] = delay[f"{run}_tplh"] - delay[f"{run}_tphl"]

    # worst delay of every load and ramp
    delays = {f"{run}_{edge}": delay[f"{run}_{edge}"] for run in DELAY_RUNS for edge in ("tplh", "tphl")}
    figures["delay_worst_at"], figures["delay_worst"] = greatest(delays)
    checks.append(check("delay", figures["delay_worst"], DELAY_CEILING, "max"))

    # output levels after every edge
    highs = {f"{run}_{edge}": delay[f"{run}_{edge}"] for run in DELAY_RUNS for edge in ("high1", "high2")}
    lows = {f"{run}_{edge}": delay[f"{run}_{edge}"] for run in DELAY_RUNS for edge in ("low1", "low2")}
    figures["x_high"] = least(highs)[1]
    figures["x_low"] = greatest(lows)[1]
    checks.append(check("x_high", figures["x_high"], (1 - OUTPUT_FRACTION) * point.vddh, "min"))
    checks.append(check("x_low", figures["x_low"], OUTPUT_FRACTION * point.vddh, "max"))

    # load-node time constant from its 10% to 90% rise
    figures["load_tau"] = delay["load_rise"] / math.log(9)
    checks.append(check("load_tau", figures["load_tau"], LOAD_TAU_CEILING, "max"))

    # least tail current while switching
    shares = {}
    for ramp in ("fast", "slow"):
        settled = delay[f"{ramp}_tail_settled"]
        if settled <= 0:
            raise BenchError(f"no settled tail current in the {ramp} run")
        shares[ramp] = delay[f"{ramp}_tail_min"] / settled
    figures["tail_share"] = least(shares)[1]
    checks.append(check("tail_share", figures["tail_share"], TAIL_SHARE_FLOOR, "min"))
    return figures, checks


def duty_distortion(high, low):
    """Return (high - low) / period of one clock cycle."""
    if high <= 0 or low <= 0:
        raise BenchError(f"clock cycle without a high or low time ({high:g} s, {low:g} s)")
    return (high - low) / (high + low)


def evaluate_clock(point, clock):
    figures = {}
    checks = []

    # duty-cycle distortion, judged at 500 MHz only
    figures["dcd_500"] = duty_distortion(clock["fast_high"], clock["fast_low"])
    figures["dcd_100"] = duty_distortion(clock["slow_high"], clock["slow_low"])
    checks.append(check("dcd_500", abs(figures["dcd_500"]), DUTY_DISTORTION_CEILING, "max"))
    return figures, checks


def evaluate_step(point, step):
    """Peak-to-peak delay change over VDDH - 0.1 V, VDDH and VDDH + 0.1 V, reported only."""
    figures = {}

    # the three supplies must be the ones asked for
    for index, offset in ((1, -VDDH_STEP), (2, 0.0), (3, VDDH_STEP)):
        supply = step[f"step{index}_vddh"]
        if abs(supply - (point.vddh + offset)) > 1e-3:
            raise BenchError(f"step {index} ran at VDDH = {supply:g} V, not {point.vddh + offset:g} V")

    # spread of each edge over the three supplies
    for edge in ("tplh", "tphl"):
        values = {f"step{index}": step[f"step{index}_{edge}"] for index in (1, 2, 3)}
        figures[f"step_{edge}"] = greatest(values)[1] - least(values)[1]
    return figures, []


def evaluate_sequence(point, results, devices, off_voltages):
    figures = {}
    checks = []

    # output during ramps and after VDD loss
    for run in ("vddh_ramp", "vdd_ramp_1u", "vdd_ramp_100u"):
        figures[f"{run}_x_max"] = results[run]["x_max"]
        checks.append(check(f"{run}_x_max", results[run]["x_max"], OUTPUT_FRACTION * point.vddh, "max"))
    figures["vdd_loss_x_before"] = results["vdd_loss"]["x_before"]
    figures["vdd_loss_x_after"] = results["vdd_loss"]["x_after"]
    checks.append(check("vdd_loss_x_before", results["vdd_loss"]["x_before"], (1 - OUTPUT_FRACTION) * point.vddh, "min"))
    checks.append(check("vdd_loss_x_after", results["vdd_loss"]["x_after"], OUTPUT_FRACTION * point.vddh, "max"))

    # settled state with VDD off
    figures["vdd_off_vc"] = results["vdd_off"]["vc"]
    figures["vdd_off_x"] = results["vdd_off"]["x"]
    checks.append(check("vdd_off_x", results["vdd_off"]["x"], OUTPUT_FRACTION * point.vddh, "max"))
    value, device, pair = largest_thin_oxide_voltage(devices, off_voltages)
    figures["vdd_off_thin_oxide"] = value
    figures["vdd_off_thin_oxide_at"] = f"{device} {pair}"
    checks.append(check("vdd_off_thin_oxide", value, THIN_OXIDE_CEILING, "max"))
    return figures, checks


# runs

def point_include(point, extra):
    lines = [
        f".lib cornerMOSlv.lib {point.mos}",
        f".lib cornerMOShv.lib {point.mos}",
        f".lib cornerRES.lib {point.res}",
        f".lib cornerCAP.lib {point.cap}",
        f".temp {point.temp:g}",
        f".param vdd={point.vdd:g} vddh={point.vddh:g}",
    ]
    lines += [f".param {key}={value}" for key, value in extra.items()]
    return "\n".join(lines) + "\n"


def prepare_spiceinit(folder):
    """Copy the kit's .spiceinit into a run folder."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        raise BenchError("the kit's .spiceinit is not found under $PDK_ROOT")
    # One solver thread per run, so parallel runs stay deterministic.
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def prepare(point, run, deck, extra, build):
    folder = build / point.name / run
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    prepare_spiceinit(folder)
    shutil.copy(BENCHES / deck, folder / "deck.sp")
    shutil.copy(NETLIST, folder / "cell.spice")
    (folder / "point.inc").write_text(point_include(point, extra))
    return folder


def simulate(folder):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    completed = subprocess.run(
        ["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log = folder / "ngspice.log"
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} in {folder}")
    if not log.is_file():
        raise BenchError(f"no ngspice log in {folder}")
    return log.read_text(errors="replace")


def run_all(points, build, workers):
    """Run every deck of every point in one pool, then judge each point."""
    netlist_text = NETLIST.read_text()
    reports = {}
    jobs = {}
    order = sorted(RUNS, key=lambda run: run[0] not in ("delay", "clock", "vddh_step"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for run, deck, extra, expected in order:
            print(f"prelayout: queueing {run} at {len(points)} points", flush=True)
            for point in points:
                try:
                    folder = prepare(point, run, deck, extra, build)
                except BenchError as error:
                    jobs[point.name, run] = (None, expected, error)
                    continue
                jobs[point.name, run] = (pool.submit(simulate, folder), expected, None)
        for point in points:
            logs = {}
            failed = []
            for run, _, _, _ in RUNS:
                future, expected, error = jobs[point.name, run]
                try:
                    if error:
                        raise error
                    logs[run] = (future.result(), expected)
                except BenchError as problem:
                    failed.append(f"{run}: {problem}")
                    logs[run] = ("", expected)
            report = judge_point(point, logs, netlist_text)
            report["errors"] = failed + report["errors"]
            report["pass"] = report["pass"] and not failed
            reports[point.name] = report
            print(f"prelayout: {point.name} {'pass' if report['pass'] else 'FAIL'}", flush=True)
    return reports


def judge_point(point, logs, netlist_text):
    """Figures and checks of one point; a group whose logs cannot be judged is an error."""
    figures = {}
    checks = []
    errors = []

    def results(run):
        text, expected = logs[run]
        return parse_results(text, expected)

    def sequence():
        found = {run: results(run) for run in SEQUENCE_RUNS}
        off_voltages = parse_node_voltages(logs["vdd_off"][0])
        return evaluate_sequence(point, found, thin_oxide_devices(netlist_text), off_voltages)

    groups = (
        ("op", lambda: evaluate_op(point, results("op"))),
        ("delay", lambda: evaluate_delay(point, results("delay"))),
        ("sequence", sequence),
        ("clock", lambda: evaluate_clock(point, results("clock"))),
        ("vddh_step", lambda: evaluate_step(point, results("vddh_step"))),
    )
    for name, evaluate in groups:
        try:
            part = evaluate()
        except BenchError as error:
            errors.append(f"{name}: {error}")
            continue
        figures.update(part[0])
        checks.extend(part[1])
    return {"point": point.__dict__, "figures": figures, "checks": checks, "errors": errors,
            "pass": not errors and all(item["pass"] for item in checks)}


# reporting

ROWS = (
    ("I0 (uA)", "i0", 1e6, "{:.1f}"),
    ("load low (V)", "load_low", 1, "{:.3f}"),
    ("load high (V)", "load_high", 1, "{:.3f}"),
    ("swing (V)", "swing", 1, "{:.3f}"),
    ("load1 time constant (ps)", "load_tau", 1e12, "{:.0f}"),
    ("VC (V)", "vc", 1, "{:.3f}"),
    ("pair VDS - vdss (V)", "pair_margin", 1, "{:+.3f}"),
    ("cascode VDS - vdss (V)", "cascode_margin", 1, "{:+.3f}"),
    ("off-side pair drain (V)", "off_drain", 1, "{:.3f}"),
    ("static VDDH current (uA)", "ivddh", 1e6, "{:.1f}"),
    ("tpLH 5 fF, 20 ps (ps)", "fast5_tplh", 1e12, "{:.0f}"),
    ("tpHL 5 fF, 20 ps (ps)", "fast5_tphl", 1e12, "{:.0f}"),
    ("tpLH 20 fF, 20 ps (ps)", "fast20_tplh", 1e12, "{:.0f}"),
    ("tpHL 20 fF, 20 ps (ps)", "fast20_tphl", 1e12, "{:.0f}"),
    ("tpLH 5 fF, 200 ps (ps)", "slow5_tplh", 1e12, "{:.0f}"),
    ("tpHL 5 fF, 200 ps (ps)", "slow5_tphl", 1e12, "{:.0f}"),
    ("tpLH 20 fF, 200 ps (ps)", "slow20_tplh", 1e12, "{:.0f}"),
    ("tpHL 20 fF, 200 ps (ps)", "slow20_tphl", 1e12, "{:.0f}"),
    ("tpLH - tpHL 5 fF, 20 ps (ps)", "fast5_mismatch", 1e12, "{:+.0f}"),
    ("tpLH - tpHL 20 fF, 20 ps (ps)", "fast20_mismatch", 1e12, "{:+.0f}"),
    ("tpLH - tpHL 5 fF, 200 ps (ps)", "slow5_mismatch", 1e12, "{:+.0f}"),
    ("tpLH - tpHL 20 fF, 200 ps (ps)", "slow20_mismatch", 1e12, "{:+.0f}"),
    ("worst delay (ps)", "delay_worst", 1e12, "{:.0f}"),
    ("duty-cycle distortion, 500 MHz (%)", "dcd_500", 100, "{:+.1f}"),
    ("duty-cycle distortion, 100 MHz (%)", "dcd_100", 100, "{:+.2f}"),
    ("tpLH change, VDDH -0.1 to +0.1 V (ps)", "step_tplh", 1e12, "{:.1f}"),
    ("tpHL change, VDDH -0.1 to +0.1 V (ps)", "step_tphl", 1e12, "{:.1f}"),
    ("X high after rise (V)", "x_high", 1, "{:.3f}"),
    ("X low after fall (V)", "x_low", 1, "{:.3f}"),
    ("least tail current / I0", "tail_share", 1, "{:.3f}"),
    ("X max, VDDH ramp, VDD off (V)", "vddh_ramp_x_max", 1, "{:.3f}"),
    ("X max, VDD ramp 1 us (V)", "vdd_ramp_1u_x_max", 1, "{:.3f}"),
    ("X max, VDD ramp 100 us (V)", "vdd_ramp_100u_x_max", 1, "{:.3f}"),
    ("X before VDD loss (V)", "vdd_loss_x_before", 1, "{:.3f}"),
    ("X max after VDD loss (V)", "vdd_loss_x_after", 1, "{:.3f}"),
    ("VC with VDD off (V)", "vdd_off_vc", 1, "{:.3f}"),
    ("thin-oxide max with VDD off (V)", "vdd_off_thin_oxide", 1, "{:.3f}"),
)


def table(reports):
    names = list(reports)
    header = ["figure"] + names
    lines = [header]
    for label, key, scale, form in ROWS:
        row = [label]
        for name in names:
            figures = reports[name].get("figures", {})
            row.append(form.format(figures[key] * scale) if key in figures else "n/a")
        lines.append(row)
    verdict = ["result"] + ["pass" if reports[name]["pass"] else "FAIL" for name in names]
    lines.append(verdict)
    return lines


def markdown_table(lines):
    out = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    out += ["| " + " | ".join(row) + " |" for row in lines[1:]]
    return "\n".join(out)


def text_table(lines):
    widths = [max(len(row[column]) for row in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in lines)


def failures(reports):
    out = []
    for name, report in reports.items():
        for error in report.get("errors", []):
            out.append(f"{name}: could not judge {error}")
        for item in report["checks"]:
            if not item["pass"]:
                bound = ">=" if item["sense"] == "min" else "<="
                out.append(f"{name}: {item['name']} = {item['value']:.4g}, limit {bound} {item['limit']:.4g}")
    return out


def write_doc(reports, path):
    points = "\n".join(
        f"| {point.name} | {point.mos}, {point.res}, {point.cap} | {point.vdd:g} | {point.vddh:g} | {point.temp:g} |"
        for point in POINTS if point.name in reports
    )
    missed = failures(reports)
    missed_text = "\n".join(f"- {line}" for line in missed) if missed else "Every check passed at every point."
    thin = ", ".join(
        f"{name}: {report['figures']['vdd_off_thin_oxide_at']}"
        for name, report in reports.items() if "vdd_off_thin_oxide_at" in report.get("figures", {})
    ) or "no point"
    text = f"""# sp_lsup_cm_x1 pre-layout results

The pre-layout bench simulates the schematic netlist `netlists/{CELL}.spice` in ngspice at eight points and judges the figures that must hold before layout. This page is generated by `{COMMAND}`, so you should not edit it by hand. You run the same command (or `make prelayout`) after every change to `xschem/{CELL}.sch` and its netlist. Each run has its own folder under `build/prelayout/POINT/RUN/` with its deck, its log and the kit's `.spiceinit`, and the figures are also written to `build/prelayout/report.json`. The command exits with 1 when any check fails or any run cannot be judged.

## Points

| Point | Models | VDD (V) | VDDH (V) | Temperature (C) |
|---|---|---|---|---|
{points}

## Runs

| Run | Stimulus |
|---|---|
| op | DC operating points with A low and with A high |
| delay | four cells driven by 20 ps and 200 ps input ramps (0 to 100%), loaded with 5 fF and 20 fF, period 10 ns |
| vddh_ramp | VDD at 0 V, VDDH ramped from 0 V to the point's VDDH in 1 us, A low |
| vdd_ramp_1u, vdd_ramp_100u | VDDH on, VDD ramped from 0 V in 1 us or 100 us, A low |
| vdd_loss | A tied to VDD so that X is high, then VDD falls to 0 V in 100 ns |
| vdd_off | DC operating point with VDD at 0 V and VDDH on, A low |
| clock | 50% clocks at 500 MHz and 100 MHz with 20 ps edges, 20 fF load, high and low time of the 8th and 2nd output cycle |
| vddh_step | the delay run's 20 ps ramp into 20 fF, repeated with VDDH lowered and raised by {VDDH_STEP:g} V |

## Limits

| Figure | Limit |
|---|---|
| swing on load1 and load2 | at least {SWING_FLOOR} V |
| on-side pair and cascode, VDS minus the model's vdss | at least {SATURATION_FLOOR} V |
| off-side pair drain, settled | at most {OFF_DRAIN_CEILING} V |
| load1 time constant, from its 10% to 90% rise | at most {LOAD_TAU_CEILING * 1e9:.2f} ns |
| least tail current while switching, 20 ps and 200 ps input ramps | at least {TAIL_SHARE_FLOOR:.0%} of the settled tail current |
| static current from VDDH, either input state | at most {VDDH_CURRENT_CEILING * 1e6:.0f} uA |
| X after every edge | within {OUTPUT_FRACTION:.0%} of VSS or VDDH |
| X during the VDDH ramp, the VDD ramps and from 1 us after VDD loss | at most {OUTPUT_FRACTION:.0%} of the point's final VDDH |
| X before VDD loss | at least {1 - OUTPUT_FRACTION:.0%} of VDDH |
| settled voltage across any thin-oxide terminal pair with VDD off | at most {THIN_OXIDE_CEILING} V |
| tpLH and tpHL, every load and ramp | at most {DELAY_CEILING * 1e12:.0f} ps |
| duty-cycle distortion at 500 MHz, either sign | at most {DUTY_DISTORTION_CEILING:.0%} |

Saturation is judged with the vdss operating-point value of the PSP model, not with VGS minus the threshold voltage. Delays run from 50% of the input swing to 50% of the output swing on the second rising and falling input edges. The delay limit is the datasheet's, applied here to the schematic so that a miss shows before layout, and the extracted netlist must meet it again. The rise/fall mismatch, the 100 MHz distortion and the change of delay with VDDH are listed but not judged here. Duty-cycle distortion is the output high time minus the low time over their sum, so a positive value means a long high phase. When the output does not complete a measured cycle, the clock run has no value to report and the point fails.

## Results

{markdown_table(table(reports))}

The largest thin-oxide voltage with VDD off was found at {thin}.

## Misses

{missed_text}
"""
    path.write_text(text)


DATASHEET = ROOT / "doc" / "datasheet.md"
SECTION_BEGIN = "<!-- pre-layout figures: begin, written by python3 -m spshift.prelayout -->"
SECTION_END = "<!-- pre-layout figures: end -->"


def replace_section(path, begin, end, body):
    """Replace the text between one begin marker and one end marker of a generated document."""
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{path} needs exactly one generated section between {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)


def write_datasheet_section(reports, path):
    """Replace the generated pre-layout section of the datasheet."""
    missed = failures(reports)
    missed_text = "\n".join(f"- {line}" for line in missed) if missed else "Every check passed at every point."
    body = f"""
These figures come from `{COMMAND}` on the schematic netlist `netlists/{CELL}.spice`, before extraction. The points, stimuli and limits of that bench are described in `doc/prelayout.md`.

{markdown_table(table(reports))}

Misses of the pre-layout bench:

{missed_text}
"""
    replace_section(path, SECTION_BEGIN, SECTION_END, body)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"pre-layout bench of {CELL}")
    parser.add_argument("--points", nargs="*", help="subset of point names")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--no-doc", action="store_true", help="leave doc/prelayout.md alone")
    arguments = parser.parse_args(argv)

    points = POINTS
    if arguments.points:
        unknown = set(arguments.points) - {point.name for point in POINTS}
        if unknown:
            parser.error(f"unknown points: {', '.join(sorted(unknown))}")
        points = tuple(point for point in POINTS if point.name in arguments.points)

    BUILD.mkdir(parents=True, exist_ok=True)
    reports = run_all(points, BUILD, arguments.workers)
    (BUILD / "report.json").write_text(json.dumps(reports, indent=2) + "\n")
    print(text_table(table(reports)))
    for line in failures(reports):
        print(f"prelayout: miss {line}")
    if not arguments.no_doc:
        write_doc(reports, DOC)
        print(f"prelayout: wrote {DOC.relative_to(ROOT)}")
        if not arguments.points:
            write_datasheet_section(reports, DATASHEET)
            print(f"prelayout: wrote the pre-layout section of {DATASHEET.relative_to(ROOT)}")
    return 0 if all(report["pass"] for report in reports.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
