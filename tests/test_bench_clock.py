"""Clock bench post-processing"""

import contextlib
import io

import numpy as np
import pytest

from spshift.benches import clock

VDD = 1.2
VDDH = 3.3
PERIOD = 10e-9
RAMP = 40e-12
STEP = 10e-12
PERIODS = clock.SETTLE_PERIODS + clock.MEASURED_PERIODS


def clock_edges(high, count):
    """50% crossings of a clock that rises a quarter period in."""
    edges = []
    for number in range(count):
        rise = PERIOD / 4 + number * PERIOD
        edges += [(rise, True), (rise + high, False)]
    return edges


def trapezoid(time, edges, level):
    corners = [(0.0, 0.0)]
    for moment, rising in edges:
        before, after = (0.0, level) if rising else (level, 0.0)
        corners += [(moment - RAMP / 2, before), (moment + RAMP / 2, after)]
    moments, values = zip(*corners)
    return np.interp(time, moments, values)


def waveforms(a_high=PERIOD / 2, tplh=2.0e-9, tphl=2.0e-9, x_level=VDDH, periods=PERIODS, x_edges=None):
    """Time, A and X of a run that stops a quarter period after the last rising edge of A."""
    time = np.arange(0, (periods + 0.5) * PERIOD, STEP)
    a_edges = clock_edges(a_high, periods + 1)
    if x_edges is None:
        x_edges = len(a_edges)
    delayed = [(moment + (tplh if rising else tphl), rising) for moment, rising in a_edges[:x_edges]]
    return time, trapezoid(time, a_edges, VDD), trapezoid(time, delayed, x_level)


def write_run(folder, time, a, x):
    lines = [f" {'time':<18}{'v(a)':<18}{'v(x)':<18}"]
    lines += [f" {t:.10e}  {va:.10e}  {vx:.10e}" for t, va, vx in zip(time, a, x)]
    (folder / "clock.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, monkeypatch, period="10n"):
    """Run the post-processing as signoff does and return (exit code, figures, stderr)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    monkeypatch.setenv("SIGNOFF_PERIOD", period)
    output, error = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(error):
        code = clock.main()
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, error.getvalue()


def post(tmp_path, monkeypatch, **changes):
    write_run(tmp_path, *waveforms(**changes))
    return run_post(tmp_path, monkeypatch)


def assert_fails(code, figures, error, words):
    print(f"  stderr: {error.strip()}")
    assert code == 1
    assert figures == {}
    assert error.startswith("clock: ") and error.count("\n") == 1
    assert words in error


# clean clocks

def test_known_distortion(tmp_path, monkeypatch):
    print("X falls 100 ps later than it rises, 10 ns period")
    code, figures, _ = post(tmp_path, monkeypatch, tplh=2.0e-9, tphl=2.1e-9)
    assert code == 0
    assert figures["dcd_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["dcd_signed_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["a_dcd_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["x_dcd_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["periods"] == clock.MEASURED_WHOLE


@pytest.mark.parametrize("tplh,tphl,sign", [(2.0e-9, 2.15e-9, 1), (2.15e-9, 2.0e-9, -1)])
def test_either_order_of_edges(tmp_path, monkeypatch, tplh, tphl, sign):
    print(f"tpLH {tplh * 1e12:.0f} ps, tpHL {tphl * 1e12:.0f} ps")
    code, figures, _ = post(tmp_path, monkeypatch, tplh=tplh, tphl=tphl)
    assert code == 0
    assert figures["dcd_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["dcd_signed_pct"] == pytest.approx(sign * 3.0, abs=1e-3)
    assert figures["x_dcd_pct"] == pytest.approx(sign * 3.0, abs=1e-3)


def test_distortion_of_a_is_subtracted(tmp_path, monkeypatch):
    print("A high 5.2 ns of 10 ns, X falls 100 ps later than it rises")
    code, figures, _ = post(tmp_path, monkeypatch, a_high=5.2e-9, tplh=2.0e-9, tphl=2.1e-9)
    assert code == 0
    assert figures["a_dcd_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["x_dcd_pct"] == pytest.approx(6.0, abs=1e-3)
    assert figures["dcd_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["dcd_signed_pct"] == pytest.approx(2.0, abs=1e-3)


def test_cell_that_keeps_a_distorted_duty_cycle(tmp_path, monkeypatch):
    print("A high 4.8 ns of 10 ns, equal delays")
    code, figures, _ = post(tmp_path, monkeypatch, a_high=4.8e-9)
    assert code == 0
    assert figures["a_dcd_pct"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["dcd_pct"] == pytest.approx(0.0, abs=1e-3)


# X that does not follow

def test_x_that_never_toggles_fails(tmp_path, monkeypatch):
    print("X stays low")
    time, a, _ = waveforms()
    write_run(tmp_path, time, a, np.zeros_like(time))
    assert_fails(*run_post(tmp_path, monkeypatch), "does not fall after the settling periods")


def test_x_that_stops_toggling_fails(tmp_path, monkeypatch):
    print("X follows three edges of A and then stays high")
    code, figures, error = post(tmp_path, monkeypatch, x_edges=3)
    assert_fails(code, figures, error, "does not fall after the settling periods")


def test_x_that_stops_toggling_while_measured_fails(tmp_path, monkeypatch):
    print("X follows every edge up to the middle of the measured periods and then stays high")
    code, figures, error = post(tmp_path, monkeypatch, x_edges=2 * clock.SETTLE_PERIODS + 9)
    assert_fails(code, figures, error, "measured periods")


def test_cell_slower_than_half_a_period(tmp_path, monkeypatch):
    print("X lags A by 7 ns in a 10 ns clock")
    code, figures, error = post(tmp_path, monkeypatch, tplh=7.1e-9, tphl=7.0e-9)
    assert code == 0, error
    assert figures["dcd_signed_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_x_at_half_the_frequency_fails(tmp_path, monkeypatch):
    print("X rises on every other rising edge of A and falls on the next")
    time, a, _ = waveforms()
    rises = [moment for moment, rising in clock_edges(PERIOD / 2, PERIODS + 1) if rising]
    divided = []
    for moment in rises[::2]:
        divided += [(moment + 2e-9, True), (moment + PERIOD + 2e-9, False)]
    write_run(tmp_path, time, a, trapezoid(time, divided, VDDH))
    assert_fails(*run_post(tmp_path, monkeypatch), "measured periods")


def test_x_at_another_frequency_fails(tmp_path, monkeypatch):
    print("X toggles with a 12 ns period against 10 ns on A")
    time, a, _ = waveforms()
    own = []
    for number in range(PERIODS):
        rise = 2e-9 + number * 12e-9
        own += [(rise, True), (rise + 6e-9, False)]
    write_run(tmp_path, time, a, trapezoid(time, own, VDDH))
    assert_fails(*run_post(tmp_path, monkeypatch), "does not follow A")


def test_x_that_misses_a_settling_period_passes(tmp_path, monkeypatch):
    print("X stays low through the first period of A and follows from then on")
    time, a, _ = waveforms()
    a_edges = clock_edges(PERIOD / 2, PERIODS + 1)
    delayed = [(moment + (2.1e-9 if rising else 2.0e-9), rising) for moment, rising in a_edges[2:]]
    write_run(tmp_path, time, a, trapezoid(time, delayed, VDDH))
    code, figures, error = run_post(tmp_path, monkeypatch)
    assert code == 0, error
    assert figures["dcd_signed_pct"] == pytest.approx(-2.0, abs=1e-3)


# levels of X

@pytest.mark.parametrize("share,passes", [(0.89, False), (0.91, True)])
def test_high_level_of_x(tmp_path, monkeypatch, share, passes):
    print(f"X reaches {share:.0%} of VDDH")
    code, figures, error = post(tmp_path, monkeypatch, x_level=share * VDDH)
    if passes:
        assert code == 0, error
    else:
        assert_fails(code, figures, error, "short of its high level")


@pytest.mark.parametrize("floor,passes", [(0.11, False), (0.09, True)])
def test_low_level_of_x(tmp_path, monkeypatch, floor, passes):
    print(f"X falls only to {floor:.0%} of VDDH")
    time, a, x = waveforms()
    write_run(tmp_path, time, a, floor * VDDH + (1 - floor) * x)
    code, figures, error = run_post(tmp_path, monkeypatch)
    if passes:
        assert code == 0, error
    else:
        assert_fails(code, figures, error, "above its low level")


# the run itself

def test_period_other_than_the_one_asked_for_fails(tmp_path, monkeypatch):
    print("signoff asked for 8 ns, the deck ran 10 ns")
    write_run(tmp_path, *waveforms())
    assert_fails(*run_post(tmp_path, monkeypatch, period="8n"), "off the 8 ns asked for")


def test_short_run_fails(tmp_path, monkeypatch):
    print("one period short")
    write_run(tmp_path, *waveforms(periods=PERIODS - 1))
    assert_fails(*run_post(tmp_path, monkeypatch), "A rises")


@pytest.mark.parametrize("text,value", [("2n", 2e-9), ("10n", 10e-9), ("1e-08", 1e-8), ("2ns", 2e-9)])
def test_period_with_a_scale_suffix(text, value):
    assert clock.spice_number("SIGNOFF_PERIOD", text) == pytest.approx(value)


@pytest.mark.parametrize("text", [None, "fast", ""])
def test_period_that_is_not_a_number_fails(text):
    with pytest.raises(clock.wf.BenchError):
        clock.spice_number("SIGNOFF_PERIOD", text)


def test_missing_file_fails(tmp_path, monkeypatch):
    assert_fails(*run_post(tmp_path, monkeypatch), "no waveform file")


def test_garbled_line_fails(tmp_path, monkeypatch):
    write_run(tmp_path, *waveforms())
    path = tmp_path / "clock.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run_post(tmp_path, monkeypatch), "unparsed value")


@pytest.mark.parametrize("x_period,passes", [(10.9e-9, True), (11.1e-9, False)])
def test_x_period_tolerance(tmp_path, monkeypatch, x_period, passes):
    print(f"X toggles with a {x_period * 1e9:.1f} ns period against 10 ns on A")
    time, a, _ = waveforms()
    own = []
    for number in range(PERIODS):
        rise = 2e-9 + number * x_period
        own += [(rise, True), (rise + x_period / 2, False)]
    write_run(tmp_path, time, a, trapezoid(time, own, VDDH))
    code, figures, error = run_post(tmp_path, monkeypatch)
    if passes:
        assert code == 0, error
    else:
        assert_fails(code, figures, error, "does not follow A")


@pytest.mark.parametrize("asked,passes", [("10.09n", True), ("10.11n", False)])
def test_period_tolerance(tmp_path, monkeypatch, asked, passes):
    print(f"signoff asked for {asked}, the deck ran 10 ns")
    write_run(tmp_path, *waveforms())
    code, figures, error = run_post(tmp_path, monkeypatch, period=asked)
    if passes:
        assert code == 0, error
    else:
        assert_fails(code, figures, error, "asked for")
