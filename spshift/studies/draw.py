"""Mismatch draw and threshold sensitivities of one candidate"""

import math
import os
import re
from pathlib import Path

import numpy as np

from spshift.benches import delay
from spshift.benches import waveform as wf
from spshift.benches.ngspice import Point
from spshift.studies import candidates as registry
from spshift.studies.candidates import SetupError
from spshift.studies.points import POINTS
from spshift.studies.runs import Job, markdown, read_waves

DEFAULT_CANDIDATES = ("cm_fixed", "cm_second")
SAMPLES = 100
GROUPS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd")

# The draw takes the cap_typ section, so MIM capacitors carry no mismatch
UNDRAWN = ("cap_cmim",)

# Gate shift of the finite difference, and the band of its ratio to the draw
SHIFT = 5e-3
RATIO_BAND = (0.7, 1.43)
TOP = 10

# The draw's time step is finer than the delay deck's, so a 5 mV shift stands clear of step noise
MAX_STEP = 5e-12

MISMATCH_POINT = Point("tt", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ", 1.20, 3.3, 25)
NOMINAL_POINT = POINTS[0]
KIT_MISMATCH = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def threshold_sigmas(folder=None):
    """{model: delvto_mm} from the kit's mismatch libraries, in V um."""
    folder = Path(folder) if folder else kit_models()
    found = {}
    for flavour, name in KIT_MISMATCH.items():
        path = folder / name
        if not path.is_file():
            raise SetupError(f"no kit mismatch library {name} under $PDK_ROOT")
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*\.param\s+sg13g2_(\w+)_delvto_mm\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    found[f"sg13_{match.group(1)}"] = float(match.group(2))
                except ValueError:
                    raise SetupError(f"{name}: unparsed line {line.strip()!r}") from None
    missing = [model for model in registry.MOS_MODELS if model not in found]
    if missing:
        raise SetupError(f"the kit mismatch libraries give no delvto_mm for {', '.join(missing)}")
    return found


def threshold_sigma(device, sigmas):
    """Threshold sigma of one device as the kit draws it: delvto_mm / sqrt(m w l in um2)."""
    area = device.number("m", 1.0) * device.number("w") * device.number("l") * 1e12
    return sigmas[device.model] / math.sqrt(area)


def groups_of(netlist):
    """Mismatch groups present in the candidate; every device must belong to one or be an undrawn capacitor."""
    strays = [device.name for device in netlist.devices if device.model not in GROUPS + UNDRAWN]
    if strays:
        raise SetupError(f"devices outside the mismatch groups: {', '.join(strays)}")
    return [group for group in GROUPS if any(device.model == group for device in netlist.devices)]


def jobs(candidate, text, samples=SAMPLES):
    """Samples of the whole draw and of each group alone, a repeat of seed 1 and the gate shifts."""
    netlist = registry.parse(text, candidate.name)
    found = []
    for group in ["all"] + groups_of(netlist):
        off = () if group == "all" else tuple(device.name for device in netlist.devices if device.model != group)
        for index in range(samples):
            found.append(Job(candidate, text, MISMATCH_POINT, "draw", f"{group}_{index + 1:03d}", "draw.sp",
                             measure_draw, csparams=(("max_step", MAX_STEP),), seed=index + 1, mismatch_off=off))
    found.append(Job(candidate, text, MISMATCH_POINT, "draw", "repeat_001", "draw.sp", measure_draw,
                     csparams=(("max_step", MAX_STEP),), seed=1))
    for device in netlist.of_models(registry.MOS_MODELS):
        name = device.name.lower()
        found.append(Job(
            candidate, text, NOMINAL_POINT, "sensitivity", name, "shift.sp", measure_shift,
            csparams=(("max_step", MAX_STEP),),
            names=(("shift_source", f"v.xdut.vshift_{name}"), ("shift_up", f"{SHIFT:g}"), ("shift_down", f"{-SHIFT:g}")),
            shifted=(device.name,)))
    return found


def measure_draw(job, folder, log):
    """tpLH - tpHL of one sample, settled and clocked."""
    found = delay.measure(wf.read_runs(folder, delay.RUNS), job.point.vdd, job.point.vddh, "a", "x")
    return {"skew": found["settled"]["skew"], "skew_clocked": found["clocked"]["skew"]}, []


def measure_shift(job, folder, log):
    """Settled tpLH - tpHL with the gate raised and lowered."""
    figures = {}
    for name in ("up", "down"):
        rise, _ = delay.single_edge(read_waves(folder, f"{name}_rise.txt"), job.point.vdd, job.point.vddh, "a", "x", True)
        fall, _ = delay.single_edge(read_waves(folder, f"{name}_fall.txt"), job.point.vdd, job.point.vddh, "a", "x", False)
        figures[f"skew_{name}"] = rise.delay - fall.delay
    return figures, []


def statistics(samples, key="skew"):
    """Mean, standard deviation and worst of the samples that switched; failed samples listed."""
    good = [sample for sample in samples if sample["error"] is None]
    failed = [sample for sample in samples if sample["error"] is not None]
    values = np.array([sample[key] for sample in good])
    summary = {"samples": len(samples), "failed": failed, "mean": None, "sigma": None, "worst": None}
    if len(values) >= 2:
        summary["mean"] = float(np.mean(values))
        summary["sigma"] = float(np.std(values, ddof=1))
        worst = max(good, key=lambda sample: abs(sample[key]))
        summary["worst"] = {"seed": worst["seed"], "skew": worst[key]}
    return summary


def sensitivity(device, up, down, sigmas):
    """Change of tpLH - tpHL per volt of threshold magnitude, and times the device's threshold sigma.

    Raising an n-channel gate acts as a lower threshold, raising a p-channel gate as a larger |VT|.
    """
    per_gate_volt = (up - down) / (2 * SHIFT)
    per_threshold = per_gate_volt if device.model.endswith("pmos") else -per_gate_volt
    sigma = threshold_sigma(device, sigmas)
    return {"device": device.name, "model": device.model, "sensitivity": per_threshold, "sigma_vt": sigma,
            "contribution": per_threshold * sigma}


def compare(groups, devices):
    """Root-sum-square of the threshold contributions against the draw of the MOS group with the largest sigma."""
    measured = {group: summary["sigma"] for group, summary in groups.items()
                if group in registry.MOS_MODELS and summary["sigma"] is not None}
    if not measured:
        raise SetupError("no MOS group of the draw has a standard deviation")
    group = max(measured, key=measured.get)
    members = [item for item in devices if item["model"] == group]
    if not members:
        raise SetupError(f"no sensitivities for {group}")
    rss = math.sqrt(sum(item["contribution"] ** 2 for item in members))
    ratio = rss / measured[group]
    passed = RATIO_BAND[0] <= ratio <= RATIO_BAND[1]
    verdict = (f"{group}: root-sum-square {rss * 1e12:.2f} ps against a draw of {measured[group] * 1e12:.2f} ps, "
               f"ratio {ratio:.2f}, band {RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}")
    return {"group": group, "rss": rss, "draw": measured[group], "ratio": ratio, "pass": passed, "verdict": verdict}


def summarize(candidate, text, draw_jobs, results, sigmas=None):
    """The draw, its group draws, the repeat check and the comparison with the threshold sensitivities."""
    netlist = registry.parse(text, candidate.name)
    sigmas = sigmas or threshold_sigmas()
    samples = {}
    shifts = {}
    for job in draw_jobs:
        result = results[job]
        if job.measure is measure_shift:
            if result["errors"]:
                raise SetupError(f"gate shift of {job.run} failed: {'; '.join(result['errors'])}")
            shifts[job.shifted[0]] = result["figures"]
            continue
        group = job.run.rsplit("_", 1)[0]
        samples.setdefault(group, []).append({
            "seed": job.seed, "skew": result["figures"].get("skew"), "skew_clocked": result["figures"].get("skew_clocked"),
            "error": "; ".join(result["errors"]) if result["errors"] else None})

    # the seed repeats and the samples differ
    repeat = samples.pop("repeat")[0]
    first = next(sample for sample in samples["all"] if sample["seed"] == 1)
    if repeat["error"] or first["error"]:
        raise SetupError("seed 1 failed, so the repeat cannot be checked")
    for key in ("skew", "skew_clocked"):
        if abs(repeat[key] - first[key]) > 1e-15:
            raise SetupError(f"seed 1 gave {first[key] * 1e12:.3f} ps and then {repeat[key] * 1e12:.3f} ps")
    groups = {group: statistics(found) for group, found in samples.items()}
    clocked = {group: statistics(found, "skew_clocked") for group, found in samples.items()}
    if not groups["all"]["sigma"]:
        raise SetupError("the samples of the draw do not differ")

    # threshold sensitivities
    devices = [sensitivity(netlist.device(name), found["skew_up"], found["skew_down"], sigmas)
               for name, found in shifts.items()]
    devices.sort(key=lambda item: abs(item["contribution"]), reverse=True)
    group_rss = {}
    for group in registry.MOS_MODELS:
        members = [item["contribution"] for item in devices if item["model"] == group]
        if members:
            group_rss[group] = math.sqrt(sum(value ** 2 for value in members))
    undrawn = [device.name for device in netlist.devices if device.model in UNDRAWN]
    return {"candidate": candidate.name, "groups": groups, "clocked": clocked, "samples": samples, "repeat": repeat,
            "devices": devices,
            "group_rss": group_rss, "top": devices[:TOP], "comparison": compare(groups, devices), "undrawn": undrawn}


def section(draw):
    """Draw part of the generated doc section."""
    whole = draw["groups"]["all"]
    failed = whole["failed"]
    failed_text = (f"{len(failed)} of {whole['samples']} samples failed to switch and are left out of the "
                   f"statistics: " + ", ".join(f"seed {sample['seed']} ({sample['error']})" for sample in failed) + "."
                   if failed else f"Every one of the {whole['samples']} samples switched.")
    undrawn = draw.get("undrawn", [])
    undrawn_text = (f"The capacitors {', '.join(undrawn)} take the cap_typ section and carry no mismatch. "
                    if undrawn else "")
    rows = []
    for group, summary in draw["groups"].items():
        label = "every device" if group == "all" else f"{group} alone"
        rss = draw["group_rss"].get(group)
        clocked = draw.get("clocked", {}).get(group, {"mean": None, "sigma": None})
        rows.append([label, ps(summary["mean"], "{:+.2f}"), ps(summary["sigma"], "{:.2f}"),
                     ps(summary["worst"]["skew"], "{:+.2f}") + f" (seed {summary['worst']['seed']})"
                     if summary["worst"] else "n/a", ps(clocked["mean"], "{:+.2f}"), ps(clocked["sigma"], "{:.2f}"),
                     str(len(summary["failed"])), ps(rss, "{:.2f}")])
    top = [[item["device"], item["model"], f"{item['sensitivity'] * 1e12 / 1e3:+.3f}", f"{item['sigma_vt'] * 1e3:.2f}",
            f"{item['contribution'] * 1e12:+.2f}"] for item in draw["top"]]
    comparison = draw["comparison"]
    return "\n\n".join([
        f"### Mismatch draw of {draw['candidate']}",
        f"The draw runs {whole['samples']} samples at tt with the kit's mos_tt_mismatch and res_typ_mismatch "
        f"sections, sample n with seed n, and measures tpLH - tpHL of the standard driver into 5 fF with settled "
        f"edges (each from its own operating point) and with clocked edges ({delay.CLOCK_HALF * 1e9:g} ns apart). "
        f"The threshold sensitivities and their comparison below use the settled edges. Each group "
        f"draw repeats the samples with mismatch on for one device model only (mm_ok=0 on every other device). "
        f"The standard driver has no mismatch, and the largest time step is {MAX_STEP * 1e12:g} ps rather than the "
        f"delay deck's 20 ps, so that a {SHIFT * 1e3:g} mV shift below stands clear of time-step noise. " + undrawn_text + failed_text,
        markdown(["Mismatch on", "Settled mean (ps)", "Settled sigma (ps)", "Settled worst (ps)", "Clocked mean (ps)",
                  "Clocked sigma (ps)", "Failed samples", "Threshold root-sum-square (ps)"], rows),
        f"The threshold sensitivities come from a {SHIFT * 1e3:g} mV source in series with each gate, raised and "
        f"lowered at tt without mismatch on settled edges, times the kit's threshold sigma delvto_mm / sqrt(m w l) of each device, "
        f"with delvto_mm read from sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib. A positive "
        f"sensitivity means that tpLH - tpHL grows with the device's threshold magnitude. These are the "
        f"{len(draw['top'])} largest contributions, which show where matching area pays.",
        markdown(["Device", "Model", "Sensitivity (ps/mV)", "Threshold sigma (mV)", "Contribution (ps)"], top),
        f"The root-sum-square of the threshold contributions of {comparison['group']}, the MOS group with the "
        f"largest draw, is {comparison['rss'] * 1e12:.2f} ps against a draw of {comparison['draw'] * 1e12:.2f} ps, "
        f"a ratio of {comparison['ratio']:.2f}. The ratio must lie within {RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}, "
        f"because the kit also draws mobility and size mismatch and {whole['samples']} samples give the standard "
        f"deviation to about 7%. The study exits with an error when it does not, since that is a fault of the "
        f"bench and not of the design. Result: {'pass' if comparison['pass'] else 'FAIL'}.",
    ])


def ps(value, form):
    return "n/a" if value is None else form.format(value * 1e12)


def summary_text(draw):
    whole = draw["groups"]["all"]
    clocked = draw.get("clocked", {}).get("all", {"sigma": None})
    lines = [f"draw of {draw['candidate']}: mean {ps(whole['mean'], '{:+.2f}')} ps, sigma {ps(whole['sigma'], '{:.2f}')} ps "
             f"settled and {ps(clocked['sigma'], '{:.2f}')} ps clocked, "
             f"{len(whole['failed'])} of {whole['samples']} samples failed"]
    for group, summary in draw["groups"].items():
        if group != "all":
            lines.append(f"  {group} alone: sigma {ps(summary['sigma'], '{:.2f}')} ps")
    lines.append(f"  sensitivity check: {draw['comparison']['verdict']}")
    return "\n".join(lines)
