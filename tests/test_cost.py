"""The stick step's cost report: its CPU figure against the process's own count, the budget
at its limit, and inputs that must fail."""

import sys

import pytest

from cellgen import cost

from .conftest import ROOT

BURN = """
import time
start = time.process_time()
while time.process_time() - start < 1.0:
    pass
print(time.process_time())
"""


def test_cpu_of_a_waited_for_child_is_counted():
    # the step's search runs in child processes, so a grandchild's CPU must count in full
    parent = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BURN!r}], check=True)"
    cpu, wall, status, output = cost.measure([sys.executable, "-c", parent])
    own = float(output.split()[-1])
    assert status == 0
    assert own <= cpu <= own + 0.5
    assert wall >= own - 0.05


@pytest.mark.parametrize("rows, late", [
    ([("a", 120.0, 60.0, True), ("b", 120.1, 60.0, True)], ["b"]),
    ([("b", 120.1, 60.0, True), ("a", 120.0, 60.0, True)], ["b"]),
    ([("a", 119.9, 60.0, True), ("b", 12.0, 6.0, True)], []),
])
def test_budget_at_its_limit(rows, late):
    assert cost.over_budget(rows) == late
    text = cost.report(rows, 2)
    for cell, cpu, *_ in rows:
        line = next(line for line in text.splitlines() if line.startswith(cell + " "))
        assert ("OVER" in line) is (cpu > cost.BUDGET)


def test_missing_schematic_fails(tmp_path, capsys):
    out = tmp_path / "cost.txt"
    assert cost.main([str(tmp_path / "nothing.spice"), "--work", str(tmp_path), "--out", str(out)]) == 2
    assert "no such schematic" in capsys.readouterr().err
    assert not out.exists()


def test_failing_stick_step_fails(tmp_path, capsys):
    bad = tmp_path / "bad.spice"
    bad.write_text("*.PININFO A:I\n.subckt bad A\nX1 a b c sky130_fd_pr__nfet_01v8 w=0.45 l=0.15\n.ends\n")
    out = tmp_path / "cost.txt"
    assert cost.main([str(bad), "--work", str(tmp_path / "work"), "--out", str(out)]) == 2
    assert "the stick step failed" in capsys.readouterr().err
    assert not out.exists()


def test_one_cell_is_measured_and_compared(tmp_path, monkeypatch):
    # a stale stick file in the work folder must not count as the step's output; the stick
    # file names its schematic as given, so the step runs from the root as make runs it
    monkeypatch.chdir(ROOT)
    work = tmp_path / "work"
    work.mkdir()
    (work / "at_einvp_1.stick").write_text("stale\n")
    out = tmp_path / "cost.txt"
    status = cost.main(["lib/at_einvp_1.spice", "--work", str(work), "--out", str(out)])
    assert status == 0
    row = next(line.split() for line in out.read_text().splitlines() if line.startswith("at_einvp_1"))
    assert 0.1 < float(row[1]) < cost.BUDGET and row[-1] == "yes"
