"""The stick step's cost: each cell's stick step on its own, with a fixed number of search
processes, timed by the kernel's accounting of the step and every process it waited for."""

import argparse
import os
import pathlib
import subprocess
import sys
import time

# the plan's budget for one cell's stick step, in CPU seconds
BUDGET = 120.0


class CostError(RuntimeError):
    pass


def measure(command, env=None):
    """(CPU seconds, wall seconds, exit status, output) of a command and all the processes that
    it waited for."""
    start = time.monotonic()
    process = subprocess.Popen(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read().decode(errors="replace")
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    return usage.ru_utime + usage.ru_stime, wall, process.returncode, output


def stick_cost(schematic, jobs, out, committed):
    """One cell's row: (cell, CPU s, wall s, same as the committed stick file)."""
    schematic = pathlib.Path(schematic)
    cell = schematic.stem
    target = pathlib.Path(out) / f"{cell}.stick"
    if target.exists():
        target.unlink()
    env = dict(os.environ, ROUTE_JOBS=str(jobs))
    cpu, wall, status, output = measure([sys.executable, "-m", "cellgen.stick", str(schematic), "--out", str(out)], env)
    if status != 0 or not target.is_file():
        raise CostError(f"{cell}: the stick step failed (exit {status}): {output.strip()[-400:]}")
    reference = pathlib.Path(committed) / f"{cell}.stick"
    same = reference.is_file() and reference.read_bytes() == target.read_bytes()
    return cell, cpu, wall, same


WARM = "from cellgen import relax, search; relax.warm(); search.warm()"


def warm_cost():
    """CPU seconds to compile numba's kernels, or to load them from its cache, before the
    cells are timed, so that the first cell does not carry them."""
    cpu, _, status, output = measure([sys.executable, "-c", WARM])
    if status != 0:
        raise CostError(f"the numba kernels did not compile: {output.strip()[-400:]}")
    return cpu


def over_budget(rows, budget=BUDGET):
    return [row[0] for row in rows if row[1] > budget]


def processor():
    try:
        for line in pathlib.Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return "processor not known"


def revision():
    """The commit that was measured, marked when the tree held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(rows, jobs, warm=None, budget=BUDGET):
    lines = ["stick_cost: written by python -m cellgen.cost, do not edit",
             f"Run on {revision()}. Each cell's stick step on its own with ROUTE_JOBS={jobs}, one after another, on "
             f"{os.cpu_count()} cores ({processor()}). CPU is user plus system time of the step and its search "
             f"processes; the budget is {budget:.0f} CPU seconds a cell."]
    if warm is not None:
        lines.append(f"Before the cells, numba's kernels took {warm:.1f} CPU s to compile or to load from its cache.")
    lines += ["", f"{'cell':<16}{'cpu_s':>9}{'wall_s':>9}{'budget':>9}   same as cells/sticks"]
    for cell, cpu, wall, same in rows:
        verdict = "within" if cpu <= budget else "OVER"
        lines.append(f"{cell:<16}{cpu:>9.1f}{wall:>9.1f}{verdict:>9}   {'yes' if same else 'NO'}")
    lines.append(f"{'total':<16}{sum(r[1] for r in rows):>9.1f}{sum(r[2] for r in rows):>9.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cellgen.cost")
    parser.add_argument("schematics", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/stick-cost")
    parser.add_argument("--committed", default="cells/sticks")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("cellgen.cost: --jobs must be 1 or more", file=sys.stderr)
        return 2
    pathlib.Path(args.work).mkdir(parents=True, exist_ok=True)
    missing = [path for path in args.schematics if not pathlib.Path(path).is_file()]
    if missing:
        print(f"cellgen.cost: no such schematic: {', '.join(missing)}", file=sys.stderr)
        return 2
    rows = []
    try:
        warm = warm_cost()
        for schematic in args.schematics:
            rows.append(stick_cost(schematic, args.jobs, args.work, args.committed))
            print(f"{rows[-1][0]}: {rows[-1][1]:.1f} CPU s", file=sys.stderr)
    except CostError as error:
        print(f"cellgen.cost: {error}", file=sys.stderr)
        return 2
    pathlib.Path(args.out).write_text(report(rows, args.jobs, warm))
    late = over_budget(rows)
    changed = [row[0] for row in rows if not row[3]]
    if late:
        print(f"cellgen.cost: over {BUDGET:.0f} CPU s: {', '.join(late)}", file=sys.stderr)
    if changed:
        print(f"cellgen.cost: differs from cells/sticks: {', '.join(changed)}", file=sys.stderr)
    return 1 if late or changed else 0


if __name__ == "__main__":
    sys.exit(main())
