"""Datasheet tables from the bench runs"""

import pytest

from spshift.benches import datasheet


def write_values(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},ps,layout\n"
                                                              for row, where, value in rows))


def write_post(folder, bench, place, text):
    path = folder / "spec" / bench / place / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# values.csv

@pytest.mark.parametrize("values", [(97.7, 104.5), (104.5, 97.7)])
def test_worst_is_the_greatest_in_either_order(tmp_path, values):
    print(f"worst of {values}")
    write_values(tmp_path, [("cm_x1_mismatch", "tt", value) for value in values])
    found = datasheet.read_values(tmp_path)
    assert datasheet.worst(found, "cm_x1_mismatch", "tt") == 104.5


def test_place_without_values_has_no_worst(tmp_path):
    write_values(tmp_path, [("cm_x1_mismatch", "tt", 5.0)])
    found = datasheet.read_values(tmp_path)
    assert datasheet.worst(found, "cm_x1_mismatch", "ss") is None
    assert datasheet.worst(found, "cm_x1_mismatch_cold", "tt temp=-40") is None


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


@pytest.mark.parametrize("text", ["row,where\ncm_x1_tplh,tt\n", "row,where,value\ncm_x1_tplh,tt,fast\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


# tables

def test_rows_table_pairs_extracted_with_prelayout():
    extracted = {("cm_x1_tplh", "tt"): [2218.4, 2294.4]}
    schematic = {("cm_x1_tplh", "tt"): [1192.0]}
    table = datasheet.rows_table(extracted, schematic)
    line = next(line for line in table.splitlines() if line.startswith("| tpLH"))
    assert "| 2294.4 / 1192.0 |" in line
    assert line.count("no value / no value") == len(datasheet.CORNERS) - 1


def test_failed_run_is_listed_with_its_reason(tmp_path):
    print("a clock run that printed only its error")
    write_post(tmp_path, "clock", "tt_period_2n", "clock: X never toggles\n")
    write_post(tmp_path, "delay", "tt", "tplh_ps = 2218\n")
    missed = datasheet.failures(tmp_path)
    assert "clock at tt period 2n: clock: X never toggles" in missed
    assert not any(line.startswith("delay at tt:") for line in missed)
    assert any(line.startswith("ripple at tt: not run") for line in missed)


def test_section_markers_must_be_there_once(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# datasheet\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write(path, "table")
    path.write_text(f"a\n{datasheet.SECTION_BEGIN}\nold\n{datasheet.SECTION_END}\nb\n")
    datasheet.write(path, "new")
    assert path.read_text() == f"a\n{datasheet.SECTION_BEGIN}\nnew\n{datasheet.SECTION_END}\nb\n"


@pytest.mark.parametrize("text", ["a\n<b>\nold\n<b>\n<e>\n", "a\n<b>\nold\n", "a\nold\n<e>\n"],
                         ids=["two_begins", "no_end", "no_begin"])
def test_replace_section_needs_one_pair_of_markers(tmp_path, text):
    print(f"replace the section of {text!r}")
    path = tmp_path / "doc.md"
    path.write_text(text)
    with pytest.raises(ValueError):
        datasheet.replace_section(path, "<b>", "<e>", "new")
    assert path.read_text() == text


def test_history_table_reads_the_command_log(tmp_path):
    print("a history run at tt that lost its 500 MHz clock")
    write_post(tmp_path, "history", "tt", "least_pulse_ps = 1334.7\nleast_pulse_settled_ps = 1334.7\n"
               "least_pulse_clock_ps = 1300.2\ntplh_settled_ps = 2199.2\ntphl_settled_ps = 2092.5\n"
               "tplh_idle_10ns_ps = 2031.0\ntphl_idle_10ns_ps = 2095.8\n"
               "history: no history: in the 500 MHz clock: A rising at 1.060 ns has no edge of X\n")
    (tmp_path / "spec" / "history" / "tt" / "post.log").rename(tmp_path / "spec" / "history" / "tt" / "command.log")
    table = datasheet.history_table(tmp_path)
    rows = {line.split(" | ")[0][2:]: line for line in table.splitlines()[2:]}
    assert "| 1335 / 1300 |" in rows["least pulse width on A, settled / clock"]
    assert "| 2031 / 2096 |" in rows["after 10 ns (ps)"]
    assert "| 2199 / 2092 |" in rows["settled (ps)"]
    assert "| n/a / n/a |" in rows["in a 500 MHz clock (ps)"]
    missed = datasheet.failures(tmp_path)
    assert "history at tt: history: no history: in the 500 MHz clock: A rising at 1.060 ns has no edge of X" in missed
    assert any(line.startswith("history at ss: not run") for line in missed)
