import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables
from tables import TableError

ROWS = {
    "gain": {"name": "gain", "figure": "amp_window.least_gain_db", "min": 40, "unit": "dB", "about": "least gain"},
    "power": {"name": "power", "figure": "sine.power_mw", "max": 6, "unit": "mW", "about": "power"},
    "sndr": {"name": "sndr", "figure": "model.sndr_db", "min": 46, "unit": "dB", "about": "sndr"},
    "dnl": {"name": "dnl", "figure": "model.dnl_lsb", "max": 0.5, "unit": "LSB", "about": "dnl", "stretch": True},
}
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least gain | at least 40 | 36.2 | dB | ff_hot | 36.2 | 43.5 | missed |
| power | at most 6 | 4.46 | mW | tt | 4.46 | 4.46 | met on the schematic |
| dnl | at most 0.5 | 0.2 | LSB | ss_hot | 0.1 | 0.2 | met on the schematic (stretch) |
"""


def spec_folder(tmp_path, values):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    (folder / "table.md").write_text(TABLE)
    return folder


def line_of(lines, about):
    return next(line for line in lines if line.startswith(f"| {about} |"))


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_worst_is_least_in_both_orders(tmp_path, order):
    values = ["gain,tt,39.8,dB,schematic", "gain,ff_hot,36.2,dB,schematic", "gain,ss_cold,43.5,dB,schematic"][::order]
    folder = spec_folder(tmp_path, values)
    lines = tables.table(ROWS, tables.read_values(folder / "values.csv"), tables.read_status(folder / "table.md"))
    cells = [cell.strip() for cell in line_of(lines, "least gain").strip("|").split("|")]
    assert cells[1:4] == ["36.2", "39.8", "43.5"]
    assert cells[6] == "ff_hot"
    assert cells[8] == "missed"


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_worst_is_greatest_in_both_orders(tmp_path, order):
    values = ["power,tt,4.46,mW,schematic", "power,ss_cold,2.2,mW,schematic"][::order]
    folder = spec_folder(tmp_path, values)
    lines = tables.table(ROWS, tables.read_values(folder / "values.csv"), tables.read_status(folder / "table.md"))
    cells = [cell.strip() for cell in line_of(lines, "power").strip("|").split("|")]
    assert cells[6] == "tt"
    assert cells[3] == "4.46"


def test_samples_and_sources(tmp_path):
    folder = spec_folder(tmp_path, ["sndr,tt,47.5,dB,schematic", "gain,tt sample 3,41,dB,extracted"])
    values = tables.read_values(folder / "values.csv")
    assert values["gain"][0][:3] == ("tt", 3, 41.0)
    lines = tables.table(ROWS, values, tables.read_status(folder / "table.md"))
    assert "| model |" in line_of(lines, "sndr")
    assert "extracted layout" in line_of(lines, "least gain")
    assert line_of(lines, "dnl").endswith("| | | met on the schematic (stretch) |")


def test_stretch_is_said_once(tmp_path):
    folder = spec_folder(tmp_path, ["dnl,ss_hot,0.2,LSB,schematic"])
    lines = tables.table(ROWS, tables.read_values(folder / "values.csv"), tables.read_status(folder / "table.md"))
    assert line_of(lines, "dnl").count("stretch") == 1


@pytest.mark.parametrize("line", ["gain,tt,forty,dB,schematic", "gain,tt,40,dB", "gain,the corner,40,dB,schematic"])
def test_garbled_values_fail(tmp_path, line):
    folder = spec_folder(tmp_path, [line])
    with pytest.raises(TableError):
        tables.read_values(folder / "values.csv")


def test_missing_files_fail(tmp_path):
    with pytest.raises(TableError):
        tables.read_values(tmp_path / "values.csv")
    with pytest.raises(TableError):
        tables.read_status(tmp_path / "table.md")
    assert tables.main([str(tmp_path), "--run", "no run", "--datasheet", str(tmp_path / "sheet.md")]) == 1


def test_write_replaces_only_the_marked_part(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"before\n{tables.BEGIN}\nold\n{tables.END}\nafter\n")
    tables.write(sheet, ["| a |"], "the test run")
    text = sheet.read_text()
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "old" not in text and "Figures of the test run." in text
    sheet.write_text("no markers\n")
    with pytest.raises(TableError):
        tables.write(sheet, ["| a |"], "the test run")
