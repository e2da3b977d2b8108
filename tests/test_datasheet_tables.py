import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_tables  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet_tables")
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_tables.py")


def run(doc, spec):
    return subprocess.run([sys.executable, SCRIPT, str(doc), str(spec), "the run at abc1234"],
                          cwd=ROOT, capture_output=True, text=True, check=False, timeout=60)


def copies(tmp_path):
    doc = tmp_path / "doc.md"
    shutil.copy(os.path.join(CASES, "doc.md"), doc)
    spec = tmp_path / "spec"
    shutil.copytree(os.path.join(CASES, "spec"), spec)
    return doc, spec


def rows(text):
    return {line.split(" | ")[0][2:]: line.split(" | ")[1:] for line in text.splitlines()
            if line.startswith("| ")}


def test_known_tables(tmp_path):
    doc, spec = copies(tmp_path)
    result = run(doc, spec)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    found = rows(text)
    # one column a corner, in the corners' order, each from its own log
    assert found["10 nA range (V)"] == ["1.1910", "1.2910", "1.3910", "1.4910 |"]
    assert found["largest V_GS or V_GD of a 3.3 V device (V)"][2] == "3.130"
    assert "old line" not in text and "Text between." in text
    assert text.count("the run at abc1234") == 2


def test_figures_of_a_command_note():
    values = datasheet_tables.figures("# sequencer_tb: checks = 12, frames = 3\nfailures = 0\n",
                                      notes=True)
    assert values == {"sequencer_tb.checks": 12.0, "sequencer_tb.frames": 3.0, "failures": 0.0}


@pytest.mark.parametrize("break_it", [
    lambda doc, spec: os.remove(spec / "frame" / "ss_hot" / "run.log"),
    lambda doc, spec: (spec / "stress" / "tt" / "command.log").write_text("hv_max_v = 3.1\n"),
    lambda doc, spec: (spec / "frame" / "tt" / "run.log").write_text("fs10_v = 1.2.3\nfs100_v = 1.5\n"),
    lambda doc, spec: doc.write_text(doc.read_text().replace("<!-- table swing: end -->\n", "")),
    lambda doc, spec: doc.write_text(doc.read_text() + "<!-- table unknown: begin -->\n"),
], ids=["missing_log", "missing_figure", "garbled_figure", "missing_marker", "unknown_table"])
def test_bad_input_fails_and_writes_nothing(tmp_path, break_it):
    doc, spec = copies(tmp_path)
    break_it(doc, spec)
    before = doc.read_text()
    result = run(doc, spec)
    assert result.returncode == 1 and "datasheet_tables:" in result.stderr
    assert doc.read_text() == before
