"""Wiring capacitance of the gate and RF nets of an extracted vm"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wirecap  # noqa: E402


def vm(gate_ff, pin_ff=1.0, extra=()):
    """A vm whose every gate and pin net has one wiring capacitor to vss of gate_ff(net) or pin_ff fF."""
    lines = [".subckt vm in_p in_n out_p out_n vss"]
    for count, net in enumerate(wirecap.GATES):
        lines.append(f"Cw{count} {net}__a{count} vss {gate_ff(net)}f")
    for count, pin in enumerate(wirecap.PINS):
        lines.append(f"Cw{100 + count} vss {pin}__label{count}xt1 {pin_ff * 1e-15:.6e}")
    lines.extend(extra)
    lines.append(".ends vm")
    return lines


def test_coupling_counts_on_both_nets():
    print("2 fF between straight_gate_p5 and out_p adds 2 fF to each")
    totals = wirecap.wiring(vm(lambda net: 1.0, extra=["Cw900 straight_gate_p5__b out_p__c 2e-15"]))
    assert totals["straight_gate_p5"] == pytest.approx(3e-15)
    assert totals["out_p"] == pytest.approx(3e-15)
    assert totals["cross_gate_p5"] == pytest.approx(1e-15)


def test_capacitor_within_one_net_counts_once():
    print("a capacitor between two pieces of in_n counts once")
    totals = wirecap.wiring(vm(lambda net: 1.0, extra=["Cw900 in_n__a in_n__b 0.5f"]))
    assert totals["in_n"] == pytest.approx(1.5e-15)


def test_other_capacitors_are_not_wiring():
    print("a device capacitor and a resistor leave the wiring as it is")
    totals = wirecap.wiring(vm(lambda net: 1.0, extra=["C1 in_p vss 9f", "Rw1 in_p in_p__a 2"]))
    assert totals["in_p"] == pytest.approx(1e-15)


@pytest.mark.parametrize("largest", ["straight_gate_p3", "cross_gate_n3"])
def test_bit_range_either_order(largest):
    print(f"bit 3 ranges over 2 to 5 fF with {largest} largest")
    values = {"straight_gate_p3": 2.0, "cross_gate_n3": 2.0, "cross_gate_p3": 3.0, "straight_gate_n3": 4.0}
    values[largest] = 5.0
    text = wirecap.report(wirecap.wiring(vm(lambda net: values.get(net, 1.0))))
    assert "bit3_gate_min_ff = 2.00" in text
    assert "bit3_gate_max_ff = 5.00" in text
    assert "bit5_gate_max_ff = 1.00" in text


def test_missing_net_fails():
    print("a vm without straight_gate_n0 fails")
    lines = [line for line in vm(lambda net: 1.0) if "straight_gate_n0" not in line]
    with pytest.raises(wirecap.NetlistError, match="straight_gate_n0"):
        wirecap.report(wirecap.wiring(lines))


def test_netlist_without_wiring_fails():
    print("a netlist without wiring capacitors fails")
    with pytest.raises(wirecap.NetlistError, match="no wiring capacitor"):
        wirecap.wiring([".subckt vm a b", "R1 a b 1", ".ends vm"])


@pytest.mark.parametrize("line", ["Cw9 in_p vss 1.2x", "Cw9 in_p vss", "Cw9 in_p vss -1f", "+ continued"])
def test_garbled_line_fails(line):
    print(f"'{line}' fails")
    with pytest.raises(wirecap.NetlistError):
        wirecap.wiring(vm(lambda net: 1.0, extra=[line]))


def test_main_on_a_missing_file(tmp_path):
    print("a missing netlist stops with an error")
    with pytest.raises(SystemExit) as stop:
        wirecap.main([str(tmp_path / "vm.spice")])
    assert "missing" in str(stop.value.code)


def test_main_prints_the_table(tmp_path, capsys):
    print("main prints each net and the bit ranges")
    source = tmp_path / "vm.spice"
    source.write_text("\n".join(vm(lambda net: 2.5 if net.endswith("1") else 1.0)) + "\n")
    wirecap.main([str(source)])
    out = capsys.readouterr().out
    assert "bit1_gate_min_ff = 2.50" in out
    assert "bit0_gate_max_ff = 1.00" in out
    assert "out_n" in out
