"""Decoder testbench runs: result parsing and known tables"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402

# Load by path, because the flow and the decoder bench both name their script run.py
spec = importlib.util.spec_from_file_location("decoder_run", ROOT / "tb" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

spec = importlib.util.spec_from_file_location("table_fault", ROOT / "tests" / "faults" / "table_fault.py")
fault = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fault)

CHECK_LOG = """\
FAIL rtl word 7 monotonic_i: |I| 60 -> 62 from word 6 while |cos| 1.0000 -> 0.9952
result rtl failures 3 words_checked 64
tb/decoder_tb.sv:225: $finish called at 1940000 (1ps)
"""

RESET_LOG = """\
result netlist-reset failures 1 unknown_bits 24
tb/reset_tb.sv:106: $finish called at 71000 (1ps)
"""


def test_check_result_parses():
    assert run.parse_result(CHECK_LOG, "check", "rtl") == (3, 64)


def test_reset_result_parses():
    assert run.parse_result(RESET_LOG, "reset", "netlist-reset") == (1, 24)


@pytest.mark.parametrize("text", [
    "",
    CHECK_LOG.replace("words_checked 64", "words_checked"),
    CHECK_LOG.replace("failures 3", "failures three"),
    CHECK_LOG + "result rtl failures 0 words_checked 64\n",
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(run.RunError):
        run.parse_result(text, "check", "rtl")


def test_result_of_another_run_or_kind_fails():
    with pytest.raises(run.RunError, match="names run"):
        run.parse_result(CHECK_LOG, "check", "netlist")
    with pytest.raises(run.RunError, match="does not parse"):
        run.parse_result(RESET_LOG, "check", "netlist-reset")


def test_combine_sums_failures_and_takes_fewest_words():
    for checks in ([(3, 64), (1, 60)], [(1, 60), (3, 64)]):
        figures = run.combine(checks, [(2, 5), (0, 7)])
        assert figures == {"reset_unknown_bits": 12, "failures": 6, "words_checked": 60}
    assert list(figures)[-2:] == ["failures", "words_checked"]


def test_combine_without_runs_fails():
    with pytest.raises(run.RunError):
        run.combine([], [(0, 0)])


def test_compile_log_keeps_errors_and_drops_ifnone():
    log = ("/kit/sg13g2_stdcell.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n"
           "tb/decoder_tb.sv:103: syntax error\n")
    assert run.compile_problems(log) == ["tb/decoder_tb.sv:103: syntax error"]


def test_run_log_flags_table_warnings():
    log = "WARNING: rtl/decoder.sv:20: $readmemh(t.mem): Not enough words\n" + CHECK_LOG
    assert run.run_problems(log) == ["WARNING: rtl/decoder.sv:20: $readmemh(t.mem): Not enough words"]
    assert run.run_problems(CHECK_LOG) == []


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    for name in ("tb/decoder_tb.sv", "tb/reset_tb.sv", "rtl/decoder.sv", "rtl/code_table.mem"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    monkeypatch.setattr(run, "ROOT", tmp_path)
    assert run.main(["--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "decoder.v: no such file" in captured.err
    assert "failures =" not in captured.out


# Known tables on the RTL

def ideal_codes():
    codes = []
    for word in range(64):
        angle = math.radians(5.625 * word)
        codes.append(codetable.one_pair(round(60 * math.cos(angle)), round(60 * math.sin(angle))))
    return codes


def simulate_table(tmp_path, codes):
    table = tmp_path / "table.mem"
    codetable.write(table, codes, ["test table"])
    return simulate_file(tmp_path, table)


def simulate_file(tmp_path, table):
    out = tmp_path / "run"
    out.mkdir()
    return run.simulate(out, "decoder_tb", "rtl", "check", [ROOT / run.RTL], table, False)


def failed_checks(text):
    return sorted(line.split()[3:5] for line in text.splitlines() if line.startswith("FAIL"))


def test_ideal_table_passes(tmp_path, capsys):
    assert simulate_table(tmp_path, ideal_codes()) == (0, 64)
    assert failed_checks(capsys.readouterr().out) == []


def test_pairs_exchanged_fail_the_sign_once(tmp_path, capsys):
    codes = ideal_codes()
    i_straight, i_cross, q_straight, q_cross = codes[40]
    codes[40] = (i_cross, i_straight, q_straight, q_cross)
    assert simulate_table(tmp_path, codes) == (1, 64)
    assert failed_checks(capsys.readouterr().out) == [["40", "sign_i:"]]


def test_exchanged_word_fails_order_and_the_step_into_it(tmp_path, capsys):
    # Word 44 lies at 247.5 degrees, where |I| must fall and |Q| rise from word 43
    codes = ideal_codes()
    i_straight, i_cross, q_straight, q_cross = codes[44]
    codes[44] = (q_straight, q_cross, i_straight, i_cross)
    assert simulate_table(tmp_path, codes) == (3, 64)
    assert failed_checks(capsys.readouterr().out) == [["44", "monotonic_i:"], ["44", "monotonic_q:"], ["44", "order:"]]


def test_zero_net_code_passes_one_step_from_the_axis(tmp_path, capsys):
    codes = ideal_codes()
    codes[1] = codes[1][:2] + (20, 20)
    assert simulate_table(tmp_path, codes) == (0, 64)
    assert failed_checks(capsys.readouterr().out) == []


def test_zero_net_code_fails_two_steps_from_the_axis(tmp_path, capsys):
    # Word 2 lies at 11.25 degrees, where Q must be positive and rise from word 1
    codes = ideal_codes()
    codes[2] = codes[2][:2] + (20, 20)
    assert simulate_table(tmp_path, codes) == (2, 64)
    assert failed_checks(capsys.readouterr().out) == [["2", "monotonic_q:"], ["2", "sign_q:"]]


def test_table_of_the_one_pair_form_is_refused(tmp_path):
    table = tmp_path / "table.mem"
    table.write_text("".join(f"{word:04x}\n" for word in range(64)))
    with pytest.raises(run.RunError, match="6-digit hex word"):
        simulate_file(tmp_path, table)


# Constant-impedance cases in tests/cases

CASES = ROOT / "tests" / "cases"


def constant_impedance_codes():
    codes = []
    for word in range(64):
        angle = math.radians(5.625 * word)
        code = ()
        for value in (round(60 * math.cos(angle)), round(60 * math.sin(angle))):
            straight = (64 + value) // 2
            code += (straight, straight - value)
        codes.append(code)
    return codes


def test_cases_hold_what_their_headers_say():
    good = codetable.read(CASES / "decoder_constant_impedance.mem")
    assert good == constant_impedance_codes()
    overlapping = [code for code in good if code[0] & code[1] or code[2] & code[3]]
    assert len(overlapping) == 48
    wrong = codetable.read(CASES / "decoder_i_pairs_exchanged.mem")
    changed = [word for word in range(64) if wrong[word] != good[word]]
    assert changed == list(range(36, 44))
    assert all(wrong[word] == (good[word][1], good[word][0]) + good[word][2:] for word in changed)


def test_constant_impedance_case_passes(tmp_path, capsys):
    assert simulate_file(tmp_path, CASES / "decoder_constant_impedance.mem") == (0, 64)
    assert failed_checks(capsys.readouterr().out) == []


def test_case_with_i_pairs_exchanged_fails_each_sign(tmp_path, capsys):
    assert simulate_file(tmp_path, CASES / "decoder_i_pairs_exchanged.mem") == (8, 64)
    assert failed_checks(capsys.readouterr().out) == sorted([str(word), "sign_i:"] for word in range(36, 44))


# Planted table fault

def test_fault_patch_is_written_from_the_table():
    table = ROOT / fault.TABLE
    text = fault.patch_text(table.read_text(), codetable.read(table))
    assert (ROOT / fault.PATCH).read_text() == text
    assert text.startswith("Deliberate test bug:")


def test_fault_exchanges_i_and_q_of_the_second_quadrant(tmp_path, capsys):
    codes = ideal_codes()
    planted = [fault.exchanged(code) if fault.FIRST <= word <= fault.LAST else code for word, code in enumerate(codes)]
    assert simulate_table(tmp_path, planted) == (77, 64)
    found = failed_checks(capsys.readouterr().out)
    assert {int(word) for word, _ in found} == set(range(16, 32))
    assert sum(check == "sign_q:" for _, check in found) == 16


def test_fault_generator_refuses_a_table_it_did_not_write(tmp_path, capsys):
    table = tmp_path / "table.mem"
    codetable.write(table, ideal_codes(), ["test table"])
    table.write_text(table.read_text().replace("  // 20  ", "  // 20 "))
    out = tmp_path / "fault.patch"
    assert fault.main(["--table", str(table), "--out", str(out)]) == 1
    assert "is not the line" in capsys.readouterr().err
    assert not out.exists()


def test_fault_generator_without_a_table_fails(tmp_path, capsys):
    out = tmp_path / "fault.patch"
    assert fault.main(["--table", str(tmp_path / "absent.mem"), "--out", str(out)]) == 1
    assert "no such code table" in capsys.readouterr().err
    assert not out.exists()


def test_reset_by_clock_only_leaves_stopped_case_unknown(tmp_path, capsys):
    source = (ROOT / run.RTL).read_text()
    synchronous = source.replace("@(posedge clk or negedge rst_n)", "@(posedge clk)")
    assert synchronous != source
    rtl = tmp_path / "decoder.sv"
    rtl.write_text(synchronous)
    out = tmp_path / "run"
    out.mkdir()
    result = run.simulate(out, "reset_tb", "rtl", "reset", [rtl], ROOT / run.TABLE, False)
    assert result == (2, 24)
    assert "reset case 0 in reset" in capsys.readouterr().out
