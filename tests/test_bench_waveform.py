"""Bench waveform reading and edge pairing"""

from pathlib import Path

import numpy as np
import pytest

from spshift.benches import waveform as wf

CASES = Path(__file__).parent / "cases" / "delay"

VDD = 1.2
VDDH = 3.3
STOP = 20.9e-9
A_RISE = 1.0e-9
A_FALL = 11.0e-9
A_RAMP = 20e-12 / 0.6
X_RAMP = 60e-12
PS = 1e-12


def trapezoid(rise_at, fall_at, ramp, top, before=0.0, after=0.0):
    """Points of a pulse whose ramps are centred on rise_at and fall_at."""
    return [(0.0, before), (rise_at - ramp / 2, before), (rise_at + ramp / 2, top),
            (fall_at - ramp / 2, top), (fall_at + ramp / 2, after), (STOP, after)]


def signals(a_points, x_points):
    """Sample A and X on a 10 ps grid that holds every corner of both."""
    corners = [moment for moment, _ in a_points + x_points]
    time = np.unique(np.concatenate([np.linspace(0.0, STOP, 2091), corners]))
    return time, pwl(time, a_points), pwl(time, x_points)


def pwl(time, points):
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def shifted(tplh, tphl, **levels):
    """A with its 20 ps ramps and X following it by tplh and tphl."""
    return signals(trapezoid(A_RISE, A_FALL, A_RAMP, VDD),
                   trapezoid(A_RISE + tplh, A_FALL + tphl, X_RAMP, levels.pop("top", VDDH), **levels))


def follow(time, a, x, **options):
    return wf.follow(time, a, x, VDD / 2, options.get("threshold", VDDH / 2), options.get("rail", VDDH))


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in columns)]
    for values in zip(*columns.values()):
        lines.append(" ".join(f"{value: .10e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def clean_columns(rows=40):
    time = np.linspace(0.0, 400e-12, rows)
    return {"time": time, "v(a_fast)": np.clip((time - 100e-12) / A_RAMP, 0, 1) * VDD,
            "v(x_fast5)": np.zeros(rows)}


def wrdata_text(path, columns):
    return write_wrdata(path, columns).read_text().splitlines()


# read_wrdata

def test_read_clean_file(tmp_path):
    print("read a clean wrdata file")
    columns = clean_columns()
    waves = wf.read_wrdata(write_wrdata(tmp_path / "delay.txt", columns))
    assert list(waves) == ["time", "v(a_fast)", "v(x_fast5)"]
    for name, values in columns.items():
        assert np.allclose(waves[name], values, rtol=1e-9, atol=0)
    assert wf.vector(waves, "V(A_FAST)") is waves["v(a_fast)"]


def test_read_missing_file(tmp_path):
    print("read a waveform file that the run never wrote")
    with pytest.raises(wf.BenchError, match="no waveform file"):
        wf.read_wrdata(tmp_path / "delay.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"], ids=["empty", "blank"])
def test_read_empty_file(tmp_path, text):
    print(f"read an empty waveform file {text!r}")
    path = tmp_path / "delay.txt"
    path.write_text(text)
    with pytest.raises(wf.BenchError, match="empty waveform file"):
        wf.read_wrdata(path)


def garble(lines, case):
    """Spoil one part of a clean wrdata text."""
    if case == "header not time":
        lines[0] = lines[0].replace("time", "v(a_drive5)", 1)
    elif case == "no header":
        lines.pop(0)
    elif case == "duplicated name":
        lines[0] = lines[0].replace("v(x_fast5)", "V(A_FAST)")
    elif case == "missing value":
        lines[7] = lines[7].rsplit(None, 1)[0]
    elif case == "extra value":
        lines[7] += " 0.0"
    elif case == "non-numeric value":
        lines[7] = lines[7].replace("0.0000000000e+00", "0.0000000000f+00", 1)
    elif case == "nan":
        fields = lines[12].split()
        fields[1] = "nan"
        lines[12] = " ".join(fields)
    elif case == "infinity":
        fields = lines[12].split()
        fields[2] = "-inf"
        lines[12] = " ".join(fields)
    elif case == "time backwards":
        lines[20], lines[21] = lines[21], lines[20]
    elif case == "too few rows":
        del lines[wf.MIN_ROWS:]
    return lines


GARBLED = {
    "header not time": "header of unique names starting with time",
    "no header": "header of unique names starting with time",
    "duplicated name": "header of unique names starting with time",
    "missing value": r"line 8: 2 values for 3 names",
    "extra value": r"line 8: 4 values for 3 names",
    "non-numeric value": "line 8: unparsed value",
    "nan": "not finite",
    "infinity": "not finite",
    "time backwards": "time runs backwards",
    "too few rows": f"{wf.MIN_ROWS - 1} rows, at least {wf.MIN_ROWS} expected",
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_garbled_file(tmp_path, case):
    print(f"read a wrdata file with {case}")
    path = tmp_path / "delay.txt"
    lines = garble(wrdata_text(path, clean_columns()), case)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wf.BenchError, match=GARBLED[case]):
        wf.read_wrdata(path)


def test_read_least_rows(tmp_path):
    print(f"read a wrdata file of exactly {wf.MIN_ROWS} rows")
    waves = wf.read_wrdata(write_wrdata(tmp_path / "delay.txt", clean_columns(wf.MIN_ROWS)))
    assert len(waves["time"]) == wf.MIN_ROWS


@pytest.mark.parametrize("case, message", [
    ("no_singlescale.txt", "header of unique names starting with time"),
    ("truncated.txt", r"line 14: 2 values for 3 names"),
])
def test_read_written_case(case, message):
    print(f"read {case}")
    with pytest.raises(wf.BenchError, match=message):
        wf.read_wrdata(CASES / case)


def test_vector_missing():
    print("look up a vector that the deck did not write")
    with pytest.raises(wf.BenchError, match=r"no vector v\(x_slow20\)"):
        wf.vector({"time": np.zeros(2)}, "v(x_slow20)")


# crossings

def test_crossings_of_linear_edges():
    print("find both 50% crossings of a 60 ps X pulse")
    time, _, x = shifted(123.45 * PS, 98.76 * PS)
    found = wf.crossings(time, x, VDDH / 2)
    assert [crossing.rising for crossing in found] == [True, False]
    assert found[0].time == pytest.approx(A_RISE + 123.45 * PS, abs=0.01 * PS)
    assert found[1].time == pytest.approx(A_FALL + 98.76 * PS, abs=0.01 * PS)


def test_crossing_on_a_sample_counts_once():
    print("count a sample that lands on the level once")
    found = wf.crossings(np.arange(5.0), np.array([0.0, 1.0, 2.0, 1.0, 0.0]), 1.0)
    assert [(crossing.time, crossing.rising) for crossing in found] == [(1.0, True), (3.0, False)]


def test_crossings_none():
    print("find no crossing of a flat X")
    assert wf.crossings(np.arange(5.0), np.zeros(5), VDDH / 2) == []


# follow

@pytest.mark.parametrize("tplh, tphl", [(123.45, 98.76), (98.76, 123.45), (2238.11, 2134.38)])
def test_follow_recovers_delays(tplh, tphl):
    print(f"recover tpLH {tplh} ps and tpHL {tphl} ps")
    rise, fall = follow(*shifted(tplh * PS, tphl * PS))
    assert rise.rising and not fall.rising
    assert rise.input_time == pytest.approx(A_RISE, abs=0.01 * PS)
    assert fall.input_time == pytest.approx(A_FALL, abs=0.01 * PS)
    assert rise.delay == pytest.approx(tplh * PS, abs=0.01 * PS)
    assert fall.delay == pytest.approx(tphl * PS, abs=0.01 * PS)


def test_follow_x_never_toggles():
    print("follow an X that stays low")
    time, a, x = shifted(300 * PS, 300 * PS)
    with pytest.raises(wf.BenchError, match="A rising at 1.000 ns has no edge of X, which never toggles"):
        follow(time, a, np.zeros_like(x))


def test_follow_a_never_switches():
    print("follow an A that stays low")
    time, a, x = shifted(300 * PS, 300 * PS)
    with pytest.raises(wf.BenchError, match="A never switches"):
        follow(time, np.zeros_like(a), x)


def test_follow_x_glitches():
    print("follow an X that rises again after its falling edge")
    glitch = 16e-9
    x_points = trapezoid(A_RISE + 300 * PS, A_FALL + 300 * PS, X_RAMP, VDDH)[:-1]
    x_points += [(glitch, 0.0), (glitch + X_RAMP, VDDH), (STOP, VDDH)]
    time, a, x = signals(trapezoid(A_RISE, A_FALL, A_RAMP, VDD), x_points)
    with pytest.raises(wf.BenchError, match="X crosses its threshold 3 times for 2 edges of A"):
        follow(time, a, x)


def test_follow_x_inverts():
    print("follow an X that falls when A rises")
    time, a, x = signals(trapezoid(A_RISE, A_FALL, A_RAMP, VDD),
                         trapezoid(A_RISE + 300 * PS, A_FALL + 300 * PS, X_RAMP, 0.0, VDDH, VDDH))
    with pytest.raises(wf.BenchError, match="X edge 1 goes the other way from A"):
        follow(time, a, x)


def test_follow_a_starts_high():
    print("follow an A that falls first, with X high until then")
    time, a, x = signals(trapezoid(A_RISE, A_FALL, A_RAMP, 0.0, VDD, VDD),
                         trapezoid(A_RISE + 300 * PS, A_FALL + 250 * PS, X_RAMP, 0.0, VDDH, VDDH))
    fall, rise = follow(time, a, x)
    assert not fall.rising and rise.rising
    assert fall.delay == pytest.approx(300 * PS, abs=0.01 * PS)
    assert rise.delay == pytest.approx(250 * PS, abs=0.01 * PS)


def test_follow_a_starts_high_x_low():
    print("follow an A that falls first while X sits low")
    time, a, x = signals(trapezoid(A_RISE, A_FALL, A_RAMP, 0.0, VDD, VDD),
                         trapezoid(A_RISE + 300 * PS, A_FALL + 300 * PS, X_RAMP, VDDH))
    with pytest.raises(wf.BenchError, match="X edge 1 goes the other way from A"):
        follow(time, a, x)


def clock_signals(half, count, lost=(), late=0.0):
    """A clock of count edges from 1 ns, X following by 300 ps plus late, with the listed pulses of X missing."""
    a_points = [(0.0, 0.0)]
    x_points = [(0.0, 0.0)]
    level = 0.0
    for index in range(count):
        moment = A_RISE + index * half
        after = VDD - level
        a_points += [(moment - A_RAMP / 2, level), (moment + A_RAMP / 2, after)]
        if index // 2 not in lost:
            shift = 300 * PS + late
            x_level = level / VDD * VDDH
            x_points += [(moment + shift - X_RAMP / 2, x_level), (moment + shift + X_RAMP / 2, VDDH - x_level)]
        level = after
    a_points.append((STOP, level))
    x_points.append((STOP, x_points[-1][1]))
    return signals(a_points, x_points)


def test_follow_clock():
    print("follow a clock of 8 edges 2 ns apart")
    edges = follow(*clock_signals(2e-9, 8))
    assert [edge.rising for edge in edges] == [True, False] * 4
    assert all(edge.delay == pytest.approx(300 * PS, abs=0.01 * PS) for edge in edges)


@pytest.mark.parametrize("lost, moment", [((0,), 1.0), ((2,), 9.0)], ids=["first_pulse", "third_pulse"])
def test_follow_lost_pulse_names_its_edge(lost, moment):
    print(f"follow a clock whose X misses pulse {lost[0] + 1}")
    with pytest.raises(wf.BenchError, match=f"A rising at {moment:.3f} ns has no edge of X before A is rising again"):
        follow(*clock_signals(2e-9, 8, lost))


def test_follow_lost_last_pulse():
    print("follow a clock whose X misses its last pulse")
    with pytest.raises(wf.BenchError, match="A rising at 13.000 ns has no edge of X"):
        follow(*clock_signals(2e-9, 8, (3,)))


@pytest.mark.parametrize("late, passes", [(3.65e-9, True), (3.75e-9, False)])
def test_follow_edge_a_period_late(late, passes):
    print(f"follow a clock whose X comes {(300 * PS + late) * 1e9:.2f} ns after A, a period being 4 ns")
    signals_late = clock_signals(2e-9, 8, late=late)
    if passes:
        assert all(edge.delay == pytest.approx(300 * PS + late, abs=0.01 * PS) for edge in follow(*signals_late))
    else:
        with pytest.raises(wf.BenchError, match="A rising at 1.000 ns has no edge of X before A is rising again"):
            follow(*signals_late)


@pytest.mark.parametrize("share, passes", [(0.89, False), (0.91, True)])
def test_follow_high_level(share, passes):
    print(f"follow an X that peaks at {share:.0%} of VDDH")
    time, a, x = shifted(300 * PS, 300 * PS, top=share * VDDH)
    if passes:
        assert len(follow(time, a, x)) == 2
    else:
        with pytest.raises(wf.BenchError, match="short of its high level after edge 1"):
            follow(time, a, x)


@pytest.mark.parametrize("phase, edge", [("before", 0), ("after", 2)])
@pytest.mark.parametrize("share, passes", [(0.11, False), (0.09, True)])
def test_follow_low_level(phase, edge, share, passes):
    print(f"follow an X that sits at {share:.0%} of VDDH {phase} its edges")
    time, a, x = shifted(300 * PS, 300 * PS, **{phase: share * VDDH})
    if passes:
        assert len(follow(time, a, x)) == 2
    else:
        with pytest.raises(wf.BenchError, match=f"above its low level after edge {edge}"):
            follow(time, a, x)


def test_follow_x_not_low_at_start():
    print("follow an X that sits at 40% of VDDH until A rises")
    time, a, x = shifted(300 * PS, 300 * PS, before=0.4 * VDDH)
    with pytest.raises(wf.BenchError, match="above its low level after edge 0"):
        follow(time, a, x)


def test_follow_threshold_of_a_drooping_rail():
    print("follow X against half of a rail that droops from 3.3 V to 2.5 V")
    slope = (2.5 - VDDH) / STOP
    rise_start = A_RISE + 300 * PS - X_RAMP / 2
    fall_start = A_FALL + 300 * PS - X_RAMP / 2

    # solve x(t) = rail(t) / 2 on each ramp
    rise_at = (VDDH / 2 + VDDH * rise_start / X_RAMP) / (VDDH / X_RAMP - slope / 2)
    fall_at = (VDDH + VDDH * fall_start / X_RAMP - VDDH / 2) / (VDDH / X_RAMP + slope / 2)

    time, a, x = shifted(300 * PS, 300 * PS)
    rail = VDDH + slope * time
    rise, fall = follow(time, a, x, threshold=rail / 2, rail=rail)
    fixed_rise, fixed_fall = follow(time, a, x)
    print(f"falling X at {fall.output_time / PS:.2f} ps, {fixed_fall.output_time / PS:.2f} ps at 1.65 V")
    assert rise.output_time == pytest.approx(rise_at, abs=0.01 * PS)
    assert fall.output_time == pytest.approx(fall_at, abs=0.01 * PS)
    assert fixed_fall.output_time == pytest.approx(A_FALL + 300 * PS, abs=0.01 * PS)
    assert rise.output_time < fixed_rise.output_time
    assert fall.output_time - fixed_fall.output_time > 1 * PS


def test_follow_x_edge_ahead_of_its_a_edge():
    print("follow an X pulse that ends 9.7 ns before A falls")
    x_points = [(0.0, 0.0), (A_RISE + 70 * PS, 0.0), (A_RISE + 130 * PS, VDDH),
                (A_RISE + 270 * PS, VDDH), (A_RISE + 330 * PS, 0.0), (STOP, 0.0)]
    time, a, x = signals(trapezoid(A_RISE, A_FALL, A_RAMP, VDD), x_points)
    with pytest.raises(wf.BenchError):
        edges = follow(time, a, x)
        print(f"tpHL taken as {edges[1].delay / PS:.1f} ps")


# A transition time

def test_transition_time_of_a_ramps():
    print("measure 20% to 80% of a 45 ps rise and a 90 ps fall")
    a_points = [(0.0, 0.0), (A_RISE - 37.5 * PS, 0.0), (A_RISE + 37.5 * PS, VDD),
                (A_FALL - 75 * PS, VDD), (A_FALL + 75 * PS, 0.0), (STOP, 0.0)]
    time, a, _ = signals(a_points, [(0.0, 0.0), (STOP, 0.0)])
    rise = wf.transition_time(time, a, 0.2 * VDD, 0.8 * VDD, A_RISE, True)
    fall = wf.transition_time(time, a, 0.2 * VDD, 0.8 * VDD, A_FALL, False)
    assert rise == pytest.approx(45 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(90 * PS, abs=0.01 * PS)


def test_transition_time_without_80_percent():
    print("measure an A rise that stops at 70% of VDD")
    time, a, _ = signals(trapezoid(A_RISE, A_FALL, A_RAMP, 0.7 * VDD), [(0.0, 0.0), (STOP, 0.0)])
    with pytest.raises(wf.BenchError, match="no 20% or 80% crossing"):
        wf.transition_time(time, a, 0.2 * VDD, 0.8 * VDD, A_RISE, True)


# figures and settings

def test_emit_prints_name_and_number(capsys):
    print("print one figure in ps")
    wf.emit("tplh_ps", 123.456789e-12, 1e12)
    assert capsys.readouterr().out.splitlines()[-1] == "tplh_ps = 123.457"


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_emit_refuses_a_missing_figure(value):
    print(f"print a figure of {value}")
    with pytest.raises(wf.BenchError, match="no finite value"):
        wf.emit("tplh_ps", value)


@pytest.mark.parametrize("text, message", [(None, "SIGNOFF_VDDH is not set"), ("3v3", "is not a number")])
def test_environment_refuses(monkeypatch, text, message):
    print(f"read SIGNOFF_VDDH set to {text!r}")
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDDH", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDDH", text)
    with pytest.raises(wf.BenchError, match=message):
        wf.environment("SIGNOFF_VDDH")


def test_run_folder_unset(monkeypatch):
    print("read an unset SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(wf.BenchError, match="SIGNOFF_DIR is not set"):
        wf.run_folder()
