"""The booster bench drives its master gate lines through a copy of the driver pair in mdac_cds.

tb/boost_stress.sp cannot instantiate those four devices, which are not a subcircuit of their
own, so this test holds the copy to the cell: same nodes in the same order and the same sizes.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Device in the cell, its copy in the bench, and the bench's names for the cell's nodes.
PAIRS = {"XBM5N": "xdriveb_n", "XBM5P": "xdriveb_p", "XBM6N": "xdrive_n", "XBM6P": "xdrive_p"}
BENCH_NODES = {"master_delayed": "master", "vss": "0"}


def devices(path):
    """Name, the four nodes, model and sizes of every MOS line of a netlist, with comments cut."""
    found = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        match = re.fullmatch(r"(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)", line)
        if match:
            found[match[1]] = (match.groups()[1:5], match[6], match[7].split())
    return found


def mismatches(cell_path, bench_path):
    """Bench devices that differ from their twin in the cell; a missing device raises KeyError."""
    cell = devices(cell_path)
    bench = devices(bench_path)
    wrong = []
    for in_cell, in_bench in PAIRS.items():
        nodes, model, sizes = cell[in_cell]
        if bench[in_bench] != (tuple(BENCH_NODES.get(node, node) for node in nodes), model, sizes):
            wrong.append(in_bench)
    return wrong


CELL = ROOT / "ip" / "mdac_cds.sp"
BENCH = ROOT / "tb" / "boost_stress.sp"


def test_bench_driver_matches_the_cell():
    assert mismatches(CELL, BENCH) == []


def test_a_changed_size_is_seen(tmp_path):
    changed = tmp_path / "mdac_cds.sp"
    changed.write_text(CELL.read_text().replace(
        "XBM6N mgate mgate_b vss vss sg13_lv_nmos w=4u", "XBM6N mgate mgate_b vss vss sg13_lv_nmos w=2u"))
    assert mismatches(changed, BENCH) == ["xdrive_n"]


def test_swapped_nodes_are_seen(tmp_path):
    changed = tmp_path / "boost_stress.sp"
    changed.write_text(BENCH.read_text().replace("xdrive_n mgate mgate_b 0 0", "xdrive_n mgate_b mgate 0 0"))
    assert mismatches(CELL, changed) == ["xdrive_n"]


def test_a_missing_device_fails(tmp_path):
    cut = tmp_path / "mdac_cds.sp"
    cut.write_text("\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("XBM5P")))
    with pytest.raises(KeyError):
        mismatches(cut, BENCH)
