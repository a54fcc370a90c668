"""First-level widths of at_mux4_2 swept on its schematic against the kit's mux4_2 schematic.

Each variant sets the widths of the input inverters and of the S0 transmission
gates in a copy of lib/at_mux4_2.spice. benches.kit_compare then runs it
against sky130_fd_sc_hd__mux4_2 from the kit's own SPICE netlist, neither with
parasitics, ideal and driven by buf_1.
"""

import argparse
import dataclasses
import pathlib
import re
import subprocess
import sys

from benches.kit_compare import bench
from simsetup import SimulationError, cores

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "at_mux4_2"
KIT = "sky130_fd_sc_hd__mux4_2"
HEADER = "mux4_sweep: written by benches/mux4_sweep.py, do not edit"


class SweepError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    inverter: tuple  # N and P width of the input inverters, um
    first: tuple     # N and P width of the S0 transmission gates, um


VARIANTS = (
    Variant("inverters 0.65/1.0, S0 gates 0.65/1.0", (0.65, 1.0), (0.65, 1.0)),
    Variant("inverters 0.55/0.84, S0 gates 0.65/1.0", (0.55, 0.84), (0.65, 1.0)),
    Variant("inverters 0.42/0.64, S0 gates 0.65/1.0", (0.42, 0.64), (0.65, 1.0)),
    Variant("inverters 0.42/0.42, S0 gates 0.65/1.0", (0.42, 0.42), (0.65, 1.0)),
    Variant("inverters 0.65/1.0, S0 gates 0.42/0.64", (0.65, 1.0), (0.42, 0.64)),
    Variant("inverters 0.42/0.64, S0 gates 0.42/0.64", (0.42, 0.64), (0.42, 0.64)),
)

# the schematic's device names: input inverters and the S0 level
INVERTERS = re.compile(r"^Xm([np])i\d+$")
FIRST = re.compile(r"^Xm([np])[1-4]$")


def variant_text(text, variant):
    found = {"inverter": 0, "first": 0}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            for key, pattern in (("inverter", INVERTERS), ("first", FIRST)):
                match = pattern.match(words[0])
                if match:
                    width = getattr(variant, key)[0 if match[1] == "n" else 1]
                    line = re.sub(r"\bw=\S+", f"w={width:g}", line)
                    found[key] += 1
        lines.append(line)
    if found != {"inverter": 8, "first": 8}:
        raise SweepError(f"expected 8 input inverter and 8 S0 gate devices, found {found}")
    return "\n".join(lines) + "\n"


def run(folder, jobs):
    out = folder / "report.txt"
    command = [sys.executable, "-m", "benches.kit_compare", "--cells", CELL, "--netlists", str(folder),
               "--work", str(folder / "work"), "--out", str(out), "--jobs", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"{folder}: {done.stderr.strip()[-400:]}")
    return bench.read_report(out)


def summary(rows):
    """Greatest driven delay ratio, and the driven supply charge ratio of A0, S0 and S1."""
    delays = [row for row in rows if row.kind == "delay"]
    charges = {row.arc: row for row in rows if row.kind == "charge"}
    worst = max(delays, key=lambda row: float(row.ratio(bench.DRIVEN)))
    return worst, [charges[pin].ratio(bench.DRIVEN) for pin in ("A0", "S0", "S1")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.mux4_sweep")
    parser.add_argument("--schematic", type=pathlib.Path, default=ROOT / "lib" / f"{CELL}.spice")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "mux4_sweep")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "reports" / "mux4_sweep.txt")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        text, kit = args.schematic.read_text(), bench.kit_subckt(KIT)
        lines = [HEADER,
                 f"Schematic {args.schematic.name} resized per row, against {KIT} from the kit's SPICE netlist, "
                 "at tt, 10 fF, driven by buf_1; ratios are ours over the kit's.",
                 "",
                 f"{'variant':<40} {'slowest arc':<12} {'delay':>6} {'A0 charge':>10} {'S0 charge':>10} {'S1 charge':>10}"]
        for number, variant in enumerate(VARIANTS):
            folder = args.work / f"v{number}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{CELL}.spice").write_text(variant_text(text, variant))
            (folder / f"{KIT}.spice").write_text(kit)
            worst, charges = summary(run(folder, args.jobs))
            lines.append(f"{variant.name:<40} {worst.arc:<12} {worst.ratio(bench.DRIVEN):>6} "
                         + " ".join(f"{ratio:>10}" for ratio in charges))
    except (OSError, SweepError, SimulationError) as error:
        print(f"mux4_sweep: {error}", file=sys.stderr)
        return 1
    args.out.write_text("\n".join(lines) + "\n")
    print(f"mux4_sweep: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
