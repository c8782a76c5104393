"""VDDH step figures"""

import sys
from pathlib import Path

import numpy as np

from spshift.benches import waveform as wf
from spshift.benches.ripple import WARMUP

# Cells of benches/vddh_step.sp, VDDH lowered and raised by STEP
SUPPLIES = ("low", "nominal", "high")
STEP = 0.1

# Supplies must sit this close to their levels
SUPPLY_TOLERANCE = 1e-3

PS = 1e12


def flat_level(waves, name):
    values = wf.vector(waves, name)
    if np.ptp(values) > SUPPLY_TOLERANCE:
        raise wf.BenchError(f"{name} moves by {np.ptp(values) * 1e3:.1f} mV, a DC supply expected")
    return float(np.mean(values))


def step_figures(path):
    """Return the delays at each VDDH and their spreads, in seconds, from a vddh_step.txt file."""
    waves = wf.read_wrdata(path)
    time = wf.vector(waves, "time")
    vdd = flat_level(waves, "v(vdd)")

    # supplies one step apart
    levels = {supply: flat_level(waves, f"v(vddh_{supply})") for supply in SUPPLIES}
    for lower, upper in zip(SUPPLIES, SUPPLIES[1:]):
        if abs(levels[upper] - levels[lower] - STEP) > SUPPLY_TOLERANCE:
            raise wf.BenchError(f"VDDH {lower} and {upper} are {levels[upper] - levels[lower]:.3f} V apart, "
                                f"{STEP:g} V expected")

    # measured period after the warm-up of each cell
    figures = {"vdd": vdd, "vddh": levels}
    for supply in SUPPLIES:
        a = wf.vector(waves, f"v(a_{supply})")
        x = wf.vector(waves, f"v(x_{supply})")
        edges = wf.follow(time, a, x, vdd / 2, levels[supply] / 2, levels[supply], name=f"x_{supply}")
        if len(edges) != 2 * (WARMUP + 1):
            raise wf.BenchError(f"x_{supply}: {len(edges)} edges of A, {2 * (WARMUP + 1)} expected")
        rise, fall = edges[-2:]
        figures[f"tplh_{supply}"] = rise.delay
        figures[f"tphl_{supply}"] = fall.delay

    for kind in ("tplh", "tphl"):
        delays = [figures[f"{kind}_{supply}"] for supply in SUPPLIES]
        figures[f"{kind}_step"] = max(delays) - min(delays)
    return figures


def printed(figures):
    """Return the figures as the bench prints them, {name: value in ps or V}."""
    values = {"tplh_step_ps": figures["tplh_step"] * PS, "tphl_step_ps": figures["tphl_step"] * PS}
    for supply in SUPPLIES:
        values[f"vddh_{supply}_v"] = figures["vddh"][supply]
        values[f"tplh_{supply}_ps"] = figures[f"tplh_{supply}"] * PS
        values[f"tphl_{supply}_ps"] = figures[f"tphl_{supply}"] * PS
    return values


def evaluate_folder(folder, vdd, vddh):
    """Printed figures of the vddh_step.txt in folder, after checking that it ran at vdd and vddh."""
    figures = step_figures(Path(folder) / "vddh_step.txt")
    if abs(figures["vdd"] - vdd) > SUPPLY_TOLERANCE:
        raise wf.BenchError(f"VDD is {figures['vdd']:g} V, {vdd:g} V expected")
    if abs(figures["vddh"]["nominal"] - vddh) > SUPPLY_TOLERANCE:
        raise wf.BenchError(f"nominal VDDH is {figures['vddh']['nominal']:g} V, {vddh:g} V expected")
    return printed(figures)


def report(figures):
    for name, value in printed(figures).items():
        wf.emit(name, value)


def main(arguments):
    try:
        path = Path(arguments[0]) if arguments else wf.run_folder() / "vddh_step.txt"
        report(step_figures(path))
    except wf.BenchError as error:
        print(f"vddh_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
