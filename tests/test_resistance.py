"""Pin-to-unit wiring resistance of an extracted vm"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import resistance  # noqa: E402

FINGER = "vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u"
SWITCHES = {"straight_gate_p": ("in_p", "out_p"), "cross_gate_p": ("in_p", "out_n"),
            "straight_gate_n": ("in_n", "out_n"), "cross_gate_n": ("in_n", "out_p")}


def vm(legs, extra=()):
    """A vm with one finger a switch, each terminal on its own piece joined to its pin by
    legs(gate, pin) ohms."""
    lines = [".subckt vm in_p in_n out_p out_n vss"]
    count = 0
    for bit in range(6):
        for gate, pins in SWITCHES.items():
            ends = []
            for pin in pins:
                count += 1
                piece = f"{pin}__t{count}"
                lines.append(f"Rw{count} {pin} {piece} {legs(gate + str(bit), pin)}")
                ends.append(piece)
            lines.append(f"X{count} {ends[0]} {gate}{bit} {ends[1]} {FINGER}")
    lines.extend(extra)
    lines.append(".ends vm")
    return lines


def test_two_fingers_on_a_chain():
    print("two fingers at 2 and 4 ohm along one chain share its first 2 ohm")
    resistors = [("in_p", "in_p__a", 2.0), ("in_p__a", "in_p__b", 2.0)]
    series, one_unit = resistance.effective("in_p", resistors, [("in_p__a", 0.3e-6), ("in_p__b", 0.3e-6)])
    assert series == pytest.approx(2.5)
    assert one_unit == pytest.approx(3.0)


def test_current_split_follows_width():
    print("a finger three times as wide takes three quarters of the current")
    resistors = [("out_p", "out_p__a", 4.0), ("out_p", "out_p__b", 4.0)]
    series, _ = resistance.effective("out_p", resistors, [("out_p__a", 0.9e-6), ("out_p__b", 0.3e-6)])
    assert series == pytest.approx(4.0 * (0.75 ** 2 + 0.25 ** 2))


def test_share_of_each_bits_on_resistance():
    print("share of the bit's Ron grows with the bit's weight")
    rows = resistance.table(vm(lambda gate, pin: 1.0))
    text = resistance.report(rows, unit_ron=3200.0)
    by_bit = {row["bit"]: row for row in rows if row["pin"] == "in_p"}
    assert by_bit[5]["straight"][0] == pytest.approx(1.0)
    assert "share_max_percent = 1.000" in text
    assert "share_spread_percent = 0.969" in text
    assert "straight_cross_difference_max_percent = 0.000" in text


@pytest.mark.parametrize("slower", ["straight_gate_p3", "cross_gate_n3"])
def test_straight_and_crossed_difference_either_way(slower):
    print(f"{slower} sees 3 ohm on out_p, the others 1 ohm")
    rows = resistance.table(vm(lambda gate, pin: 3.0 if gate == slower and pin == "out_p" else 1.0))
    row = next(row for row in rows if row["pin"] == "out_p" and row["bit"] == 3)
    kinds = {"straight": row["straight"][0], "cross": row["cross"][0]}
    assert kinds["straight" if slower.startswith("straight") else "cross"] == pytest.approx(3.0)
    text = resistance.report(rows, unit_ron=800.0)
    assert "straight_cross_difference_max_percent = 2.000" in text


def test_capacitance_only_netlist_fails():
    print("a netlist without wire resistors is refused")
    lines = [line for line in vm(lambda gate, pin: 1.0) if not line.startswith("Rw")]
    with pytest.raises(resistance.NetlistError, match="no wire resistor"):
        resistance.table(lines)


def test_unjoined_piece_fails():
    print("a finger on a piece that no resistor reaches is refused")
    lines = vm(lambda gate, pin: 1.0)
    lines = [line.replace("Rw1 in_p in_p__t1", "Rw1 in_p__x in_p__t1") for line in lines]
    with pytest.raises(resistance.NetlistError, match="not joined|joined to no"):
        resistance.table(lines)


def test_garbled_value_fails():
    print("a resistor value that is no number is refused")
    with pytest.raises(resistance.NetlistError, match="not a number"):
        resistance.table(vm(lambda gate, pin: "1.0x"))


def test_missing_file_fails(tmp_path):
    print("a missing netlist stops with its name")
    with pytest.raises(SystemExit, match="missing"):
        resistance.main([str(tmp_path / "vm.spice")])


def test_numbers_with_suffixes():
    assert resistance.number("1.5k") == pytest.approx(1500.0)
    assert resistance.number("2meg") == pytest.approx(2e6)
    assert resistance.number("0.3u") == pytest.approx(0.3e-6)
