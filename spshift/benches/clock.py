"""Clock bench figures"""

import os
import re
import sys

import numpy as np

from spshift.benches import waveform as wf

# Periods of benches/clock.sp, settling and then measured
SETTLE_PERIODS = 5
MEASURED_PERIODS = 10

# Whole periods timed, leaving room for a cell slower than a period before the run stops
MEASURED_WHOLE = MEASURED_PERIODS - 2

# Largest departure of the period of A from the one signoff asked for
PERIOD_TOLERANCE = 0.01

# Largest departure of a period of X from the one of A
FOLLOW_TOLERANCE = 0.10

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")

PERCENT = 100


def spice_number(name, text):
    """Value of a SPICE number with an optional scale suffix, such as 2n."""
    if text is None:
        raise wf.BenchError(f"{name} is not set; run this through signoff")
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise wf.BenchError(f"{name} = {text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def whole_periods(found, start, name):
    """Crossing times of MEASURED_WHOLE periods, falling, rising, falling and so on, from the first fall after start."""
    falls = [index for index, crossing in enumerate(found) if not crossing.rising and crossing.time >= start]
    if not falls:
        raise wf.BenchError(f"{name} does not fall after the settling periods")
    times = [crossing.time for crossing in found[falls[0]:falls[0] + 2 * MEASURED_WHOLE + 1]]
    if len(times) != 2 * MEASURED_WHOLE + 1:
        raise wf.BenchError(f"{name} completes {(len(times) - 1) // 2} of {MEASURED_WHOLE} measured periods")
    return np.array(times)


def distortion(times):
    """Signed (high time - low time) / period and the period, for each period of falling-edge times."""
    falls = times[0::2]
    rises = times[1::2]
    low = rises - falls[:-1]
    high = falls[1:] - rises
    return (high - low) / (high + low), high + low


def measure(waves, vdd, vddh, period):
    """Return the clock figures of one run."""
    time = wf.vector(waves, "time")
    a = wf.vector(waves, "v(a)")
    x = wf.vector(waves, "v(x)")

    # count the rising edges of A
    a_edges = wf.crossings(time, a, vdd / 2)
    rises = [crossing for crossing in a_edges if crossing.rising]
    expected = SETTLE_PERIODS + MEASURED_PERIODS + 1
    if len(rises) != expected:
        raise wf.BenchError(f"A rises {len(rises)} times, {expected} expected for "
                            f"{SETTLE_PERIODS} settling and {MEASURED_PERIODS} measured periods")

    # Time each signal by its own edges, because the cell may be slower than half a period.
    start = rises[SETTLE_PERIODS].time
    a_times = whole_periods(a_edges, start, "A")
    x_times = whole_periods(wf.crossings(time, x, vddh / 2), start, "X")
    a_distortion, a_periods = distortion(a_times)
    x_distortion, x_periods = distortion(x_times)

    # period of A against the one asked for
    drift = np.max(np.abs(a_periods / period - 1))
    if drift > PERIOD_TOLERANCE:
        raise wf.BenchError(f"a period of A is {drift:.1%} off the {period * 1e9:g} ns asked for")

    # X must follow every period of A and reach both levels
    slip = np.max(np.abs(x_periods / period - 1))
    if slip > FOLLOW_TOLERANCE:
        raise wf.BenchError(f"X does not follow A: a period of X is {slip:.0%} off the period of A")
    inside = (time >= x_times[0]) & (time <= x_times[-1])
    wf.check_levels(time[inside], x[inside], x_times[1:-1], vddh)

    added = float(np.mean(x_distortion) - np.mean(a_distortion))
    return {
        "dcd_pct": abs(added) * PERCENT,
        "dcd_signed_pct": added * PERCENT,
        "a_dcd_pct": float(np.mean(a_distortion)) * PERCENT,
        "x_dcd_pct": float(np.mean(x_distortion)) * PERCENT,
        "periods": float(MEASURED_WHOLE),
    }


def report(waves, vdd, vddh):
    period = spice_number("SIGNOFF_PERIOD", os.environ.get("SIGNOFF_PERIOD"))
    for name, value in measure(waves, vdd, vddh, period).items():
        wf.emit(name, value)


def main():
    return wf.post("clock", "clock.txt", report)


if __name__ == "__main__":
    sys.exit(main())
