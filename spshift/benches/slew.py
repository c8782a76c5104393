"""Mismatch against input slew"""

import sys

from spshift.benches import delay
from spshift.benches import waveform as wf

# 20% to 80% input slews of benches/slew.sp, in ps
SLEWS_PS = (20, 100, 200, 500, 1000, 2500)

# Measured A slew may differ from the ramp's by this share
SLEW_TOLERANCE = 0.02


def evaluate(runs, vdd, vddh):
    """Return {slew in ps: figures} for every ramp."""
    results = {}
    for slew in SLEWS_PS:
        figures = delay.measure(runs, vdd, vddh, f"a_slew{slew}", f"x_slew{slew}")

        # the ramp must be the one asked for
        for edge in ("a_rise", "a_fall"):
            measured = figures[edge] * delay.PS
            if abs(measured - slew) > SLEW_TOLERANCE * slew:
                raise wf.BenchError(f"A of the {slew} ps ramp has a {edge[2:]} time of {measured:.1f} ps")
        results[slew] = figures
    return results


def report(results):
    # stretch row over every slew and both histories
    for history in delay.HISTORIES:
        for figures in results.values():
            wf.emit("mismatch_ps", abs(figures[history]["skew"]), delay.PS)

    # labelled figures for the datasheet
    for slew, figures in results.items():
        for history in delay.HISTORIES:
            for figure in ("tplh", "tphl", "skew"):
                wf.emit(f"{figure}_slew{slew}_{history}_ps", figures[history][figure], delay.PS)


def main():
    return wf.post_runs("slew", delay.RUNS, lambda runs, vdd, vddh: report(evaluate(runs, vdd, vddh)))


if __name__ == "__main__":
    sys.exit(main())
