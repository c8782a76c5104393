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
STOP = 20.9e-9
A_RISE = 1.0e-9
A_FALL = 11.0e-9
X_RAMP = 60e-12
GATE_SPAN = 100e-12
PS = 1e-12

# Full ramps of A, 0 to 100%: the drivers' 45 ps and the sources' 20 ps and 200 ps (20% to 80%)
A_RAMPS = {"a_drive5": 75 * PS, "a_drive20": 75 * PS, "a_fast": 20 * PS / 0.6, "a_slow": 200 * PS / 0.6}
A_SLEWS = {"a_drive5": 45 * PS, "a_drive20": 45 * PS, "a_fast": 20 * PS, "a_slow": 200 * PS}

# tpLH and tpHL of each variant, in ps
DELAYS = {"drive5": (310.0, 290.0), "drive20": (360.0, 345.0), "fast5": (300.0, 285.0),
          "fast20": (350.0, 338.0), "slow5": (330.0, 321.0), "slow20": (380.0, 372.0)}

# Least of max(AP, AN) over VDD at the rising and the falling edge of A
DIPS = (0.9, 0.92)

# Ramps of benches/slew.sp start 1 ns and 11 ns into the run
SLEW_START = 1.0e-9
SLEW_HALF = 10.0e-9


def trapezoid(rise_at, fall_at, ramp, fall_ramp, top):
    return [(0.0, 0.0), (rise_at - ramp / 2, 0.0), (rise_at + ramp / 2, top),
            (fall_at - fall_ramp / 2, top), (fall_at + fall_ramp / 2, 0.0), (STOP, 0.0)]


def gates(dips):
    """AP and AN swapping at each edge of A, with max(AP, AN) sinking to dip x VDD."""
    ap = [(0.0, 0.0)]
    an = [(0.0, VDD)]
    bottoms = []
    for start, dip, (falling, rising) in zip((A_RISE, A_FALL), dips, ((an, ap), (ap, an))):
        lead = (1 - 2 * dip) * GATE_SPAN
        falling += [(start, VDD), (start + GATE_SPAN, 0.0)]
        rising += [(start + lead, 0.0), (start + lead + GATE_SPAN, VDD)]
        bottoms.append(start + (1 - dip) * GATE_SPAN)
    ap.append((STOP, VDD if ap[-1][1] else 0.0))
    an.append((STOP, VDD if an[-1][1] else 0.0))
    return sorted(ap), sorted(an), bottoms


def delay_waves(delays=None, dips=None, ramps=None):
    """Every vector of benches/delay.sp for cells with the given delays, gate dips and A ramps."""
    delays = {**DELAYS, **(delays or {})}
    dips = dips or {}
    ramps = {node: (ramp, ramp) for node, ramp in A_RAMPS.items()} | (ramps or {})
    points = {f"v({node})": trapezoid(A_RISE, A_FALL, *ramp, VDD) for node, ramp in ramps.items()}
    moments = []
    for name, _, x_node, instance in delay.VARIANTS:
        tplh, tphl = delays[name]
        points[f"v({x_node})"] = trapezoid(A_RISE + tplh * PS, A_FALL + tphl * PS, X_RAMP, X_RAMP, VDDH)
        ap, an, bottoms = gates(dips.get(name, DIPS))
        points[f"v({instance}.ap)"] = ap
        points[f"v({instance}.an)"] = an
        moments += bottoms
    return sample(points, moments)


def slew_waves(errors=None):
    """Every vector of benches/slew.sp, each ramp off its slew by the share in errors."""
    errors = errors or {}
    points = {}
    for slew_ps in slew.SLEWS_PS:
        ramp = slew_ps * PS / 0.6 * (1 + errors.get(slew_ps, 0.0))
        rise_at = SLEW_START + ramp / 2
        fall_at = SLEW_START + SLEW_HALF + ramp / 2
        tplh, tphl = slew_delays(slew_ps)
        points[f"v(a_slew{slew_ps})"] = trapezoid(rise_at, fall_at, ramp, ramp, VDD)
        points[f"v(x_slew{slew_ps})"] = trapezoid(rise_at + tplh * PS, fall_at + tphl * PS,
                                                   X_RAMP, X_RAMP, VDDH)
    return sample(points)


def slew_delays(slew_ps):
    return 300.0 + slew_ps / 10, 290.0 + slew_ps / 20


def sample(points, moments=()):
    """Sample point lists on a 10 ps grid that holds every corner."""
    corners = [moment for wave in points.values() for moment, _ in wave] + list(moments)
    time = np.unique(np.concatenate([np.linspace(0.0, STOP, 2091), corners]))
    waves = {"time": time}
    for name, wave in points.items():
        moment, value = zip(*wave)
        waves[name] = np.interp(time, moment, value)
    return waves


def write_wrdata(path, waves):
    """Write waves as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in waves)]
    for row in zip(*waves.values()):
        lines.append(" ".join(f"{value: .10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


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
    return tmp_path


# deck and reader agree

@pytest.mark.parametrize("bench, build", [("delay", delay_waves), ("slew", slew_waves)])
def test_deck_writes_every_vector(bench, build):
    print(f"compare the wrdata line of {bench}.sp with the vectors that {bench}.py reads")
    deck = (BENCHES / f"{bench}.sp").read_text().splitlines()
    line = next(line for line in deck if line.startswith("wrdata"))
    _, file_name, *names = line.split()
    assert file_name == f"{bench}.txt"
    assert sorted(names) == sorted(name for name in build() if name != "time")


# measure

@pytest.mark.parametrize("tplh, tphl", [(310.0, 290.0), (290.0, 310.0)], ids=["tplh_larger", "tphl_larger"])
def test_skew_sign_and_mismatch(capsys, tplh, tphl):
    print(f"measure drive5 with tpLH {tplh} ps and tpHL {tphl} ps")
    waves = delay_waves({"drive5": (tplh, tphl)})
    result = delay.measure(waves, VDD, VDDH, "a_drive5", "x_drive5", "xdrive5")
    assert result["tplh"] == pytest.approx(tplh * PS, abs=0.01 * PS)
    assert result["tphl"] == pytest.approx(tphl * PS, abs=0.01 * PS)
    assert result["skew"] == pytest.approx((tplh - tphl) * PS, abs=0.01 * PS)

    # check the printed figures
    delay.report({"drive5": result})
    found = figures(bench_output(capsys)[0])
    assert values(found, "mismatch_ps") == [pytest.approx(20.0, abs=0.01)]
    assert values(found, "skew_drive5_ps") == [pytest.approx(tplh - tphl, abs=0.01)]


@pytest.mark.parametrize("node, expected", A_SLEWS.items())
def test_a_slew(node, expected):
    print(f"measure the 20% to 80% time of {node}, {expected / PS:.0f} ps")
    _, a_node, x_node, instance = next(variant for variant in delay.VARIANTS if variant[1] == node)
    result = delay.measure(delay_waves(), VDD, VDDH, a_node, x_node, instance)
    assert result["a_rise"] == pytest.approx(expected, abs=0.01 * PS)
    assert result["a_fall"] == pytest.approx(expected, abs=0.01 * PS)


def test_a_rise_and_fall_apart():
    print("measure an A that rises in 45 ps and falls in 90 ps")
    waves = delay_waves(ramps={"a_drive5": (75 * PS, 150 * PS)})
    result = delay.measure(waves, VDD, VDDH, "a_drive5", "x_drive5", "xdrive5")
    assert result["a_rise"] == pytest.approx(45 * PS, abs=0.01 * PS)
    assert result["a_fall"] == pytest.approx(90 * PS, abs=0.01 * PS)


def test_gate_overlap_where_both_gates_dip():
    print("measure gate overlap of slow5 with both gates down to 30% and 45% of VDD")
    waves = delay_waves(dips={"slow5": (0.30, 0.45)})
    bottom = np.searchsorted(waves["time"], A_RISE + 0.7 * GATE_SPAN)
    assert waves["v(xslow5.ap)"][bottom] < VDD / 2 and waves["v(xslow5.an)"][bottom] < VDD / 2
    result = delay.measure(waves, VDD, VDDH, "a_slow", "x_slow5", "xslow5")
    assert result["gate_overlap"] == pytest.approx(0.30, abs=1e-9)


def test_gate_overlap_make_before_break():
    print("measure gate overlap of gates that never both leave VDD")
    result = delay.measure(delay_waves(), VDD, VDDH, "a_fast", "x_fast5", "xfast5")
    assert result["gate_overlap"] == pytest.approx(min(DIPS), abs=1e-9)


def test_measure_without_gates():
    print("measure a cell whose gates the deck did not write")
    result = delay.measure(delay_waves(), VDD, VDDH, "a_fast", "x_fast5")
    assert "gate_overlap" not in result


# evaluate and report

@pytest.mark.parametrize("vector", ["v(x_slow20)", "v(xdrive20.an)"])
def test_missing_vector_of_one_variant(vector):
    print(f"evaluate a run that lacks {vector}")
    waves = delay_waves()
    del waves[vector]
    with pytest.raises(wf.BenchError, match=f"no vector {re.escape(vector)}"):
        delay.evaluate(waves, VDD, VDDH)


def test_report_judges_every_variant(capsys):
    print("report six variants whose worst tpLH is slow20")
    results = delay.evaluate(delay_waves(), VDD, VDDH)
    assert list(results) == [variant[0] for variant in delay.VARIANTS]
    delay.report(results)
    found = figures(bench_output(capsys)[0])

    # rows, once for every variant
    expected_tplh = [DELAYS[name][0] for name in results]
    expected_tphl = [DELAYS[name][1] for name in results]
    assert values(found, "tplh_ps") == pytest.approx(expected_tplh, abs=0.01)
    assert values(found, "tphl_ps") == pytest.approx(expected_tphl, abs=0.01)
    assert values(found, "mismatch_ps") == pytest.approx(
        [abs(rise - fall) for rise, fall in zip(expected_tplh, expected_tphl)], abs=0.01)
    assert max(values(found, "tplh_ps")) == pytest.approx(380.0, abs=0.01)
    assert max(values(found, "mismatch_ps")) == pytest.approx(20.0, abs=0.01)

    # labelled figures, once each
    names = [name for name, _ in found]
    for name in results:
        for figure in ("tplh", "tphl", "skew", "a_rise", "a_fall"):
            assert names.count(f"{figure}_{name}_ps") == 1
        assert names.count(f"gate_overlap_{name}_pct") == 1
    assert len(found) == 3 * 6 + 6 * 6
    assert values(found, "gate_overlap_fast20_pct") == [pytest.approx(90.0, abs=1e-6)]


# main

def test_main_clean_run(run, capsys):
    print("run the delay post-processing on a clean synthetic run")
    write_wrdata(run / "delay.txt", delay_waves())
    assert delay.main() == 0
    out, err = bench_output(capsys)
    assert err == ""
    found = figures(out)
    assert len(found) == 54
    assert values(found, "tplh_drive5_ps") == [pytest.approx(310.0, abs=0.01)]
    assert values(found, "skew_slow20_ps") == [pytest.approx(8.0, abs=0.01)]
    assert values(found, "a_rise_slow5_ps") == [pytest.approx(200.0, abs=0.01)]


def flat_x(run, monkeypatch):
    waves = delay_waves()
    waves["v(x_drive20)"] = np.zeros_like(waves["time"])
    write_wrdata(run / "delay.txt", waves)


def no_vddh(run, monkeypatch):
    write_wrdata(run / "delay.txt", delay_waves())
    monkeypatch.delenv("SIGNOFF_VDDH")


def no_file(run, monkeypatch):
    """Leave the run folder empty."""


@pytest.mark.parametrize("spoil, reason", [
    (flat_x, "x_drive20 never toggles"),
    (no_vddh, "SIGNOFF_VDDH is not set"),
    (no_file, "no waveform file"),
], ids=["x_never_toggles", "vddh_unset", "file_missing"])
def test_main_failed_run(run, monkeypatch, capsys, spoil, reason):
    print(f"run the delay post-processing where {reason}")
    spoil(run, monkeypatch)
    assert delay.main() == 1
    out, err = bench_output(capsys)
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("delay: ") and reason in err


# slew

def test_slew_clean_run(capsys):
    print("evaluate six ramps from 20 ps to 2.5 ns")
    results = slew.evaluate(slew_waves(), VDD, VDDH)
    assert list(results) == list(slew.SLEWS_PS)
    for slew_ps, result in results.items():
        tplh, tphl = slew_delays(slew_ps)
        assert result["a_rise"] == pytest.approx(slew_ps * PS, abs=0.01 * PS)
        assert result["a_fall"] == pytest.approx(slew_ps * PS, abs=0.01 * PS)
        assert result["tplh"] == pytest.approx(tplh * PS, abs=0.01 * PS)
        assert result["skew"] == pytest.approx((tplh - tphl) * PS, abs=0.01 * PS)

    # check the printed figures
    slew.report(results)
    found = figures(bench_output(capsys)[0])
    assert len(found) == 6 + 3 * 6
    assert values(found, "mismatch_ps") == pytest.approx(
        [abs(a - b) for a, b in map(slew_delays, slew.SLEWS_PS)], abs=0.01)
    assert values(found, "tphl_slew2500_ps") == [pytest.approx(415.0, abs=0.01)]


@pytest.mark.parametrize("share, passes", [(0.01, True), (-0.01, True), (0.03, False), (-0.03, False)])
def test_slew_ramp_off(share, passes):
    print(f"evaluate a 500 ps ramp that measures {share:+.0%} off")
    waves = slew_waves({500: share})
    if passes:
        result = slew.evaluate(waves, VDD, VDDH)[500]
        assert result["a_rise"] == pytest.approx(500 * PS * (1 + share), abs=0.01 * PS)
    else:
        with pytest.raises(wf.BenchError, match="A of the 500 ps ramp has a rise time"):
            slew.evaluate(waves, VDD, VDDH)


def test_slew_main(run, capsys):
    print("run the slew post-processing on a clean synthetic run")
    write_wrdata(run / "slew.txt", slew_waves())
    assert slew.main() == 0
    out, err = bench_output(capsys)
    assert err == ""
    assert len(figures(out)) == 24


def test_slew_main_x_never_toggles(run, capsys):
    print("run the slew post-processing where X of the 2.5 ns ramp stays low")
    waves = slew_waves()
    waves["v(x_slew2500)"] = np.zeros_like(waves["time"])
    write_wrdata(run / "slew.txt", waves)
    assert slew.main() == 1
    out, err = bench_output(capsys)
    assert out == ""
    assert err == "slew: x_slew2500 never toggles\n"
