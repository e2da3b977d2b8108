import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import corner_table  # noqa: E402

CASES = os.path.join("tests", "cases", "corner_table")
CONFIG = os.path.join(CASES, "corner.toml")
VALUES = os.path.join(CASES, "values.csv")
SCRIPT = os.path.join(ROOT, "scripts", "corner_table.py")


@pytest.mark.parametrize("limit, values, expected", [
    ({"max": 2}, [(1.0, "tt"), (1.5, "ss_hot"), (-1.75, "ff_hot")], (1.5, "ss_hot")),
    ({"min": 55}, [(77.5, "tt"), (61.0, "ss_cold"), (62.0, "ff_hot")], (61.0, "ss_cold")),
    # two bounds: 9.94 is 0.04 from 9.9, 10.07 is 0.03 from 10.1
    ({"min": 9.9, "max": 10.1}, [(9.94, "tt"), (10.07, "tt")], (10.07, "tt")),
    ({"min": 9.9, "max": 10.1}, [(9.92, "tt"), (10.07, "tt")], (9.92, "tt")),
    # outside a bound is nearer to failing than inside the other
    ({"min": 9.9, "max": 10.1}, [(9.85, "ss_cold"), (10.09, "ff_hot")], (9.85, "ss_cold")),
    ({"max": 0}, [(0.0, "tt"), (3.0, "tt")], (3.0, "tt")),
], ids=["max", "min", "both_upper", "both_lower", "both_outside", "max_zero"])
def test_worst_in_either_order(limit, values, expected):
    assert corner_table.worst(values, limit) == expected
    assert corner_table.worst(values[::-1], limit) == expected


def test_worst_of_equal_margins_does_not_hang_on_order():
    values = [(9.95, "tt"), (10.05, "ff_hot")]
    limit = {"min": 9.9, "max": 10.1}
    assert corner_table.worst(values, limit) == corner_table.worst(values[::-1], limit)
    same = [(2.5, "ss_hot"), (2.5, "ff_hot")]
    assert corner_table.worst(same, {"max": 3}) == corner_table.worst(same[::-1], {"max": 3})


@pytest.mark.parametrize("values, limit", [
    ([(1.0, "tt")], {}),
    ([], {"max": 1}),
    ([(float("nan"), "tt"), (1.0, "ss_hot")], {"max": 2}),
], ids=["no_bound", "no_value", "nan"])
def test_worst_garbled_fails(values, limit):
    with pytest.raises(corner_table.TableError):
        corner_table.worst(values, limit)


def run(out, *values):
    return subprocess.run([sys.executable, SCRIPT, str(out), *values], cwd=ROOT,
                          capture_output=True, text=True, check=False, timeout=60)


def datasheet(tmp_path):
    out = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(ROOT, CASES, "datasheet.md"), out)
    return out


def test_known_table(tmp_path):
    out = datasheet(tmp_path)
    result = run(out, f"{CONFIG}={VALUES}")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text == open(os.path.join(ROOT, CASES, "expected.md"), encoding="utf-8").read()
    rows = {line.split(" | ")[0][2:]: line.split(" | ") for line in text.splitlines()
            if line.startswith("| ")}
    # worst figure and its corner: largest under a max, smallest over a min, least
    # margin between two bounds, every corner where equal values tie
    assert rows["Gain error"][-2:] == ["1.5", "ss_hot |"]
    assert rows["Phase margin"][-2:] == ["61", "ss_cold |"]
    assert rows["Range ratio, mean +- 3 sigma (3sigma of 30 samples)"][-2:] == \
        ["10.07", "tt, 3sigma of 30 samples |"]
    assert rows["Phase margin at 3.0 V (vdd=3.0)"][-2:] == \
        ["62.5", "ff_hot vdd=3.0, ss_hot vdd=3.0 |"]
    assert rows["model_agreement"][3:] == ["not measured"] * 5 + ["- |"]
    assert rows["Supply current, typical"][4:7] == ["-", "-", "-"]
    assert "core from the extracted layout, bias, buffer as schematics" in text
    assert f"from `{VALUES}`" in text


def worst_columns(path):
    return [[line.split(" | ")[0], *line.split(" | ")[-2:]]
            for line in path.read_text().splitlines() if line.startswith("| ")]


def test_values_in_another_order_give_the_same_worst(tmp_path):
    lines = open(os.path.join(ROOT, VALUES), encoding="utf-8").read().splitlines()
    shuffled = tmp_path / "values.csv"
    shuffled.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first, second = datasheet(tmp_path / "a"), datasheet(tmp_path / "b")
    assert run(first, f"{CONFIG}={VALUES}").returncode == 0
    assert run(second, f"{CONFIG}={shuffled}").returncode == 0
    assert worst_columns(first) == worst_columns(second)


def test_config_from_the_folder_name(tmp_path):
    spec = tmp_path / "ctia" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "pm_core_reset,tt,72.9,deg,layout\n"
                                     "pm_core_reset,ss_hot,71.9,deg,layout\n")
    out = datasheet(tmp_path)
    result = run(out, str(spec / "values.csv"))
    assert result.returncode == 0, result.stderr
    assert "(`signoff/ctia.toml`)" in out.read_text()
    assert " | 71.9 | ss_hot |" in out.read_text()
    loose = tmp_path / "values.csv"
    shutil.copy(spec / "values.csv", loose)
    assert run(out, str(loose)).returncode != 0


GOOD = "row,where,value,unit,netlist\ngain_error,tt,0.5,%,schematic\n"


@pytest.mark.parametrize("csv", [
    "row,where,value,unit\ngain_error,tt,0.5,%\n",
    "row,where,value,unit,netlist\ngain_error,tt,0.5,%\n",
    GOOD + "margin,tt,seventy,deg,schematic\n",
    GOOD + "margin,tt,nan,deg,schematic\n",
    GOOD + "margin,tt,,deg,schematic\n",
    GOOD + "margin,fast,70,deg,schematic\n",
    GOOD + "gain,tt,1.0,%,schematic\n",
    "",
], ids=["no_column", "short_row", "word", "nan", "empty_value", "unknown_corner",
        "unknown_row", "empty_file"])
def test_garbled_csv_fails_and_leaves_the_doc(tmp_path, csv):
    bad = tmp_path / "values.csv"
    bad.write_text(csv)
    out = datasheet(tmp_path)
    before = out.read_text()
    result = run(out, f"{CONFIG}={bad}")
    assert result.returncode == 1 and "corner_table:" in result.stderr
    assert out.read_text() == before


def test_missing_inputs_fail(tmp_path):
    out = datasheet(tmp_path)
    assert run(out, f"{CONFIG}={tmp_path / 'missing.csv'}").returncode == 1
    assert run(out, f"tests/cases/corner_table/missing.toml={VALUES}").returncode == 1
    assert run(tmp_path / "missing.md", f"{CONFIG}={VALUES}").returncode == 1
    assert run(out).returncode != 0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("<!-- corner table: begin -->\n", ""),
    lambda text: text.replace("<!-- corner table: end -->\n", ""),
    lambda text: text + "<!-- corner table: begin -->\n",
], ids=["no_begin", "no_end", "twice"])
def test_markers_missing_fails(tmp_path, edit):
    out = datasheet(tmp_path)
    out.write_text(edit(out.read_text()))
    before = out.read_text()
    result = run(out, f"{CONFIG}={VALUES}")
    assert result.returncode == 1
    assert out.read_text() == before


def results(tmp_path, config, values):
    """(text, rows): the README's table of results written from config and values, each
    row's cells after its name."""
    out = datasheet(tmp_path)
    readme = tmp_path / "README.md"
    shutil.copy(os.path.join(ROOT, CASES, "readme.md"), readme)
    result = subprocess.run([sys.executable, SCRIPT, str(out), f"{config}={values}",
                             "--results", str(readme), "--run", "at commit abc1234"],
                            cwd=ROOT, capture_output=True, text=True, check=False, timeout=60)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    rows = {line.split(" | ")[0][2:]: line.split(" | ")[1:] for line in text.splitlines()
            if line.startswith("| `")}
    return text, rows


def test_results_table(tmp_path):
    text, rows = results(tmp_path, CONFIG, VALUES)
    # worst, where, margin to the nearer bound (negative outside it), netlist
    assert rows["`gain_error`"][1:] == ["1.5 %", "ss_hot", "0.5 %", "core extracted, other cells schematic |"]
    assert rows["`margin`"][1:4] == ["61 deg", "ss_cold", "6 deg"]
    assert rows["`logic_errors`"][1:] == ["0", "no corner", "0", "RTL or flow |"]
    assert rows["`ratio`"][1:4] == ["10.07", "tt, 3sigma of 30 samples", "0.03"]
    assert rows["`model_agreement`"][1] == "not measured"
    assert "the run at commit abc1234." in text
    assert text.endswith("More text.\n")


def test_results_without_markers_writes_neither(tmp_path):
    out = datasheet(tmp_path)
    before = out.read_text()
    readme = tmp_path / "README.md"
    readme.write_text("# no markers\n")
    result = subprocess.run([sys.executable, SCRIPT, str(out), f"{CONFIG}={VALUES}",
                             "--results", str(readme), "--run", "at commit abc1234"],
                            cwd=ROOT, capture_output=True, text=True, check=False, timeout=60)
    assert result.returncode == 1
    assert out.read_text() == before and readme.read_text() == "# no markers\n"


def test_every_cell_drawn_reads_extracted(tmp_path):
    # signoff writes "configured" for every row when each cell runs as configured: with
    # every cell drawn that is the extracted netlist, but still RTL for a cornerless bench
    config = tmp_path / "corner.toml"
    text = open(os.path.join(ROOT, CONFIG), encoding="utf-8").read()
    config.write_text(text.replace('schematic = "spice/{cell}.spice"\n',
                                   'schematic = "spice/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n'))
    values = tmp_path / "values.csv"
    rows = open(os.path.join(ROOT, VALUES), encoding="utf-8").read()
    values.write_text(rows.replace(",schematic\n", ",configured\n"))
    _, table = results(tmp_path, config, values)
    assert table["`gain_error`"][-1] == "every cell extracted |"
    assert table["`logic_errors`"][-1] == "RTL or flow |"
