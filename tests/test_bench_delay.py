"""Delay and slew bench figures"""

import re
from pathlib import Path

import numpy as np
import pytest

from spshift.benches import delay, slew
from spshift.benches import waveform as wf

BENCHES = Path(__file__).parent.parent / "benches"

VDD = 1.2
VDDH = 3.3
START = 1.0e-9
HALF = 10.0e-9
SETTLED_STOP = 9.0e-9
CLOCKED_STOP = 39.0e-9
X_RAMP = 60e-12
GATE_SPAN = 100e-12
PS = 1e-12

# Full ramps of A, 0 to 100%: the drivers' 45 ps and the sources' 20 ps and 200 ps (20% to 80%)
A_RAMPS = {"a_drive5": 75 * PS, "a_drive20": 75 * PS, "a_fast": 20 * PS / 0.6, "a_slow": 200 * PS / 0.6}
A_SLEWS = {"a_drive5": 45 * PS, "a_drive20": 45 * PS, "a_fast": 20 * PS, "a_slow": 200 * PS}

# tpLH and tpHL of each variant, in ps, settled and clocked
DELAYS = {"drive5": (310.0, 290.0), "drive20": (360.0, 345.0), "fast5": (300.0, 285.0),
          "fast20": (350.0, 338.0), "slow5": (330.0, 321.0), "slow20": (380.0, 372.0)}
CLOCKED = {"drive5": (300.0, 292.0), "drive20": (352.0, 349.0), "fast5": (291.0, 288.0),
           "fast20": (343.0, 340.0), "slow5": (322.0, 324.0), "slow20": (373.0, 375.0)}

# Least of max(AP, AN) over VDD at each edge of A
DIP = 0.9


def edges_wave(moments, ramp, top, high_first=False, stop=CLOCKED_STOP):
    """Points of a signal that starts low (or high) and switches at each moment, ramps centred on it."""
    level = top if high_first else 0.0
    points = [(0.0, level)]
    for moment in moments:
        after = top - level
        points += [(moment - ramp / 2, level), (moment + ramp / 2, after)]
        level = after
    return points + [(stop, level)]


def delayed(moments, high_first, tplh, tphl):
    """Moments of X's edges: each edge of A delayed by tpLH or tpHL in ps, alternating from the first sense."""
    return [moment + ((tplh if (index % 2 == 0) != high_first else tphl) * PS) for index, moment in enumerate(moments)]


def gates(moments, high_first, dip, stop):
    """AP and AN swapping at each edge of A, with max(AP, AN) sinking to dip x VDD."""
    ap = [(0.0, VDD if high_first else 0.0)]
    an = [(0.0, 0.0 if high_first else VDD)]
    bottoms = []
    rising = not high_first
    for start in moments:
        falling_gate, rising_gate = (an, ap) if rising else (ap, an)
        lead = (1 - 2 * dip) * GATE_SPAN
        falling_gate += [(start, VDD), (start + GATE_SPAN, 0.0)]
        rising_gate += [(start + lead, 0.0), (start + lead + GATE_SPAN, VDD)]
        bottoms.append(start + (1 - dip) * GATE_SPAN)
        rising = not rising
    ap.append((stop, ap[-1][1]))
    an.append((stop, an[-1][1]))
    return sorted(ap), sorted(an), bottoms


def run_waves(moments, high_first, delays, dips=None, ramps=None, stop=CLOCKED_STOP):
    """Every vector of benches/delay.sp for one run; delays gives each variant's (tpLH, tpHL) per edge."""
    dips = dips or {}
    ramps = A_RAMPS | (ramps or {})
    points = {f"v({node})": edges_wave(moments, ramp, VDD, high_first, stop) for node, ramp in ramps.items()}
    corners = []
    for name, _, x_node, instance in delay.VARIANTS:
        points[f"v({x_node})"] = edges_wave(delayed(moments, high_first, *delays[name]), X_RAMP, VDDH, high_first, stop)
        ap, an, bottoms = gates(moments, high_first, dips.get(name, DIP), stop)
        points[f"v({instance}.ap)"] = ap
        points[f"v({instance}.an)"] = an
        corners += bottoms
    return sample(points, corners, stop)


def delay_runs(settled=None, clocked=None, dips=None, ramps=None, spacing=HALF):
    """The three runs of benches/delay.sp, with settled and clocked (tpLH, tpHL) of each variant."""
    settled = DELAYS | (settled or {})
    clocked = CLOCKED | (clocked or {})
    clocked_moments = [START + index * spacing for index in range(4)]
    return {
        "rise": run_waves([START], False, settled, dips, ramps, SETTLED_STOP),
        "fall": run_waves([START], True, settled, dips, ramps, SETTLED_STOP),
        "clocked": run_waves(clocked_moments, False, clocked, dips, ramps),
    }


def sample(points, moments=(), stop=CLOCKED_STOP):
    """Sample point lists on a 10 ps grid that holds every corner."""
    corners = [moment for wave in points.values() for moment, _ in wave] + list(moments)
    time = np.unique(np.concatenate([np.linspace(0.0, stop, int(stop / 10e-12) + 1), corners]))
    waves = {"time": time}
    for name, wave in points.items():
        moment, value = zip(*wave)
        waves[name] = np.interp(time, moment, value)
    return waves


def slew_runs(errors=None):
    """The three runs of benches/slew.sp, each ramp off its slew by the share in errors."""
    errors = errors or {}
    runs = {}
    for run, moments, high_first, stop in (("rise", [START], False, SETTLED_STOP), ("fall", [START], True, SETTLED_STOP),
                                           ("clocked", [START + index * HALF for index in range(4)], False, CLOCKED_STOP)):
        points = {}
        for slew_ps in slew.SLEWS_PS:
            ramp = slew_ps * PS / 0.6 * (1 + errors.get(slew_ps, 0.0))
            centres = [moment + ramp / 2 for moment in moments]
            shifted = delayed(centres, high_first, *slew_delays(slew_ps, run == "clocked"))
            points[f"v(a_slew{slew_ps})"] = edges_wave(centres, ramp, VDD, high_first, stop)
            points[f"v(x_slew{slew_ps})"] = edges_wave(shifted, X_RAMP, VDDH, high_first, stop)
        runs[run] = sample(points, stop=stop)
    return runs


def slew_delays(slew_ps, clocked=False):
    if clocked:
        return 295.0 + slew_ps / 10, 292.0 + slew_ps / 20
    return 300.0 + slew_ps / 10, 290.0 + slew_ps / 20


def write_wrdata(path, waves):
    """Write waves as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in waves)]
    for row in zip(*waves.values()):
        lines.append(" ".join(f"{value: .10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, runs):
    for run, waves in runs.items():
        write_wrdata(folder / delay.RUNS[run], waves)


def figures(text):
    """Parse printed figures, refusing any line that is not name = number."""
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        found.append((match[1], float(match[2])))
    return found


def bench_output(capsys):
    """Return stdout and stderr of the bench, less the test's own progress line."""
    captured = capsys.readouterr()
    return captured.out.split("\n", 1)[1], captured.err


def values(found, name):
    return [value for key, value in found if key == name]


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Point the bench at a run folder as signoff would."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    return tmp_path


# deck and reader agree

@pytest.mark.parametrize("bench, build", [("delay", delay_runs), ("slew", slew_runs)])
def test_deck_writes_every_vector(bench, build):
    print(f"compare the wrdata lines of {bench}.sp with the runs and vectors that {bench}.py reads")
    deck = (BENCHES / f"{bench}.sp").read_text().splitlines()
    lines = [line.split() for line in deck if line.startswith("wrdata")]
    assert [line[1] for line in lines] == list(delay.RUNS.values())
    for line, (run, waves) in zip(lines, build().items()):
        assert sorted(line[2:]) == sorted(name for name in waves if name != "time"), run


@pytest.mark.parametrize("bench", ["delay", "slew"])
def test_deck_clock_matches_reader(bench):
    print(f"compare the half period and timed edges of {bench}.sp with delay.py")
    text = (BENCHES / f"{bench}.sp").read_text()
    half = re.search(r"half=(\d+)n", text)
    assert half and float(half[1]) * 1e-9 == delay.CLOCK_HALF
    assert "clocked_stop={start+3*half+window}" in text
    assert delay.CLOCK_EDGES == 4
    assert text.count("tran 10p") == 3


# measure

@pytest.mark.parametrize("tplh, tphl", [(310.0, 290.0), (290.0, 310.0)], ids=["tplh_larger", "tphl_larger"])
def test_settled_skew_sign(tplh, tphl):
    print(f"measure drive5 with settled tpLH {tplh} ps and tpHL {tphl} ps")
    runs = delay_runs({"drive5": (tplh, tphl)})
    result = delay.measure(runs, VDD, VDDH, "a_drive5", "x_drive5", "xdrive5")["settled"]
    assert result["tplh"] == pytest.approx(tplh * PS, abs=0.01 * PS)
    assert result["tphl"] == pytest.approx(tphl * PS, abs=0.01 * PS)
    assert result["skew"] == pytest.approx((tplh - tphl) * PS, abs=0.01 * PS)


@pytest.mark.parametrize("settled, clocked", [((310.0, 290.0), (296.0, 294.0)), ((296.0, 294.0), (310.0, 290.0))],
                         ids=["settled_wider", "clocked_wider"])
def test_histories_apart(capsys, settled, clocked):
    print(f"measure drive5 with settled edges {settled} ps and clocked edges {clocked} ps")
    runs = delay_runs({"drive5": settled}, {"drive5": clocked})
    result = delay.measure(runs, VDD, VDDH, "a_drive5", "x_drive5", "xdrive5")
    for history, pair in (("settled", settled), ("clocked", clocked)):
        assert result[history]["tplh"] == pytest.approx(pair[0] * PS, abs=0.01 * PS)
        assert result[history]["tphl"] == pytest.approx(pair[1] * PS, abs=0.01 * PS)

    # both histories reach the row
    delay.report({"drive5": result})
    found = figures(bench_output(capsys)[0])
    assert values(found, "mismatch_ps") == pytest.approx([abs(settled[0] - settled[1]), abs(clocked[0] - clocked[1])],
                                                         abs=0.01)
    assert max(values(found, "mismatch_ps")) == pytest.approx(20.0, abs=0.01)
    assert values(found, "skew_drive5_clocked_ps") == [pytest.approx(clocked[0] - clocked[1], abs=0.01)]


@pytest.mark.parametrize("spacing, passes", [(10.09e-9, True), (10.11e-9, False), (9.91e-9, True), (9.89e-9, False)])
def test_clocked_spacing(spacing, passes):
    print(f"measure a clocked run whose edges are {spacing * 1e9:.2f} ns apart")
    runs = delay_runs(spacing=spacing)
    if passes:
        delay.measure(runs, VDD, VDDH, "a_fast", "x_fast5")
    else:
        with pytest.raises(wf.BenchError, match="clocked edges of A are"):
            delay.measure(runs, VDD, VDDH, "a_fast", "x_fast5")


def test_clocked_run_loses_a_pulse():
    print("measure a clocked run whose X misses its second pulse")
    runs = delay_runs()
    time = runs["clocked"]["time"]
    x = runs["clocked"]["v(x_fast5)"]
    x[time > START + 2 * HALF] = 0.0
    with pytest.raises(wf.BenchError, match="A rising at 21.0"):
        delay.measure(runs, VDD, VDDH, "a_fast", "x_fast5")


def test_settled_runs_swapped():
    print("measure runs whose settled rise and fall files are swapped")
    runs = delay_runs()
    runs["rise"], runs["fall"] = runs["fall"], runs["rise"]
    with pytest.raises(wf.BenchError, match="goes the other way|rising run"):
        delay.measure(runs, VDD, VDDH, "a_fast", "x_fast5")


@pytest.mark.parametrize("node, expected", A_SLEWS.items())
def test_a_slew(node, expected):
    print(f"measure the 20% to 80% time of {node}, {expected / PS:.0f} ps")
    _, a_node, x_node, instance = next(variant for variant in delay.VARIANTS if variant[1] == node)
    result = delay.measure(delay_runs(), VDD, VDDH, a_node, x_node, instance)
    assert result["a_rise"] == pytest.approx(expected, abs=0.01 * PS)
    assert result["a_fall"] == pytest.approx(expected, abs=0.01 * PS)


def test_a_rise_and_fall_apart():
    print("measure an A that rises in 45 ps and falls in 90 ps")
    runs = delay_runs()
    runs["fall"] = run_waves([START], True, DELAYS, ramps={"a_drive5": 150 * PS}, stop=SETTLED_STOP)
    result = delay.measure(runs, VDD, VDDH, "a_drive5", "x_drive5", "xdrive5")
    assert result["a_rise"] == pytest.approx(45 * PS, abs=0.01 * PS)
    assert result["a_fall"] == pytest.approx(90 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("run_name", ["rise", "clocked"])
def test_gate_overlap_least_of_every_run(run_name):
    print(f"measure gate overlap of slow5 with both gates down to 30% of VDD in the {run_name} run")
    runs = delay_runs()
    dipped = delay_runs(dips={"slow5": 0.30})
    runs[run_name] = dipped[run_name]
    result = delay.measure(runs, VDD, VDDH, "a_slow", "x_slow5", "xslow5")
    assert result["gate_overlap"] == pytest.approx(0.30, abs=1e-9)


def test_gate_overlap_make_before_break():
    print("measure gate overlap of gates that never both leave VDD")
    result = delay.measure(delay_runs(), VDD, VDDH, "a_fast", "x_fast5", "xfast5")
    assert result["gate_overlap"] == pytest.approx(DIP, abs=1e-9)


def test_measure_without_gates():
    print("measure a cell whose gates the deck did not write")
    result = delay.measure(delay_runs(), VDD, VDDH, "a_fast", "x_fast5")
    assert "gate_overlap" not in result


# evaluate and report

@pytest.mark.parametrize("run_name, vector", [("clocked", "v(x_slow20)"), ("fall", "v(xdrive20.an)")])
def test_missing_vector_of_one_variant(run_name, vector):
    print(f"evaluate a {run_name} run that lacks {vector}")
    runs = delay_runs()
    del runs[run_name][vector]
    with pytest.raises(wf.BenchError, match=f"no vector {re.escape(vector)}"):
        delay.evaluate(runs, VDD, VDDH)


def test_report_judges_every_variant_and_history(capsys):
    print("report six variants at two histories, whose worst tpLH is settled slow20")
    results = delay.evaluate(delay_runs(), VDD, VDDH)
    assert list(results) == [variant[0] for variant in delay.VARIANTS]
    delay.report(results)
    found = figures(bench_output(capsys)[0])

    # rows, once for every variant and history
    expected_tplh = [DELAYS[name][0] for name in results] + [CLOCKED[name][0] for name in results]
    expected_tphl = [DELAYS[name][1] for name in results] + [CLOCKED[name][1] for name in results]
    assert values(found, "tplh_ps") == pytest.approx(expected_tplh, abs=0.01)
    assert values(found, "tphl_ps") == pytest.approx(expected_tphl, abs=0.01)
    assert values(found, "mismatch_ps") == pytest.approx(
        [abs(rise - fall) for rise, fall in zip(expected_tplh, expected_tphl)], abs=0.01)
    assert max(values(found, "tplh_ps")) == pytest.approx(380.0, abs=0.01)
    assert max(values(found, "mismatch_ps")) == pytest.approx(20.0, abs=0.01)

    # labelled figures, once each
    names = [name for name, _ in found]
    for name in results:
        for history in delay.HISTORIES:
            for figure in ("tplh", "tphl", "skew"):
                assert names.count(f"{figure}_{name}_{history}_ps") == 1
        for figure in ("a_rise", "a_fall"):
            assert names.count(f"{figure}_{name}_ps") == 1
        assert names.count(f"gate_overlap_{name}_pct") == 1
    assert len(found) == 3 * 12 + 6 * 9
    assert values(found, "gate_overlap_fast20_pct") == [pytest.approx(90.0, abs=1e-6)]


# main

def test_main_clean_run(run, capsys):
    print("run the delay post-processing on a clean synthetic run")
    write_runs(run, delay_runs())
    assert delay.main() == 0
    out, err = bench_output(capsys)
    assert err == ""
    found = figures(out)
    assert len(found) == 90
    assert values(found, "tplh_drive5_settled_ps") == [pytest.approx(310.0, abs=0.01)]
    assert values(found, "tplh_drive5_clocked_ps") == [pytest.approx(300.0, abs=0.01)]
    assert values(found, "skew_slow20_settled_ps") == [pytest.approx(8.0, abs=0.01)]
    assert values(found, "skew_slow20_clocked_ps") == [pytest.approx(-2.0, abs=0.01)]
    assert values(found, "a_rise_slow5_ps") == [pytest.approx(200.0, abs=0.01)]


def flat_x(run, monkeypatch):
    runs = delay_runs()
    runs["rise"]["v(x_drive20)"] = np.zeros_like(runs["rise"]["time"])
    write_runs(run, runs)


def no_vddh(run, monkeypatch):
    write_runs(run, delay_runs())
    monkeypatch.delenv("SIGNOFF_VDDH")


def no_clocked_file(run, monkeypatch):
    runs = delay_runs()
    del runs["clocked"]
    write_runs(run, runs)


def garbled_fall(run, monkeypatch):
    write_runs(run, delay_runs())
    path = run / "fall.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, reason", [
    (flat_x, "has no edge of x_drive20, which never toggles"),
    (no_vddh, "SIGNOFF_VDDH is not set"),
    (no_clocked_file, "no waveform file"),
    (garbled_fall, "fall.txt line 6: unparsed value"),
], ids=["x_never_toggles", "vddh_unset", "clocked_missing", "fall_garbled"])
def test_main_failed_run(run, monkeypatch, capsys, spoil, reason):
    print(f"run the delay post-processing where {reason}")
    spoil(run, monkeypatch)
    assert delay.main() == 1
    out, err = bench_output(capsys)
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("delay: ") and reason in err


def test_main_failure_names_the_corner(run, monkeypatch, capsys):
    print("run the delay post-processing at ss where X of drive20 never rises")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    flat_x(run, monkeypatch)
    assert delay.main() == 1
    assert bench_output(capsys)[1].startswith("delay at ss: A rising at 1.0")


# slew

def test_slew_clean_run(capsys):
    print("evaluate six ramps from 20 ps to 2.5 ns at two histories")
    results = slew.evaluate(slew_runs(), VDD, VDDH)
    assert list(results) == list(slew.SLEWS_PS)
    for slew_ps, result in results.items():
        assert result["a_rise"] == pytest.approx(slew_ps * PS, abs=0.01 * PS)
        assert result["a_fall"] == pytest.approx(slew_ps * PS, abs=0.01 * PS)
        for history in delay.HISTORIES:
            tplh, tphl = slew_delays(slew_ps, history == "clocked")
            assert result[history]["tplh"] == pytest.approx(tplh * PS, abs=0.01 * PS)
            assert result[history]["skew"] == pytest.approx((tplh - tphl) * PS, abs=0.01 * PS)

    # check the printed figures
    slew.report(results)
    found = figures(bench_output(capsys)[0])
    assert len(found) == 12 + 6 * 6
    expected = [abs(a - b) for a, b in map(slew_delays, slew.SLEWS_PS)]
    expected += [abs(a - b) for a, b in (slew_delays(slew_ps, True) for slew_ps in slew.SLEWS_PS)]
    assert values(found, "mismatch_ps") == pytest.approx(expected, abs=0.01)
    assert values(found, "tphl_slew2500_settled_ps") == [pytest.approx(415.0, abs=0.01)]
    assert values(found, "tphl_slew2500_clocked_ps") == [pytest.approx(417.0, abs=0.01)]


@pytest.mark.parametrize("share, passes", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False)])
def test_slew_ramp_off(share, passes):
    print(f"evaluate a 500 ps ramp that measures {share:+.1%} off")
    runs = slew_runs({500: share})
    if passes:
        result = slew.evaluate(runs, VDD, VDDH)[500]
        assert result["a_rise"] == pytest.approx(500 * PS * (1 + share), abs=0.01 * PS)
    else:
        with pytest.raises(wf.BenchError, match="A of the 500 ps ramp has a rise time"):
            slew.evaluate(runs, VDD, VDDH)


def test_slew_main(run, capsys):
    print("run the slew post-processing on a clean synthetic run")
    write_runs(run, slew_runs())
    assert slew.main() == 0
    out, err = bench_output(capsys)
    assert err == ""
    assert len(figures(out)) == 48


def test_slew_main_x_never_toggles(run, capsys):
    print("run the slew post-processing where X of the 2.5 ns ramp stays low in the falling run")
    runs = slew_runs()
    runs["fall"]["v(x_slew2500)"] = np.zeros_like(runs["fall"]["time"])
    write_runs(run, runs)
    assert slew.main() == 1
    out, err = bench_output(capsys)
    assert out == ""
    assert err.startswith("slew: A falling at 3.0") and "x_slew2500, which never toggles" in err
