"""Sizing study of at_dfxtp_ov_1 on the extracted netlist of the drawn cell.

Each variant edits device sizes in a copy of the netlist: the stack's finger
width (drain and source areas scaled with it), the clock inverter NMOS's length,
or the length of M6 and M7. Wiring stays as drawn. The overlap bench then runs
on each copy at tt and ss.
"""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import pathlib
import re
import subprocess
import sys

from benches.overlap import bench

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "at_dfxtp_ov_1"
FIGURES = ("tc1_ps", "tov_ps", "tcl_ps", "tm67_ps", "tov_margin_ps", "race_margin_ps", "m67_margin_ps")
CORNERS = ("tt", "ss")
HEADER = "overlap_sizing: written by benches/overlap/sizing.py, do not edit"
TIMEOUT = 1800


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    stack_w: float = None   # width of each stack finger, um
    clkb_l: float = None    # clock inverter NMOS length, um
    hold_l: float = None    # M6 and M7 length, um


# the stack, then the inverter, then M6 and M7, each moved alone from the drawn cell
STUDY = (
    Variant("stack 2 x 0.42", stack_w=0.42),
    Variant("stack 2 x 0.50", stack_w=0.50),
    Variant("drawn"),
    Variant("stack 2 x 0.80", stack_w=0.80),
    Variant("inverter L 1.0", clkb_l=1.0),
    Variant("inverter L 1.3", clkb_l=1.3),
    Variant("inverter L 1.9", clkb_l=1.9),
    Variant("M6, M7 L 0.35", hold_l=0.35),
    Variant("M6, M7 L 0.6", hold_l=0.6),
    Variant("M6, M7 L 1.1", hold_l=1.1),
)

def devices(text):
    """(line number, drain, gate, source, model) of every MOS device line, nets in lower case."""
    found = []
    for number, line in enumerate(text.splitlines()):
        parsed = bench.device(line)
        if parsed and "fet" in parsed[2]:
            name, (drain, gate, source, _), model = parsed
            found.append((number, drain, gate, source, model))
    return found


def roles(text):
    """Line numbers of the stack devices, the clock inverter NMOS and M6 and M7."""
    found = devices(text)
    stack_nets = {net for _, d, g, s, _ in found if g == "d" for net in (d, s)} - {"v1", "vgnd"}
    stack = [n for n, d, g, s, _ in found if g in ("d", "clkb") or (g == "clk" and {d, s} & stack_nets)]
    inverter = [n for n, d, g, s, model in found if g == "clk" and "clkb" in (d, s) and "nfet" in model]
    hold_nets = {net for _, d, g, s, model in found if g == "v1" and "nfet" in model for net in (d, s)}
    hold = [n for n, d, g, s, model in found
            if "nfet" in model and (g == "v1" or (g == "clk" and {d, s} & (hold_nets - {"qi", "vgnd"})))]
    if len(stack) != 6 or len(inverter) != 1 or len(hold) != 2:
        raise SizingError(f"expected 6 stack devices, 1 inverter NMOS and M6, M7; found "
                          f"{len(stack)}, {len(inverter)} and {len(hold)}")
    return stack, inverter, hold


def resized(line, width=None, length=None):
    params = dict(re.findall(r"(\w+)=(\S+)", line))
    if width is not None:
        scale = width / float(params["w"])
        for key in ("ad", "as"):
            line = re.sub(rf"\b{key}=\S+", f"{key}={float(params[key]) * scale:.6g}", line)
        line = re.sub(r"\bw=\S+", f"w={width:g}", line)
    if length is not None:
        line = re.sub(r"\bl=\S+", f"l={length:g}", line)
    return line


def variant_netlist(text, variant):
    lines = text.splitlines()
    stack, inverter, hold = roles(text)
    for number in stack:
        lines[number] = resized(lines[number], width=variant.stack_w)
    for number in inverter:
        lines[number] = resized(lines[number], length=variant.clkb_l)
    for number in hold:
        lines[number] = resized(lines[number], length=variant.hold_l)
    return "\n".join(lines) + "\n"


def parse_figures(output, where):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise SizingError(f"{where}: {len(found)} lines '{name} = ...' in the bench's output")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SizingError(f"{where}: {name} is not a number: '{found[0]}'") from None
    return values


def run_bench(netlist, corner, out):
    command = [sys.executable, "-m", "benches.overlap", "--corner", corner, "--netlist", str(netlist),
               "--out", str(out)]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{out}: the bench ran longer than {TIMEOUT} s") from None
    if run.returncode != 0:
        raise SizingError(f"{out}: the bench failed: {run.stderr.strip()[-500:]}")
    return parse_figures(run.stdout, out)


def study(netlist, work, jobs):
    text = pathlib.Path(netlist).read_text()
    work = pathlib.Path(work)
    runs = {}
    for number, variant in enumerate(STUDY):
        folder = work / f"v{number}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{CELL}.spice"
        path.write_text(variant_netlist(text, variant))
        for corner in CORNERS:
            runs[(variant, corner)] = (path, corner, folder / corner)
    # each bench spreads its slews over the cores, so only a few run at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_bench, *args) for key, args in runs.items()}
        results = {key: future.result() for key, future in futures.items()}
    return results, hashlib.sha256(text.encode()).hexdigest()


def report(results, digest, netlist):
    lines = [HEADER,
             f"Netlist {netlist}, sha256 {digest[:12]}, resized per row; each figure is the least "
             "(TC1: the greatest) over the bench's CLK slews.",
             ""]
    heading = f"{'variant':<24} {'corner':<6} " + " ".join(f"{name[:-3]:>12}" for name in FIGURES)
    lines.append(heading)
    for (variant, corner), values in results.items():
        lines.append(f"{variant.name:<24} {corner:<6} " + " ".join(f"{values[name]:>12.1f}" for name in FIGURES))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.overlap.sizing")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "overlap_sizing")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "reports" / "overlap_sizing.txt")
    parser.add_argument("--jobs", type=int, default=2, help="bench runs at once")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"sizing: no netlist {args.netlist}: run make extract", file=sys.stderr)
        return 1
    try:
        results, digest = study(args.netlist, args.work, args.jobs)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    shown = args.netlist.resolve().relative_to(ROOT) if args.netlist.resolve().is_relative_to(ROOT) else args.netlist
    args.out.write_text(report(results, digest, shown))
    print(f"sizing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
