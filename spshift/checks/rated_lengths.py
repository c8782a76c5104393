"""Rated thick-oxide gate lengths"""

import argparse
import re
import sys
from pathlib import Path

# Least gate length (um) at which the process specification rates 3.3 V
RATED_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
THIN_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def parse_length(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*([munpf]?)m?", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def devices(text):
    """Yield (name, model, params) for every MOS instance of a SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())

    for line in lines:
        if line[0] in "*." or line[0].lower() not in "xm":
            continue
        words = line.split()
        model = next((word for word in words if word in RATED_LENGTH_UM or word in THIN_MODELS), None)
        if model is None:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        yield words[0], model, {key.lower(): value for key, value in params.items()}


def check(path):
    """Return the lines of a report, and whether every thick-oxide device is rated."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    report = []
    passed = True
    count = 0
    for name, model, params in devices(path.read_text()):
        if model not in RATED_LENGTH_UM:
            continue
        count += 1
        if "l" not in params:
            raise NetlistError(f"{path}: {name} has no l")
        length = parse_length(params["l"])
        rated = RATED_LENGTH_UM[model]
        ok = length >= rated - 1e-9
        passed &= ok
        report.append(f"{'pass' if ok else 'FAIL'} {name} {model} l={length:.3f} um (rated from {rated} um)")
    report.append(f"{count} thick-oxide devices in {path}")
    return report, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for netlist in args.netlists:
        try:
            report, passed = check(netlist)
        except (NetlistError, OSError, UnicodeDecodeError) as error:
            print(f"FAIL {netlist}: {error}")
            failed = True
            continue
        print("\n".join(report))
        failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
