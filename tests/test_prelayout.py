"""Pre-layout bench of sp_lsup_cm_x1"""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from spshift import prelayout

CASES = Path(__file__).parent / "cases" / "prelayout"
EXPECTED = dict((run, expected) for run, _, _, expected in prelayout.RUNS)
OP_KEYS = EXPECTED["op"]
TT = prelayout.POINTS[0]
SS = next(point for point in prelayout.POINTS if point.name == "ss_cold")


def op_results():
    return prelayout.parse_results((CASES / "op_tt.log").read_text(), OP_KEYS)


def failed(checks, name):
    return [item["name"] for item in checks if not item["pass"] and item["name"] == name]


def delay_results(**changes):
    results = {}
    for run in prelayout.DELAY_RUNS:
        results[f"{run}_tplh"] = 0.4e-9
        results[f"{run}_tphl"] = 0.4e-9
        for edge in ("high1", "high2"):
            results[f"{run}_{edge}"] = 3.3
        for edge in ("low1", "low2"):
            results[f"{run}_{edge}"] = 0.0
    results.update(fast_tail_min=90e-6, fast_tail_settled=100e-6,
                   slow_tail_min=90e-6, slow_tail_settled=100e-6,
                   load_rise=0.2e-9 * math.log(9))
    results.update(changes)
    return results


def sequence_results(**changes):
    results = {
        "vddh_ramp": {"x_max": 0.1, "vddh_final": 3.3, "vc_final": 0.3},
        "vdd_ramp_1u": {"x_max": 0.0, "vddh_final": 3.3},
        "vdd_ramp_100u": {"x_max": 0.0, "vddh_final": 3.3},
        "vdd_loss": {"x_before": 3.3, "x_after": 0.0, "vddh_final": 3.3},
        "vdd_off": {"vc": 0.1, "x": 0.0},
    }
    for key, value in changes.items():
        run, item = key.split("__")
        results[run][item] = value
    return results


THIN_DEVICES = [("XM1", ("drain1", "A", "inner", "VSS"))]


def off_voltages(drain1=1.0):
    return {"a": 0.0, "vss": 0.0, "xdut.inner": 0.0, "xdut.drain1": drain1}


# parsing

def test_results_of_a_clean_log():
    print("parse a clean op log")
    results = op_results()
    assert len(results) == len(OP_KEYS)
    assert results["a1_load1"] == pytest.approx(1.87193, abs=1e-3)


@pytest.mark.parametrize("case", ["op_missing.log", "op_garbled.log", "op_failed_measure.log"])
def test_broken_log_fails(case):
    print(f"parse {case}")
    with pytest.raises(prelayout.BenchError):
        prelayout.parse_results((CASES / case).read_text(), OP_KEYS)


def test_empty_log_fails():
    with pytest.raises(prelayout.BenchError):
        prelayout.parse_results("", ("x_max",))


def test_non_finite_result_fails():
    with pytest.raises(prelayout.BenchError):
        prelayout.parse_results("RESULT x_max nan\n", ("x_max",))


def test_node_voltages_skip_branches_and_device_nodes():
    voltages = prelayout.parse_node_voltages((CASES / "vdd_off.log").read_text())
    assert voltages["xdut.drain1"] == pytest.approx(1.64)
    assert not any("#" in name for name in voltages)


def test_log_without_node_voltages_fails():
    with pytest.raises(prelayout.BenchError):
        prelayout.parse_node_voltages("RESULT vc 0.1\n")


# judging the operating points

def test_clean_operating_points_pass():
    figures, checks = prelayout.evaluate_op(TT, op_results())
    assert all(item["pass"] for item in checks)
    assert figures["swing"] == pytest.approx(1.41, abs=0.01)


def test_swing_just_under_floor_fails():
    results = op_results()
    results["a1_load1"] = results["a0_load1"] - 1.049
    _, checks = prelayout.evaluate_op(TT, results)
    assert failed(checks, "swing")
    results["a1_load1"] = results["a0_load1"] - 1.051
    results["a0_load2"] = results["a1_load2"] - 1.051
    _, checks = prelayout.evaluate_op(TT, results)
    assert not failed(checks, "swing")


@pytest.mark.parametrize("side", ["load1", "load2"])
def test_least_swing_is_picked_on_either_side(side):
    results = op_results()
    if side == "load1":
        results["a1_load1"] = results["a0_load1"] - 1.0
    else:
        results["a0_load2"] = results["a1_load2"] - 1.0
    figures, checks = prelayout.evaluate_op(TT, results)
    assert figures["swing"] == pytest.approx(1.0)
    assert failed(checks, "swing")


@pytest.mark.parametrize("state,device,check,margin", [
    ("a1", "m1", "pair_saturation", "pair_margin"),
    ("a0", "m2", "pair_saturation", "pair_margin"),
    ("a1", "m3", "cascode_saturation", "cascode_margin"),
    ("a0", "m4", "cascode_saturation", "cascode_margin"),
])
def test_just_out_of_saturation_fails(state, device, check, margin):
    results = op_results()
    results[f"{state}_{device}_vds"] = results[f"{state}_{device}_vdss"] - 0.001
    figures, checks = prelayout.evaluate_op(TT, results)
    assert figures[margin] == pytest.approx(-0.001)
    assert failed(checks, check)


@pytest.mark.parametrize("key", ["a1_drain2", "a0_drain1"])
def test_off_drain_just_over_limit_fails(key):
    results = op_results()
    results[key] = 1.651
    figures, checks = prelayout.evaluate_op(TT, results)
    assert figures["off_drain"] == pytest.approx(1.651)
    assert failed(checks, "off_drain")
    results[key] = 1.649
    _, checks = prelayout.evaluate_op(TT, results)
    assert not failed(checks, "off_drain")


@pytest.mark.parametrize("key", ["a0_ivddh", "a1_ivddh"])
def test_static_current_just_over_limit_fails_in_either_state(key):
    results = op_results()
    results[key] = -200.1e-6
    figures, checks = prelayout.evaluate_op(TT, results)
    assert figures["ivddh"] == pytest.approx(200.1e-6)
    assert failed(checks, "ivddh")


def test_least_and_greatest_in_both_orders():
    assert prelayout.least({"first": 1.0, "second": 2.0}) == ("first", 1.0)
    assert prelayout.least({"first": 2.0, "second": 1.0}) == ("second", 1.0)
    assert prelayout.greatest({"first": 1.0, "second": 2.0}) == ("second", 2.0)
    assert prelayout.greatest({"first": 2.0, "second": 1.0}) == ("first", 2.0)
    with pytest.raises(prelayout.BenchError):
        prelayout.least({})


# judging the edges

def test_clean_edges_pass():
    _, checks = prelayout.evaluate_delay(TT, delay_results())
    assert all(item["pass"] for item in checks)


@pytest.mark.parametrize("key", ["fast5_high1", "slow20_high2"])
def test_output_high_just_under_rail_band_fails(key):
    _, checks = prelayout.evaluate_delay(TT, delay_results(**{key: 0.9 * 3.3 - 0.001}))
    assert failed(checks, "x_high")


@pytest.mark.parametrize("key", ["fast20_low1", "slow5_low2"])
def test_output_low_just_over_rail_band_fails(key):
    _, checks = prelayout.evaluate_delay(TT, delay_results(**{key: 0.1 * 3.3 + 0.001}))
    assert failed(checks, "x_low")


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_tail_share_just_under_floor_fails_at_either_ramp(ramp):
    figures, checks = prelayout.evaluate_delay(TT, delay_results(**{f"{ramp}_tail_min": 69.9e-6}))
    assert figures["tail_share"] == pytest.approx(0.699)
    assert failed(checks, "tail_share")
    _, checks = prelayout.evaluate_delay(TT, delay_results(**{f"{ramp}_tail_min": 70.1e-6}))
    assert not failed(checks, "tail_share")


def test_missing_settled_tail_current_fails():
    with pytest.raises(prelayout.BenchError):
        prelayout.evaluate_delay(TT, delay_results(fast_tail_settled=0.0))


def test_load_time_constant_just_over_limit_fails():
    _, checks = prelayout.evaluate_delay(SS, delay_results(load_rise=0.2801e-9 * math.log(9)))
    assert failed(checks, "load_tau")
    _, checks = prelayout.evaluate_delay(SS, delay_results(load_rise=0.2799e-9 * math.log(9)))
    assert not failed(checks, "load_tau")


@pytest.mark.parametrize("key", ["fast5_tplh", "slow20_tphl"])
def test_delay_just_over_ceiling_fails(key):
    print(f"judge {key} at 500.1 ps")
    figures, checks = prelayout.evaluate_delay(TT, delay_results(**{key: 500.1e-12}))
    assert figures["delay_worst"] == pytest.approx(500.1e-12)
    assert figures["delay_worst_at"] == key
    assert failed(checks, "delay")
    _, checks = prelayout.evaluate_delay(TT, delay_results(**{key: 499.9e-12}))
    assert not failed(checks, "delay")


@pytest.mark.parametrize("rise,fall", [(450e-12, 480e-12), (480e-12, 450e-12)])
def test_worst_delay_is_picked_from_either_edge(rise, fall):
    figures, _ = prelayout.evaluate_delay(TT, delay_results(fast20_tplh=rise, fast20_tphl=fall))
    assert figures["delay_worst"] == pytest.approx(480e-12)


# judging the clock runs

def clock_results(**changes):
    results = {"fast_high": 1e-9, "fast_low": 1e-9, "slow_high": 5e-9, "slow_low": 5e-9}
    results.update(changes)
    return results


def test_recorded_clock_log():
    print("parse and judge the recorded typical clock run")
    results = prelayout.parse_results((CASES / "clock_tt.log").read_text(), EXPECTED["clock"])
    figures, checks = prelayout.evaluate_clock(TT, results)
    assert figures["dcd_500"] == pytest.approx((0.83675 - 1.16325) / 2.0, abs=1e-4)
    assert failed(checks, "dcd_500")


def test_output_that_never_toggles_fails():
    print("parse a clock run whose output did not toggle at 500 MHz")
    with pytest.raises(prelayout.BenchError):
        prelayout.parse_results((CASES / "clock_no_toggle.log").read_text(), EXPECTED["clock"])


@pytest.mark.parametrize("high,low", [(1.0101e-9, 0.9899e-9), (0.9899e-9, 1.0101e-9)])
def test_distortion_just_over_ceiling_fails_in_either_sign(high, low):
    figures, checks = prelayout.evaluate_clock(TT, clock_results(fast_high=high, fast_low=low))
    assert abs(figures["dcd_500"]) == pytest.approx(0.0101)
    assert failed(checks, "dcd_500")


@pytest.mark.parametrize("high,low", [(1.0099e-9, 0.9901e-9), (0.9901e-9, 1.0099e-9)])
def test_distortion_just_under_ceiling_passes(high, low):
    _, checks = prelayout.evaluate_clock(TT, clock_results(fast_high=high, fast_low=low))
    assert not failed(checks, "dcd_500")


def test_distortion_at_100_mhz_is_not_judged():
    figures, checks = prelayout.evaluate_clock(TT, clock_results(slow_high=6e-9, slow_low=4e-9))
    assert figures["dcd_100"] == pytest.approx(0.2)
    assert all(item["pass"] for item in checks)


@pytest.mark.parametrize("key", ["fast_high", "slow_low"])
def test_clock_cycle_without_a_phase_fails(key):
    with pytest.raises(prelayout.BenchError):
        prelayout.evaluate_clock(TT, clock_results(**{key: 0.0}))


# VDDH step

def step_results(**changes):
    results = {}
    for index, offset in ((1, -0.1), (2, 0.0), (3, 0.1)):
        results[f"step{index}_vddh"] = TT.vddh + offset
        results[f"step{index}_tplh"] = 400e-12
        results[f"step{index}_tphl"] = 400e-12
    results.update(changes)
    return results


def test_recorded_vddh_step_log():
    print("parse and judge the recorded typical VDDH step run")
    results = prelayout.parse_results((CASES / "vddh_step_tt.log").read_text(), EXPECTED["vddh_step"])
    figures, checks = prelayout.evaluate_step(TT, results)
    assert figures["step_tplh"] == pytest.approx(1.23544e-9 - 1.22948e-9)
    assert figures["step_tphl"] == pytest.approx(1.07992e-9 - 1.06124e-9)
    assert checks == []


@pytest.mark.parametrize("first,last", [(401e-12, 404e-12), (404e-12, 401e-12)])
def test_step_spread_in_both_orders(first, last):
    figures, _ = prelayout.evaluate_step(TT, step_results(step1_tphl=first, step3_tphl=last))
    assert figures["step_tphl"] == pytest.approx(4e-12)
    assert figures["step_tplh"] == pytest.approx(0.0)


@pytest.mark.parametrize("key,value", [("step1_vddh", 3.3), ("step3_vddh", 3.5), ("step2_vddh", 3.0)])
def test_step_at_the_wrong_supply_fails(key, value):
    with pytest.raises(prelayout.BenchError):
        prelayout.evaluate_step(TT, step_results(**{key: value}))


# judging the sequencing runs

def test_clean_sequence_passes():
    _, checks = prelayout.evaluate_sequence(TT, sequence_results(), THIN_DEVICES, off_voltages())
    assert all(item["pass"] for item in checks)


@pytest.mark.parametrize("run", ["vddh_ramp", "vdd_ramp_1u", "vdd_ramp_100u"])
def test_output_just_over_tenth_during_ramp_fails(run):
    results = sequence_results(**{f"{run}__x_max": 0.331})
    _, checks = prelayout.evaluate_sequence(TT, results, THIN_DEVICES, off_voltages())
    assert failed(checks, f"{run}_x_max")


def test_output_just_over_tenth_after_vdd_loss_fails():
    results = sequence_results(vdd_loss__x_after=0.331)
    _, checks = prelayout.evaluate_sequence(TT, results, THIN_DEVICES, off_voltages())
    assert failed(checks, "vdd_loss_x_after")


def test_output_not_high_before_vdd_loss_fails():
    results = sequence_results(vdd_loss__x_before=2.96)
    _, checks = prelayout.evaluate_sequence(TT, results, THIN_DEVICES, off_voltages())
    assert failed(checks, "vdd_loss_x_before")


def test_thin_oxide_just_over_limit_fails():
    _, checks = prelayout.evaluate_sequence(TT, sequence_results(), THIN_DEVICES, off_voltages(1.651))
    assert failed(checks, "vdd_off_thin_oxide")
    _, checks = prelayout.evaluate_sequence(TT, sequence_results(), THIN_DEVICES, off_voltages(1.649))
    assert not failed(checks, "vdd_off_thin_oxide")


def test_thin_oxide_devices_and_worst_pair_in_both_orders():
    devices = prelayout.thin_oxide_devices((CASES / "thin.spice").read_text())
    assert [name for name, _ in devices] == ["XM1", "XM2"]
    voltages = prelayout.parse_node_voltages((CASES / "vdd_off.log").read_text())
    assert prelayout.largest_thin_oxide_voltage(devices, voltages) == (pytest.approx(1.64), "XM1", "dg")
    assert prelayout.largest_thin_oxide_voltage(devices[::-1], voltages) == (pytest.approx(1.64), "XM1", "dg")
    voltages["vdd"] = 1.7
    assert prelayout.largest_thin_oxide_voltage(devices, voltages)[1:] == ("XM2", "gs")


def test_thin_oxide_node_without_voltage_fails():
    devices = prelayout.thin_oxide_devices((CASES / "thin.spice").read_text())
    with pytest.raises(prelayout.BenchError):
        prelayout.largest_thin_oxide_voltage(devices, {"a": 0.0})


def test_netlist_without_thin_oxide_fails():
    with pytest.raises(prelayout.BenchError):
        prelayout.thin_oxide_devices(".subckt empty A\n.ends\n")


# runs

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(prelayout.BenchError):
        prelayout.simulate(tmp_path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(prelayout.BenchError):
        prelayout.prepare(TT, "op", "op.sp", {}, tmp_path)


def test_point_with_empty_logs_fails_every_group():
    logs = {run: ("", expected) for run, _, _, expected in prelayout.RUNS}
    report = prelayout.judge_point(TT, logs, (CASES / "thin.spice").read_text())
    assert not report["pass"]
    assert [error.split(":")[0] for error in report["errors"]] == ["op", "delay", "sequence", "clock", "vddh_step"]


def test_one_broken_group_fails_the_point_and_keeps_the_others():
    logs = {run: ("", expected) for run, _, _, expected in prelayout.RUNS}
    logs["clock"] = ((CASES / "clock_no_toggle.log").read_text(), EXPECTED["clock"])
    logs["vddh_step"] = ((CASES / "vddh_step_tt.log").read_text(), EXPECTED["vddh_step"])
    report = prelayout.judge_point(TT, logs, (CASES / "thin.spice").read_text())
    assert not report["pass"]
    assert "step_tplh" in report["figures"]
    assert any(error.startswith("clock:") for error in report["errors"])
    assert any("could not judge clock" in line for line in prelayout.failures({"tt": report}))


def rppd_resistance(w, l, bends):
    """Kit rppd value at the typical sheet resistance, in ohms (w and l in metres)."""
    return 70e-6 / w + 260.0 * ((bends + 1) * l + (1.081 * (w + 6e-9) + 0.18e-6) * bends) / (w + 6e-9)


def metres(text):
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def test_swing_matches_tail_current_times_load(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, the typical operating point cannot run")
    print("run the typical operating point")
    folder = prelayout.prepare(TT, "op", "op.sp", {}, tmp_path)
    results = prelayout.parse_results(prelayout.simulate(folder), OP_KEYS)
    figures, _ = prelayout.evaluate_op(TT, results)

    # RL1 from its drawn size
    line = next(line for line in prelayout.NETLIST.read_text().splitlines() if line.startswith("XRL1 "))
    sizes = dict(re.findall(r"(\w+)=(\S+)", line))
    width = metres(sizes["w"])
    length = metres(sizes["l"])
    load = rppd_resistance(width, length, int(sizes["b"]))

    expected = figures["i0"] * load
    print(f"swing {figures['swing']:.4f} V, I0 x RL {expected:.4f} V")
    assert figures["swing"] == pytest.approx(expected, rel=0.03)


def test_runs_that_cannot_simulate_fail_the_point(monkeypatch, tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, the decks cannot be prepared")

    def broken(folder):
        raise prelayout.BenchError(f"ngspice exited with 1 in {folder.name}")

    monkeypatch.setattr(prelayout, "simulate", broken)
    reports = prelayout.run_all((TT,), tmp_path, 2)
    assert not reports["tt"]["pass"]
    assert len([error for error in reports["tt"]["errors"] if "ngspice exited" in error]) == len(prelayout.RUNS)


def test_datasheet_section_is_replaced(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# sheet\n\n{prelayout.SECTION_BEGIN}\nold\n{prelayout.SECTION_END}\n\ntail\n")
    reports = {"tt": {"pass": True, "figures": {}, "checks": [], "errors": []}}
    prelayout.write_datasheet_section(reports, sheet)
    text = sheet.read_text()
    assert "old" not in text and text.endswith("tail\n")
    assert "| result | pass |" in text


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# sheet\n")
    with pytest.raises(ValueError):
        prelayout.write_datasheet_section({}, sheet)
