"""Every job of a corner, spread over the cores, and the Liberty file from their results."""

import argparse
import concurrent.futures
import dataclasses
import pathlib
import resource
import shutil
import time

from char import arcs, flop, liberty, netlist, pins
from char.cells import CELLS
from simsetup import CORNERS, SimulationError, cores

ROOT = pathlib.Path(__file__).resolve().parents[1]
ERRORS = (arcs.ArcError, flop.FlopError, pins.PinError, SimulationError, netlist.NetlistError, ValueError)


@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    kind: str      # arc, clock, constraint, pin, leakage
    pin: str = None
    detail: tuple = ()

    @property
    def name(self):
        return "_".join([self.kind] + ([self.pin] if self.pin else []) + list(self.detail))


def jobs(cell):
    found = []
    if cell.flop:
        found.append(Job(cell.name, "clock", cell.clock))
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                found.append(Job(cell.name, "constraint", cell.next_state, (kind, edge)))
    else:
        related = set(cell.logic().pins) | set(cell.disabled().pins if cell.disabled() else ())
        found += [Job(cell.name, "arc", pin) for pin in cell.inputs if pin in related]
        if cell.three_state:
            found += [Job(cell.name, "disable", pin) for pin in cell.inputs if pin in cell.disabled().pins]
    found += [Job(cell.name, "pin", pin) for pin in cell.inputs]
    if cell.three_state:
        found.append(Job(cell.name, "pin", cell.output))
    found.append(Job(cell.name, "leakage"))
    return found


def run_job(job, corner, netlists, work):
    started = time.monotonic()
    result = measure(job, corner, netlists, work)
    return result, time.monotonic() - started


def measure(job, corner, netlists, work):
    cell = CELLS[job.cell]
    path = pathlib.Path(netlists) / f"{cell.name}.spice"
    ports = netlist.ports(path, cell)
    folder = pathlib.Path(work) / cell.name / job.name
    if job.kind == "arc":
        return arcs.characterise(cell, job.pin, ports, corner, path, folder)
    if job.kind == "disable":
        return arcs.disable(cell, job.pin, ports, corner, path, folder)
    if job.kind == "clock":
        return flop.clock_to_q(cell, ports, corner, path, folder)
    if job.kind == "constraint":
        return flop.constraint(cell, ports, corner, path, folder, *job.detail)
    if job.kind == "pin":
        return pins.characterise(cell, job.pin, ports, corner, path, folder)
    return pins.leakage(cell, ports, corner, path, folder)


def characterise(corner, cell_names, netlists, work, lef_folder, jobs_at_once):
    work = pathlib.Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    every = [job for name in cell_names for job in jobs(CELLS[name])]
    # the longest jobs first, so that the cores stay busy at the end
    order = {"constraint": 0, "arc": 1, "clock": 1, "disable": 2, "pin": 2, "leakage": 3}
    every.sort(key=lambda job: order[job.kind])
    results, errors, seconds = {}, [], {}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs_at_once)) as pool:
        futures = {pool.submit(run_job, job, corner, netlists, work): job for job in every}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job], seconds[job] = future.result()
            except ERRORS as error:
                errors.append(f"{job.cell} {job.name}: {error}")
    wall = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if errors:
        raise SystemExit("char: " + "\n".join(sorted(errors)))

    cells = []
    for name in cell_names:
        cell = CELLS[name]
        mine = {job: result for job, result in results.items() if job.cell == name}
        area = liberty.area_from_lef(pathlib.Path(lef_folder) / f"{name}.lef", name)
        arc_list = [mine[job] for job in jobs(cell) if job.kind in ("arc", "disable")]
        clock = next((mine[job] for job in mine if job.kind == "clock"), None)
        constraints = [mine[job] for job in jobs(cell) if job.kind == "constraint"]
        pin_figures = {job.pin: mine[job] for job in mine if job.kind == "pin"}
        leakage = next(mine[job] for job in mine if job.kind == "leakage")
        cells.append((cell, area, arc_list, clock, constraints, pin_figures, leakage))
    cost = dict(jobs=len(every), wall_s=wall, cpu_s=usage.ru_utime + usage.ru_stime,
                job_s={job.cell + " " + job.name: seconds[job] for job in every})
    return cells, results, cost


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description="Characterise our cells into Liberty.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--netlists", default="build/extracted", help="folder of 'signoff extract' netlists")
    parser.add_argument("--lef", default="lib", help="folder of the cells' LEF, for their areas")
    parser.add_argument("--out", required=True, help="the Liberty file to write")
    parser.add_argument("--work", help="run folders (default build/char/CORNER)")
    parser.add_argument("--jobs", type=int, default=cores())
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no such cell: {' '.join(unknown)}")
    corner = CORNERS[args.corner]
    work = args.work or f"build/char/{corner.name}"
    try:
        cells, results, cost = characterise(corner, args.cells, args.netlists, work, args.lef, args.jobs)
    except ERRORS as error:
        raise SystemExit(f"char: {error}")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = liberty.write(corner, args.netlists.rstrip("/"), cells)
    out.write_text(text)
    summary = (f"char {corner.name}: {cost['jobs']} jobs, {cost['cpu_s'] / 60:.1f} core-minutes of ngspice, "
               f"{cost['wall_s'] / 60:.1f} minutes on {args.jobs} workers")
    lines = [summary, "", "job seconds (one thread each, model loading included):"]
    lines += [f"  {name:45s} {value:7.1f}" for name, value in sorted(cost["job_s"].items(), key=lambda item: -item[1])]
    (pathlib.Path(work) / "cost.txt").write_text("\n".join(lines) + "\n")
    print(summary)
    print(f"char: wrote {out}")


if __name__ == "__main__":
    main()
