import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb" / "logic"))
import logic_bench
from logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
RESET = {"reset_checks": 120, "unknown_outputs": 0}
LOGIC = {"codes_checked": 325, "wakes_checked": 5, "failures": 0, "unknown_outputs": 0}


def variant(tmp_path, old, new):
    """A copy of the sources in which one line of the alignment logic is replaced."""
    root = tmp_path / "root"
    for source in (logic_bench.RTL, logic_bench.MODEL, "tb/logic/foupipe_reset_tb.sv", "tb/logic/foupipe_logic_tb.sv"):
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, root / source)
    rtl = root / logic_bench.RTL
    text = rtl.read_text()
    assert text.count(old) == 1
    rtl.write_text(text.replace(old, new))
    folder = tmp_path / "run"
    folder.mkdir()
    return root, folder


def test_figures_are_read_by_name():
    text = "codes_checked = 12\nnoise = 3\nwakes_checked = 2\nfailures = 7\nunknown_outputs = 0\n$finish called\n"
    assert logic_bench.figures(text, list(LOGIC)) == {"codes_checked": 12, "wakes_checked": 2, "failures": 7,
                                                      "unknown_outputs": 0}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="no figure failures"):
        logic_bench.figures("codes_checked = 1\nwakes_checked = 1\nunknown_outputs = 0\n", list(LOGIC))


@pytest.mark.parametrize("value", ["x", "-1", "2.5", "7 codes"])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError, match="not a count"):
        logic_bench.figures(f"reset_checks = 4\nunknown_outputs = {value}\n", list(RESET))


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        logic_bench.figures("reset_checks = 4\nunknown_outputs = 0\nunknown_outputs = 0\n", list(RESET))


@pytest.mark.parametrize("reset, logic", [(1, 3), (3, 1)])
def test_unknown_outputs_add_up(reset, logic):
    result = logic_bench.combine(dict(RESET, unknown_outputs=reset), dict(LOGIC, unknown_outputs=logic, failures=2))
    assert result["unknown_outputs"] == 4
    assert result["failures"] == 2


@pytest.mark.parametrize("reset, logic", [({"reset_checks": 0}, {}), ({}, {"codes_checked": 0}),
                                          ({}, {"wakes_checked": 0})])
def test_run_that_checked_nothing_fails(reset, logic):
    with pytest.raises(BenchError, match="checked no"):
        logic_bench.combine(dict(RESET, **reset), dict(LOGIC, **logic))


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing source"):
        logic_bench.build(["rtl/none.sv"], "none", tmp_path / "none.vvp", root=tmp_path)


def test_compile_error_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_bench.build(["broken.sv"], "broken", tmp_path / "broken.vvp", root=tmp_path)


@pytest.mark.parametrize("body, message", [('$display("failures = 0"); $fatal(1, "stop");', "status 1"),
                                           ('$display("failures = 0"); $error("bad"); $finish;', "ERROR")])
def test_failed_simulation_fails(tmp_path, body, message):
    (tmp_path / "stop.sv").write_text(f"module stop; initial begin {body} end endmodule\n")
    logic_bench.build(["stop.sv"], "stop", tmp_path / "stop.vvp", root=tmp_path)
    with pytest.raises(BenchError, match=message):
        logic_bench.simulate(tmp_path / "stop.vvp", tmp_path)


def test_unreset_code_gives_eight_unknown_outputs(tmp_path):
    root, folder = variant(tmp_path, "      code <= '0;", "      code <= 'x;")
    assert logic_bench.run_bench("reset", folder, root=root)["unknown_outputs"] == 8


def test_unreset_flag_gives_one_unknown_output(tmp_path):
    root, folder = variant(tmp_path, "      valid      <= 1'b0;", "      valid      <= 1'bx;")
    assert logic_bench.run_bench("reset", folder, root=root)["unknown_outputs"] == 1


def test_flag_cleared_only_on_a_clock_edge_fails(tmp_path):
    root, folder = variant(tmp_path, "always_ff @(posedge clk or posedge pd)", "always_ff @(posedge clk)")
    figures = logic_bench.run_bench("logic", folder, root=root)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_early_flag_fails(tmp_path):
    root, folder = variant(tmp_path, "localparam int WAKE_CYCLES = 24;", "localparam int WAKE_CYCLES = 12;")
    assert logic_bench.run_bench("logic", folder, root=root)["failures"] > 0
