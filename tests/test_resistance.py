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


def pair_line(text):
    """The pair figure of a report, as a number."""
    lines = [line for line in text.splitlines() if line.startswith("pair_difference_max_ohm = ")]
    assert len(lines) == 1, text
    return float(lines[0].split("=")[1])


def test_pair_difference_of_balanced_pins_is_zero():
    print("every leg 1 ohm: both pins of each pair see the same wiring")
    text = resistance.report(resistance.table(vm(lambda gate, pin: 1.0)), unit_ron=3200.0)
    assert "pair_difference_max_ohm = 0.000" in text


def test_pair_difference_known_answer_per_bit():
    print("in_p's legs grow by 0.1 ohm a bit above in_n's 1 ohm: the largest gap is bit 5's 0.5 ohm")

    def legs(gate, pin):
        return 1.0 + 0.1 * int(gate[-1]) if pin == "in_p" else 1.0

    rows = resistance.table(vm(legs))
    worst, where = resistance.pair_differences(rows)
    assert worst == pytest.approx(0.5)
    assert where[:3] == ("in_p", "in_n", 5)
    assert pair_line(resistance.report(rows, unit_ron=3200.0)) == pytest.approx(0.5, abs=1e-3)


def test_pair_difference_on_a_shared_chain():
    print("two fingers on a chain of 2 and 2 ohm against two on their own 2.5 ohm legs")
    chain = [("in_p", "in_p__a", 2.0), ("in_p__a", "in_p__b", 2.0)]
    apart = [("in_n", "in_n__a", 2.5), ("in_n", "in_n__b", 2.5)]
    fingers = [0.3e-6, 0.3e-6]
    on_p, _ = resistance.effective("in_p", chain, list(zip(["in_p__a", "in_p__b"], fingers)))
    on_n, _ = resistance.effective("in_n", apart, list(zip(["in_n__a", "in_n__b"], fingers)))
    rows = [{"pin": pin, "bit": 5, "straight": (ohms, 0.0, 2), "cross": (1.0, 1.0, 2)}
            for pin, ohms in (("in_p", on_p), ("in_n", on_n), ("out_p", 1.0), ("out_n", 1.0))]
    worst, where = resistance.pair_differences(rows)
    assert on_p == pytest.approx(2.5)
    assert on_n == pytest.approx(1.25)
    assert worst == pytest.approx(1.25)
    assert where == ("in_p", "in_n", 5, "straight")


@pytest.mark.parametrize("ohms_p, ohms_n", [(3.7, 1.2), (1.2, 3.7)])
def test_pair_difference_on_the_in_pins_either_way(ohms_p, ohms_n):
    print(f"bit 2's straight unit sees {ohms_p} ohm on in_p and {ohms_n} ohm on in_n, every other leg 1 ohm")

    def legs(gate, pin):
        if gate == "straight_gate_p2" and pin == "in_p":
            return ohms_p
        if gate == "straight_gate_n2" and pin == "in_n":
            return ohms_n
        return 1.0

    rows = resistance.table(vm(legs))
    worst, where = resistance.pair_differences(rows)
    assert worst == pytest.approx(2.5)
    assert where == ("in_p", "in_n", 2, "straight")
    assert pair_line(resistance.report(rows, unit_ron=3200.0)) == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("slower", ["cross_gate_n4", "cross_gate_p4"])
def test_pair_difference_on_the_out_pins(slower):
    print(f"{slower} sees 2.6 ohm on its out pin, the others 1 ohm")
    rows = resistance.table(vm(lambda gate, pin: 2.6 if gate == slower and pin.startswith("out") else 1.0))
    worst, where = resistance.pair_differences(rows)
    assert worst == pytest.approx(1.6)
    assert where == ("out_p", "out_n", 4, "cross")
    text = resistance.report(rows, unit_ron=3200.0)
    assert pair_line(text) == pytest.approx(1.6, abs=1e-3)
    assert "largest pair difference: out_p against out_n, bit 4, crossed" in text


@pytest.mark.parametrize("left_out, other", [("in_n", "in_p"), ("in_p", "in_n"), ("out_p", "out_n")])
def test_pair_without_its_other_pin_fails(left_out, other):
    print(f"a table with no row of {left_out} cannot set {other} against it")
    rows = [row for row in resistance.table(vm(lambda gate, pin: 1.0)) if row["pin"] != left_out]
    with pytest.raises(resistance.NetlistError, match=f"on {left_out} to set against {other}"):
        resistance.pair_differences(rows)


def test_main_prints_the_pair_figure(tmp_path, capsys):
    source = tmp_path / "vm.spice"
    source.write_text("\n".join(vm(lambda gate, pin: 1.5 if pin == "out_n" else 1.0)) + "\n")
    resistance.main([str(source), "--unit-ron", "3200"])
    assert pair_line(capsys.readouterr().out) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [line.replace(" 1.0", " 1..0") if line.startswith("Rw5 ") else line for line in lines],
     "'1..0' is not a number"),
    (lambda lines: [line[:20] for line in lines], "is not a resistor"),
    (lambda lines: lines[:len(lines) // 2], "no straight unit of bit 5 on in_p"),
    (lambda lines: [line for line in lines if "straight_gate_n3" not in line], "no straight unit of bit 3 on in_n"),
    (lambda lines: [], "no switch finger"),
], ids=["garbled_value", "lines_cut_short", "file_cut_short", "in_n_units_missing", "empty"])
def test_garbled_netlist_fails_without_a_pair_figure(tmp_path, capsys, damage, message):
    print("a damaged netlist stops with a message and prints no pair figure")
    source = tmp_path / "vm.spice"
    source.write_text("\n".join(damage(vm(lambda gate, pin: 1.0))) + "\n")
    with pytest.raises(SystemExit, match=message):
        resistance.main([str(source)])
    assert "pair_difference_max_ohm" not in capsys.readouterr().out


def test_missing_netlist_prints_no_pair_figure(tmp_path, capsys):
    with pytest.raises(SystemExit, match="missing"):
        resistance.main([str(tmp_path / "vm.spice")])
    assert "pair_difference_max_ohm" not in capsys.readouterr().out
