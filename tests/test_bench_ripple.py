"""Ripple bench and VDDH step figures"""

import math

import numpy as np
import pytest

from spshift.benches import ripple
from spshift.benches import vddh_step
from spshift.benches import waveform as wf

VDD = 1.2
VDDH = 3.3
START = 1e-9
HALF = 6.25e-9
A_RAMP = 40e-12
X_RAMP = 200e-12
GRID = 20e-12
PS = 1e-12


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def edge_times(periods, half=HALF):
    return [START + index * half for index in range(2 * periods)]


def time_grid(stop, edges, delays, x_ramp):
    """A coarse grid that also holds every ramp's corners and midpoint, so crossings interpolate exactly."""
    points = [np.arange(0, stop, GRID), [stop]]
    for edge, delay in zip(edges, delays):
        crossing = edge + A_RAMP / 2 + delay
        points.append([edge, edge + A_RAMP / 2, edge + A_RAMP,
                       crossing - x_ramp / 2, crossing, crossing + x_ramp / 2])
    return np.unique(np.concatenate(points))


def cell_waves(time, edges, delays, rail, level=1.0, x_ramp=X_RAMP, toggles=True):
    """A and X of one cell: A ramps at each edge, X ramps between 0 and level * rail after each delay."""
    a_knots, x_knots = [(0.0, 0.0)], [(0.0, 0.0)]
    for number, (edge, delay) in enumerate(zip(edges, delays)):
        low, high = (0.0, 1.0) if number % 2 == 0 else (1.0, 0.0)
        a_knots += [(edge, low), (edge + A_RAMP, high)]
        crossing = edge + A_RAMP / 2 + delay
        if toggles:
            x_knots += [(crossing - x_ramp / 2, low), (crossing + x_ramp / 2, high)]
    a = VDD * np.interp(time, *zip(*a_knots))
    x = level * rail * np.interp(time, *zip(*x_knots))
    return a, x


def ripple_phase(moment, first_edge):
    return 2 * math.pi * ripple.RIPPLE_FREQUENCY * (moment - first_edge)


def ripple_file(path, tplh, tphl, measured=ripple.EDGES, level=1.0, x_ramp=X_RAMP,
                toggles=True, amplitude=ripple.RIPPLE_AMPLITUDE, half=HALF):
    """A ripple.txt whose delays follow tplh(phase) and tphl(phase), phase in radians at A's crossing."""
    periods = ripple.WARMUP + measured
    edges = edge_times(periods, half)
    first_edge = edges[2 * ripple.WARMUP]
    delays = []
    for number, edge in enumerate(edges):
        phase = ripple_phase(edge + A_RAMP / 2, first_edge)
        delays.append(tplh(phase) if number % 2 == 0 else tphl(phase))
    stop = START + 2 * periods * half - 100e-12
    time = time_grid(stop, edges, delays, x_ramp)
    supply = VDDH + amplitude * np.sin(ripple_phase(time, first_edge))
    a, x = cell_waves(time, edges, delays, supply, level, x_ramp, toggles)
    return write_wrdata(path / "ripple.txt", {"time": time, "v(a)": a, "v(x)": x,
                                              "v(vddh)": supply, "v(vdd)": np.full_like(time, VDD)})


def modulated(mean, swing, shape=math.sin):
    return lambda phase: mean + swing * shape(phase)


def clean_file(path):
    return ripple_file(path, modulated(2000 * PS, 5 * PS), modulated(2100 * PS, 2 * PS, math.cos))


def evaluate(path):
    return ripple.evaluate(wf.read_wrdata(path), VDD, VDDH)


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))

    # keep the test's own progress lines apart from the bench output
    progress = capsys.readouterr().out
    code = ripple.main()
    output = capsys.readouterr()
    print(progress, end="")
    return code, output


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# clean runs

def test_clean_run_figures(tmp_path, monkeypatch, capsys):
    print("ripple: clean run with 5 ps and 2 ps of delay modulation")
    clean_file(tmp_path)
    code, output = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0, output.err
    figures = printed_figures(output.out)

    # rising edges sample sin at 0..315 degrees, falling edges cos at 22.5..337.5 degrees
    assert figures["tplh_pp_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["tphl_pp_ps"] == pytest.approx(4 * math.cos(math.radians(22.5)), abs=0.01)
    assert figures["tplh_mean_ps"] == pytest.approx(2000, abs=0.01)
    assert figures["tphl_mean_ps"] == pytest.approx(2100, abs=0.01)
    assert figures["edges"] == ripple.EDGES
    assert figures["tplh_090deg_ps"] == pytest.approx(2005, abs=0.01)
    assert figures["tplh_270deg_ps"] == pytest.approx(1995, abs=0.01)
    assert figures["tphl_023deg_ps"] == pytest.approx(2100 + 2 * math.cos(math.radians(22.5)), abs=0.01)
    labels = [name for name in figures if name.endswith("deg_ps")]
    assert len(labels) == 2 * ripple.EDGES


@pytest.mark.parametrize("rise_swing,fall_swing", [(5, 0.5), (0.5, 5)])
def test_each_figure_takes_its_own_edges(tmp_path, rise_swing, fall_swing):
    print(f"ripple: tpLH swing {rise_swing} ps, tpHL swing {fall_swing} ps")
    path = ripple_file(tmp_path, modulated(2000 * PS, rise_swing * PS),
                       modulated(2100 * PS, fall_swing * PS, math.cos))
    figures = evaluate(path)
    assert figures["tplh_pp"] / PS == pytest.approx(2 * rise_swing, abs=0.01)
    assert figures["tphl_pp"] / PS == pytest.approx(2 * fall_swing * math.cos(math.radians(22.5)), abs=0.01)


def test_threshold_follows_instantaneous_vddh(tmp_path):
    print("ripple: X ramps over 1 ns to the moving VDDH with a fixed delay")
    path = ripple_file(tmp_path, modulated(2000 * PS, 0), modulated(2100 * PS, 0), x_ramp=1e-9)
    figures = evaluate(path)
    assert figures["tplh_pp"] / PS == pytest.approx(0, abs=0.01)
    assert figures["tphl_pp"] / PS == pytest.approx(0, abs=0.01)

    # a fixed threshold at half the nominal VDDH would read a spread of tens of ps here
    waves = wf.read_wrdata(path)
    fixed = wf.crossings(waves["time"], waves["v(x)"], VDDH / 2)[2 * ripple.WARMUP::2]
    inputs = wf.crossings(waves["time"], waves["v(a)"], VDD / 2)[2 * ripple.WARMUP::2]
    delays = [output.time - edge.time for output, edge in zip(fixed, inputs)]
    assert (max(delays) - min(delays)) / PS > 20


# broken runs

def test_x_that_never_toggles_fails(tmp_path, monkeypatch, capsys):
    print("ripple: X stays low")
    ripple_file(tmp_path, modulated(2000 * PS, 0), modulated(2100 * PS, 0), toggles=False)
    code, output = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert output.out == ""
    assert "never toggles" in output.err
    assert len(output.err.strip().splitlines()) == 1


@pytest.mark.parametrize("level,passes", [(0.89, False), (0.91, True)])
def test_x_high_level_against_the_rail(tmp_path, level, passes):
    print(f"ripple: X reaches {level:.0%} of VDDH")
    path = ripple_file(tmp_path, modulated(2000 * PS, 1 * PS), modulated(2100 * PS, 1 * PS), level=level)
    if passes:
        assert evaluate(path)["edges"] == ripple.EDGES
    else:
        with pytest.raises(wf.BenchError, match="short of its high level"):
            evaluate(path)


@pytest.mark.parametrize("measured", [ripple.EDGES - 1, ripple.EDGES + 1])
def test_wrong_edge_count_fails(tmp_path, monkeypatch, capsys, measured):
    print(f"ripple: {measured} measured periods")
    ripple_file(tmp_path, modulated(2000 * PS, 1 * PS), modulated(2100 * PS, 1 * PS), measured=measured)
    code, output = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert output.out == ""
    assert "edges of A" in output.err


def test_vddh_without_ripple_fails(tmp_path):
    print("ripple: VDDH stays flat")
    path = ripple_file(tmp_path, modulated(2000 * PS, 0), modulated(2100 * PS, 0), amplitude=0)
    with pytest.raises(wf.BenchError, match="ripple is 0.0 mV"):
        evaluate(path)


def test_edges_over_half_the_period_fail(tmp_path):
    print("ripple: measured edges crowded into half a period of the sine")
    path = ripple_file(tmp_path, modulated(2000 * PS, 1 * PS), modulated(2100 * PS, 1 * PS), half=HALF / 2)
    with pytest.raises(wf.BenchError, match="not spread evenly"):
        evaluate(path)


def assert_failed(code, output, reason):
    assert code == 1
    assert output.out == ""
    assert reason in output.err


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    print("ripple: no waveform file")
    assert_failed(*run_main(monkeypatch, capsys, tmp_path), "no waveform file")


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    print("ripple: one line garbled")
    path = clean_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(*run_main(monkeypatch, capsys, tmp_path), "unparsed value")


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    print("ripple: SIGNOFF_VDDH not set")
    clean_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_VDDH", raising=False)
    assert ripple.main() == 1
    assert "SIGNOFF_VDDH" in capsys.readouterr().err


# VDDH step

def step_file(path, tplh, tphl, step=vddh_step.STEP):
    """A vddh_step.txt whose measured period has the given delays in ps, low, nominal and high VDDH."""
    periods = ripple.WARMUP + 1
    edges = edge_times(periods)
    stop = START + 2 * periods * HALF - 100e-12
    columns, cells = {}, []
    for offset, supply, rise, fall in zip((-1, 0, 1), vddh_step.SUPPLIES, tplh, tphl):
        # warm-up edges run slow, to show they are left out
        delays = [(rise if number % 2 == 0 else fall) * PS for number in range(len(edges))]
        delays[0] += 180 * PS
        cells.append((supply, VDDH + offset * step, delays))
    time = np.unique(np.concatenate([time_grid(stop, edges, delays, X_RAMP) for _, _, delays in cells]))
    columns["time"] = time
    columns["v(vdd)"] = np.full_like(time, VDD)
    for supply, level, delays in cells:
        a, x = cell_waves(time, edges, delays, level)
        columns[f"v(a_{supply})"] = a
        columns[f"v(x_{supply})"] = x
        columns[f"v(vddh_{supply})"] = np.full_like(time, level)
    return write_wrdata(path / "vddh_step.txt", columns)


def test_step_figures(tmp_path):
    print("vddh_step: three supplies with known delays")
    path = step_file(tmp_path, tplh=(2010, 2003, 2000), tphl=(2105, 2100, 2098))
    figures = vddh_step.step_figures(path)
    assert figures["tplh_step"] / PS == pytest.approx(10, abs=0.01)
    assert figures["tphl_step"] / PS == pytest.approx(7, abs=0.01)
    assert figures["tplh_nominal"] / PS == pytest.approx(2003, abs=0.01)
    assert figures["vddh"]["high"] == pytest.approx(VDDH + 0.1)


def test_step_with_wrong_supplies_fails(tmp_path):
    print("vddh_step: supplies 0.2 V apart")
    path = step_file(tmp_path, tplh=(2000, 2000, 2000), tphl=(2100, 2100, 2100), step=0.2)
    with pytest.raises(wf.BenchError, match="apart"):
        vddh_step.step_figures(path)


def test_step_folder_checks_its_supplies(tmp_path):
    print("vddh_step: folder read at the expected and at another VDDH")
    step_file(tmp_path, tplh=(2010, 2003, 2000), tphl=(2105, 2100, 2098))
    figures = vddh_step.evaluate_folder(tmp_path, VDD, VDDH)
    assert figures["tplh_step_ps"] == pytest.approx(10, abs=0.01)
    assert figures["tphl_step_ps"] == pytest.approx(7, abs=0.01)
    with pytest.raises(wf.BenchError, match="nominal VDDH"):
        vddh_step.evaluate_folder(tmp_path, VDD, 3.0)


# tolerances on the sine, just inside and just past

@pytest.mark.parametrize("share,passes", [(0.951, True), (0.949, False), (1.049, True), (1.051, False)])
def test_ripple_amplitude_tolerance(tmp_path, share, passes):
    print(f"ripple: sine at {share:.1%} of 100 mV")
    path = ripple_file(tmp_path, modulated(2000 * PS, 1 * PS), modulated(2100 * PS, 1 * PS),
                       amplitude=share * ripple.RIPPLE_AMPLITUDE)
    if passes:
        evaluate(path)
    else:
        with pytest.raises(wf.BenchError, match="mV expected"):
            evaluate(path)


@pytest.mark.parametrize("spacing_deg,passes", [(1.9, True), (2.1, False)])
def test_edge_spacing_tolerance(tmp_path, spacing_deg, passes):
    print(f"ripple: edges {spacing_deg} degrees off their even spacing")
    # A longer half period widens seven gaps and narrows the eighth by seven times as much
    half = HALF + spacing_deg / (ripple.EDGES - 1) / (720 * ripple.RIPPLE_FREQUENCY)
    path = ripple_file(tmp_path, modulated(2000 * PS, 1 * PS), modulated(2100 * PS, 1 * PS), half=half)
    phases = sorted(math.degrees(ripple_phase(START + index * 2 * half, START + 2 * ripple.WARMUP * half)) % 360
                    for index in range(ripple.WARMUP, ripple.WARMUP + ripple.EDGES))
    print(f"  widest gap off by {max(abs(gap - 45) for gap in np.diff(phases + [phases[0] + 360])):.2f} degrees")
    if passes:
        evaluate(path)
    else:
        with pytest.raises(wf.BenchError, match="not spread evenly"):
            evaluate(path)
