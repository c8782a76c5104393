"""Edge history and least pulse width"""

import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from spshift.benches import ngspice
from spshift.benches import waveform as wf

# Standard driver into 5 fF
SOURCE_RAMP = 20e-12
LOAD = "5f"

# Timing of every run
START = 1e-9
WINDOW = 8e-9
MAX_STEP = "20p"

# The deck states its stop time to 0.1 fs
STOP_TOLERANCE = 1e-15

# Idle times after the least pulse width, up to 100 ns
IDLES = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9)

# Least pulse width, by a bisection of so many steps over a logarithmic range
WIDTH_LOW = 100e-12
WIDTH_HIGH = 10e-9
SEARCH_STEPS = 6

# Periods of the clock in which the least pulse width is searched
SEARCH_PERIODS = 4

# Steady clocks: label, period and periods run, of which the last is timed
CLOCKS = (("500", 2e-9, 10), ("100", 10e-9, 8))

# The last two periods of a steady clock must agree this closely
SETTLE_TOLERANCE = 2e-12

PS = 1e12


class SimulationError(Exception):
    """An ngspice run that failed, so that no figure of the bench can stand."""


class NotFollowed(Exception):
    """X missed an edge of A, so that the figure has no value."""


@dataclass(frozen=True)
class Target:
    """Where and how the cell is simulated."""

    includes: tuple
    dut: str
    supplies: tuple = ()
    spiceinit: bool = True


@dataclass(frozen=True)
class Stimulus:
    """Edges of the source that drives one instance, from a settled start."""

    name: str
    high_first: bool
    edges: tuple


# decks

def pwl(stimulus):
    """PWL source with 0 to 100% ramps of SOURCE_RAMP centred on each edge."""
    level = "{vdd}" if stimulus.high_first else "0"
    points = [f"0 {level}"]
    for moment in stimulus.edges:
        after = "0" if level != "0" else "{vdd}"
        points.append(f"{spice_time(moment - SOURCE_RAMP / 2)} {level}")
        points.append(f"{spice_time(moment + SOURCE_RAMP / 2)} {after}")
        level = after
    return "pwl(" + " ".join(points) + ")"


def spice_time(seconds):
    return f"{seconds * 1e12:.4f}p"


def stop_time(stimuli):
    return max(stimulus.edges[-1] for stimulus in stimuli) + WINDOW


def deck(title, target, stimuli, probes=()):
    lines = [title] + [f".include {path}" for path in target.includes] + [
        "",
        "* Standard driver, two inverters sized as sg13g2_inv_1",
        ".subckt driver_inv y a vdd vss",
        "xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1",
        "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1",
        ".ends",
        "",
        "vdd vdd 0 {vdd}",
        "vddh vddh 0 {vddh}",
        *target.supplies,
    ]
    vectors = []
    for stimulus in stimuli:
        name = stimulus.name
        lines += [
            "",
            f"vsource_{name} source_{name} 0 {pwl(stimulus)}",
            f"xinv_{name} mid_{name} source_{name} vdd 0 driver_inv",
            f"xbuf_{name} a_{name} mid_{name} vdd 0 driver_inv",
            target.dut.format(name=name, a=f"a_{name}", x=f"x_{name}"),
            f"cload_{name} x_{name} 0 {LOAD}",
        ]
        vectors += [f"v(a_{name})", f"v(x_{name})"]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {spice_time(stop_time(stimuli))} 0 {MAX_STEP}",
        "wrdata waves.txt " + " ".join(vectors + list(probes)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def simulate(target, folder, run, stimuli, probes=()):
    """Run one deck in its own folder; return its waveforms."""
    place = Path(folder) / run
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    (place / "deck.sp").write_text(deck(f"history run {run}", target, stimuli, probes))
    try:
        if target.spiceinit:
            ngspice.prepare_spiceinit(place)
        log = ngspice.simulate(place)
        problems = ngspice.failed_lines(log)
        if problems:
            raise SimulationError(f"ngspice in run {run}: {problems[0]}")
        waves = wf.read_wrdata(place / "waves.txt")
    except wf.BenchError as error:
        raise SimulationError(f"run {run}: {error}") from None
    stop = stop_time(stimuli)
    last = wf.vector(waves, "time")[-1]
    if last < stop - STOP_TOLERANCE:
        raise SimulationError(f"run {run} stopped at {last * 1e9:.4f} ns of {stop * 1e9:.4f} ns")
    return waves


def follow(waves, stimulus, vdd, vddh):
    """Edges of one instance; X must follow every edge of A."""
    time = wf.vector(waves, "time")
    a = wf.vector(waves, f"v(a_{stimulus.name})")
    x = wf.vector(waves, f"v(x_{stimulus.name})")
    edges = wf.follow(time, a, x, vdd / 2, vddh / 2, vddh, name="X")
    if len(edges) != len(stimulus.edges) or edges[0].rising == stimulus.high_first:
        raise wf.BenchError(f"A has {len(edges)} edges in run {stimulus.name}, {len(stimulus.edges)} expected")
    return edges


# stimuli

def pulses(width):
    """A positive pulse from the settled low state and a negative one from the settled high state."""
    edges = (START, START + width)
    return [Stimulus("positive", False, edges), Stimulus("negative", True, edges)]


def clock(half, periods, name="clock"):
    return [Stimulus(name, False, tuple(START + index * half for index in range(2 * periods)))]


def width_on_a(edges):
    """Longest interval between successive edges of A."""
    return max(after.input_time - before.input_time for before, after in zip(edges, edges[1:]))


# measurements

class Bench:
    """The history runs of one cell at one point."""

    def __init__(self, target, folder, vdd, vddh, progress=None):
        self.target = target
        self.folder = Path(folder)
        self.vdd = vdd
        self.vddh = vddh
        self.progress = progress or (lambda text: None)

    def trial(self, run, stimuli):
        """Edges of every instance, or the reason why X did not follow."""
        waves = simulate(self.target, self.folder, run, stimuli)
        try:
            found = {stimulus.name: follow(waves, stimulus, self.vdd, self.vddh) for stimulus in stimuli}
        except wf.BenchError as error:
            self.progress(f"{run}: X does not follow ({error})")
            return None, str(error)
        self.progress(f"{run}: X follows")
        return found, ""

    def search(self, label, make):
        """Least width that X follows, by a logarithmic bisection of SEARCH_STEPS steps."""
        low, high = WIDTH_LOW, WIDTH_HIGH
        best = None
        for _ in range(SEARCH_STEPS):
            middle = math.sqrt(low * high)
            found, _ = self.trial(f"{label}_{middle * PS:.0f}p", make(middle))
            if found:
                high, best = middle, (middle, found)
            else:
                low = middle
        if best is None:
            found, reason = self.trial(f"{label}_{WIDTH_HIGH * PS:.0f}p", make(WIDTH_HIGH))
            if not found:
                raise NotFollowed(f"X does not follow a width of {WIDTH_HIGH * 1e9:g} ns on A ({reason})")
            best = (WIDTH_HIGH, found)
        return best

    def pulse_width(self):
        """Least pulse width from a settled state, with the runs of that width."""
        width, found = self.search("pulse", pulses)
        return width, found, max(width_on_a(edges) for edges in found.values())

    def clock_width(self):
        """Least half period of a clock that X follows from a settled start."""
        _, found = self.search("clock", lambda half: clock(half, SEARCH_PERIODS))
        return max(width_on_a(edges) for edges in found.values())

    def idle_runs(self, least, least_runs):
        """{idle time: (tpLH, tpHL)} after idle times from the least pulse width up, and the settled delays."""
        delays = {}
        settled = None
        for idle in [least] + [idle for idle in IDLES if idle > least]:
            if idle == least:
                found = least_runs
            else:
                found, reason = self.trial(f"idle_{idle * 1e9:g}n", pulses(idle))
                if not found:
                    raise NotFollowed(f"after {idle * 1e9:g} ns idle: {reason}")

            # each instance times one edge after the idle time
            delays[idle] = (found["negative"][1].delay, found["positive"][1].delay)
            settled = (found["positive"][0].delay, found["negative"][0].delay)
        return delays, settled

    def steady_clock(self, label, period, periods):
        """(tpLH, tpHL) of the last period of a steady clock, after checking that it has settled."""
        stimuli = clock(period / 2, periods, f"clock{label}")
        found, reason = self.trial(f"clock{label}", stimuli)
        if not found:
            raise NotFollowed(f"in the {label} MHz clock: {reason}")
        edges = found[stimuli[0].name]
        last = (edges[-2].delay, edges[-1].delay)
        before = (edges[-4].delay, edges[-3].delay)
        drift = max(abs(now - then) for now, then in zip(last, before))
        if drift > SETTLE_TOLERANCE:
            raise NotFollowed(f"the {label} MHz clock has not settled after {periods} periods "
                              f"(its delay moves by {drift * PS:.1f} ps from one period to the next)")
        return last


def measure(bench):
    """Figures in seconds and the reasons for those without a value."""
    figures = {}
    absent = []

    # least pulse width from a settled state
    least = None
    try:
        least, least_runs, figures["least_pulse_settled"] = bench.pulse_width()
    except NotFollowed as error:
        absent.append(f"no least pulse width from a settled state: {error}")

    # least pulse width inside a clock
    try:
        figures["least_pulse_clock"] = bench.clock_width()
    except NotFollowed as error:
        absent.append(f"no least pulse width inside a clock: {error}")

    # delay after each idle time, from the least pulse width up
    if least is None:
        absent.append("no history, because its idle times start at the least pulse width")
        return figures, absent
    try:
        figures["idle"], figures["settled"] = bench.idle_runs(least, least_runs)
    except NotFollowed as error:
        absent.append(f"no history: {error}")
        return figures, absent

    # delay inside steady clocks
    figures["clocks"] = {}
    for label, period, periods in CLOCKS:
        try:
            figures["clocks"][label] = bench.steady_clock(label, period, periods)
        except NotFollowed as error:
            absent.append(f"no history: {error}")
    if len(figures["clocks"]) != len(CLOCKS):
        return figures, absent

    # spread of each edge over every history
    for index, edge in enumerate(("tplh", "tphl")):
        values = [figures["settled"][index]] + [pair[index] for pair in figures["idle"].values()]
        values += [pair[index] for pair in figures["clocks"].values()]
        figures[f"{edge}_spread"] = max(values) - min(values)
    return figures, absent


def idle_label(idle, least):
    return "least" if idle == least else f"{idle * 1e9:g}ns".replace(".", "p")


def report(figures, absent, say=print):
    # rows
    for key in ("least_pulse_settled", "least_pulse_clock"):
        if key in figures:
            wf.emit("least_pulse_ps", figures[key], PS)
    for edge in ("tplh", "tphl"):
        if f"{edge}_spread" in figures:
            wf.emit("spread_ps", figures[f"{edge}_spread"], PS)

    # labelled figures
    for key in ("least_pulse_settled", "least_pulse_clock", "tplh_spread", "tphl_spread"):
        if key in figures:
            wf.emit(f"{key}_ps", figures[key], PS)
    if "idle" in figures:
        least = min(figures["idle"])
        wf.emit("least_idle_ps", least, PS)
        for index, edge in enumerate(("tplh", "tphl")):
            wf.emit(f"{edge}_settled_ps", figures["settled"][index], PS)
            for idle, pair in figures["idle"].items():
                wf.emit(f"{edge}_idle_{idle_label(idle, least)}_ps", pair[index], PS)
            for label, pair in figures.get("clocks", {}).items():
                wf.emit(f"{edge}_clock{label}_ps", pair[index], PS)
    for reason in absent:
        say(f"history: {reason}")


def signoff_target():
    """The cell under test as signoff hands it to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"no file {path}")
    # signoff's own start-up file reaches ngspice through SPICE_USERINIT_DIR
    return Target(includes=(header, netlist), dut="x{name} {a} {x} vdd vddh 0 sp_lsup_cm_x1",
                  spiceinit="SPICE_USERINIT_DIR" not in os.environ)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        folder = wf.run_folder()
        vdd = wf.environment("SIGNOFF_VDD")
        vddh = wf.environment("SIGNOFF_VDDH")
        bench = Bench(signoff_target(), folder, vdd, vddh,
                      progress=lambda text: print(f"history {corner}: {text}", flush=True))
        figures, absent = measure(bench)
    except (SimulationError, wf.BenchError) as error:
        print(f"history {corner}: simulation failed: {error}", file=sys.stderr)
        return 1
    report(figures, absent)
    return 0


if __name__ == "__main__":
    sys.exit(main())
