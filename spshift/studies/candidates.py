"""Candidates of the current-mode up-shifter study"""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from spshift.benches.clock import spice_number
from spshift.benches import waveform as wf

ROOT = Path(__file__).resolve().parent.parent.parent
SCHEMATICS = ROOT / "xschem" / "study"
NETLISTS = ROOT / "build" / "netlists" / "study"

# Subckt name and pin order that every deck instantiates
STUDY_CELL = "study_dut"
STUDY_PINS = ("A", "EN", "X", "VDD", "VDDH", "VSS")

# Wiring capacitance to VSS standing in for layout
LOAD_WIRING = 5e-15
NODE_WIRING = 3e-15

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
THIN_OXIDE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK_OXIDE_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd",)


class StudyError(Exception):
    """A figure of one candidate that cannot be measured."""


class SetupError(Exception):
    """A fault of the bench itself: a missing tool, schematic or registry entry."""


@dataclass(frozen=True)
class Candidate:
    name: str
    restoring: tuple
    drivers: tuple
    enable: bool = False
    pair: tuple = ("xm1", "xm2")
    tail: str = "xm0"
    cascodes: tuple = ("xm3", "xm4")

    @property
    def schematic(self):
        return SCHEMATICS / f"{self.name}.sch"

    @property
    def netlist(self):
        return NETLISTS / f"{self.name}.spice"

    @property
    def pins(self):
        if self.enable:
            return STUDY_PINS
        return tuple(pin for pin in STUDY_PINS if pin != "EN")


# Candidates
CANDIDATES = (
    Candidate("cm_first", restoring=("mirror", "restore"), drivers=("drive2",)),
    Candidate("cm_feasible", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_fixed", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_fixed_en", restoring=("r", "rb"), drivers=("pug", "pdg"), enable=True),
    Candidate("cm_ratio", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_flat", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_matched", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_matched_ratio", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_matched_ratio_en", restoring=("r", "rb"), drivers=("pug", "pdg"), enable=True),
    Candidate("cm_second", restoring=("r", "rb"), drivers=("pug", "pdg")),
    Candidate("cm_second_en", restoring=("r", "rb"), drivers=("pug", "pdg"), enable=True),
)


def find(name, registry=CANDIDATES):
    for candidate in registry:
        if candidate.name == name:
            return candidate
    raise SetupError(f"{name} is not a registered candidate ({', '.join(item.name for item in registry)})")


def check_schematics(candidates):
    """Every candidate asked for must have its schematic."""
    missing = []
    for candidate in candidates:
        if not candidate.schematic.is_file() and candidate not in missing:
            missing.append(candidate)
    if missing:
        names = ", ".join(f"{candidate.name} (xschem/study/{candidate.schematic.name})" for candidate in missing)
        raise SetupError(f"no schematic for {names}; list the candidates to run with --candidates")


def write_netlist(candidate):
    """Netlist the candidate's schematic with xschem and return the text."""
    if shutil.which("xschem") is None:
        raise SetupError("xschem is not installed")
    check_schematics([candidate])
    target = candidate.netlist
    completed = subprocess.run(
        ["bash", "scripts/netlist.sh", f"study/{candidate.name}", str(target.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True,
    )
    if completed.returncode != 0 or not target.is_file():
        raise SetupError(f"netlisting {candidate.name} failed: {completed.stderr.strip()}")
    return target.read_text()


# netlist text

@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    params: tuple

    def text(self, key):
        for name, value in self.params:
            if name == key:
                return value
        return None

    def number(self, key, default=None):
        value = self.text(key)
        if value is None:
            if default is None:
                raise StudyError(f"{self.name} has no {key}")
            return default
        try:
            return spice_number(f"{self.name} {key}", value)
        except wf.BenchError as error:
            raise StudyError(str(error)) from None

    @property
    def vector(self):
        """Prefix of the kit device's operating-point vectors in the decks."""
        return f"@n.xdut.{self.name.lower()}.n{self.model}"


@dataclass(frozen=True)
class Netlist:
    name: str
    pins: tuple
    devices: tuple
    head: tuple
    body: tuple
    tail: tuple

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise StudyError(f"{self.name} has no device {name}")

    def nets(self):
        return {net.lower() for device in self.devices for net in device.nets} | {
            net.lower() for line in self.body for net in element_nets(line)}

    def of_models(self, models):
        return [device for device in self.devices if device.model in models]


def logical_lines(lines):
    """Join SPICE continuation lines onto the line they continue."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def parse_device(line):
    fields = line.split()
    params = []
    names = []
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise StudyError(f"unparsed parameter {field!r} in {line!r}")
            params.append((key.lower(), value))
        elif params:
            raise StudyError(f"unparsed device line {line!r}")
        else:
            names.append(field)
    if len(names) < 2:
        raise StudyError(f"unparsed device line {line!r}")
    return Device(fields[0], tuple(names[:-1]), names[-1].lower(), tuple(params))


def element_nets(line):
    """Nets of a two-terminal element such as a capacitor or source."""
    fields = line.split()
    if fields and fields[0][0].lower() in "crlv" and len(fields) >= 3:
        return fields[1:3]
    return []


def parse(text, name):
    """Return the subckt NAME of a netlist."""
    lines = logical_lines(text.splitlines())
    header = re.compile(rf"\.subckt\s+{re.escape(name)}(\s|$)", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if header.match(line.strip())]
    if len(starts) != 1:
        raise StudyError(f"the netlist has {len(starts)} subckts named {name}, one expected")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")]
    if not ends:
        raise StudyError(f"subckt {name} has no .ends")
    end = ends[0]

    # pins, no parameters on the header
    pins = tuple(lines[start].split()[2:])
    if any("=" in pin for pin in pins):
        raise StudyError(f"subckt {name} has parameters on its header")

    # subckt instances
    body = tuple(lines[start + 1:end])
    devices = []
    for line in body:
        stripped = line.strip()
        if not stripped or stripped[0] in "*$" or stripped.startswith("."):
            continue
        if stripped[0] in "Xx":
            devices.append(parse_device(stripped))
    return Netlist(name, pins, tuple(devices), tuple(lines[:start]), body, tuple(lines[end:]))


def check_candidate(candidate, netlist):
    """The netlist must have the candidate's pins, nodes and devices."""
    if {pin.upper() for pin in netlist.pins} != set(candidate.pins) or len(netlist.pins) != len(candidate.pins):
        raise SetupError(f"{candidate.name} has pins {' '.join(netlist.pins)}, {' '.join(candidate.pins)} expected")
    nets = netlist.nets()
    for node in ("ap", "an", "tail", "drain1", "drain2", "load1", "load2", "vc") + tuple(candidate.restoring) + tuple(candidate.drivers):
        if node.lower() not in nets:
            raise SetupError(f"{candidate.name} has no node {node}")
    for name in tuple(candidate.pair) + (candidate.tail,) + tuple(candidate.cascodes):
        try:
            device = netlist.device(name)
        except StudyError as error:
            raise SetupError(str(error)) from None
        if device.model not in MOS_MODELS:
            raise SetupError(f"{candidate.name} device {name} is a {device.model}, not a MOS device")
    if not candidate.enable and "en" in nets:
        raise SetupError(f"{candidate.name} has a net EN but is registered without enable")


def wiring(candidate):
    """(node, capacitance) of the wiring capacitors added to a candidate."""
    nodes = [("load1", LOAD_WIRING), ("load2", LOAD_WIRING)]
    nodes += [(node, NODE_WIRING) for node in candidate.restoring]
    nodes += [(node, NODE_WIRING) for node in candidate.drivers]
    return nodes


def study_copy(candidate, text, mismatch_off=(), shifted=()):
    """Netlist text for the decks: the subckt renamed, wiring capacitance added.

    Devices in mismatch_off get mm_ok=0; each device in shifted gets a 0 V source
    Vshift_NAME in series with its gate, for alter from the deck.
    """
    netlist = parse(text, candidate.name)
    check_candidate(candidate, netlist)
    spelled = {pin.upper(): pin for pin in netlist.pins}
    pins = [spelled.get(pin, pin) for pin in STUDY_PINS]
    off = {name.lower() for name in mismatch_off}
    shift = {name.lower() for name in shifted}
    known = {device.name.lower() for device in netlist.devices}
    unknown = (off | shift) - known
    if unknown:
        raise StudyError(f"{candidate.name} has no device {', '.join(sorted(unknown))}")

    # devices with mismatch off or a gate source
    body = []
    sources = []
    for line in netlist.body:
        stripped = line.strip()
        if stripped[:1] in ("X", "x"):
            device = parse_device(stripped)
            name = device.name.lower()
            if name in shift:
                if device.model not in MOS_MODELS:
                    raise StudyError(f"{device.name} is not a MOS device")
                nets = list(device.nets)
                nets[1] = f"shift_{name}"
                sources.append(f"Vshift_{name} shift_{name} {device.nets[1]} 0")
                device = Device(device.name, tuple(nets), device.model, device.params)
            if name in off:
                params = [(key, value) for key, value in device.params if key != "mm_ok"] + [("mm_ok", "0")]
                device = Device(device.name, device.nets, device.model, tuple(params))
            if name in shift or name in off:
                stripped = " ".join([device.name, *device.nets, device.model] + [f"{key}={value}" for key, value in device.params])
            body.append(stripped)
        else:
            body.append(line)

    # wiring capacitance
    capacitors = [f"Cwire_{node} {node} {spelled['VSS']} {value * 1e15:g}f" for node, value in wiring(candidate)]
    lines = list(netlist.head) + [f".subckt {STUDY_CELL} {' '.join(pins)}"] + body + sources + capacitors + list(netlist.tail)
    return "\n".join(lines) + "\n"
