"""ngspice run helpers"""

import os
import shutil
from pathlib import Path

import pytest

from spshift.benches import ngspice
from spshift.benches.waveform import BenchError

CASES = Path(__file__).parent / "cases" / "ngspice"
STATE_KEYS = (
    "x", "load1", "load2", "tail", "drain1", "drain2", "vc", "ivddh", "ivdd",
    "m0_ids", "m1_ids", "m1_vds", "m1_vdss", "m2_ids", "m2_vds", "m2_vdss",
    "m3_ids", "m3_vds", "m3_vdss", "m4_ids", "m4_vds", "m4_vdss",
)
OP_KEYS = tuple(f"a{state}_{key}" for state in (0, 1) for key in STATE_KEYS)
SS_HOT = ngspice.Point("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 1.08, 3.0, 125)


def divider(folder, tail=""):
    """A resistor divider deck that needs no kit."""
    (folder / "deck.sp").write_text(
        "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n" + tail
        + ".control\nop\necho \"RESULT b $&v(b)\"\n.endc\n.end\n")


# RESULT lines

def test_results_of_a_clean_log():
    print("parse a clean op log")
    results = ngspice.parse_results((CASES / "op_tt.log").read_text(), OP_KEYS)
    assert list(results) == list(OP_KEYS)
    assert results["a1_load1"] == pytest.approx(1.87193, abs=1e-3)


@pytest.mark.parametrize("case", ["op_missing.log", "op_garbled.log", "op_failed_measure.log"])
def test_broken_log_fails(case):
    print(f"parse {case}")
    with pytest.raises(BenchError):
        ngspice.parse_results((CASES / case).read_text(), OP_KEYS)


@pytest.mark.parametrize("text", ["", "RESULT x_max nan\n", "RESULT x_max 0.1 V\n", "RESULT x_max\n"],
                         ids=["empty", "nan", "extra_field", "no_value"])
def test_bad_result_line_fails(text):
    print(f"parse {text!r}")
    with pytest.raises(BenchError):
        ngspice.parse_results(text, ("x_max",))


def test_unasked_results_are_left_out():
    print("parse two results and ask for one")
    results = ngspice.parse_results("RESULT a 1\nRESULT b 2\n", ("b",))
    assert results == {"b": 2.0}


# node voltages

def test_node_voltages_skip_branches_and_device_nodes():
    print("parse the node voltages of a VDD-off log")
    voltages = ngspice.parse_node_voltages((CASES / "vdd_off.log").read_text())
    assert voltages["xdut.drain1"] == pytest.approx(1.64)
    assert voltages["vddh"] == pytest.approx(3.3)
    assert not any("#" in name for name in voltages)


def test_log_without_node_voltages_fails():
    print("parse node voltages from a log that has none")
    with pytest.raises(BenchError):
        ngspice.parse_node_voltages("RESULT vc 0.1\n")


# run folders

def test_point_include():
    print("write the include of ss_hot with one extra parameter")
    lines = ngspice.point_include(SS_HOT, {"ramp": "1u"}).splitlines()
    assert lines == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs", ".temp 125", ".param vdd=1.08 vddh=3", ".param ramp=1u",
    ]


def test_spiceinit_runs_one_thread(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, the kit's .spiceinit cannot be copied")
    print("copy the kit's .spiceinit")
    ngspice.prepare_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_missing_kit_fails(monkeypatch, tmp_path):
    print("copy the .spiceinit of a kit that is not there")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="PDK_ROOT"):
        ngspice.prepare_spiceinit(tmp_path)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    print("simulate without ngspice on PATH")
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="not installed"):
        ngspice.simulate(tmp_path)


def test_divider_runs(tmp_path):
    print("simulate a resistor divider")
    divider(tmp_path)
    results = ngspice.parse_results(ngspice.simulate(tmp_path), ("b",))
    assert results["b"] == pytest.approx(1.5)


def test_deck_that_cannot_load_fails(tmp_path):
    print("simulate a deck whose include is missing")
    divider(tmp_path, ".include nofile.inc\n")
    with pytest.raises(BenchError, match="exited with"):
        ngspice.simulate(tmp_path)
