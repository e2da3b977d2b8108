import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import command  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_a_missing_edge_fails_the_run(tmp_path, capsys):
    deck = shutil.copy(os.path.join(CASES, "missing_edge.sp"), tmp_path)
    with pytest.raises(SystemExit) as exit_:
        command.ngspice("bench", str(deck), str(tmp_path))
    assert exit_.value.code == 1
    err = capsys.readouterr().err
    assert "bench: the measure tread_3, vread_3 found nothing" in err
    log = open(str(deck)[:-3] + ".log", encoding="utf-8").read()
    # frame 3 prints no figure, neither frame 2's value nor frame 4's
    assert "read_v_3" not in command.figures(log)
    assert command.figures(log)["read_v_4"] == pytest.approx(4.205)


@pytest.mark.parametrize("line", [" meas tran tset when err=1e-4 fall=last from=1e-6 to=2e-6 failed!",
                                  "Error: measure  tset  when(WHEN) : out of interval"],
                         ids=["stdout", "stderr"])
def test_either_line_of_a_failed_measure_fails(tmp_path, capsys, line):
    (tmp_path / "run.log").write_text(f"tclose = 1e-06\n{line}\nrec = 2\n")
    with pytest.raises(SystemExit):
        command.check_log("bench", str(tmp_path / "run.sp"), 0, errors=())
    assert "the measure tset found nothing" in capsys.readouterr().err


def test_a_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("tclose = 1e-06\nmeasure = 2\n")
    assert command.check_log("bench", str(tmp_path / "run.sp"), 0) == "tclose = 1e-06\nmeasure = 2\n"
