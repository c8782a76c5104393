"""Supply ripple bench figures"""

import math
import sys

import numpy as np

from spshift.benches import waveform as wf

# Warm-up periods of A and measured edges of each kind in benches/ripple.sp
WARMUP = 8
EDGES = 8

# VDDH sine of the deck
RIPPLE_AMPLITUDE = 0.1
RIPPLE_FREQUENCY = 10e6

# Tolerances on the sine that the deck wrote
AMPLITUDE_TOLERANCE = 0.05
RESIDUAL_LIMIT = 0.005
SPACING_TOLERANCE_DEG = 2.0

PS = 1e12


def fit_ripple(time, supply, nominal):
    """Return the phase offset in radians of the VDDH sine, after checking its amplitude and shape."""
    angle = 2 * math.pi * RIPPLE_FREQUENCY * time
    basis = np.column_stack((np.sin(angle), np.cos(angle)))
    (sine, cosine), *_ = np.linalg.lstsq(basis, supply - nominal, rcond=None)
    amplitude = math.hypot(sine, cosine)
    if abs(amplitude - RIPPLE_AMPLITUDE) > AMPLITUDE_TOLERANCE * RIPPLE_AMPLITUDE:
        raise wf.BenchError(f"VDDH ripple is {amplitude * 1e3:.1f} mV, "
                            f"{RIPPLE_AMPLITUDE * 1e3:g} mV expected around {nominal:g} V")
    residual = float(np.max(np.abs(supply - nominal - basis @ (sine, cosine))))
    if residual > RESIDUAL_LIMIT:
        raise wf.BenchError(f"VDDH departs {residual * 1e3:.1f} mV from a "
                            f"{RIPPLE_FREQUENCY / 1e6:g} MHz sine")
    return math.atan2(cosine, sine)


def phase_deg(moment, offset):
    return math.degrees(2 * math.pi * RIPPLE_FREQUENCY * moment + offset) % 360


def check_spread(name, phases):
    """Edges of one kind must sit evenly around the period of the sine."""
    if len(phases) != EDGES:
        raise wf.BenchError(f"{len(phases)} {name} edges, {EDGES} expected")
    ordered = sorted(phases)
    gaps = np.diff(ordered + [ordered[0] + 360])
    spacing = 360 / EDGES
    if np.max(np.abs(gaps - spacing)) > SPACING_TOLERANCE_DEG:
        raise wf.BenchError(f"{name} edges are not spread evenly over the ripple period "
                            f"(gaps {', '.join(f'{gap:.1f}' for gap in gaps)} degrees)")


def evaluate(waves, vdd, vddh):
    """Return the figures of one ripple run, delays in seconds."""
    time = wf.vector(waves, "time")
    a = wf.vector(waves, "v(a)")
    x = wf.vector(waves, "v(x)")
    supply = wf.vector(waves, "v(vddh)")
    offset = fit_ripple(time, supply, vddh)

    # pair edges, X judged against the moving VDDH
    edges = wf.follow(time, a, x, vdd / 2, supply / 2, supply)
    if len(edges) != 2 * (WARMUP + EDGES):
        raise wf.BenchError(f"{len(edges)} edges of A, {2 * (WARMUP + EDGES)} expected "
                            f"({WARMUP} warm-up periods and {EDGES} measured)")

    # drop the warm-up periods
    measured = {"tplh": [], "tphl": []}
    for edge in edges[2 * WARMUP:]:
        kind = "tplh" if edge.rising else "tphl"
        measured[kind].append((phase_deg(edge.input_time, offset), edge.delay))
    check_spread("rising", [phase for phase, _ in measured["tplh"]])
    check_spread("falling", [phase for phase, _ in measured["tphl"]])

    figures = {}
    for kind, points in measured.items():
        delays = [delay for _, delay in points]
        figures[f"{kind}_pp"] = max(delays) - min(delays)
        figures[f"{kind}_mean"] = float(np.mean(delays))
    figures["edges"] = EDGES
    figures["points"] = measured
    return figures


def report(figures):
    # judged rows
    wf.emit("tplh_pp_ps", figures["tplh_pp"], PS)
    wf.emit("tphl_pp_ps", figures["tphl_pp"], PS)

    # labelled figures, one delay for each phase of the sine
    wf.emit("tplh_mean_ps", figures["tplh_mean"], PS)
    wf.emit("tphl_mean_ps", figures["tphl_mean"], PS)
    wf.emit("edges", figures["edges"])
    for kind, points in figures["points"].items():
        for phase, delay in points:
            wf.emit(f"{kind}_{round(phase) % 360:03d}deg_ps", delay, PS)


def main():
    return wf.post("ripple", "ripple.txt", lambda waves, vdd, vddh: report(evaluate(waves, vdd, vddh)))


if __name__ == "__main__":
    sys.exit(main())
