"""Delay bench figures"""

import sys

import numpy as np

from spshift.benches import waveform as wf

# Drive variants of benches/delay.sp: name, A node, X node, instance
VARIANTS = (
    ("drive5", "a_drive5", "x_drive5", "xdrive5"),
    ("drive20", "a_drive20", "x_drive20", "xdrive20"),
    ("fast5", "a_fast", "x_fast5", "xfast5"),
    ("fast20", "a_fast", "x_fast20", "xfast20"),
    ("slow5", "a_slow", "x_slow5", "xslow5"),
    ("slow20", "a_slow", "x_slow20", "xslow20"),
)

# Runs of the deck: a settled rising edge, a settled falling edge and a clock
RUNS = {"rise": "rise.txt", "fall": "fall.txt", "clocked": "clocked.txt"}
HISTORIES = ("settled", "clocked")

# Clocked run: edges of A 10 ns apart, of which the third and fourth are timed
CLOCK_HALF = 10e-9
CLOCK_EDGES = 4
SPACING_TOLERANCE = 0.01

PS = 1e12


def single_edge(waves, vdd, vddh, a_node, x_node, rising):
    """The one edge of a settled run, in the sense asked for."""
    time = wf.vector(waves, "time")
    a = wf.vector(waves, f"v({a_node})")
    edges = wf.follow(time, a, wf.vector(waves, f"v({x_node})"), vdd / 2, vddh / 2, vddh, name=x_node)
    sense = "rising" if rising else "falling"
    if len(edges) != 1 or edges[0].rising != rising:
        raise wf.BenchError(f"{x_node}: the settled {sense} run has {len(edges)} edges of A, one {sense} expected")
    edge = edges[0]
    low, high = 0.2 * vdd, 0.8 * vdd
    return edge, wf.transition_time(time, a, low, high, edge.input_time, rising)


def clocked_edges(waves, vdd, vddh, a_node, x_node, half=CLOCK_HALF):
    """The timed rising and falling edges of the clocked run, each half a period after the last edge."""
    time = wf.vector(waves, "time")
    a = wf.vector(waves, f"v({a_node})")
    edges = wf.follow(time, a, wf.vector(waves, f"v({x_node})"), vdd / 2, vddh / 2, vddh, name=x_node)
    if len(edges) != CLOCK_EDGES or not edges[0].rising:
        raise wf.BenchError(f"{x_node}: the clocked run has {len(edges)} edges of A, "
                            f"{CLOCK_EDGES} from a rising one expected")
    for before, after in zip(edges[1:], edges[2:]):
        spacing = after.input_time - before.input_time
        if abs(spacing / half - 1) > SPACING_TOLERANCE:
            raise wf.BenchError(f"{x_node}: clocked edges of A are {spacing * 1e9:.3f} ns apart, "
                                f"{half * 1e9:g} ns expected")
    return edges[-2], edges[-1]


def gate_overlap(runs, vdd, instance):
    """Least of the larger pair gate over VDD in every run."""
    least = []
    for waves in runs.values():
        ap = wf.vector(waves, f"v({instance}.ap)")
        an = wf.vector(waves, f"v({instance}.an)")
        least.append(float(np.min(np.maximum(ap, an))))
    return min(least) / vdd


def measure(runs, vdd, vddh, a_node, x_node, instance=None, half=CLOCK_HALF):
    """Settled and clocked figures of one cell, {history: figures}."""
    rise, a_rise = single_edge(runs["rise"], vdd, vddh, a_node, x_node, True)
    fall, a_fall = single_edge(runs["fall"], vdd, vddh, a_node, x_node, False)
    clocked_rise, clocked_fall = clocked_edges(runs["clocked"], vdd, vddh, a_node, x_node, half)
    found = {}
    for history, (up, down) in (("settled", (rise, fall)), ("clocked", (clocked_rise, clocked_fall))):
        found[history] = {"tplh": up.delay, "tphl": down.delay, "skew": up.delay - down.delay}
    found["a_rise"] = a_rise
    found["a_fall"] = a_fall

    # least gate drive of the pair while A switches
    if instance:
        found["gate_overlap"] = gate_overlap(runs, vdd, instance)
    return found


def evaluate(runs, vdd, vddh):
    """Return {variant: figures} for every drive variant."""
    return {name: measure(runs, vdd, vddh, a_node, x_node, instance)
            for name, a_node, x_node, instance in VARIANTS}


def report(results):
    # rows judge every variant at both histories
    for history in HISTORIES:
        for figures in results.values():
            wf.emit("tplh_ps", figures[history]["tplh"], PS)
            wf.emit("tphl_ps", figures[history]["tphl"], PS)
            wf.emit("mismatch_ps", abs(figures[history]["skew"]), PS)

    # labelled figures for the datasheet
    for name, figures in results.items():
        for history in HISTORIES:
            for figure in ("tplh", "tphl", "skew"):
                wf.emit(f"{figure}_{name}_{history}_ps", figures[history][figure], PS)
        wf.emit(f"a_rise_{name}_ps", figures["a_rise"], PS)
        wf.emit(f"a_fall_{name}_ps", figures["a_fall"], PS)
        if "gate_overlap" in figures:
            wf.emit(f"gate_overlap_{name}_pct", figures["gate_overlap"], 100)


def main():
    return wf.post_runs("delay", RUNS, lambda runs, vdd, vddh: report(evaluate(runs, vdd, vddh)))


if __name__ == "__main__":
    sys.exit(main())
