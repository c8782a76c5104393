"""Runs of the current-mode study"""

import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from spshift.benches import ngspice
from spshift.benches import waveform as wf
from spshift.benches.ngspice import Point
from spshift.studies import candidates as registry
from spshift.studies.candidates import StudyError
from spshift.studies.points import GRID_TEMPS, GRID_VDD, GRID_VDDH

ROOT = registry.ROOT
BENCHES = ROOT / "benches" / "study"
BUILD = ROOT / "build" / "study"

# Errors of one figure, as opposed to SetupError of the bench
MEASURE_ERRORS = (StudyError, wf.BenchError)

# Relative run time of each deck, so that the pool starts the longest runs first
DECK_WEIGHTS = {"grid.sp": 60, "delay.sp": 16, "enable.sp": 10, "shift.sp": 10, "clock.sp": 10, "draw.sp": 5,
                "switching.sp": 5}


@dataclass(frozen=True)
class Job:
    candidate: registry.Candidate
    netlist: str
    point: Point
    place: str
    run: str
    deck: str
    # The measurement must be a module-level function, because the process pool pickles it by name.
    measure: Callable
    params: tuple = ()
    csparams: tuple = ()
    names: tuple = ()
    seed: int = 0
    mismatch_off: tuple = ()
    shifted: tuple = ()
    build: Path = BUILD

    @property
    def folder(self):
        return self.build / self.candidate.name / self.place / self.run


def spice(value):
    return f"{value:.9g}"


def point_include(job):
    extra = {key: spice(value) for key, value in job.params}
    lines = [ngspice.point_include(job.point, extra).rstrip("\n")]
    lines += [f".csparam {key}={spice(value)}" for key, value in job.csparams]
    # A seed in .spiceinit does not reach the parameter parser of this ngspice, so the run's netlist sets it.
    if job.seed:
        lines.append(f".option seed={job.seed}")
    return "\n".join(lines) + "\n"


def control_names(job, netlist):
    """Control-block variables: device vector prefixes, grid lists and the shifted source."""
    candidate = job.candidate
    roles = (("tail", candidate.tail), ("pair1", candidate.pair[0]), ("pair2", candidate.pair[1]),
             ("cascode1", candidate.cascodes[0]), ("cascode2", candidate.cascodes[1]))
    lines = [f'set {role} = "{netlist.device(name).vector}"' for role, name in roles]
    lines.append("set grid_vdd = ( " + " ".join(spice(value) for value in GRID_VDD) + " )")
    lines.append("set grid_vddh = ( " + " ".join(spice(value) for value in GRID_VDDH) + " )")
    lines.append("set grid_temps = ( " + " ".join(f"{value:g}" for value in GRID_TEMPS) + " )")
    lines += [f'set {key} = "{value}"' for key, value in job.names]
    return "\n".join(lines) + "\n"


def prepare(job):
    folder = job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    ngspice.prepare_spiceinit(folder)
    if job.deck:
        shutil.copy(BENCHES / job.deck, folder / "deck.sp")
    netlist = registry.parse(job.netlist, job.candidate.name)
    (folder / "cell.spice").write_text(registry.study_copy(
        job.candidate, job.netlist, mismatch_off=job.mismatch_off, shifted=job.shifted))
    (folder / "point.inc").write_text(point_include(job))
    (folder / "names.ctl").write_text(control_names(job, netlist))
    return folder


def execute(job):
    """Simulate and measure one job; return its figures and the errors of figures it could not measure."""
    try:
        folder = prepare(job)

        # A job without a deck of its own runs its decks in its measurement
        log = ""
        if job.deck:
            log = ngspice.simulate(folder)
            check_log(log)
        figures, errors = job.measure(job, folder, log)
    except MEASURE_ERRORS as error:
        return {"figures": {}, "errors": [str(error)]}
    return {"figures": figures, "errors": errors}


def check_log(text):
    """ngspice reports failed commands and analyses in its log and still exits 0."""
    problems = ngspice.failed_lines(text)
    if problems:
        raise StudyError(f"ngspice: {problems[0]}")


def read_waves(folder, name):
    return wf.read_wrdata(Path(folder) / name)


def run_jobs(jobs, workers, progress=print):
    """Run jobs in a process pool, longest decks first; return {job: result}."""
    order = sorted(jobs, key=job_weight, reverse=True)
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, job): job for job in order}
        for future in as_completed(futures):
            job = futures[future]
            result = future.result()
            results[job] = result
            state = "done" if not result["errors"] else "failed: " + "; ".join(result["errors"])
            progress(f"study: {job.candidate.name} {job.place} {job.run} {state}", flush=True)
    return results


def job_weight(job):
    weight = DECK_WEIGHTS.get(job.deck, 2)
    if job.run == "history":
        weight = 80
    if job.run.endswith("100u"):
        weight = 20
    if job.run == "clock_100":
        weight = 20
    return weight


# report tables

def markdown(header, rows):
    def line(cells):
        return "| " + " | ".join(text.replace("|", "\\|") for text in cells) + " |"

    return "\n".join([line(header), "|" + "---|" * len(header)] + [line(row) for row in rows])
