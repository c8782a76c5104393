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

# Pulses on either side of the least pulse width, and the share of VDDH that X must reach to follow one
PULSE_LONG = 1.1
PULSE_SHORT = 0.7
PULSE_REACH = 0.9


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


def bench_figures(run, bench, folder, log="post.log"):
    """Figures of one bench run of the signoff run folder; a command bench writes command.log."""
    path = Path(run) / "spec" / bench / folder / log
    return printed_figures(path), f"{bench}/{folder}"


def compare(key, name, measured, reference, tolerance):
    difference = measured - reference
    return {"key": key, "name": name, "measured": measured, "reference": reference,
            "difference": difference, "tolerance": tolerance,
            "pass": abs(difference) <= tolerance}


def below(key, name, measured, bound):
    """A figure that must stay below a bound; the bound stands in the second column."""
    return {"key": key, "name": name, "measured": measured, "reference": bound, "difference": measured - bound,
            "tolerance": 0.0, "pass": measured < bound}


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

def simulate(deck, run, extra=None):
    """Run one deck of benches/handcheck on the extracted cell at the hand-check point."""
    folder = BUILD / run
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not NETLIST.is_file():
        raise CheckError(f"no extracted netlist {NETLIST.relative_to(ROOT)}; run make first")
    try:
        ngspice.prepare_spiceinit(folder)
        shutil.copy(DECKS / deck, folder / "deck.sp")
        shutil.copy(NETLIST, folder / "cell.spice")
        (folder / "point.inc").write_text(ngspice.point_include(POINT, extra or {}))
        return ngspice.simulate(folder), folder
    except ngspice.BenchError as error:
        raise CheckError(str(error)) from None


def measured_results(deck, run, names, extra=None):
    """RESULT figures of one second deck."""
    log, _ = simulate(deck, run, extra)
    try:
        return ngspice.parse_results(log, names)
    except ngspice.BenchError as error:
        raise CheckError(f"second {run} run: {error}") from None


# the checks

def check_delay(run):
    """Delay bench's 20 ps, 20 fF edges, settled and clocked, against ngspice measures of separate decks."""
    figures, source = bench_figures(run, "delay", CORNER)
    rise = measured_results("delay_rise.sp", "delay_rise", ("tplh",))
    fall = measured_results("delay_fall.sp", "delay_fall", ("tphl",))
    clocked = measured_results("delay_clocked.sp", "delay_clocked", ("tplh", "tphl"))
    second = {"settled": {"tplh": rise["tplh"], "tphl": fall["tphl"]}, "clocked": clocked}
    return [compare(f"delay_{history}_{edge}", f"{label}, {history}, 20 ps ramp, 20 fF (ps)",
                    figure(figures, f"{edge}_fast20_{history}_ps", source), second[history][edge] * 1e12,
                    DELAY_TOLERANCE_PS)
            for history in ("settled", "clocked") for edge, label in (("tplh", "tpLH"), ("tphl", "tpHL"))]


def history_results(history, delays):
    """Compare the history bench's settled and 10 ns delays with the delay bench's settled and clocked ones."""
    results = []
    for key, label, other in (("settled", "settled", "settled"), ("10ns", "after 10 ns idle", "clocked")):
        for edge, name in (("tplh", "tpLH"), ("tphl", "tpHL")):
            results.append(compare(f"history_{key}_{edge}", f"{name} {label}, history against delay bench {other} (ps)",
                                   history[f"{edge}_{key}"], delays[f"{edge}_{other}"], DELAY_TOLERANCE_PS))
    return results


def pulse_results(found):
    """X follows pulses longer than the least pulse width and misses pulses well below it."""
    reach = {}
    for width in ("long", "short"):
        reach[width] = min(found[f"{width}_up_peak"], 1 - found[f"{width}_down_dip"],
                           1 - found[f"{width}_up_end"], found[f"{width}_down_end"])
    return [
        compare("pulse_long", f"X swing at {PULSE_LONG:g} times the least pulse width, share of VDDH",
                reach["long"], 1.0, 1 - PULSE_REACH),
        below("pulse_short", f"X swing at {PULSE_SHORT:g} times the least pulse width, share of VDDH (below)",
              reach["short"], PULSE_REACH),
    ]


def check_history(run):
    """History bench against the delay bench, and its least pulse width against pulses of a second deck."""
    history, source = bench_figures(run, "history", CORNER, "command.log")
    delays, delay_source = bench_figures(run, "delay", CORNER)
    found = {f"{edge}_{key}": figure(history, f"{edge}_{name}_ps", source)
             for edge in ("tplh", "tphl") for key, name in (("settled", "settled"), ("10ns", "idle_10ns"))}
    bench = {f"{edge}_{other}": figure(delays, f"{edge}_drive5_{other}_ps", delay_source)
             for edge in ("tplh", "tphl") for other in ("settled", "clocked")}
    least = figure(history, "least_pulse_settled_ps", source) * 1e-12
    widths = {"long_width": f"{PULSE_LONG * least:.6g}", "short_width": f"{PULSE_SHORT * least:.6g}"}
    names = tuple(f"{width}_{item}" for width in ("long", "short")
                  for item in ("up_peak", "up_end", "down_dip", "down_end"))
    return history_results(found, bench) + pulse_results(measured_results("pulse.sp", "pulse", names, widths))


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
    isolated = (figure(delays, "tplh_drive20_settled_ps", delay_source),
                figure(delays, "tphl_drive20_settled_ps", delay_source))

    # edges of the same clock in a second deck, measured by ngspice
    second = measured_results("clock.sp", "clock", ("tplh", "tphl"))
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
    numbers = range(ripple.WARMUP + 1, ripple.WARMUP + ripple.EDGES + 1)
    names = [f"{edge}_{number}" for edge in ("tplh", "tphl") for number in numbers]
    edges = measured_results("ripple.sp", "ripple", names)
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
    ("history", check_history),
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
