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

PS = 1e12


def measure(waves, vdd, vddh, a_node, x_node, instance=None):
    """Figures of one cell driven through one rising and one falling edge of A."""
    time = wf.vector(waves, "time")
    a = wf.vector(waves, f"v({a_node})")
    x = wf.vector(waves, f"v({x_node})")
    edges = wf.follow(time, a, x, vdd / 2, vddh / 2, vddh, name=x_node)
    if len(edges) != 2:
        raise wf.BenchError(f"{x_node}: {len(edges)} edges of A, one rising and one falling expected")
    rise, fall = edges
    figures = {
        "tplh": rise.delay,
        "tphl": fall.delay,
        "skew": rise.delay - fall.delay,
        "a_rise": wf.transition_time(time, a, 0.2 * vdd, 0.8 * vdd, rise.input_time, True),
        "a_fall": wf.transition_time(time, a, 0.2 * vdd, 0.8 * vdd, fall.input_time, False),
    }

    # least gate drive of the pair while A switches
    if instance:
        ap = wf.vector(waves, f"v({instance}.ap)")
        an = wf.vector(waves, f"v({instance}.an)")
        figures["gate_overlap"] = float(np.min(np.maximum(ap, an))) / vdd
    return figures


def evaluate(waves, vdd, vddh):
    """Return {variant: figures} for every drive variant."""
    return {name: measure(waves, vdd, vddh, a_node, x_node, instance)
            for name, a_node, x_node, instance in VARIANTS}


def report(results):
    # rows judge every variant
    for figures in results.values():
        wf.emit("tplh_ps", figures["tplh"], PS)
        wf.emit("tphl_ps", figures["tphl"], PS)
        wf.emit("mismatch_ps", abs(figures["skew"]), PS)

    # labelled figures for the datasheet
    for name, figures in results.items():
        wf.emit(f"tplh_{name}_ps", figures["tplh"], PS)
        wf.emit(f"tphl_{name}_ps", figures["tphl"], PS)
        wf.emit(f"skew_{name}_ps", figures["skew"], PS)
        wf.emit(f"a_rise_{name}_ps", figures["a_rise"], PS)
        wf.emit(f"a_fall_{name}_ps", figures["a_fall"], PS)
        wf.emit(f"gate_overlap_{name}_pct", figures["gate_overlap"], 100)


def main():
    return wf.post("delay", "delay.txt", lambda waves, vdd, vddh: report(evaluate(waves, vdd, vddh)))


if __name__ == "__main__":
    sys.exit(main())
