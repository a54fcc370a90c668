"""Findings, checks that did not run, and the exit status of a run."""

from dataclasses import asdict, dataclass, field
import json
import sys


def um(value):
    """Format a length in um with three decimals, or more where the value needs them."""
    text = f"{value:.3f}"
    if abs(float(text) - value) > 1e-9:
        text = f"{value:.6f}".rstrip("0")
    return "0.000" if text in ("-0.000", "-0.") else text


def point(x, y):
    return f"({um(x)}, {um(y)})"


def box(left, bottom, right, top):
    return f"{point(left, bottom)}-{point(right, top)}"


@dataclass(frozen=True)
class Finding:
    check: str
    rule: str
    cell: str
    layer: str
    shape: str        # what is wrong: 'box', 'polygon', 'RECT', 'SIZE', 'PIN A' ...
    where: str        # coordinates in um
    message: str

    def line(self):
        return f"{self.check} {self.rule} {self.cell} {self.layer or '-'} {self.shape} {self.where}: {self.message}"


@dataclass(frozen=True)
class NotRun:
    check: str
    scope: str        # a cell, a file or the library
    reason: str

    def line(self):
        return f"not run: {self.check} {self.scope}: {self.reason}"


@dataclass
class Run:
    findings: list = field(default_factory=list)
    not_run: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def add(self, *args):
        self.findings.append(Finding(*args))

    def skip(self, check, scope, reason):
        """Record a check that did not run; a reason already given for the library is given once."""
        item = NotRun(check, scope, reason)
        if item not in self.not_run:
            self.not_run.append(item)

    def status(self):
        if self.not_run:
            return 2
        return 1 if self.findings else 0

    def write(self, out=None):
        out = out or sys.stdout
        for note in self.notes:
            print(f"note: {note}", file=out)
        for finding in self.findings:
            print(finding.line(), file=out)
        for item in self.not_run:
            print(item.line(), file=out)
        status = self.status()
        verdict = {0: "clean", 1: "findings", 2: "incomplete"}[status]
        findings = f"{len(self.findings)} finding{'' if len(self.findings) == 1 else 's'}"
        skipped = f"{len(self.not_run)} check{'' if len(self.not_run) == 1 else 's'} not run"
        print(f"{findings}, {skipped}: {verdict}", file=out)

    def json(self):
        return json.dumps({
            "status": self.status(),
            "notes": self.notes,
            "findings": [asdict(finding) for finding in self.findings],
            "not_run": [asdict(item) for item in self.not_run],
        }, indent=1)
