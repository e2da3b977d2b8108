import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "benches")]
import strays  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def run(monkeypatch, capsys, path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    code = strays.main()
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {k: float(v) for k, v in figures.items()}, err


def test_all_nets_give_the_sums(monkeypatch, capsys):
    code, figures, err = run(monkeypatch, capsys, os.path.join(CASES, "strays_core.spice"))
    assert code == 0 and err == ""
    # CTIA_OUT-SUM, CTIA_OUT-T1, SUM-T10 and T1-T10; SUM-T1 is inside the summing side
    assert figures["stray_c1_ff"] == pytest.approx(2.698, abs=5e-4)
    assert figures["rst_sum_ff"] == pytest.approx(0.3754, abs=5e-5)
    assert figures["rst_b_sum_ff"] == pytest.approx(0.03953, abs=5e-6)
    assert figures["rst_imbalance_ff"] == pytest.approx(0.3359, abs=5e-5)


def test_a_lost_label_fails(monkeypatch, capsys):
    code, figures, err = run(monkeypatch, capsys, os.path.join(CASES, "strays_core_lost_t1.spice"))
    assert code == 1
    assert figures == {}
    assert "net t1 is not in the extracted ctia cell" in err
    assert "t10" not in err


def test_a_net_no_capacitor_touches_fails(monkeypatch, capsys, tmp_path):
    text = open(os.path.join(CASES, "strays_core.spice"), encoding="utf-8").read()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in text.split("\n")
                              if not (line.startswith("Cw") and "rst_b" in line)))
    code, figures, err = run(monkeypatch, capsys, bare)
    assert code == 1 and figures == {}
    assert "no extracted capacitor touches net rst_b" in err
