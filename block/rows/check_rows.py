"""Check that every double-height instance of a placed database starts on an even (VGND) row.

Run it with python3, not openroad: it starts `openroad -python` on itself, so that a
database which makes OpenROAD abort still ends in exit 2 rather than in a crash status.
"""

import os
import subprocess
import sys
from collections import defaultdict

USAGE = "usage: check_rows.py PLACED.odb"


def flips_y(orient):
    return orient in ("MX", "R180")


def rail_edges(block, single):
    """Rails seen at row edges: y (dbu) -> set of "GROUND" / "POWER", from cell rails and followpins."""
    seen = defaultdict(set)

    # rails of the placed single-height cells
    for inst in block.getInsts():
        master = inst.getMaster()
        if not inst.isPlaced() or master.getHeight() != single:
            continue
        bottom = inst.getBBox().yMin()
        for term in master.getMTerms():
            if term.getSigType() not in ("POWER", "GROUND"):
                continue
            for pin in term.getMPins():
                for box in pin.getGeometry():
                    layer = box.getTechLayer()
                    if layer is None or layer.getType() != "ROUTING":
                        continue
                    low, high = box.yMin(), box.yMax()
                    if flips_y(inst.getOrient()):
                        low, high = single - high, single - low
                    for edge in (bottom, bottom + single):
                        if bottom + low < edge < bottom + high:
                            seen[edge].add(term.getSigType())

    # followpins of the power grid
    for net in block.getNets():
        if net.getSigType() not in ("POWER", "GROUND"):
            continue
        for wire in net.getSWires():
            for box in wire.getWires():
                if not box.isVia() and box.getWireShapeType() == "FOLLOWPIN":
                    seen[(box.yMin() + box.yMax()) // 2].add(net.getSigType())
    return seen


def check(path):
    from openroad import Design, Tech

    tech = Tech()
    design = Design(tech)
    try:
        design.readDb(path)
    except Exception as error:
        return fail(f"cannot read {path}: {error}")
    block = design.getBlock()
    if block is None:
        return fail(f"{path} holds no block")
    dbu = block.getDbUnitsPerMicron()

    rows = list(block.getRows())
    if not rows:
        return fail("the database has no rows")
    single = min(row.getSite().getHeight() for row in rows)

    # rail at each single-height row edge from the row's orientation: R0 has VGND at its bottom
    expected = defaultdict(set)
    bottoms = {}
    for row in rows:
        if row.getSite().getHeight() != single:
            continue
        bottom = row.getBBox().yMin()
        below, above = ("POWER", "GROUND") if flips_y(row.getOrient()) else ("GROUND", "POWER")
        expected[bottom].add(below)
        expected[bottom + single].add(above)
        bottoms.setdefault(bottom, []).append(row)
    clashes = sorted(y for y, rails in expected.items() if len(rails) > 1)
    if clashes:
        return fail(f"neighbouring rows disagree about the rail at y = {clashes[0] / dbu:.3f}")
    numbers = {y: index for index, y in enumerate(sorted(bottoms))}

    # the convention must hold where the database shows a rail
    seen = rail_edges(block, single)
    confirmed = 0
    for y, rails in sorted(seen.items()):
        if y not in expected:
            continue
        if rails != expected[y]:
            return fail(f"rail at y = {y / dbu:.3f} is {'/'.join(sorted(rails))}, "
                        f"the row orientation says {next(iter(expected[y]))}")
        confirmed += 1
    if not confirmed:
        return fail("no cell rail or followpin on a row edge, so the rail convention cannot be confirmed")

    tall = []
    for inst in block.getInsts():
        master = inst.getMaster()
        site = master.getSite()
        if (site is not None and site.getName() == "unithddbl") or master.getHeight() == 2 * single:
            tall.append(inst)
    if not tall:
        return fail("no double-height instance to check")

    findings = 0
    for inst in sorted(tall, key=lambda inst: inst.getName()):
        box = inst.getBBox()
        fits = [row for row in bottoms.get(box.yMin(), [])
                if row.getBBox().xMin() <= box.xMin() and box.xMax() <= row.getBBox().xMax()]
        if not inst.isPlaced():
            problem = "not placed"
        elif not fits:
            problem = "not on a row boundary"
        elif expected[box.yMin()] != {"GROUND"}:
            problem = "VPWR at its bottom edge (odd row)"
        else:
            continue
        findings += 1
        number = numbers[box.yMin()] if fits else "-"
        print(f"rows: {inst.getName()} {inst.getMaster().getName()} x {box.xMin() / dbu:.3f} "
              f"y {box.yMin() / dbu:.3f} row {number}: {problem}")

    print(f"rows: {len(tall)} double-height instances checked, {findings} findings "
          f"({confirmed} row edges show the expected rail)")
    return 1 if findings else 0


def fail(message):
    print(f"rows: cannot check: {message}")
    return 2


def supervise(path):
    """Run the check under OpenROAD, where a crash while reading the database becomes exit 2."""
    if not os.path.isfile(path):
        return fail(f"{path} does not exist")
    command = ["openroad", "-python", "-no_splash", "-exit", os.path.abspath(__file__), path]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return fail(f"openroad did not finish: {error}")
    lines = [line for line in run.stdout.splitlines() if line.startswith("rows: ")]
    for line in lines:
        print(line)
    summary = any(" checked, " in line for line in lines)
    if run.returncode == 2 or (run.returncode in (0, 1) and summary):
        return run.returncode
    output = [line.strip() for line in run.stderr.splitlines() + run.stdout.splitlines()[-1:] if line.strip()]
    reason = output[0] if output else "no output"
    return fail(f"openroad ended with status {run.returncode} on {path} ({reason})")


def main():
    if len(sys.argv) != 2:
        print(USAGE)
        return 2
    try:
        import openroad  # noqa: F401
    except ImportError:
        return supervise(sys.argv[1])
    try:
        return check(sys.argv[1])
    except Exception as error:
        return fail(f"{type(error).__name__}: {error}")


if __name__ == "__main__":
    sys.exit(main())
