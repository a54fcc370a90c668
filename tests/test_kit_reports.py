import os
import pathlib

import pytest

from attest_rows import cli
from tests.conftest import ROOT

PDK_ROOT = os.environ.get("PDK_ROOT", "")
LIBRARIES = {
    "sky130_fd_sc_hd": "sky130A/libs.ref/sky130_fd_sc_hd",
    "sky130_fd_sc_hdll": "sky130_fd_sc_hdll",
}
LABEL = "    "


def committed(path):
    """The output lines of a committed report, and the label under each finding."""
    output, labels = [], {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        if line.startswith(LABEL):
            labels[output[-1]] = line.strip()
        else:
            output.append(line)
    return output, labels


@pytest.mark.parametrize("command", ["grid", "lef"])
@pytest.mark.parametrize("library", LIBRARIES)
def test_kit_library_matches_its_report(capsys, command, library):
    assert PDK_ROOT, "PDK_ROOT is not set"
    status = cli.main([command, f"{PDK_ROOT}/{LIBRARIES[library]}", "--quiet"])
    fresh = capsys.readouterr().out.replace(PDK_ROOT, "$PDK_ROOT").splitlines()
    assert status in (0, 1), "a kit library must be read to the end"

    output, labels = committed(ROOT / "reports" / f"{command}_{library}.txt")
    assert fresh == output
    findings = [line for line in output if line.startswith(f"{command} ")]
    assert sorted(labels) == sorted(findings), "every finding is labelled, once"
    assert all(label.split(":")[0] in ("true", "false") for label in labels.values())


def test_report_reader_sees_a_missing_label(tmp_path):
    report = tmp_path / "report.txt"
    report.write_text("# header\nlef lef.size x - SIZE (0, 0): short\n    true: read\nlef lef.obs x met1 box (0, 0): bare\n")
    output, labels = committed(report)
    assert len(output) == 2 and list(labels) == [output[0]]
