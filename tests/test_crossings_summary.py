# -----------------------------------------------------------------------------
# test_crossings_summary.py : merging the crossing tables
# -----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings_summary", ROOT / "flow" / "crossings" / "summary.py")
summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(summary)

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def write_table(folder, corner, lines):
    path = folder / corner / "spec"
    path.mkdir(parents=True)
    (path / "table.md").write_text(HEADER + "".join(line + "\n" for line in lines))


def row(name, value, status, limit="at least 92, at most 108"):
    return f"| {name} | {limit} | {value} | V/V | x | {value} | {value} | {status} |"


def test_corners_side_by_side(tmp_path):
    write_table(tmp_path, "hot", [row("amp_gain", "95.1", "met on the schematic"),
                                  row("amp_idd", "3.3", "measured on the schematic (stretch)", "no limit")])
    write_table(tmp_path, "cold", [row("amp_gain", "109.2", "missed on the schematic"),
                                   row("amp_idd", "3.1", "measured on the schematic (stretch)", "no limit")])
    lines, misses, faults = summary.summarize(str(tmp_path), ["hot", "cold"])
    assert lines[2] == "| amp_gain | at least 92, at most 108 | V/V | 95.1 met | 109.2 MISSED |"
    assert lines[3] == "| amp_idd | no limit | V/V | 3.3 | 3.1 |"
    assert misses == ["amp_gain at cold: 109.2 V/V against at least 92, at most 108"]
    assert faults == []
    assert summary.main([str(tmp_path), "hot", "cold"]) == 0


def test_row_without_figure_is_a_fault(tmp_path):
    write_table(tmp_path, "hot", [row("amp_gain", "", "not measured")])
    _, misses, faults = summary.summarize(str(tmp_path), ["hot"])
    assert misses == []
    assert faults == ["hot: row amp_gain has no figure"]
    assert summary.main([str(tmp_path), "hot"]) == 1


def test_missing_table_is_a_fault(tmp_path):
    write_table(tmp_path, "hot", [row("amp_gain", "95.1", "met on the schematic")])
    _, _, faults = summary.summarize(str(tmp_path), ["hot", "cold"])
    assert len(faults) == 1 and faults[0].startswith("cold:") and "no table written" in faults[0]


@pytest.mark.parametrize("text", [
    "",
    "| Row | Value |\n|---|---|\n| amp_gain | 95 |\n",
    HEADER + "| amp_gain | 95 | met |\n",
    HEADER + row("amp_gain", "95.1", "waived") + "\n",
])
def test_garbled_table_is_a_fault(tmp_path, text):
    path = tmp_path / "hot" / "spec"
    path.mkdir(parents=True)
    (path / "table.md").write_text(text)
    _, _, faults = summary.summarize(str(tmp_path), ["hot"])
    assert len(faults) == 1 and faults[0].startswith("hot:")
