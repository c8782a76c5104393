"""Hand checks of the bench figures"""

import pytest

from spshift.benches import handcheck


def write_post(run, bench, place, lines, log="post.log"):
    folder = run / "spec" / bench / place
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text("\n".join(lines) + "\n")


# reading bench output

def test_printed_figures_skip_other_lines(tmp_path):
    print("read a post log with a message line")
    path = tmp_path / "post.log"
    path.write_text("delay: measuring\ntplh_ps = 2218.37\nskew_fast20_ps = -97.7\n")
    figures = handcheck.printed_figures(path)
    assert figures == {"tplh_ps": 2218.37, "skew_fast20_ps": -97.7}


def test_first_printed_value_is_kept(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("tplh_ps = 1\ntplh_ps = 2\n")
    assert handcheck.printed_figures(path)["tplh_ps"] == 1


@pytest.mark.parametrize("text", ["", "delay: X never toggles\n", "tplh_ps = fast\n", "tplh_ps = nan\n"])
def test_unusable_output_fails(tmp_path, text):
    print(f"read {text!r}")
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(handcheck.CheckError):
        handcheck.printed_figures(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(handcheck.CheckError):
        handcheck.printed_figures(tmp_path / "post.log")


def test_missing_figure_fails():
    with pytest.raises(handcheck.CheckError):
        handcheck.figure({"tplh_ps": 1.0}, "tphl_ps", "delay/tt")


# comparing

@pytest.mark.parametrize("measured, reference, passed", [
    (103.0, 100.0, True), (97.0, 100.0, True),
    (103.01, 100.0, False), (96.99, 100.0, False),
])
def test_tolerance_in_both_directions(measured, reference, passed):
    assert handcheck.compare("delay_tplh", "tpLH", measured, reference, 3.0)["pass"] is passed


def test_distortion_sign_follows_the_slower_edge():
    print("a slow falling edge lengthens the high phase")
    assert handcheck.expected_distortion(2000.0, 2100.0, 10000.0) == pytest.approx(2.0)
    assert handcheck.expected_distortion(2100.0, 2000.0, 10000.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("tplh, tphl", [(2200.0, 2100.0), (2100.0, 2200.0)])
def test_duty_agrees_in_both_orders(tplh, tphl):
    signed = 200.0 * (tphl - tplh) / 10000.0
    results = handcheck.duty_results(signed, (tplh, tphl), (tplh, tphl))
    assert all(item["pass"] for item in results)


@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_duty_catches_a_factor_of_two_or_a_swapped_sign(factor):
    print(f"clock figure off by a factor of {factor}")
    tplh, tphl = 2200.0, 2150.0
    signed = factor * 200.0 * (tphl - tplh) / 10000.0
    results = handcheck.duty_results(signed, (tplh, tphl), (tplh, tphl))
    assert not any(item["pass"] for item in results)


def test_duty_just_past_tolerance():
    tplh, tphl = 2200.0, 2150.0
    expected = 200.0 * (tphl - tplh) / 10000.0
    assert handcheck.duty_results(expected + 0.049, (tplh, tphl), (tplh, tphl))[0]["pass"]
    assert not handcheck.duty_results(expected + 0.051, (tplh, tphl), (tplh, tphl))[0]["pass"]


def test_duty_without_the_clock_run_fails(tmp_path):
    write_post(tmp_path, "delay", "tt", ["tplh_drive20_settled_ps = 2200", "tphl_drive20_settled_ps = 2100"])
    with pytest.raises(handcheck.CheckError):
        handcheck.check_duty(tmp_path)


# listed misses

def result(key, passed):
    return {"key": key, "name": key, "measured": 1.0, "reference": 0.0, "difference": 1.0,
            "tolerance": 0.5, "pass": passed}


def test_listed_miss_does_not_fail_but_an_unlisted_one_does():
    results = [result("duty_delay_bench", False), result("duty_clocked", False)]
    problems = handcheck.judge(results, {"duty_delay_bench": "the cell remembers its last edge"})
    assert [item["result"] for item in results] == ["listed miss", "FAIL"]
    assert len(problems) == 1 and problems[0].startswith("duty_clocked")


def test_listed_check_that_passes_fails():
    problems = handcheck.judge([result("duty_delay_bench", True)], {"duty_delay_bench": "reason"})
    assert problems and "must leave the pending list" in problems[0]


def test_listed_key_of_no_check_fails():
    problems = handcheck.judge([result("delay_tplh", True)], {"duty_typo": "reason"})
    assert problems == ["pending row handcheck:duty_typo names no check that ran"]


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nspshift:spec:cm_x1_tplh   slow\nhandcheck:duty_delay_bench  history\n")
    assert handcheck.listed_misses(path) == {"duty_delay_bench": "history"}
    path.write_text("handcheck:duty_delay_bench\n")
    with pytest.raises(handcheck.CheckError):
        handcheck.listed_misses(path)
    with pytest.raises(handcheck.CheckError):
        handcheck.listed_misses(tmp_path / "missing")


def test_main_fails_without_a_run(tmp_path, capsys):
    assert handcheck.main(["--run", str(tmp_path), "--checks", "duty"]) == 1
    assert "FAIL" in capsys.readouterr().out


# ripple

@pytest.mark.parametrize("bench, measured, passed", [
    ({"tplh": 17.06, "tphl": 4.07}, {"tplh": 17.06, "tphl": 4.07}, True),
    ({"tplh": 17.06, "tphl": 4.07}, {"tplh": 17.35, "tphl": 3.78}, True),
    ({"tplh": 17.06, "tphl": 4.07}, {"tplh": 17.37, "tphl": 4.07}, False),
    ({"tplh": 17.06, "tphl": 4.07}, {"tplh": 17.06, "tphl": 3.76}, False),
])
def test_ripple_measures_just_past_tolerance(bench, measured, passed):
    results = handcheck.ripple_measure_results(bench, measured)
    assert all(item["pass"] for item in results) is passed


def test_ripple_measures_catch_swapped_edges_and_a_factor_of_two():
    print("bench figures swapped, then halved")
    measured = {"tplh": 17.06, "tphl": 4.07}
    swapped = handcheck.ripple_measure_results({"tplh": 4.07, "tphl": 17.06}, measured)
    halved = handcheck.ripple_measure_results({"tplh": 8.53, "tphl": 2.03}, measured)
    assert not any(item["pass"] for item in swapped + halved)


@pytest.mark.parametrize("bench, passed", [(5.0, True), (3.0, True), (5.01, False), (2.99, False)])
def test_ripple_steps_take_one_ps_on_small_figures(bench, passed):
    results = handcheck.ripple_step_results({"tplh": bench, "tphl": 4.0}, {"tplh": 4.0, "tphl": 4.0})
    assert results[0]["pass"] is passed


@pytest.mark.parametrize("bench, passed", [(12.4, True), (7.6, True), (12.6, False), (7.4, False)])
def test_ripple_steps_take_a_quarter_on_large_figures(bench, passed):
    results = handcheck.ripple_step_results({"tplh": 10.0, "tphl": bench}, {"tplh": 10.0, "tphl": 10.0})
    assert results[1]["pass"] is passed


def test_spread_in_either_order():
    assert handcheck.spread([2056.0, 2073.1, 2060.5]) == pytest.approx(17.1)
    assert handcheck.spread([2073.1, 2056.0]) == pytest.approx(17.1)


# history

HISTORY = {"tplh_settled": 2199.2, "tphl_settled": 2092.5, "tplh_10ns": 2031.0, "tphl_10ns": 2095.8}
DELAYS = {"tplh_settled": 2199.3, "tphl_settled": 2092.4, "tplh_clocked": 2029.3, "tphl_clocked": 2094.8}


def test_history_agrees_with_the_delay_bench():
    print("compare settled and 10 ns history figures with the delay bench's settled and clocked ones")
    results = handcheck.history_results(HISTORY, DELAYS)
    assert [item["key"] for item in results] == ["history_settled_tplh", "history_settled_tphl",
                                                 "history_10ns_tplh", "history_10ns_tphl"]
    assert all(item["pass"] for item in results)
    assert results[2]["reference"] == DELAYS["tplh_clocked"]


@pytest.mark.parametrize("offset, passed", [(2.9, True), (-2.9, True), (3.1, False), (-3.1, False)])
def test_history_just_past_tolerance(offset, passed):
    history = dict(HISTORY, tphl_10ns=DELAYS["tphl_clocked"] + offset)
    assert handcheck.history_results(history, DELAYS)[3]["pass"] is passed


def test_history_catches_swapped_edges():
    print("history figures with tpLH and tpHL swapped")
    swapped = {"tplh_settled": HISTORY["tphl_settled"], "tphl_settled": HISTORY["tplh_settled"],
               "tplh_10ns": HISTORY["tphl_10ns"], "tphl_10ns": HISTORY["tplh_10ns"]}
    assert not any(item["pass"] for item in handcheck.history_results(swapped, DELAYS))


def pulse_found(long_reach=1.0, short_reach=0.0):
    found = {}
    for width, reach in (("long", long_reach), ("short", short_reach)):
        found.update({f"{width}_up_peak": reach, f"{width}_up_end": 0.0, f"{width}_down_dip": 1 - reach,
                      f"{width}_down_end": 1.0})
    return found


@pytest.mark.parametrize("long_reach, short_reach, passed", [
    (1.0, 0.0, (True, True)), (0.91, 0.89, (True, True)), (0.89, 0.0, (False, True)), (1.0, 0.91, (True, False)),
])
def test_pulse_reach_on_either_side_of_the_least_width(long_reach, short_reach, passed):
    print(f"X reaches {long_reach:.0%} at the long pulse and {short_reach:.0%} at the short one")
    results = handcheck.pulse_results(pulse_found(long_reach, short_reach))
    assert tuple(item["pass"] for item in results) == passed


def test_pulse_reach_takes_the_weaker_sense():
    print("the negative long pulse stops at 85% of its swing while the positive one is full")
    found = pulse_found()
    found["long_down_dip"] = 0.15
    assert not handcheck.pulse_results(found)[0]["pass"]


def test_history_without_its_figures_fails(tmp_path):
    print("run the history check where the history bench printed no idle figures")
    write_post(tmp_path, "history", "tt", ["least_pulse_ps = 1334.7", "least_pulse_settled_ps = 1334.7"],
               "command.log")
    write_post(tmp_path, "delay", "tt", [f"{key.split('_')[0]}_drive5_{key.split('_')[1]}_ps = {value}"
                                         for key, value in DELAYS.items()])
    with pytest.raises(handcheck.CheckError, match="printed no tplh_settled_ps"):
        handcheck.check_history(tmp_path)
