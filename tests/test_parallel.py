"""Merging the parallel devices of an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import parallel  # noqa: E402

UNIT = "sg13_lv_nmos ad={ad} pd=0.68u as={as_} ps=1.28u w=0.3u l=0.13u pre_layout=0"


def netlist(*devices):
    return [".subckt vm in_p out_p gate vss", *devices, "C0 in_p vss 1e-15", ".ends vm"]


def mos_lines(lines):
    return [line for line in lines if " sg13_lv_" in line]


def test_parallel_units_merge_with_areas_turned():
    lines = netlist(f"X1 in_p gate out_p vss {UNIT.format(ad='57f', as_='0.102p')}",
                    f"X2 out_p gate in_p vss {UNIT.format(ad='57f', as_='0.102p')}",
                    f"X3 in_p gate out_p vss {UNIT.format(ad='57f', as_='0.102p')}")
    merged, before, after = parallel.merge(lines)
    assert (before, after) == (3, 1)
    fields = dict(field.split("=") for field in mos_lines(merged)[0].split()[6:])
    assert fields["w"] == "0.9u" and fields["ng"] == "3"
    # in_p is the drain: 57f twice from X1 and X3, 0.102p from X2 turned round
    assert float(fields["ad"]) == pytest.approx(2 * 57e-15 + 0.102e-12)
    assert float(fields["as"]) == pytest.approx(57e-15 + 2 * 0.102e-12)
    assert "C0 in_p vss 1e-15" in merged


def test_other_gate_or_finger_width_stays_apart():
    lines = netlist(f"X1 in_p gate out_p vss {UNIT.format(ad='57f', as_='57f')}",
                    f"X2 in_p other out_p vss {UNIT.format(ad='57f', as_='57f')}",
                    "X3 in_p gate out_p vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.6u l=0.13u pre_layout=0")
    merged, before, after = parallel.merge(lines)
    assert (before, after) == (3, 3)


def test_resistors_and_order_are_kept():
    lines = netlist("X9 gate drive vss rhigh l=14.4u w=0.5u",
                    f"X1 in_p gate out_p vss {UNIT.format(ad='57f', as_='57f')}")
    merged, _, _ = parallel.merge(lines)
    assert merged.index("X9 gate drive vss rhigh l=14.4u w=0.5u") < merged.index(mos_lines(merged)[0])


def test_garbled_parameter_fails():
    with pytest.raises(parallel.NetlistError, match="not a number"):
        parallel.merge(netlist("X1 in_p gate out_p vss sg13_lv_nmos w=0.3q l=0.13u"))
    with pytest.raises(parallel.NetlistError, match="no l"):
        parallel.merge(netlist("X1 in_p gate out_p vss sg13_lv_nmos w=0.3u"))


def test_missing_and_empty_files_fail(tmp_path):
    script = str(ROOT / "layout" / "parallel.py")
    done = subprocess.run([sys.executable, script, str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "empty.spice").write_text(".subckt vm a b\n.ends\n")
    done = subprocess.run([sys.executable, script, str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no MOS device" in done.stderr
    assert not (tmp_path / "out.spice").exists()
