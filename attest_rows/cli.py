"""The attest-rows command."""

import argparse
import sys
import time

from attest_rows import grid, lefcheck, library as libraries
from attest_rows.findings import Run

CHECKS = {"grid": grid.run_check, "lef": lefcheck.run_check}
LATER = {
    "abut": "abutment of every cell pair",
    "wells": "wells, implants and tap reach",
    "pins": "met1 track crossings of li1 pins",
    "report": "every check with a summary table",
}
PROGRESS_AFTER = 3.0   # seconds before progress lines start


class Progress:
    """Counts on stderr, once a run has taken a few seconds."""

    def __init__(self, quiet):
        self.quiet = quiet
        self.start = time.monotonic()
        self.last = 0.0

    def __call__(self, check, done, total):
        now = time.monotonic() - self.start
        if self.quiet or now < PROGRESS_AFTER or (now - self.last < 2.0 and done < total):
            return
        self.last = now
        print(f"attest-rows: {check} {done}/{total} cells ({now:.0f} s)", file=sys.stderr)


def parser():
    top = argparse.ArgumentParser(prog="attest-rows", description="Check a SKY130 standard-cell library.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for name, help_text in (("grid", "every GDS vertex and LEF coordinate on the manufacturing grid"),
                            ("lef", "SIZE, SITE, CLASS, pins and OBS against the GDS and the schematic"),
                            *LATER.items()):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("library", help="a library folder (ours: CELL.gds and CELL.lef; the kit's: gds/, lef/, techlef/), or LIBRARY/CELL")
        command.add_argument("--tech-lef", help="technology LEF (default: the library's techlef/, else sky130_fd_sc_hd's)")
        command.add_argument("--json", metavar="FILE", help="also write the findings as JSON to FILE ('-' for stdout)")
        command.add_argument("--quiet", action="store_true", help="no progress on stderr")
        if name == "pins":
            command.add_argument("--platform", default="sky130hd", help="ORFS platform whose make_tracks.tcl gives the tracks")
        if name == "abut":
            command.add_argument("--rows", default="single", help="single, double, or both as single,double")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    run = Run()
    if args.command in LATER:
        run.skip(args.command, str(args.library), f"not implemented yet ({LATER[args.command]})")
    else:
        try:
            library = libraries.discover(args.library, args.tech_lef)
        except libraries.LibraryError as error:
            run.skip(args.command, str(args.library), str(error))
        else:
            run.notes += library.notes
            CHECKS[args.command](run, library, Progress(args.quiet))

    if args.json == "-":
        print(run.json())
    else:
        run.write()
        if args.json:
            with open(args.json, "w") as handle:
                handle.write(run.json() + "\n")
    return run.status()


if __name__ == "__main__":
    sys.exit(main())
