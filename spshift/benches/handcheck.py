"""Hand checks of the bench figures"""

import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spshift.benches import ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
RUN = ROOT / "build" / "signoff" / "spshift"
PENDING = ROOT / "signoff" / "pending"
BUILD = ROOT / "build" / "handcheck"
DECKS = ROOT / "benches" / "handcheck"
CELL = "sp_lsup_cm_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
COMMAND = "python3 -m spshift.benches.handcheck"

# The one point of every hand check
POINT = ngspice.Point("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 3.3, 25)
CORNER = "tt"

# Clock period of the 100 MHz run
CLOCK_PERIOD_PS = 10000.0

# Tolerances, tight enough to catch a factor of 2 or a swapped edge
DELAY_TOLERANCE_PS = 3.0
DUTY_TOLERANCE_PCT = 0.05
RIPPLE_MEASURE_TOLERANCE_PS = 0.3
RIPPLE_TOLERANCE_PS = 1.0
RIPPLE_TOLERANCE_SHARE = 0.25


class CheckError(Exception):
    """A hand check that cannot be made."""


def printed_figures(path):
    """Return {name: value} of the `name = number` lines that a bench's post printed."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no bench output {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"{path}: unparsed figure line {line!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: figure {match.group(1)} is not finite")
        figures.setdefault(match.group(1), value)
    if not figures:
        raise CheckError(f"{path}: no figures")
    return figures


def figure(figures, name, source):
    if name not in figures:
        raise CheckError(f"{source} printed no {name}")
    return figures[name]


def bench_figures(run, bench, folder):
    """Figures of one bench run of the signoff run folder."""
    path = Path(run) / "spec" / bench / folder / "post.log"
    return printed_figures(path), f"{bench}/{folder}"


def compare(key, name, measured, reference, tolerance):
    difference = measured - reference
    return {"key": key, "name": name, "measured": measured, "reference": reference,
            "difference": difference, "tolerance": tolerance,
            "pass": abs(difference) <= tolerance}


def listed_misses(path):
    """Return {key: reason} of the handcheck rows of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no pending list {path}")
    misses = {}
    for line in path.read_text().splitlines():
        if not line.startswith("handcheck:"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise CheckError(f"pending row without a reason: {line!r}")
        misses[fields[0].split(":", 1)[1]] = fields[1].strip()
    return misses


# second simulations

def simulate(deck, run):
    """Run one deck of benches/handcheck on the extracted cell at the hand-check point."""
    folder = BUILD / run
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not NETLIST.is_file():
        raise CheckError(f"no extracted netlist {NETLIST.relative_to(ROOT)}; run make first")
    kit = ngspice.prepare_spiceinit(folder)
    shutil.copy(DECKS / deck, folder / "deck.sp")
    shutil.copy(NETLIST, folder / "cell.spice")
    (folder / "point.inc").write_text(ngspice.point_include(POINT, {}))
    try:
        return ngspice.simulate(folder), folder
    except ngspice.BenchError as error:
        raise CheckError(str(error)) from None


# the checks

def check_delay(run):
    """Delay bench's 20 ps, 20 fF edges against ngspice measures of a second deck."""
    figures, source = bench_figures(run, "delay", CORNER)
    log, _ = simulate("delay.sp", "delay")
    try:
        second = ngspice.parse_results(log, ("tplh", "tphl"))
    except ngspice.BenchError as error:
        raise CheckError(f"second delay run: {error}") from None
    return [
        compare("delay_tplh", "tpLH, 20 ps ramp, 20 fF (ps)", figure(figures, "tplh_fast20_ps", source),
                second["tplh"] * 1e12, DELAY_TOLERANCE_PS),
        compare("delay_tphl", "tpHL, 20 ps ramp, 20 fF (ps)", figure(figures, "tphl_fast20_ps", source),
                second["tphl"] * 1e12, DELAY_TOLERANCE_PS),
    ]


def expected_distortion(tplh_ps, tphl_ps, period_ps):
    """Signed distortion in % that unequal delays add to a 50% clock."""
    return 200.0 * (tphl_ps - tplh_ps) / period_ps


def duty_results(measured, clocked, isolated):
    """Compare a signed 100 MHz distortion with the one that clocked and isolated (tpLH, tpHL) pairs give."""
    return [
        compare("duty_clocked", "signed distortion at 100 MHz against clocked edges (%)",
                measured, expected_distortion(*clocked, CLOCK_PERIOD_PS), DUTY_TOLERANCE_PCT),
        compare("duty_delay_bench", "signed distortion at 100 MHz against the delay bench (%)",
                measured, expected_distortion(*isolated, CLOCK_PERIOD_PS), DUTY_TOLERANCE_PCT),
    ]


def check_duty(run):
    """100 MHz distortion against 2 (tpHL - tpLH) / T, from clocked edges and from the delay bench."""
    clock, clock_source = bench_figures(run, "clock", f"{CORNER}_period_10n")
    delays, delay_source = bench_figures(run, "delay", CORNER)
    measured = figure(clock, "dcd_signed_pct", clock_source)
    isolated = (figure(delays, "tplh_drive20_ps", delay_source), figure(delays, "tphl_drive20_ps", delay_source))

    # edges of the same clock in a second deck, measured by ngspice
    log, _ = simulate("clock.sp", "clock")
    try:
        second = ngspice.parse_results(log, ("tplh", "tphl"))
    except ngspice.BenchError as error:
        raise CheckError(f"second clock run: {error}") from None
    return duty_results(measured, (second["tplh"] * 1e12, second["tphl"] * 1e12), isolated)


def spread(values):
    return max(values) - min(values)


def ripple_figures(run):
    figures, source = bench_figures(run, "ripple", CORNER)
    return {edge: figure(figures, f"{edge}_pp_ps", source) for edge in ("tplh", "tphl")}


def ripple_measure_results(bench, measured):
    """Compare the ripple bench's peak-to-peak delays with ngspice measures of the same stimulus."""
    return [compare(f"ripple_measures_{edge}", f"{label} peak to peak, ripple against ngspice measures (ps)",
                    bench[edge], measured[edge], RIPPLE_MEASURE_TOLERANCE_PS)
            for edge, label in (("tplh", "tpLH"), ("tphl", "tpHL"))]


def ripple_step_results(bench, stepped):
    """Compare the ripple bench's peak-to-peak delays with their change over DC steps of VDDH."""
    return [compare(f"ripple_steps_{edge}", f"{label} peak to peak, ripple against VDDH steps (ps)",
                    bench[edge], stepped[edge],
                    max(RIPPLE_TOLERANCE_PS, RIPPLE_TOLERANCE_SHARE * abs(stepped[edge])))
            for edge, label in (("tplh", "tpLH"), ("tphl", "tpHL"))]


def check_ripple_measures(run):
    """The ripple deck again, each measured edge by an ngspice measure."""
    from spshift.benches import ripple

    bench = ripple_figures(run)
    log, _ = simulate("ripple.sp", "ripple")
    numbers = range(ripple.WARMUP + 1, ripple.WARMUP + ripple.EDGES + 1)
    names = [f"{edge}_{number}" for edge in ("tplh", "tphl") for number in numbers]
    try:
        edges = ngspice.parse_results(log, names)
    except ngspice.BenchError as error:
        raise CheckError(f"second ripple run: {error}") from None
    measured = {edge: spread([edges[f"{edge}_{number}"] for number in numbers]) * 1e12
                for edge in ("tplh", "tphl")}
    return ripple_measure_results(bench, measured)


def check_ripple_steps(run):
    """Three cells at VDDH - 0.1 V, VDDH and VDDH + 0.1 V."""
    from spshift.benches import vddh_step

    bench = ripple_figures(run)
    _, folder = simulate("vddh_step.sp", "vddh_step")
    try:
        step = vddh_step.evaluate_folder(folder, POINT.vdd, POINT.vddh)
    except vddh_step.wf.BenchError as error:
        raise CheckError(f"VDDH step run: {error}") from None
    return ripple_step_results(bench, {edge: step[f"{edge}_step_ps"] for edge in ("tplh", "tphl")})


CHECKS = (
    ("ripple_steps", check_ripple_steps),
    ("ripple_measures", check_ripple_measures),
    ("duty", check_duty),
    ("delay", check_delay),
)


def table(results):
    lines = ["| Check | Bench | Second figure | Difference | Tolerance | Result |",
             "|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item['name']} | {item['measured']:.3f} | {item['reference']:.3f} | "
                     f"{item['difference']:+.3f} | {item['tolerance']:.3f} | {item['result']} |")
    return "\n".join(lines)


def judge(results, misses):
    """Mark each result pass, FAIL or listed miss; return the problems that fail the run."""
    problems = []
    for item in results:
        listed = item["key"] in misses
        if item["pass"] and listed:
            item["result"] = "pass, but listed"
            problems.append(f"{item['key']} passes, so its row handcheck:{item['key']} must leave the pending list")
        elif item["pass"]:
            item["result"] = "pass"
        elif listed:
            item["result"] = "listed miss"
        else:
            item["result"] = "FAIL"
            problems.append(f"{item['key']}: {item['name']} differs by {item['difference']:+.3f}")
    known = {item["key"] for item in results}
    for key in misses:
        if key not in known:
            problems.append(f"pending row handcheck:{key} names no check that ran")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"hand checks of the {CELL} bench figures")
    parser.add_argument("--run", default=str(RUN), help="signoff run folder")
    parser.add_argument("--pending", default=str(PENDING), help="pending list with the listed misses")
    parser.add_argument("--checks", nargs="*", choices=[name for name, _ in CHECKS])
    parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)

    results = []
    errors = []
    chosen = [(name, check) for name, check in CHECKS if not arguments.checks or name in arguments.checks]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = []
        for name, check in chosen:
            print(f"handcheck: {name} at {CORNER}", flush=True)
            futures.append((name, pool.submit(check, arguments.run)))
        for name, future in futures:
            try:
                results.extend(future.result())
                print(f"handcheck: {name} done", flush=True)
            except CheckError as error:
                errors.append(f"{name}: {error}")
                print(f"handcheck: {name} cannot be made: {error}", flush=True)
    try:
        misses = listed_misses(arguments.pending)
    except CheckError as error:
        errors.append(str(error))
        misses = {}
    if arguments.checks:
        misses = {key: reason for key, reason in misses.items()
                  if any(key.startswith(name) for name in arguments.checks)}
    problems = errors + judge(results, misses)

    text = table(results)
    print(text)
    for item in results:
        if item["result"] == "listed miss":
            print(f"handcheck: listed miss {item['key']}: {misses[item['key']]}")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "report.md").write_text(text + "\n" + "".join(f"\nproblem: {line}" for line in problems) + "\n")
    for line in problems:
        print(f"handcheck: FAIL {line}")
    if problems or not results:
        print("handcheck: FAIL")
        return 1
    print("handcheck: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
