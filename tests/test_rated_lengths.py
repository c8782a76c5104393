"""Rated thick-oxide lengths"""

from pathlib import Path

import pytest

from spshift.checks import rated_lengths

CASES = Path(__file__).parent / "cases" / "rated_lengths"
ROOT = Path(__file__).parent.parent


def test_rated_devices_pass():
    report, passed = rated_lengths.check(CASES / "rated.spice")
    assert passed
    assert report[-1].startswith("2 thick-oxide devices")


@pytest.mark.parametrize("case", ["short_nmos.spice", "short_pmos.spice"])
def test_just_under_rating_fails(case):
    report, passed = rated_lengths.check(CASES / case)
    assert not passed
    assert sum(line.startswith("FAIL") for line in report) == 1


def test_garbled_length_fails():
    with pytest.raises(rated_lengths.NetlistError):
        rated_lengths.check(CASES / "garbled.spice")
    assert rated_lengths.main([str(CASES / "garbled.spice")]) == 1


def test_missing_netlist_fails():
    assert rated_lengths.main([str(CASES / "missing.spice")]) == 1


def test_lengths_in_other_units():
    assert rated_lengths.parse_length("0.6u") == pytest.approx(0.6)
    assert rated_lengths.parse_length("600n") == pytest.approx(0.6)
    assert rated_lengths.parse_length("0.6e-6") == pytest.approx(0.6)
    assert rated_lengths.parse_length("0.5um") == pytest.approx(0.5)


def test_committed_netlists_are_rated():
    netlists = sorted((ROOT / "netlists").glob("*.spice"))
    assert netlists, "no committed netlists"
    print(f"checking {len(netlists)} netlists")
    assert rated_lengths.main([str(path) for path in netlists]) == 0
