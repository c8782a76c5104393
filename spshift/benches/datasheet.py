"""Datasheet tables from the bench runs"""

import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

from spshift.benches.handcheck import CheckError, printed_figures

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "signoff" / "spshift"
SCHEMATIC = ROOT / "build" / "signoff" / "schematic"
DATASHEET = ROOT / "doc" / "datasheet.md"
COMMAND = "python3 -m spshift.benches.datasheet"
SECTION_BEGIN = "<!-- extracted figures: begin, written by python3 -m spshift.benches.datasheet -->"
SECTION_END = "<!-- extracted figures: end -->"

CORNERS = ("tt", "ss", "ss_cold_hv", "sf", "fs")

# Binding rows of sp_lsup_cm_x1 with a bench of this page: row, label, where suffix
ROWS = (
    ("cm_x1_tplh", "tpLH, worst drive and load (ps)", ""),
    ("cm_x1_tphl", "tpHL, worst drive and load (ps)", ""),
    ("cm_x1_mismatch", "\\|tpLH - tpHL\\|, worst (ps)", ""),
    ("cm_x1_mismatch_cold", "\\|tpLH - tpHL\\| at -40 C, worst (ps)", " temp=-40"),
    ("cm_x1_history", "delay spread over the edge history, worse edge (ps)", ""),
    ("cm_x1_pulse", "least pulse width on A, the longer of settled and clock (ps)", ""),
    ("cm_x1_dcd_500", "distortion at 500 MHz (%)", " period=2n"),
    ("cm_x1_dcd_100", "distortion at 100 MHz (%)", " period=10n"),
    ("cm_x1_ripple_tplh", "tpLH peak to peak under ripple (ps)", ""),
    ("cm_x1_ripple_tphl", "tpHL peak to peak under ripple (ps)", ""),
)

# Drive variants of the delay bench
VARIANTS = (
    ("drive5", "standard driver, 5 fF"),
    ("drive20", "standard driver, 20 fF"),
    ("fast5", "20 ps ramp, 5 fF"),
    ("fast20", "20 ps ramp, 20 fF"),
    ("slow5", "200 ps ramp, 5 fF"),
    ("slow20", "200 ps ramp, 20 fF"),
)

SLEWS_PS = (20, 100, 200, 500, 1000, 2500)
HISTORIES = ("settled", "clocked")

# Rows of the history table: figure key after idle_ or the clock, label
HISTORY_COLUMNS = (
    ("least", "tpLH / tpHL after the least pulse width (ps)"),
    ("1ns", "after 1 ns (ps)"), ("2ns", "after 2 ns (ps)"), ("5ns", "after 5 ns (ps)"), ("10ns", "after 10 ns (ps)"),
    ("20ns", "after 20 ns (ps)"), ("50ns", "after 50 ns (ps)"), ("100ns", "after 100 ns (ps)"),
    ("settled", "settled (ps)"), ("clock500", "in a 500 MHz clock (ps)"), ("clock100", "in a 100 MHz clock (ps)"),
)


class DatasheetError(Exception):
    pass


def replace_section(path, begin, end, body):
    """Replace the text between one begin marker and one end marker of a generated document."""
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError(f"{path} needs exactly one generated section between {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)


def read_values(folder):
    """Return {(row, where): [values]} of a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unparsed value {record['value']!r}") from None
            values.setdefault((record["row"], record["where"]), []).append(value)
    return values


def worst(values, row, where):
    """Greatest value of a row at one place, or None where the run gave none."""
    found = values.get((row, where))
    return max(found) if found else None


# Command benches write their figures to command.log, deck benches' post scripts to post.log
COMMAND_BENCHES = ("history",)


def output_path(folder, bench, place):
    name = "command.log" if bench in COMMAND_BENCHES else "post.log"
    return Path(folder) / "spec" / bench / place / name


def run_output(folder, bench, place):
    """Figures that one bench run printed, or None where it failed."""
    try:
        return printed_figures(output_path(folder, bench, place))
    except CheckError:
        return None


def failure_reason(folder, bench, place):
    path = output_path(folder, bench, place)
    if not path.is_file():
        return "not run"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def absent_reasons(folder, bench, place):
    """Lines in which a command bench says why a figure has no value."""
    path = output_path(folder, bench, place)
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text(errors="replace").splitlines()
            if line.startswith(f"{bench}: no ")]


def cell(extracted, schematic, form):
    text = form.format(extracted) if extracted is not None else "no value"
    text += " / " + (form.format(schematic) if schematic is not None else "no value")
    return text


def rows_table(extracted, schematic):
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row, label, suffix in ROWS:
        form = "{:.2f}" if "distortion" in label else "{:.1f}"
        entries = [cell(worst(extracted, row, corner + suffix), worst(schematic, row, corner + suffix), form)
                   for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(entries) + " |")
    return "\n".join(lines)


def variants_table(extracted_folder, schematic_folder, place_suffix="", history="settled"):
    lines = ["| Drive and load | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    outputs = {corner: (run_output(extracted_folder, "delay", corner + place_suffix),
                        run_output(schematic_folder, "delay", corner + place_suffix)) for corner in CORNERS}
    for variant, label in VARIANTS:
        entries = []
        key = f"skew_{variant}_{history}_ps"
        for corner in CORNERS:
            after, before = outputs[corner]
            entries.append(cell(after.get(key) if after else None, before.get(key) if before else None, "{:+.1f}"))
        lines.append(f"| {label} | " + " | ".join(entries) + " |")
    return "\n".join(lines)


def input_slew_table(extracted_folder):
    lines = ["| Drive and load | A rising (ps) | A falling (ps) |", "|---|---|---|"]
    figures = run_output(extracted_folder, "delay", "tt")
    for variant, label in VARIANTS:
        rise = figures.get(f"a_rise_{variant}_ps") if figures else None
        fall = figures.get(f"a_fall_{variant}_ps") if figures else None
        lines.append(f"| {label} | " + " | ".join("{:.1f}".format(value) if value is not None else "no value"
                                                   for value in (rise, fall)) + " |")
    return "\n".join(lines)


def slew_table(extracted_folder):
    lines = ["| Input slew (ps) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    outputs = {corner: run_output(extracted_folder, "slew", corner) for corner in CORNERS}
    for slew in SLEWS_PS:
        entries = []
        for corner in CORNERS:
            figures = outputs[corner] or {}
            values = [figures.get(f"skew_slew{slew}_{history}_ps") for history in HISTORIES]
            entries.append(" / ".join("{:+.1f}".format(value) if value is not None else "no value" for value in values))
        lines.append(f"| {slew} | " + " | ".join(entries) + " |")
    return "\n".join(lines)


def history_table(extracted_folder):
    """tpLH / tpHL after each idle time and in each clock, at every corner."""
    columns = [("least_pulse", "least pulse width on A, settled / clock")] + [
        (f"idle_{key}", label) for key, label in HISTORY_COLUMNS]
    lines = ["| History | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    outputs = {corner: run_output(extracted_folder, "history", corner) or {} for corner in CORNERS}
    for key, label in columns:
        entries = []
        for corner in CORNERS:
            figures = outputs[corner]
            if key == "least_pulse":
                names = ("least_pulse_settled_ps", "least_pulse_clock_ps")
            elif key in ("idle_settled", "idle_clock500", "idle_clock100"):
                names = tuple(f"{edge}_{key[5:]}_ps" for edge in ("tplh", "tphl"))
            else:
                names = tuple(f"{edge}_{key}_ps" for edge in ("tplh", "tphl"))
            values = [figures.get(name) for name in names]
            entries.append(" / ".join("{:.0f}".format(value) if value is not None else "n/a" for value in values))
        lines.append(f"| {label} | " + " | ".join(entries) + " |")
    return "\n".join(lines)


def failures(folder):
    out = []
    for bench, suffixes in (("delay", ("", "_temp_-40")), ("slew", ("",)),
                            ("clock", ("_period_2n", "_period_10n")), ("ripple", ("",)), ("history", ("",))):
        for corner in CORNERS:
            for suffix in suffixes:
                if run_output(folder, bench, corner + suffix) is None:
                    out.append(f"{bench} at {corner}{suffix.replace('_', ' ')}: "
                               f"{failure_reason(folder, bench, corner + suffix)}")
                out += [f"{bench} at {corner}{suffix.replace('_', ' ')}: {reason}"
                        for reason in absent_reasons(folder, bench, corner + suffix)]
    return out


def run_name(folder):
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no {report}; run make check first")
    version = json.loads(report.read_text()).get("version", "unknown")
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("git describe failed") from None
    return version, commit


def section(extracted_folder, schematic_folder):
    extracted = read_values(extracted_folder)
    schematic = read_values(schematic_folder)
    version, commit = run_name(extracted_folder)
    missed = failures(extracted_folder)
    missed_text = "\n".join(f"- {line}" for line in missed) if missed else "Every run gave its figures."
    return f"""
These figures come from `signoff run signoff/spshift.toml` (signoff {version}) on the extracted netlist of commit {commit}, and the pre-layout figures beside them from `signoff sim signoff/spshift.toml delay slew clock ripple history --schematic` on the same commit, so both columns come from the same benches. This section is written by `{COMMAND}` (`make datasheet`). Each entry reads extracted / pre-layout, and each row is the worst over settled and clocked edges.

{rows_table(extracted, schematic)}

The signed rise/fall mismatch (tpLH - tpHL, ps) of every drive and load of the delay bench, settled edges:

{variants_table(extracted_folder, schematic_folder)}

Clocked edges:

{variants_table(extracted_folder, schematic_folder, history="clocked")}

Settled edges at -40 C:

{variants_table(extracted_folder, schematic_folder, "_temp_-40")}

Clocked edges at -40 C:

{variants_table(extracted_folder, schematic_folder, "_temp_-40", "clocked")}

The delay of each edge against its history after extraction (the history bench, standard driver, 5 fF), tpLH / tpHL in ps:

{history_table(extracted_folder)}

The measured 20% to 80% slew of A at tt, for the standard driver and the ideal ramps:

{input_slew_table(extracted_folder)}

The signed mismatch against the slew of an ideal ramp on A, 20 fF, after extraction (the slew bench), settled / clocked:

{slew_table(extracted_folder)}

Runs that gave no figures after extraction:

{missed_text}
"""


def write(path, text):
    try:
        replace_section(path, SECTION_BEGIN, SECTION_END, text)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the extracted figures into the datasheet")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the signoff run")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="folder of the schematic signoff sim")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    arguments = parser.parse_args(argv)
    try:
        text = section(arguments.extracted, arguments.schematic)
        write(Path(arguments.datasheet), text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote the extracted section of {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
