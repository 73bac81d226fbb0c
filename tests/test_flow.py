"""Reading the decoder flow's reports"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Load by path, because the flow and the decoder bench both name their script run.py
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 109.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 40.32, 51.03 ) - ( 40.46, 51.17 ) on Layer Metal2
"""


def sta_log(corner, setup, hold, extra=""):
    return (f"   0.504   slack (MET)\n{extra}sta-core 100.800 102.060\n"
            f"sta-figure {corner} setup {setup}\nsta-figure {corner} hold {hold}\n")


def test_clean_route_counts_zero():
    assert run.route_violations("", ROUTE_LOG.format(last=0)) == 0


def test_violations_counted_from_report():
    assert run.route_violations(VIOLATION * 3, ROUTE_LOG.format(last=3)) == 3


def test_report_and_log_must_agree():
    with pytest.raises(run.FlowError, match="ends with 0 violations, its report lists 2"):
        run.route_violations(VIOLATION * 2, ROUTE_LOG.format(last=0))


def test_route_log_without_count_fails():
    with pytest.raises(run.FlowError, match="no violation count"):
        run.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_corner_slacks_parse_in_ns():
    assert run.corner_slacks(sta_log("slow", "0.5044", "-0.1378"), "slow") == (0.5044, -0.1378)


def test_slack_lines_of_another_corner_fail():
    with pytest.raises(run.FlowError, match="unparsed slack line at fast"):
        run.corner_slacks(sta_log("slow", "0.5044", "0.1378"), "fast")


def test_garbled_or_missing_slack_fails():
    with pytest.raises(run.FlowError, match="unparsed"):
        run.corner_slacks(sta_log("slow", "INF", "0.1378"), "slow")
    with pytest.raises(run.FlowError, match="no hold slack"):
        run.corner_slacks("sta-figure slow setup 0.5044\n", "slow")
    with pytest.raises(run.FlowError, match="no setup slack"):
        run.corner_slacks("", "slow")


def test_untimed_design_fails():
    with pytest.raises(run.FlowError, match="no path is timed"):
        run.corner_slacks(sta_log("slow", "1000000015047466219876688855040.0000", "0.1"), "slow")


def test_constraint_warning_fails():
    warning = "sta-warning slow Warning: There is 1 unconstrained endpoint. load\n"
    with pytest.raises(run.FlowError, match="constraint warnings at slow"):
        run.corner_slacks(sta_log("slow", "0.5", "0.1", warning), "slow")


def test_worst_of_both_corners_in_either_order():
    slow = run.corner_slacks(sta_log("slow", "0.5050", "0.1833"), "slow")
    fast = run.corner_slacks(sta_log("fast", "1.0166", "0.1228"), "fast")
    assert run.worst_slacks({"slow": slow, "fast": fast}) == (0.5050, 0.1228)
    assert run.worst_slacks({"fast": fast, "slow": slow}) == (0.5050, 0.1228)
    assert run.worst_slacks({"slow": (1.0, -0.2), "fast": (-0.3, 0.4)}) == (-0.3, -0.2)
    assert run.worst_slacks({"slow": (-0.3, 0.4), "fast": (1.0, -0.2)}) == (-0.3, -0.2)


def test_missing_corner_fails():
    with pytest.raises(run.FlowError, match="no slacks at fast"):
        run.worst_slacks({"slow": (0.5, 0.1)})


def test_core_size():
    assert run.core_size(sta_log("slow", "0.5", "0.1")) == (100.8, 102.06)
    with pytest.raises(run.FlowError, match="no core size"):
        run.core_size("sta-figure slow setup 0.5\n")


def test_netlist_counts_cells_and_registers():
    verilog = """\
module decoder (clk, load);
 sg13g2_inv_1 _254_ (.Y(net18),
    .A(_001_));
 sg13g2_dfrbpq_1 \\i_cross_n[0]$_DFFE_PN0P_  (.RESET_B(net120),
    .D(_026_),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
endmodule
"""
    assert run.netlist_cells(verilog) == (3, 1)
    with pytest.raises(run.FlowError, match="no sg13g2 cells"):
        run.netlist_cells("module decoder (clk);\nendmodule\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read(tmp_path / "5_route_drc.rpt")


def test_folder_of_something_else_is_kept(tmp_path):
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "keep.odb").write_text("x")
    with pytest.raises(run.FlowError, match="from something else"):
        run.prepare(tmp_path)
    assert (tmp_path / "results" / "keep.odb").exists()


def test_earlier_run_is_emptied(tmp_path):
    run.prepare(tmp_path)
    (tmp_path / "results").mkdir()
    (tmp_path / "make.log").write_text("old")
    (tmp_path / "notes.txt").write_text("kept")
    run.prepare(tmp_path)
    assert not (tmp_path / "results").exists() and not (tmp_path / "make.log").exists()
    assert (tmp_path / "notes.txt").exists()
