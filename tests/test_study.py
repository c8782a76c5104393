"""Ten-point study of the current-mode candidates"""

import pickle
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spshift.benches import clock
from spshift.benches import waveform as wf
from spshift.studies import candidates as registry
from spshift.studies import draw, runs, study
from spshift.studies.candidates import SetupError, StudyError

CASES = Path(__file__).parent / "cases" / "study"
BENCHES = Path(__file__).parent.parent / "benches" / "study"
FIRST = registry.find("cm_first")
SMALL = registry.Candidate("small", restoring=("inner", "inner"), drivers=("inner",))
TT = study.POINTS[0]
FIRST_NETLIST = (CASES / "cm_first.spice").read_text()
SMALL_NETLIST = (CASES / "small.spice").read_text()
LIMITS = study.read_limits()
PS = 1e-12

VDD = 1.2
VDDH = 3.3
A_RISE = 1e-9
HALF = 10e-9
SETTLED_STOP = 9e-9
CLOCKED_STOP = 39e-9
RAMP = 40e-12


def job(measure, run, candidate=FIRST, text=FIRST_NETLIST, point=TT, **changes):
    return runs.Job(candidate, text, point, point.name, run, f"{run}.sp", measure, **changes)


def write_wrdata(path, waves):
    """Write waves as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in waves)]
    for row in zip(*waves.values()):
        lines.append(" ".join(f"{value: .10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def edges_wave(time, moments, top, high_first=False):
    """A signal that starts low (or high) and switches at each moment, its ramps centred there."""
    level = top if high_first else 0.0
    corners = [(0.0, level)]
    for moment in moments:
        after = top - level
        corners += [(moment - RAMP / 2, level), (moment + RAMP / 2, after)]
        level = after
    corners.append((time[-1], level))
    moment, value = zip(*corners)
    return np.interp(time, moment, value)


def delay_run(moments, high_first, stop, delays, flat):
    """Every vector that one run of benches/study/delay.sp writes, for cells with the given (tpLH, tpHL) in ps."""
    time = np.linspace(0.0, stop, int(round(stop / 10e-12)) + 1)
    a = edges_wave(time, moments, VDD, high_first)
    waves = {"time": time}
    instances = [(name, a_node, x_node, instance, VDDH) for name, a_node, x_node, instance in study.delay.VARIANTS]
    instances += [(f"step_{name}", a_node, x_node, None, VDDH + offset)
                  for name, a_node, x_node, offset in study.STEP_VARIANTS]
    for name, a_node, x_node, instance, rail in instances:
        tplh, tphl = delays.get(name, (400.0, 390.0))
        shifted = [moment + (tplh if (index % 2 == 0) != high_first else tphl) * PS
                   for index, moment in enumerate(moments)]
        waves[f"v({a_node})"] = a
        waves[f"v({x_node})"] = np.zeros_like(time) if name in flat else edges_wave(time, shifted, rail, high_first)
        if instance:
            waves[f"v({instance}.ap)"] = a
            waves[f"v({instance}.an)"] = VDD - a
    waves["v(vddh)"] = np.full_like(time, VDDH)
    for name, _, _, offset in study.STEP_VARIANTS:
        waves[f"v(vddh_{name})"] = np.full_like(time, VDDH + offset)
    return waves


def delay_runs(settled=None, clocked=None, flat=()):
    """The three runs of benches/study/delay.sp, settled and clocked delays given by variant."""
    clocked_moments = [A_RISE + index * HALF for index in range(4)]
    return {
        "rise": delay_run([A_RISE], False, SETTLED_STOP, settled or {}, flat),
        "fall": delay_run([A_RISE], True, SETTLED_STOP, settled or {}, flat),
        "clocked": delay_run(clocked_moments, False, CLOCKED_STOP, clocked or {}, flat),
    }


def measure_delay(tmp_path, **arguments):
    for run, waves in delay_runs(**arguments).items():
        write_wrdata(tmp_path / study.delay.RUNS[run], waves)
    return study.measure_delay(job(study.measure_delay, "delay"), tmp_path, "")


def clean_figures():
    """Figures of one point that pass every check."""
    figures = {}
    for history in study.delay.HISTORIES:
        for name in study.DELAY_VARIANTS:
            key = f"{name}_{history}"
            figures.update({f"{key}_tplh": 400 * PS, f"{key}_tphl": 398 * PS, f"{key}_skew": 2 * PS})
            figures.update({f"step_{history}_tplh_pp": 1 * PS, f"step_{history}_tphl_pp": 1 * PS})
    figures.update(history_tplh_spread=5 * PS, history_tphl_spread=5 * PS, least_pulse_settled=700 * PS,
                   least_pulse_clock=600 * PS)
    figures.update(dcd_500=0.1, dcd_100=0.05, swing=1.3, ivddh=100e-6,
                   pair_margin=0.1, tail_margin=0.1, cascode_margin=0.1, thin_max=1.2, vdd_off_thin_max=0.1,
                   enable_x_share_a0=0.01, enable_x_share_a1=0.01, disabled_ivddh=1e-6, disabled_thick_max=3.0,
                   tail_share=0.95, load_tau=200 * PS)
    for run, _ in study.SEQUENCES:
        figures[f"{run}_x_share"] = 0.01
    return figures


def failing(figures):
    return [item["figure"] for item in study.judge_point(figures, LIMITS) if not item["pass"]]


# limits

# figure, row or constant floor or ceiling, check name, signs tried
LIMIT_CASES = [
    ("drive5_settled_tplh", "cm_x1_tplh", "drive5 settled tpLH", (1,)),
    ("slow20_clocked_tphl", "cm_x1_tphl", "slow20 clocked tpHL", (1,)),
    ("fast5_settled_skew", "cm_x1_mismatch", "fast5 settled |tpLH - tpHL|", (1, -1)),
    ("fast20_clocked_skew", "cm_x1_mismatch", "fast20 clocked |tpLH - tpHL|", (1, -1)),
    ("dcd_500", "cm_x1_dcd_500", "distortion 500 MHz", (1, -1)),
    ("dcd_100", "cm_x1_dcd_100", "distortion 100 MHz", (1, -1)),
    ("step_settled_tplh_pp", "cm_x1_ripple_tplh", "settled tpLH change over VDDH +-0.1 V", (1,)),
    ("step_clocked_tphl_pp", "cm_x1_ripple_tphl", "clocked tpHL change over VDDH +-0.1 V", (1,)),
    ("history_tplh_spread", "cm_x1_history", "tpLH spread over the history", (1,)),
    ("history_tphl_spread", "cm_x1_history", "tpHL spread over the history", (1,)),
    ("least_pulse_settled", "cm_x1_pulse", "least pulse width from a settled state", (1,)),
    ("least_pulse_clock", "cm_x1_pulse", "least pulse width inside a clock", (1,)),
    ("swing", "cm_x1_swing", "swing", (1,)),
    ("ivddh", "cm_x1_static_vddh_ff", "static VDDH current", (1,)),
    ("disabled_ivddh", "cm_x1_static_vddh_ff", "static VDDH current, EN low", (1,)),
    ("vdd_ramp_1u_x_share", "cm_x1_sequencing", "X, VDD ramp, 1 us", (1,)),
    ("vddh_ramp_100u_x_share", "cm_x1_sequencing", "X, VDDH ramp, 100 us, VDD off", (1,)),
    ("vdd_loss_x_share", "cm_x1_sequencing", "X, VDD lost from X = 1", (1,)),
    ("enable_x_share_a1", "cm_x1_sequencing", "X after EN falls, A high", (1,)),
    ("thin_max", "cm_x1_thin_vdd_off", "thin-oxide terminal voltage", (1,)),
    ("vdd_off_thin_max", "cm_x1_thin_vdd_off", "thin-oxide terminal voltage, VDD off", (1,)),
    ("pair_margin", ("min", study.SATURATION_FLOOR), "pair VDS - vdss", (1,)),
    ("tail_margin", ("min", study.SATURATION_FLOOR), "tail VDS - vdss", (1,)),
    ("cascode_margin", ("min", study.SATURATION_FLOOR), "cascode VDS - vdss", (1,)),
    ("disabled_thick_max", ("max", study.THICK_OXIDE_RATING), "thick-oxide terminal voltage, EN low", (1,)),
    ("tail_share", ("min", study.TAIL_SHARE_FLOOR), "least tail current while switching", (1,)),
    ("load_tau", ("max", study.LOAD_TAU_CEILING), "load1 time constant", (1,)),
]


def limit_value(row):
    """(sense, bound in SI units) of a row or constant."""
    if isinstance(row, tuple):
        return row
    limit = LIMITS[row]
    return limit.sense, limit.value / study.in_unit(limit, 1.0)


@pytest.mark.parametrize("key, row, name, signs", LIMIT_CASES, ids=[case[0] for case in LIMIT_CASES])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_just_past_each_limit(key, row, name, signs, side):
    sense, bound = limit_value(row)
    print(f"judge {key} just {side} its {sense} of {bound:g}")
    nudge = abs(bound) * 1e-6 if bound else 1e-9
    outward = 1 if sense == "max" else -1
    for sign in signs:
        figures = clean_figures()
        figures[key] = sign * (bound + (nudge if side == "past" else -nudge) * outward)
        assert failing(figures) == ([name] if side == "past" else [])


def test_clean_point_passes_every_check():
    print("judge a point whose figures pass every check")
    checks = study.judge_point(clean_figures(), LIMITS)
    assert all(item["pass"] for item in checks)
    assert len(checks) == 65


@pytest.mark.parametrize("side, passes", [("inside", True), ("past", False)])
def test_grid_just_past_its_limit(side, passes):
    bound = LIMITS["cm_x1_thin_vdd_off"].value
    value = bound * (1 + (1e-6 if side == "past" else -1e-6))
    print(f"judge a grid maximum of {value} V")
    assert study.judge_grid({"value": value}, LIMITS)[0]["pass"] == passes


def test_missing_limit_row(tmp_path):
    print("read a limits file that lacks cm_x1_swing")
    text = (study.LIMITS).read_text()
    text = re.sub(r'\[\[spec\]\]\nname = "cm_x1_swing"\n(.+\n)+?\n', "", text)
    assert 'name = "cm_x1_swing"' not in text
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SetupError, match="0 rows named cm_x1_swing"):
        study.read_limits(tmp_path / "limits.toml")


def test_limit_row_without_bound(tmp_path):
    print("read a limits file whose swing row has no bound")
    text = study.LIMITS.read_text().replace("min = 1.05\nunit = \"V\"\nabout = \"load1 and load2, high",
                                            "unit = \"V\"\nabout = \"load1 and load2, high")
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SetupError, match="cm_x1_swing needs one of min or max"):
        study.read_limits(tmp_path / "limits.toml")


# delays

@pytest.mark.parametrize("history", ["settled", "clocked"])
@pytest.mark.parametrize("tplh, tphl", [(420.0, 380.0), (380.0, 420.0)], ids=["tplh_larger", "tphl_larger"])
def test_rise_and_fall_apart(tmp_path, history, tplh, tphl):
    print(f"measure drive5 with {history} tpLH {tplh} ps and tpHL {tphl} ps, the other history matched")
    figures, errors = measure_delay(tmp_path, **{history: {"drive5": (tplh, tphl)}})
    other = "clocked" if history == "settled" else "settled"
    assert errors == []
    assert figures[f"drive5_{history}_tplh"] == pytest.approx(tplh * PS, abs=0.01 * PS)
    assert figures[f"drive5_{history}_tphl"] == pytest.approx(tphl * PS, abs=0.01 * PS)
    assert figures[f"drive5_{history}_skew"] == pytest.approx((tplh - tphl) * PS, abs=0.01 * PS)
    assert figures[f"drive5_{other}_skew"] == pytest.approx(10 * PS, abs=0.01 * PS)
    matched = {key: value for key, value in figures.items() if not key.endswith("skew")}
    matched.update({key: 2 * PS for key in figures if key.endswith("skew")})
    matched[f"drive5_{history}_skew"] = figures[f"drive5_{history}_skew"]
    assert failing(dict(clean_figures(), **matched)) == [f"drive5 {history} |tpLH - tpHL|"]


def test_vddh_step_against_the_nominal_instance(tmp_path):
    print("measure tpLH of 410 ps and 395 ps at VDDH -0.1 V and +0.1 V against 400 ps, settled and clocked")
    delays = {"drive20": (400.0, 390.0), "step_low": (410.0, 391.0), "step_high": (395.0, 392.0)}
    clocked = {"drive20": (380.0, 390.0), "step_low": (383.0, 389.0), "step_high": (379.0, 390.0)}
    figures, errors = measure_delay(tmp_path, settled=delays, clocked=clocked)
    assert errors == []
    assert figures["step_settled_tplh_down"] == pytest.approx(10 * PS, abs=0.01 * PS)
    assert figures["step_settled_tplh_up"] == pytest.approx(-5 * PS, abs=0.01 * PS)
    assert figures["step_settled_tplh_pp"] == pytest.approx(15 * PS, abs=0.01 * PS)
    assert figures["step_settled_tphl_pp"] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert figures["step_clocked_tplh_pp"] == pytest.approx(4 * PS, abs=0.01 * PS)
    assert figures["step_clocked_tphl_pp"] == pytest.approx(1 * PS, abs=0.01 * PS)
    assert figures["overshoot"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("skews, worst", [((20.0, -30.0), -30.0), ((30.0, -20.0), 30.0)], ids=["negative", "positive"])
@pytest.mark.parametrize("history", ["settled", "clocked"])
def test_worst_skew_over_points(history, skews, worst):
    print(f"pick the worst of {history} skews {skews} ps over two points")
    report = {"cm_first": {"points": {}, "checks": [], "errors": []}}
    for point, skew in zip(study.POINTS[:2], skews):
        figures = clean_figures()
        figures[f"drive5_{history}_skew"] = skew * PS
        report["cm_first"]["points"][point.name] = {"figures": figures, "checks": [], "errors": []}
    key, value = study.worst_of({point: report["cm_first"]["points"][point]["figures"][f"drive5_{history}_skew"]
                                 for point in report["cm_first"]["points"]})
    assert value == pytest.approx(worst * PS)
    _, rows = study.summary_rows(report, study.POINTS[:2])
    assert [row[4] for row in rows] == [f"{skew:+.0f}" for skew in skews]


def test_output_never_toggles(tmp_path):
    print("measure a delay run whose drive20 output stays low")
    figures, errors = measure_delay(tmp_path, flat=("drive20",))
    assert errors == ["drive20: A rising at 1.000 ns has no edge of x_drive20, which never toggles"]
    assert not any(key.startswith("drive20_") or key.startswith("step_settled_tplh") for key in figures)
    assert "drive5_settled_tplh" in figures and "drive5_clocked_tplh" in figures

    # the figure is listed as not measured, never passed
    merged = {"cm_first": {"tt": {"figures": figures, "errors": [f"delay: {error}" for error in errors]}}}
    report = study.evaluate([FIRST], {"cm_first": FIRST_NETLIST}, merged, LIMITS, [TT])
    checks = report["cm_first"]["points"]["tt"]["checks"]
    assert not [item for item in checks if item["figure"].startswith("drive20")]
    assert ["cm_first", "tt", f"delay: {errors[0]}"] in study.unmeasured(report)


def test_delay_deck_writes_every_vector():
    print("compare the wrdata lines of benches/study/delay.sp with the runs and vectors that measure_delay reads")
    deck = (BENCHES / "delay.sp").read_text().splitlines()
    lines = [line.split() for line in deck if line.startswith("wrdata")]
    assert [line[1] for line in lines] == list(study.delay.RUNS.values())
    for line, waves in zip(lines, delay_runs().values()):
        assert sorted(line[2:]) == sorted(name for name in waves if name != "time")


def test_clock_deck_counts():
    print("compare the period counts of benches/study/clock.sp with spshift/benches/clock.py")
    deck = (BENCHES / "clock.sp").read_text()
    assert f".param settle_periods={clock.SETTLE_PERIODS} measured_periods={clock.MEASURED_PERIODS}" in deck


# sequencing

def test_share_below_the_vddh_floor_is_not_judged():
    print("measure X of 0.3 V while VDDH stays below 0.5 V")
    time = np.linspace(0, 1e-6, 101)
    vddh = np.linspace(0, 0.45, 101)
    x_max, share = study.output_share(time, np.full_like(time, 0.3), vddh)
    assert x_max == pytest.approx(0.3)
    assert share is None
    figures = dict(clean_figures(), vddh_ramp_1u_x_share=share)
    assert "X, VDDH ramp, 1 us, VDD off" not in [item["figure"] for item in study.judge_point(figures, LIMITS)]


def test_share_above_the_vddh_floor():
    print("measure X of 0.3 V with VDDH ramping to 3 V, judged from VDDH = 0.5 V")
    time = np.linspace(0, 1e-6, 101)
    vddh = np.linspace(0, 3.0, 101)
    x_max, share = study.output_share(time, np.full_like(time, 0.3), vddh)
    assert x_max == pytest.approx(0.3)
    assert share == pytest.approx(0.3 / 0.51)
    assert failing(dict(clean_figures(), vddh_ramp_1u_x_share=share)) == ["X, VDDH ramp, 1 us, VDD off"]


def sequence_log(stop=3e-6, end=3e-6):
    return f"RESULT stop_time {stop:g}\nRESULT end_time {end:g}\n"


def ramp_waves(stop=3e-6):
    time = np.linspace(0, stop, 301)
    return {"time": time, "v(x)": np.full_like(time, 0.1), "v(vdd)": np.full_like(time, 1.2),
            "v(vddh)": np.full_like(time, 3.3)}


def test_sequence_run_clean(tmp_path):
    print("measure a VDD ramp run that reached its stop time")
    write_wrdata(tmp_path / "sequence.txt", ramp_waves())
    figures, _ = study.measure_sequence(job(study.measure_sequence, "vdd_ramp_1u"), tmp_path, sequence_log())
    assert figures["vdd_ramp_1u_x_max"] == pytest.approx(0.1)
    assert figures["vdd_ramp_1u_x_share"] == pytest.approx(0.1 / 3.3)


@pytest.mark.parametrize("log, reason", [
    (sequence_log(end=2e-6), "the run stopped at 2e-06 s"),
    ("RESULT stop_time 3e-06\n", "missing results: end_time"),
    ("RESULT stop_time 3e-06\nRESULT end_time 3e-06 s\n", "unparsed result line"),
], ids=["stopped_early", "end_missing", "end_garbled"])
def test_sequence_log_fails(tmp_path, log, reason):
    print(f"measure a sequencing run where {reason}")
    write_wrdata(tmp_path / "sequence.txt", ramp_waves())
    with pytest.raises(runs.MEASURE_ERRORS, match=reason):
        study.measure_sequence(job(study.measure_sequence, "vdd_ramp_1u"), tmp_path, log)


@pytest.mark.parametrize("case, reason", [("missing.txt", "no waveform file"),
                                          ("sequence_garbled.txt", "unparsed value")])
def test_sequence_waveform_fails(tmp_path, case, reason):
    print(f"measure a sequencing run from {case}")
    if (CASES / case).is_file():
        (tmp_path / "sequence.txt").write_text((CASES / case).read_text())
    with pytest.raises(wf.BenchError, match=reason):
        study.measure_sequence(job(study.measure_sequence, "vdd_ramp_1u"), tmp_path, sequence_log())


# operating points

def test_op_log_figures():
    print("measure the recorded op log of cm_first at tt")
    figures, errors = study.measure_op(job(study.measure_op, "op"), None, (CASES / "op_tt.log").read_text())
    assert errors == []
    assert figures["swing"] == pytest.approx(3.28143 - 1.87137, abs=1e-6)
    assert figures["ivddh"] == pytest.approx(139.997e-6, rel=1e-4)
    assert figures["ivddh_a0"] == pytest.approx(110.235e-6, rel=1e-4)
    assert figures["pair_margin"] == pytest.approx(0.329445 - 0.261763, abs=1e-6)
    assert figures["i0"] == pytest.approx(100.465e-6, rel=1e-4)
    assert figures["thin_max"] == pytest.approx(1.2, abs=1e-6)
    assert figures["thick_max"] == pytest.approx(3.3, abs=1e-6)


@pytest.mark.parametrize("case", ["op_garbled.log", "op_missing.log"])
def test_broken_op_log_fails(case):
    print(f"measure {case}")
    with pytest.raises(runs.MEASURE_ERRORS):
        study.measure_op(job(study.measure_op, "op"), None, (CASES / case).read_text())


def test_ngspice_error_line_fails():
    print("check a log with an ngspice error line")
    with pytest.raises(StudyError, match="no such vector"):
        runs.check_log("Doing analysis\nError: no such vector v(x)\n")


# VDD off

def vdd_off_log(vc="1.300000e-01"):
    """A log of benches/study/vdd_off.sp for SMALL."""
    lines = ["STATE off", "a = 0.000000e+00", "x = 0.000000e+00", "vdd = 0.000000e+00", "vddh = 3.300000e+00",
             "vss = 0.000000e+00", "xdut.inner = 1.200000e+00", "vvddh#branch = -1.000000e-07"]
    if vc:
        lines.append(f"xdut.vc = {vc}")
    return "\n".join(lines + ["RESULT x 0.0", "RESULT vddh 3.3"]) + "\n"


def test_vdd_off_figures():
    print("measure a VDD-off log with VC at 0.13 V")
    figures, _ = study.measure_vdd_off(job(study.measure_vdd_off, "vdd_off", candidate=SMALL, text=SMALL_NETLIST),
                                       None, vdd_off_log())
    assert figures["vdd_off_vc"] == pytest.approx(0.13)
    assert figures["vdd_off_thin_max"] == pytest.approx(1.2)
    assert figures["vdd_off_x_max"] == 0.0


@pytest.mark.parametrize("vc, reason", [(None, "no VC"), ("0.13 V", "no VC")], ids=["missing", "garbled"])
def test_vdd_off_without_vc_fails(vc, reason):
    print(f"measure a VDD-off log whose VC line is {vc!r}")
    with pytest.raises(StudyError, match=reason):
        study.measure_vdd_off(job(study.measure_vdd_off, "vdd_off", candidate=SMALL, text=SMALL_NETLIST),
                              None, vdd_off_log(vc))


# switching

SWITCH_STOP = 10e-9
I0 = 100e-6
LOAD_LOW = 1.87
LOAD_HIGH = 3.28


def switching_waves(folder, shares=None, tau=200 * PS, sign=1.0, stop=SWITCH_STOP, changes=None):
    """Write the four files of benches/study/switching.sp, with the tail dipping to the given shares of I0."""
    shares = shares or {}
    time = np.linspace(0.0, stop, 2001)
    edge_at = 1e-9
    for ramp in ("fast", "slow"):
        for edge in ("rise", "fall"):
            first, last = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
            a = np.interp(time, [0.0, edge_at, edge_at + RAMP, stop], [first, first, last, last])
            dip = shares.get((ramp, edge), 0.9)
            tail = I0 * np.interp(time, [0.0, edge_at, edge_at + 50 * PS, edge_at + 200 * PS, stop],
                                  [1.0, 1.0, dip, 1.0, 1.0])
            late = np.clip(time - edge_at - 100 * PS, 0.0, None)
            if edge == "fall":
                load1 = LOAD_LOW + (LOAD_HIGH - LOAD_LOW) * (1 - np.exp(-late / tau))
            else:
                load1 = LOAD_HIGH - (LOAD_HIGH - LOAD_LOW) * (1 - np.exp(-late / tau))
            waves = {"time": time, "v(a)": a, "v(xdut.load1)": load1, "tail_ids": sign * tail}
            waves.update((changes or {}).get((ramp, edge), {}))
            write_wrdata(folder / f"{edge}_{ramp}.txt", waves)


def measure_switching(folder, log=f"RESULT stop_time {SWITCH_STOP:g}\n"):
    return study.measure_switching(job(study.measure_switching, "switching"), folder, log)


def test_switching_figures(tmp_path):
    print("measure a tail dip to 90% and a load1 time constant of 200 ps")
    switching_waves(tmp_path)
    figures, errors = measure_switching(tmp_path)
    assert errors == []
    assert figures["tail_share"] == pytest.approx(0.9)
    assert figures["tail_share_fast"] == pytest.approx(0.9)
    assert figures["tail_share_slow"] == pytest.approx(0.9)
    assert figures["load_tau"] == pytest.approx(200 * PS, abs=1 * PS)
    assert failing(dict(clean_figures(), **{key: value for key, value in figures.items() if key != "tail_share_at"})) == []


@pytest.mark.parametrize("deepest, other", [(("fast", "fall"), ("slow", "rise")), (("slow", "rise"), ("fast", "fall"))],
                         ids=["fast_fall", "slow_rise"])
def test_least_tail_share_in_both_orders(tmp_path, deepest, other):
    print(f"measure tail dips to 60% at {deepest} and 80% at {other}")
    switching_waves(tmp_path, shares={deepest: 0.6, other: 0.8})
    figures, _ = measure_switching(tmp_path)
    assert figures["tail_share"] == pytest.approx(0.6)
    labels = {"fast": "20 ps ramp", "slow": "200 ps ramp", "rise": "A rising", "fall": "A falling"}
    assert figures["tail_share_at"] == f"{labels[deepest[0]]}, {labels[deepest[1]]}"
    assert figures[f"tail_share_{deepest[0]}"] == pytest.approx(0.6)
    assert figures[f"tail_share_{other[0]}"] == pytest.approx(0.8)
    assert failing(dict(clean_figures(), tail_share=figures["tail_share"])) == ["least tail current while switching"]


def test_tail_share_of_a_p_channel_tail(tmp_path):
    print("measure a p-channel tail, whose ids is negative")
    switching_waves(tmp_path, shares={("slow", "fall"): 0.75}, sign=-1.0)
    pmos_tail = registry.Candidate("small", restoring=("inner", "inner"), drivers=("inner",), tail="XM2")
    figures, _ = study.measure_switching(job(study.measure_switching, "switching", candidate=pmos_tail,
                                             text=SMALL_NETLIST), tmp_path, f"RESULT stop_time {SWITCH_STOP:g}\n")
    assert figures["tail_share"] == pytest.approx(0.75)


@pytest.mark.parametrize("tau, passes", [(279 * PS, True), (281 * PS, False)])
def test_load_time_constant_near_its_ceiling(tmp_path, tau, passes):
    print(f"measure a load1 time constant of {tau * 1e12:.0f} ps")
    switching_waves(tmp_path, tau=tau)
    figures, _ = measure_switching(tmp_path)
    assert figures["load_tau"] == pytest.approx(tau, abs=0.5 * PS)
    assert failing(dict(clean_figures(), load_tau=figures["load_tau"])) == ([] if passes else ["load1 time constant"])


def test_switching_files_fail(tmp_path):
    print("measure a switching run whose 200 ps falling edge has no file, then a garbled one")
    switching_waves(tmp_path)
    (tmp_path / "fall_slow.txt").unlink()
    with pytest.raises(wf.BenchError, match="no waveform file"):
        measure_switching(tmp_path)
    (tmp_path / "fall_slow.txt").write_text((CASES / "sequence_garbled.txt").read_text())
    with pytest.raises(wf.BenchError, match="unparsed value"):
        measure_switching(tmp_path)


@pytest.mark.parametrize("case, reason", [
    ("stopped_early", "ends at"),
    ("no_stop_time", "missing results: stop_time"),
    ("a_not_settled", "A runs from 0.000 V to 1.200 V in fall_fast.txt"),
    ("no_tail_current", "no settled tail current in rise_slow.txt"),
    ("load1_short", "load1 at 90% of its swing is never crossed"),
    ("load1_inverted", "does not rise when A falls"),
])
def test_switching_run_fails(tmp_path, case, reason):
    print(f"measure a switching run with {case}")
    log = f"RESULT stop_time {SWITCH_STOP:g}\n"
    time = np.linspace(0.0, SWITCH_STOP, 2001)
    if case == "stopped_early":
        switching_waves(tmp_path, stop=SWITCH_STOP / 2)
    elif case == "no_stop_time":
        switching_waves(tmp_path)
        log = "RESULT end_time 1e-08\n"
    elif case == "a_not_settled":
        rising = np.interp(time, [0.0, 1e-9, 1e-9 + RAMP, SWITCH_STOP], [0.0, 0.0, VDD, VDD])
        switching_waves(tmp_path, changes={("fast", "fall"): {"v(a)": rising}})
    elif case == "no_tail_current":
        switching_waves(tmp_path, changes={("slow", "rise"): {"tail_ids": np.zeros_like(time)}})
    elif case == "load1_short":
        short = LOAD_LOW + 0.8 * (LOAD_HIGH - LOAD_LOW) * np.clip((time - 1e-9) / 1e-9, 0.0, 1.0)
        switching_waves(tmp_path, changes={("fast", "fall"): {"v(xdut.load1)": short}})
    else:
        switching_waves(tmp_path, changes={("fast", "rise"): {"v(xdut.load1)": np.full_like(time, LOAD_LOW - 0.1)}})
    with pytest.raises(runs.MEASURE_ERRORS, match=reason):
        measure_switching(tmp_path, log)


def test_switching_deck_writes_what_is_measured():
    print("compare the wrdata and alter lines of benches/study/switching.sp with measure_switching")
    deck = (BENCHES / "switching.sp").read_text().splitlines()
    written = [line.split()[1:] for line in deck if line.startswith("wrdata")]
    assert sorted(row[0] for row in written) == sorted(f"{edge}_{ramp}.txt" for ramp in ("fast", "slow")
                                                        for edge in ("rise", "fall"))
    assert all(row[1:] == ["v(a)", "v(xdut.load1)", "tail_ids"] for row in written)

    # every transient follows an alter that sets where A starts
    commands = [line.split()[0] for line in deck if line.split() and line.split()[0] in ("alter", "tran", "wrdata")]
    assert commands == ["alter", "tran", "wrdata"] * 4
    starts = [line.split("= [ ")[1].split()[0] for line in deck if line.startswith("alter")]
    assert starts == ["0", "$&vdd_level", "0", "$&vdd_level"]


# grid

def grid_log(peak_at, peak=1.5, temperature_slip=None):
    """A log of the grid deck for SMALL, with inner raised to peak at one grid point."""
    lines = []
    points = [(vdd, vddh, celsius, state) for vdd in study.GRID_VDD for vddh in study.GRID_VDDH
              for celsius in study.GRID_TEMPS for state in study.GRID_STATES]
    for index, (vdd, vddh, celsius, state) in enumerate(points):
        analysed = celsius + 1 if index == temperature_slip else celsius
        lines.append(f"Doing analysis at TEMP = {analysed:f} and TNOM = 27.000000")
        lines.append(f"GRID {vdd:g} {vddh:g} {celsius:g} {state}")
        level = vdd if state == "a1" else 0.0
        inner = peak if index == peak_at else 0.5
        lines += [f"a = {level:e}", f"vdd = {vdd:e}", f"vddh = {vddh:e}", "vss = 0.000000e+00",
                  f"x = {vddh:e}", f"xdut.inner = {inner:e}"]
    lines.append("GRID done")
    return "\n".join(lines) + "\n", points


@pytest.mark.parametrize("peak_at", [0, 79], ids=["first", "last"])
def test_grid_worst_point(peak_at):
    log, points = grid_log(peak_at)
    print(f"measure a grid whose worst point is {points[peak_at]}")
    figures, _ = study.measure_grid(job(study.measure_grid, "ss", candidate=SMALL, text=SMALL_NETLIST), None, log)
    vdd, vddh, celsius, state = points[peak_at]
    level = vdd if state == "a1" else 0.0
    worst = figures["grid"]
    assert worst["value"] == pytest.approx(max(1.5, abs(1.5 - level)))
    assert (worst["vdd"], worst["vddh"], worst["temp"], worst["state"]) == (vdd, vddh, celsius, state)
    assert (worst["corner"], worst["device"]) == ("ss", "XM1")
    assert worst["terminals"] == ("dg" if state == "a0" else "ds")


def test_grid_temperature_must_change():
    print("measure a grid whose tenth analysis ran at the wrong temperature")
    log, _ = grid_log(0, temperature_slip=9)
    with pytest.raises(StudyError, match="ran at"):
        study.measure_grid(job(study.measure_grid, "tt", candidate=SMALL, text=SMALL_NETLIST), None, log)


def test_grid_log_cut_short():
    print("measure a grid log without its end marker")
    log, _ = grid_log(0)
    with pytest.raises(StudyError, match="stops before its end"):
        study.measure_grid(job(study.measure_grid, "tt", candidate=SMALL, text=SMALL_NETLIST), None, log.replace("GRID done", ""))


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_grid_worst_corner_either_order(order):
    print(f"pick the worst grid corner from {order}")
    corners = {"ss": {"value": 1.2, "corner": "ss"}, "ff": {"value": 1.4, "corner": "ff"}}
    assert study.worst_grid([corners[name] for name in order])["corner"] == "ff"


# resistors and netlists

def test_rppd_length_and_area():
    print("measure two rppd resistors, one with two bends and m=2")
    found = study.resistors(SMALL_NETLIST, SMALL)
    first, second = found["resistors"]
    assert first["length"] == pytest.approx(6e-6)
    assert first["drawn"] == pytest.approx(12e-6)
    assert first["area"] == pytest.approx((6 + 2 * 0.86) * (1 + 0.18) * 2 * 1e-12)
    assert second["length"] == pytest.approx(4e-6)
    assert second["area"] == pytest.approx((4 + 2 * 0.86) * (0.5 + 0.18) * 1e-12)
    assert found["drawn"] == pytest.approx(16e-6)
    assert found["area"] == pytest.approx(first["area"] + second["area"])


def test_gate_area_by_oxide():
    print("sum w l m of the thin-oxide and thick-oxide devices of the small netlist")
    found = study.gate_area(SMALL_NETLIST, SMALL)
    assert found["devices"] == 2
    assert found["thin"] == pytest.approx(1e-6 * 0.13e-6)
    assert found["thick"] == pytest.approx(2e-6 * 0.5e-6)


def test_gate_area_counts_multipliers():
    print("sum w l m of a thin-oxide device with m=3")
    text = SMALL_NETLIST.replace("w=1u l=0.13u ng=1 m=1", "w=1u l=0.13u ng=1 m=3")
    assert study.gate_area(text, SMALL)["thin"] == pytest.approx(3 * 1e-6 * 0.13e-6)


def test_gate_area_garbled_width_fails():
    print("sum w l m with a garbled width")
    text = SMALL_NETLIST.replace("w=2u l=0.5u", "w=two l=0.5u")
    with pytest.raises(StudyError):
        study.gate_area(text, SMALL)


def test_study_copy():
    print("copy cm_first for the decks with mismatch off on XM1 and a gate source on XM2")
    text = registry.study_copy(FIRST, FIRST_NETLIST, mismatch_off=("XM1",), shifted=("XM2",))
    lines = text.splitlines()
    assert ".subckt study_dut A EN X VDD VDDH VSS" in lines
    assert "XM1 drain1 ap tail VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1 mm_ok=0" in lines
    assert "XM2 drain2 shift_xm2 tail VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1" in lines
    assert "Vshift_xm2 shift_xm2 an 0" in lines
    capacitors = [line for line in lines if line.startswith("Cwire_")]
    assert capacitors == ["Cwire_load1 load1 VSS 5f", "Cwire_load2 load2 VSS 5f", "Cwire_mirror mirror VSS 3f",
                          "Cwire_restore restore VSS 3f", "Cwire_drive2 drive2 VSS 3f"]
    assert lines.index(capacitors[-1]) + 1 == lines.index(".ends")


def test_registry_node_missing_from_netlist():
    print("copy cm_first under a registry entry that names a node it lacks")
    wrong = registry.Candidate("cm_first", restoring=("r", "rb"), drivers=("drive2",))
    with pytest.raises(SetupError, match="has no node r"):
        registry.study_copy(wrong, FIRST_NETLIST)


def test_enable_pins_must_match():
    print("copy cm_first under a registry entry with EN")
    wrong = registry.Candidate("cm_first", restoring=("mirror", "restore"), drivers=("drive2",), enable=True)
    with pytest.raises(SetupError, match="pins"):
        registry.study_copy(wrong, FIRST_NETLIST)


def test_missing_schematic(tmp_path, monkeypatch, capsys):
    print("run the study on a registered candidate whose schematic is missing")
    monkeypatch.setattr(registry, "SCHEMATICS", tmp_path)
    with pytest.raises(SetupError, match="no schematic for cm_fixed"):
        registry.check_schematics([registry.find("cm_fixed")])
    assert study.main(["--candidates", "cm_first", "--no-draw", "--no-doc"]) == 1
    assert "bench error: no schematic for cm_first" in capsys.readouterr().err


def test_unknown_draw_candidate(capsys):
    print("run the study with a draw of a candidate that is not registered")
    assert study.main(["--candidates", "cm_first", "--draw", "cm_fixed", "nokit", "--no-doc"]) == 1
    assert "bench error: unknown draw: nokit" in capsys.readouterr().err


# mismatch draw

def fake_draw(samples=4, fail_seed=None, ratio=1.0):
    """Draw jobs of cm_first with made-up results whose threshold sensitivities give the ratio asked for."""
    jobs = draw.jobs(FIRST, FIRST_NETLIST, samples)
    sigmas = {"sg13_lv_nmos": 0.004, "sg13_lv_pmos": 0.002, "sg13_hv_nmos": 0.007, "sg13_hv_pmos": 0.0045}
    netlist = registry.parse(FIRST_NETLIST, "cm_first")
    spread = {"all": 10 * PS, "sg13_hv_nmos": 8 * PS}
    results = {}
    for item in jobs:
        if item.measure is draw.measure_draw:
            group = item.run.rsplit("_", 1)[0]
            group = "all" if group == "repeat" else group
            skew = 100 * PS + spread.get(group, 1 * PS) * (item.seed - (samples + 1) / 2)
            results[item] = ({"figures": {}, "errors": ["x never toggles"]} if item.seed == fail_seed and group == "all"
                             else {"figures": {"skew": skew, "skew_clocked": skew - 3 * PS}, "errors": []})
    hv = netlist.of_models(("sg13_hv_nmos",))
    draw_sigma = float(np.std([8 * PS * (seed - (samples + 1) / 2) for seed in range(1, samples + 1)], ddof=1))
    for item in jobs:
        if item.measure is draw.measure_shift:
            device = netlist.device(item.shifted[0])
            if device.model == "sg13_hv_nmos":
                # equal shares of the group's draw
                share = ratio * draw_sigma / np.sqrt(len(hv)) / draw.threshold_sigma(device, sigmas)
                half = share * draw.SHIFT
                results[item] = {"figures": {"skew_up": -half, "skew_down": half}, "errors": []}
            else:
                results[item] = {"figures": {"skew_up": 0.0, "skew_down": 0.0}, "errors": []}
    return jobs, results, sigmas


def test_draw_failed_sample_is_counted():
    print("summarize a draw of four samples whose second sample fails to switch")
    jobs, results, sigmas = fake_draw(fail_seed=2)
    found = draw.summarize(FIRST, FIRST_NETLIST, jobs, results, sigmas)
    whole = found["groups"]["all"]
    assert whole["samples"] == 4
    assert [sample["seed"] for sample in whole["failed"]] == [2]
    assert whole["failed"][0]["error"] == "x never toggles"
    assert whole["mean"] == pytest.approx(100 * PS + 10 * PS * (1 + 3 + 4) / 3 - 25 * PS)
    assert whole["worst"]["seed"] == 4
    assert "1 of 4 samples failed" in draw.summary_text(found)


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.42, True), (1.44, False), (0.69, False)])
def test_sensitivity_ratio_band(ratio, passes):
    print(f"compare threshold sensitivities at {ratio} times the draw")
    jobs, results, sigmas = fake_draw(ratio=ratio)
    found = draw.summarize(FIRST, FIRST_NETLIST, jobs, results, sigmas)
    assert found["comparison"]["group"] == "sg13_hv_nmos"
    assert found["comparison"]["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert found["comparison"]["pass"] == passes


def test_draw_seed_must_repeat():
    print("summarize a draw whose repeat of seed 1 differs")
    jobs, results, sigmas = fake_draw()
    repeat = next(item for item in jobs if item.run == "repeat_001")
    results[repeat] = {"figures": {"skew": 1e-9, "skew_clocked": 1e-9}, "errors": []}
    with pytest.raises(SetupError, match="seed 1 gave"):
        draw.summarize(FIRST, FIRST_NETLIST, jobs, results, sigmas)


def test_kit_threshold_sigmas():
    print("read delvto_mm from the kit's mismatch libraries")
    sigmas = draw.threshold_sigmas()
    assert set(sigmas) == set(registry.MOS_MODELS)
    device = registry.parse(FIRST_NETLIST, "cm_first").device("XM1")
    assert draw.threshold_sigma(device, {"sg13_lv_nmos": 0.004}) == pytest.approx(0.004 / np.sqrt(2 * 0.13))


# modules and jobs

def test_draw_does_not_import_the_study():
    print("import the draw in a fresh interpreter")
    script = "import sys, spshift.studies.draw; print('spshift.studies.study' in sys.modules)"
    completed = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert completed.stdout.strip() == "False"


@pytest.mark.parametrize("measure", [study.measure_op, draw.measure_shift], ids=["study", "draw"])
def test_job_pickles_with_its_measurement(measure):
    print(f"pickle a job measured by {measure.__name__}")
    original = job(measure, "op", params=(("enable", TT.vdd),))
    copy = pickle.loads(pickle.dumps(original))
    assert copy == original
    assert copy.measure is measure


# one ngspice run

def rppd_resistance(w, l, bends):
    """Kit rppd value at the typical sheet resistance, in ohms (w and l in metres)."""
    return 70e-6 / w + 260.0 * ((bends + 1) * l + (1.081 * (w + 6e-9) + 0.18e-6) * bends) / (w + 6e-9)


def test_op_deck_runs(tmp_path):
    print("run the op deck on cm_first at tt")
    result = runs.execute(job(study.measure_op, "op", params=(("enable", TT.vdd),), build=tmp_path))
    assert result["errors"] == []
    figures = result["figures"]
    assert 1.0 < figures["swing"] < 2.0
    assert figures["pair_margin"] > 0
    assert (tmp_path / "cm_first" / "tt" / "op" / "ngspice.log").is_file()

    # swing against I0 times the drawn RL1
    load = registry.parse(FIRST_NETLIST, "cm_first").device("XRL1")
    expected = figures["i0"] * rppd_resistance(load.number("w"), load.number("l"), load.number("b"))
    print(f"swing {figures['swing']:.4f} V, I0 x RL1 {expected:.4f} V")
    assert figures["swing"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("fault", ["no_kit", "ngspice_failed"])
def test_run_that_cannot_simulate_is_an_error(tmp_path, monkeypatch, fault):
    print(f"run the op deck with {fault}")
    if fault == "no_kit":
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    else:
        def broken(folder):
            raise wf.BenchError(f"ngspice exited with 1 in {folder.name}")

        monkeypatch.setattr(runs.ngspice, "simulate", broken)
    result = runs.execute(job(study.measure_op, "op", params=(("enable", TT.vdd),), build=tmp_path))
    assert result["figures"] == {}
    assert len(result["errors"]) == 1
    merged = study.collect([job(study.measure_op, "op")], {job(study.measure_op, "op"): result})
    report = study.evaluate([FIRST], {"cm_first": FIRST_NETLIST}, merged, LIMITS, [TT])
    assert [row[:2] for row in study.unmeasured(report)][0] == ["cm_first", "tt"]


def test_switching_deck_runs(tmp_path):
    print("run the switching deck on cm_first at tt, 3 ns a transient")
    result = runs.execute(job(study.measure_switching, "switching", build=tmp_path,
                              csparams=(("max_step", study.SWITCH_STEP), ("stop", 3e-9))))
    assert result["errors"] == []
    figures = result["figures"]
    print(f"least tail share {figures['tail_share']:.3f} at {figures['tail_share_at']}, "
          f"load1 time constant {figures['load_tau'] * 1e12:.0f} ps")
    assert 0.9 < figures["tail_share"] < 1.0
    assert 200 * PS < figures["load_tau"] < 400 * PS

    # the falling edge starts where the rising edge settled
    folder = tmp_path / "cm_first" / "tt" / "switching"
    rise = wf.read_wrdata(folder / "rise_fast.txt")
    fall = wf.read_wrdata(folder / "fall_fast.txt")
    assert fall["v(a)"][0] == pytest.approx(TT.vdd)
    assert fall["v(xdut.load1)"][0] == pytest.approx(rise["v(xdut.load1)"][-1], abs=5e-3)
    assert fall["tail_ids"][0] == pytest.approx(rise["tail_ids"][-1], rel=1e-3)


# Mismatch groups

@pytest.mark.parametrize("model, passes", [("cap_cmim", True), ("sg13_lv_nmosx", False)])
def test_draw_groups_take_undrawn_capacitors_only(model, passes):
    text = (".subckt small A X VDD VDDH VSS\n"
            "XM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            f"XC1 X VSS {model} w=5u l=5u m=1\n.ends\n")
    netlist = registry.parse(text, "small")
    if passes:
        assert draw.groups_of(netlist) == ["sg13_lv_nmos"]
    else:
        with pytest.raises(SetupError, match="XC1"):
            draw.groups_of(netlist)


@pytest.mark.parametrize("lv_sigma, hv_sigma, picked", [(12e-12, 2e-12, "sg13_lv_nmos"), (2e-12, 12e-12, "sg13_hv_nmos")])
def test_comparison_takes_the_group_with_the_largest_draw(lv_sigma, hv_sigma, picked):
    print(f"compare with lv {lv_sigma * 1e12:g} ps and hv {hv_sigma * 1e12:g} ps drawn")
    groups = {"all": {"sigma": 13e-12}, "sg13_lv_nmos": {"sigma": lv_sigma},
              "sg13_hv_nmos": {"sigma": hv_sigma}, "rppd": {"sigma": 30e-12}}
    devices = [{"model": "sg13_lv_nmos", "contribution": lv_sigma},
               {"model": "sg13_hv_nmos", "contribution": hv_sigma}]
    found = draw.compare(groups, devices)
    assert found["group"] == picked
    assert found["ratio"] == pytest.approx(1.0)


# history and recovery

def fake_history(found, absent=(), error=None):
    def measure(bench):
        if error:
            raise study.edge_history.SimulationError(error)
        return dict(found), list(absent)
    return measure


def test_history_figures(tmp_path, monkeypatch):
    print("take the figures of a history run of cm_first at tt")
    found = {"least_pulse_settled": 1.33e-9, "least_pulse_clock": 1.30e-9, "tplh_spread": 170 * PS,
             "tphl_spread": 6 * PS, "settled": (2200 * PS, 2090 * PS),
             "idle": {1.3e-9: (2100 * PS, 2085 * PS), 10e-9: (2030 * PS, 2094 * PS)},
             "clocks": {"500": (2120 * PS, 2091 * PS), "100": (2050 * PS, 2096 * PS)}}
    monkeypatch.setattr(study.edge_history, "measure", fake_history(found))
    figures, errors = study.measure_history(job(study.measure_history, "history"), tmp_path, "")
    assert errors == []
    assert figures["history_tplh_spread"] == 170 * PS and figures["history_tphl_spread"] == 6 * PS
    assert figures["least_pulse_settled"] == 1.33e-9 and figures["least_pulse_clock"] == 1.30e-9
    assert figures["history_idle"] == {"least": [2100 * PS, 2085 * PS], "10ns": [2030 * PS, 2094 * PS]}
    assert figures["history_clocks"]["100"] == [2050 * PS, 2096 * PS]

    # the tables show each idle time and clock
    report = {"cm_first": {"points": {"tt": {"figures": figures}}}}
    (name, table), = study.history_tables(report, [TT])
    row = next(line for line in table.splitlines() if line.startswith("| tt"))
    assert "| 2100 / 2085 | 2200 / 2090 | n/a | n/a | n/a | 2030 / 2094 |" in row
    assert row.endswith("| 2120 / 2091 | 2050 / 2096 |")


def test_history_without_value_is_an_error_of_the_point(tmp_path, monkeypatch):
    print("take a history run whose 500 MHz clock loses an edge")
    found = {"least_pulse_settled": 1.33e-9, "least_pulse_clock": 1.30e-9, "settled": (2200 * PS, 2090 * PS),
             "idle": {1.3e-9: (2100 * PS, 2085 * PS)}, "clocks": {}}
    reason = "no history: in the 500 MHz clock: A rising at 1.060 ns has no edge of X before A is rising again"
    monkeypatch.setattr(study.edge_history, "measure", fake_history(found, [reason]))
    figures, errors = study.measure_history(job(study.measure_history, "history"), tmp_path, "")
    assert errors == [reason]
    assert "history_tplh_spread" not in figures
    checks = study.judge_point(figures, LIMITS)
    assert [item["figure"] for item in checks] == ["least pulse width from a settled state",
                                                   "least pulse width inside a clock"]
    assert not any(item["pass"] for item in checks)


def test_history_simulation_failure(tmp_path, monkeypatch):
    print("take a history run whose ngspice fails")
    monkeypatch.setattr(study.edge_history, "measure", fake_history({}, error="ngspice exited with 1 in run idle_5n"))
    with pytest.raises(StudyError, match="ngspice exited with 1 in run idle_5n"):
        study.measure_history(job(study.measure_history, "history"), tmp_path, "")


def recovery_waves(departures):
    """Waves of a recovery run in which nets of cm_first sit the given volts off their settled level.

    Every net settles at 0.5 V with A low and 0.8 V with A high; the positive instance starts low and the
    negative one high, and each switches at 2 ns.
    """
    netlist = registry.parse(FIRST_NETLIST, "cm_first")
    nets = [net for net in netlist.nets() if net.upper() not in registry.STUDY_PINS and net != "0"]
    time = np.linspace(0.0, 20e-9, 2001)
    late = time > 2e-9
    waves = {"time": time}
    for net in nets:
        positive = np.where(late, 0.8 + departures.get((net, "A high"), 0.0), 0.5)
        negative = np.where(late, 0.5 + departures.get((net, "A low"), 0.0), 0.8)
        waves[f"v(xpositive.{net.lower()})"] = positive
        waves[f"v(xnegative.{net.lower()})"] = negative
    return waves, nets


@pytest.mark.parametrize("order", [("mirror", "restore"), ("restore", "mirror")])
def test_recovery_ranks_departures(tmp_path, monkeypatch, order):
    print(f"rank the departures of {order[0]} (30 mV) and {order[1]} (-12 mV) before the edge")
    waves, nets = recovery_waves({(order[0], "A high"): 0.030, (order[1], "A low"): -0.012})
    monkeypatch.setattr(study.edge_history, "simulate", lambda *arguments: waves)
    recovery = job(study.measure_recovery, "recovery", params=(("idle", 10e-9),))
    figures, errors = study.measure_recovery(recovery, tmp_path, "")
    assert figures["recovery"]["idle"] == 10e-9
    rows = figures["recovery"]["rows"]
    assert len(rows) == study.RECOVERY_TOP
    assert (rows[0]["net"], rows[0]["state"]) == (order[0], "A high")
    assert rows[0]["departure"] == pytest.approx(0.030)
    assert (rows[1]["net"], rows[1]["state"]) == (order[1], "A low")
    assert rows[1]["departure"] == pytest.approx(-0.012)
    assert all(abs(row["departure"]) < 1e-9 for row in rows[2:])


def test_recovery_run_too_short(tmp_path, monkeypatch):
    print("take a recovery run that stops before its second edge")
    waves, _ = recovery_waves({})
    short = {name: values[:5] for name, values in waves.items()}
    short["time"] = np.linspace(20e-9, 21e-9, 5)
    monkeypatch.setattr(study.edge_history, "simulate", lambda *arguments: short)
    with pytest.raises(StudyError, match="no time point before its second edge"):
        study.measure_recovery(job(study.measure_recovery, "recovery", params=(("idle", 10e-9),)), tmp_path, "")


def test_draw_reports_clocked_edges():
    print("summarize a draw whose clocked skews sit 3 ps below the settled ones")
    jobs, results, sigmas = fake_draw()
    found = draw.summarize(FIRST, FIRST_NETLIST, jobs, results, sigmas)
    assert found["clocked"]["all"]["mean"] == pytest.approx(found["groups"]["all"]["mean"] - 3 * PS)
    assert found["clocked"]["all"]["sigma"] == pytest.approx(found["groups"]["all"]["sigma"])
    assert "Clocked sigma (ps)" in draw.section(found)


@pytest.mark.parametrize("up, down", [((510.0, 500.0), (495.0, 500.0)), ((495.0, 500.0), (510.0, 500.0))])
def test_shift_skews_from_settled_edges(tmp_path, up, down):
    print(f"measure a gate shift whose raised gate gives {up} ps and lowered gate {down} ps")
    time = np.linspace(0.0, SETTLED_STOP, 901)
    for name, (tplh, tphl) in (("up", up), ("down", down)):
        for edge, high_first, delay_ps in (("rise", False, tplh), ("fall", True, tphl)):
            write_wrdata(tmp_path / f"{name}_{edge}.txt", {
                "time": time, "v(a)": edges_wave(time, [A_RISE], VDD, high_first),
                "v(x)": edges_wave(time, [A_RISE + delay_ps * PS], VDDH, high_first)})
    figures, _ = draw.measure_shift(job(draw.measure_shift, "shift"), tmp_path, "")
    assert figures["skew_up"] == pytest.approx((up[0] - up[1]) * PS, abs=0.01 * PS)
    assert figures["skew_down"] == pytest.approx((down[0] - down[1]) * PS, abs=0.01 * PS)


def test_shift_decks_write_what_is_read():
    print("compare the wrdata lines of benches/study/shift.sp and draw.sp with the files the draw reads")
    shift = [line.split()[1] for line in (BENCHES / "shift.sp").read_text().splitlines() if line.startswith("wrdata")]
    assert sorted(shift) == ["down_fall.txt", "down_rise.txt", "up_fall.txt", "up_rise.txt"]
    drawn = [line.split()[1] for line in (BENCHES / "draw.sp").read_text().splitlines() if line.startswith("wrdata")]
    assert drawn == list(study.delay.RUNS.values())


def test_recovery_tables_by_idle_time():
    print("write the recovery tables of two idle times, one with a failed run")
    rows = [{"net": "load1", "state": "A low", "settled": 3.3, "level": 3.1, "departure": -0.2}]
    recovery = {"cm_second": {"2 ns": {"tt": {"rows": rows}}, "10 ns": {"tt": {"error": "ngspice exited with 1"}}}}
    text = study.recovery_tables(recovery)
    assert "#### cm_second, 2 ns after an edge" in text and "#### cm_second, 10 ns after an edge" in text
    assert "| tt | load1 | A low | 3.300 | 3.100 | -200.0 |" in text
    assert "| tt | no value |  |  |  | ngspice exited with 1 |" in text
