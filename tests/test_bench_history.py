"""Edge history and least pulse width"""

import math
import re
import stat

import pytest

from spshift.benches import history, ngspice
from spshift.benches import waveform as wf

VDD = 1.2
VDDH = 3.3
PS = 1e-12
NS = 1e-9
TARGET = history.Target(includes=("header.spice", "cells.spice"), dut="x{name} {a} {x} vdd vddh 0 sp_lsup_cm_x1")


def edge(rising, at, delay):
    return wf.Edge(rising, at, at + delay)


class FakeBench(history.Bench):
    """A cell that follows widths of at least least_width, with delays that depend on the idle time."""

    def __init__(self, least_width=1.3 * NS, clock_width=None, delays=None, clock_delays=None, lost=()):
        super().__init__(TARGET, "unused", VDD, VDDH)
        self.least_width = least_width
        self.clock_least = clock_width or least_width
        self.delays = delays or (lambda idle: (500 * PS, 480 * PS))
        self.clock_delays = clock_delays or {}
        self.lost = lost
        self.runs = []

    def trial(self, run, stimuli):
        self.runs.append(run)
        if run in self.lost:
            return None, f"A rising at 1.000 ns has no edge of X in {run}"
        found = {}
        for stimulus in stimuli:
            spacing = stimulus.edges[1] - stimulus.edges[0]
            needed = self.least_width if len(stimulus.edges) == 2 else self.clock_least
            if spacing < needed:
                return None, "X never toggles"
            if stimulus.name.startswith("clock") and stimulus.name != "clock":
                label = stimulus.name[len("clock"):]
                rise, fall, drift = self.clock_delays.get(label, (500 * PS, 480 * PS, 0.0))
                found[stimulus.name] = [edge(index % 2 == 0, moment, (rise if index % 2 == 0 else fall)
                                             + (drift if index >= len(stimulus.edges) - 2 else 0.0))
                                        for index, moment in enumerate(stimulus.edges)]
                continue
            rise, fall = self.delays(spacing)
            settled_rise, settled_fall = self.delays(math.inf)
            if stimulus.high_first:
                found[stimulus.name] = [edge(False, stimulus.edges[0], settled_fall), edge(True, stimulus.edges[1], rise)]
            else:
                found[stimulus.name] = [edge(True, stimulus.edges[0], settled_rise), edge(False, stimulus.edges[1], fall)]
        return found, ""


# stimuli and decks

def test_pwl_edges_centred():
    print("write the source of a negative pulse of 2 ns")
    stimulus = history.Stimulus("negative", True, (1 * NS, 3 * NS))
    assert history.pwl(stimulus) == ("pwl(0 {vdd} 990.0000p {vdd} 1010.0000p 0 2990.0000p 0 3010.0000p {vdd})")


def test_clock_stimulus():
    print("make a clock of 3 periods with 1 ns half periods")
    (stimulus,) = history.clock(1 * NS, 3)
    assert not stimulus.high_first
    assert stimulus.edges == pytest.approx([1 * NS + index * NS for index in range(6)])


def test_deck_holds_every_instance():
    print("write the deck of a pulse run")
    text = history.deck("history run pulse", TARGET, history.pulses(2 * NS))
    lines = text.splitlines()
    assert lines[0] == "history run pulse"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "xpositive a_positive x_positive vdd vddh 0 sp_lsup_cm_x1" in lines
    assert "xnegative a_negative x_negative vdd vddh 0 sp_lsup_cm_x1" in lines
    assert "cload_positive x_positive 0 5f" in lines
    assert "tran 10p 11000.0000p 0 20p" in lines
    assert "wrdata waves.txt v(a_positive) v(x_positive) v(a_negative) v(x_negative)" in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("line, fails", [
    ("Error: no such vector v(x)", True),
    ("  error: measure tplh failed", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("tran simulation(s) aborted", True),
    ("Note: Simulation executed from .control section", False),
    ("No. of Data Rows : 1021", False),
])
def test_failed_lines(line, fails):
    print(f"read the log line {line!r}")
    assert bool(ngspice.failed_lines(f"Circuit: history\n{line}\n")) == fails


# search

@pytest.mark.parametrize("least", [0.37 * NS, 1.3 * NS, 6.2 * NS])
def test_search_brackets_the_least_width(least):
    print(f"search the least pulse width of a cell that follows {least / NS:g} ns")
    bench = FakeBench(least_width=least)
    width, found, on_a = bench.pulse_width()
    assert width >= least
    assert width <= least * (history.WIDTH_HIGH / history.WIDTH_LOW) ** (1 / 2 ** history.SEARCH_STEPS)
    assert on_a == pytest.approx(width)
    assert len(bench.runs) == history.SEARCH_STEPS
    assert set(found) == {"positive", "negative"}


def test_search_below_the_range():
    print("search a cell that follows every width tried")
    width, _, _ = FakeBench(least_width=10 * PS).pulse_width()
    assert width == pytest.approx(history.WIDTH_LOW * (history.WIDTH_HIGH / history.WIDTH_LOW) ** (1 / 64))


@pytest.mark.parametrize("least, found", [(9.9 * NS, True), (10.1 * NS, False)])
def test_search_at_the_top_of_the_range(least, found):
    print(f"search a cell that follows {least / NS:g} ns, the range ending at 10 ns")
    bench = FakeBench(least_width=least)
    if found:
        assert bench.pulse_width()[0] == pytest.approx(history.WIDTH_HIGH)
        assert len(bench.runs) == history.SEARCH_STEPS + 1
    else:
        with pytest.raises(history.NotFollowed, match="X does not follow a width of 10 ns"):
            bench.pulse_width()


# history

def idle_delays(idle):
    """tpLH and tpHL that recover from an edge with a 12 ns time constant."""
    if idle == math.inf:
        return 600 * PS, 590 * PS
    return 600 * PS - 150 * PS * math.exp(-idle / (12 * NS)), 590 * PS - 20 * PS * math.exp(-idle / (12 * NS))


def test_idle_runs_start_at_the_least_width():
    print("time edges after idle times from a least width of 1.3 ns")
    bench = FakeBench(least_width=1.3 * NS, delays=idle_delays)
    least, runs, _ = bench.pulse_width()
    delays, settled = bench.idle_runs(least, runs)
    assert list(delays) == [least] + [idle for idle in history.IDLES if idle > least]
    assert delays[10 * NS] == pytest.approx(idle_delays(10 * NS))
    assert settled == pytest.approx(idle_delays(math.inf))
    assert not any(run.startswith("idle_1n") for run in bench.runs)


def test_idle_run_that_loses_an_edge():
    print("time edges after idle times where the 20 ns run loses an edge")
    bench = FakeBench(least_width=1.3 * NS, lost=("idle_20n",))
    least, runs, _ = bench.pulse_width()
    with pytest.raises(history.NotFollowed, match="after 20 ns idle: A rising at 1.000 ns has no edge of X"):
        bench.idle_runs(least, runs)


@pytest.mark.parametrize("drift, settled", [(1.9 * PS, True), (2.1 * PS, False), (-2.1 * PS, False)])
def test_steady_clock_settling(drift, settled):
    print(f"time a 100 MHz clock whose last period moves by {drift / PS:+.1f} ps")
    bench = FakeBench(clock_delays={"100": (500 * PS, 480 * PS, drift)})
    if settled:
        assert bench.steady_clock("100", 10 * NS, 8) == pytest.approx((500 * PS + drift, 480 * PS + drift))
    else:
        with pytest.raises(history.NotFollowed, match="has not settled after 8 periods"):
            bench.steady_clock("100", 10 * NS, 8)


@pytest.mark.parametrize("clock500, extreme", [((700 * PS, 560 * PS), max), ((400 * PS, 600 * PS), min)],
                         ids=["largest_in_clock", "least_in_clock"])
def test_spread_takes_largest_less_least(clock500, extreme):
    print(f"measure the spread with 500 MHz delays of {clock500[0] / PS:.0f} and {clock500[1] / PS:.0f} ps")
    bench = FakeBench(least_width=1.3 * NS, clock_width=0.9 * NS, delays=idle_delays,
                      clock_delays={"500": clock500 + (0.0,), "100": (560 * PS, 585 * PS, 0.0)})
    figures, absent = history.measure(bench)
    assert absent == []
    every = {edge: [idle_delays(idle)[index] for idle in [math.inf] + list(figures["idle"])]
             + [clock500[index], (560 * PS, 585 * PS)[index]] for index, edge in enumerate(("tplh", "tphl"))}
    assert figures["tplh_spread"] == pytest.approx(max(every["tplh"]) - min(every["tplh"]))
    assert figures["tphl_spread"] == pytest.approx(max(every["tphl"]) - min(every["tphl"]))
    assert extreme(every["tplh"]) == clock500[0]


def test_lost_clock_leaves_the_history_without_value(capsys):
    print("measure a cell that does not follow a 500 MHz clock")
    bench = FakeBench(least_width=1.3 * NS, clock_width=0.9 * NS, lost=("clock500",))
    figures, absent = history.measure(bench)
    assert "tplh_spread" not in figures and "tphl_spread" not in figures
    assert figures["least_pulse_settled"] == pytest.approx(bench.pulse_width()[0])
    assert absent == ["no history: in the 500 MHz clock: A rising at 1.000 ns has no edge of X in clock500"]

    # the rows print only what was measured, and the reason in a line signoff cannot take for a value
    history.report(figures, absent)
    out = capsys.readouterr().out.split("\n", 1)[1]
    names = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    assert names.count("least_pulse_ps") == 2 and "spread_ps" not in names
    assert "tplh_idle_10ns_ps" in names and "tplh_settled_ps" in names
    reasons = [line for line in out.splitlines() if line.startswith("history: ")]
    assert reasons and not any("=" in line for line in reasons)


def test_no_least_width_leaves_everything_without_value():
    print("measure a cell that follows no pulse of 10 ns or less")
    figures, absent = history.measure(FakeBench(least_width=12 * NS))
    assert figures == {}
    assert len(absent) == 3 and absent[2].startswith("no history")


def test_report_rows(capsys):
    print("report a cell that follows everything")
    bench = FakeBench(least_width=0.8 * NS, clock_width=0.6 * NS, delays=idle_delays)
    figures, absent = history.measure(bench)
    history.report(figures, absent)
    out = capsys.readouterr().out.split("\n", 1)[1]
    found = [re.fullmatch(r"(\w+) = (\S+)", line) for line in out.splitlines()]
    assert all(found), out
    values = {}
    for match in found:
        values.setdefault(match[1], []).append(float(match[2]))
    assert values["least_pulse_ps"] == pytest.approx([figures["least_pulse_settled"] / PS,
                                                     figures["least_pulse_clock"] / PS], rel=1e-5)
    assert values["least_pulse_clock_ps"][0] < values["least_pulse_settled_ps"][0]
    assert values["spread_ps"] == pytest.approx([figures["tplh_spread"] / PS, figures["tphl_spread"] / PS], rel=1e-5)
    assert "tphl_idle_least_ps" in values and "tplh_clock100_ps" in values and "tplh_idle_100ns_ps" in values


# runs

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that writes what the test asks for."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    def make(log="", code=0, stop=11e-9, waves=True):
        rows = "\\n".join(f" {index * stop / 20:.10e}  0.0  0.0  0.0  0.0" for index in range(21))
        body = f"printf '%s\\n' '{log}' > ngspice.log\n"
        if waves:
            body += ("printf ' time v(a_positive) v(x_positive) v(a_negative) v(x_negative)\\n" + rows
                     + "\\n' > waves.txt\n")
        script.write_text(f"#!/bin/sh\n{body}exit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return make


def test_simulate_reads_the_waves(tmp_path, fake_ngspice):
    print("simulate with an ngspice that writes clean waves")
    fake_ngspice()
    target = history.Target(TARGET.includes, TARGET.dut, spiceinit=False)
    waves = history.simulate(target, tmp_path, "pulse_2000p", history.pulses(2 * NS))
    assert wf.vector(waves, "time")[-1] == pytest.approx(11e-9)
    assert (tmp_path / "pulse_2000p" / "deck.sp").is_file()


@pytest.mark.parametrize("setup, reason", [
    ({"code": 1}, "run pulse_2000p: ngspice exited with 1"),
    ({"log": "Error: unknown subckt: sp_lsup_cm_x1"}, "ngspice in run pulse_2000p: Error: unknown subckt"),
    ({"stop": 10.9e-9}, "stopped at 10.9000 ns of 11.0000 ns"),
    ({"waves": False}, "no waveform file"),
], ids=["exit_code", "error_line", "stopped_early", "no_waves"])
def test_simulate_failures(tmp_path, fake_ngspice, setup, reason):
    print(f"simulate with an ngspice that fails: {reason}")
    fake_ngspice(**setup)
    target = history.Target(TARGET.includes, TARGET.dut, spiceinit=False)
    with pytest.raises(history.SimulationError, match=re.escape(reason)):
        history.simulate(target, tmp_path, "pulse_2000p", history.pulses(2 * NS))


def test_simulate_without_ngspice(tmp_path, monkeypatch):
    print("simulate with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(history.SimulationError, match="ngspice is not installed"):
        history.simulate(TARGET, tmp_path, "pulse", history.pulses(2 * NS))


def test_simulate_without_the_kit(tmp_path, fake_ngspice, monkeypatch):
    print("simulate with PDK_ROOT pointing at a folder with no kit")
    fake_ngspice()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(history.SimulationError, match="kit's .spiceinit"):
        history.simulate(TARGET, tmp_path, "pulse", history.pulses(2 * NS))


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_main_without_signoff(tmp_path, monkeypatch, capsys, unset):
    print(f"run the history command with {unset} unset")
    for path in ("header.spice", "cells.spice"):
        (tmp_path / path).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    monkeypatch.delenv(unset)
    assert history.main() == 1
    assert "simulation failed" in capsys.readouterr().err


def test_main_with_a_missing_netlist(tmp_path, monkeypatch, capsys):
    print("run the history command where the netlist file is missing")
    (tmp_path / "header.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    assert history.main() == 1
    assert "no file" in capsys.readouterr().err
