"""ngspice runs of the benches and studies"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from spshift.benches.waveform import BenchError


@dataclass(frozen=True)
class Point:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    vddh: float
    temp: float


# log output

def parse_results(text, expected):
    """Return the RESULT lines of a log as floats, failing on any gap."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"unparsed result line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"unparsed result line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"non-finite result: {line!r}")
        found[fields[1]] = value
    missing = [key for key in expected if key not in found]
    if missing:
        raise BenchError(f"missing results: {', '.join(missing)}")
    return {key: found[key] for key in expected}


def failed_lines(log):
    """Lines of an ngspice log that void its run; ngspice still exits with 0 after some of them."""
    found = []
    for line in log.splitlines():
        lower = line.strip().lower()
        if lower.startswith(("error", "fatal")) or "timestep too small" in lower or "aborted" in lower:
            found.append(line.strip())
    return found


def parse_node_voltages(text):
    """Return the node voltages that `print all` wrote after an op."""
    voltages = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z0-9_.]+) = (\S+)\s*", line)
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise BenchError("no node voltages in the log")
    return voltages


# run folders

def point_include(point, extra):
    """Model sections, temperature and supplies of one point, with extra parameters."""
    lines = [
        f".lib cornerMOSlv.lib {point.mos}",
        f".lib cornerMOShv.lib {point.mos}",
        f".lib cornerRES.lib {point.res}",
        f".lib cornerCAP.lib {point.cap}",
        f".temp {point.temp:g}",
        f".param vdd={point.vdd:g} vddh={point.vddh:g}",
    ]
    lines += [f".param {key}={value}" for key, value in extra.items()]
    return "\n".join(lines) + "\n"


def prepare_spiceinit(folder):
    """Copy the kit's .spiceinit into a run folder."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not os.environ.get("PDK_ROOT") or not kit.is_file():
        raise BenchError("the kit's .spiceinit is not found under $PDK_ROOT")
    # One solver thread per run, so parallel runs stay deterministic.
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def simulate(folder):
    """Run deck.sp of a prepared folder in batch mode and return its log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    completed = subprocess.run(
        ["ngspice", "-b", "deck.sp", "-o", "ngspice.log"],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log = folder / "ngspice.log"
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} in {folder}")
    if not log.is_file():
        raise BenchError(f"no ngspice log in {folder}")
    return log.read_text(errors="replace")
