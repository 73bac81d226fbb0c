"""Port impedance of the vm over its pairs, and the pair of each net code"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vmpairs  # noqa: E402

CORE = """* core
.subckt phovec_core rf_a_p rf_a_n rf_b_p rf_b_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss
xhybrid rf_a_p rf_a_n a b c d vss qhyb
xvm_i a b e f
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ vdd vss vm
xcombiner e f g h rf_b_p rf_b_n vss wcomb
.ends phovec_core
"""


def series(ohms_p, ohms_n):
    """Y of a vm that is one resistor a side from in to out (in_p, in_n, out_p, out_n)."""
    y = np.zeros((4, 4), complex)
    for (a, b), ohms in (((0, 2), ohms_p), ((1, 3), ohms_n)):
        y[a, a] += 1 / ohms
        y[b, b] += 1 / ohms
        y[a, b] -= 1 / ohms
        y[b, a] -= 1 / ohms
    return y


def to_ground(in_ohms, out_ohms):
    return np.diag([1 / in_ohms, 1 / in_ohms, 1 / out_ohms, 1 / out_ohms]).astype(complex)


def test_environment_takes_the_i_vm_out():
    print("the core around the I vm loses xvm_i and gains its four RF nets as ports")
    subckt, pins = vmpairs.environment_subckt(CORE)
    assert pins == ["a", "b", "e", "f"]
    assert "xvm_i" not in subckt
    assert subckt.splitlines()[0].endswith("vss a b e f")
    assert subckt.splitlines()[0].startswith(".subckt phovec_around_vm rf_a_p")
    assert "xcombiner e f g h" in subckt


def test_environment_needs_one_i_vm():
    print("a core without its I vm, or without phovec_core, is refused")
    with pytest.raises(vmpairs.PairError, match="xvm_i"):
        vmpairs.environment_subckt(CORE.replace("xvm_i", "xvm_x"))
    with pytest.raises(vmpairs.PairError, match="phovec_core"):
        vmpairs.environment_subckt(CORE.replace("phovec_core", "other"))


def test_environment_enables_set_the_q_vm_at_full_scale():
    print("Q straight enables low, every other enable high")
    ports = vmpairs.core_ports(CORE)
    nets = vmpairs.environment_enables(ports)
    assert nets == ["high"] * 12 + ["low"] * 6 + ["high"] * 6
    one = vmpairs.environment_enables(ports, straight=1, cross=2)
    assert one[12:18] == ["high"] * 5 + ["low"] and one[18:] == ["high"] * 4 + ["low", "high"]


def test_port_impedance_of_a_series_resistor():
    print("30 ohm a side into 50 ohm to ground reads 80 ohm; the far end 20 ohm reads 50 ohm")
    z_in, z_out = vmpairs.port_impedances(series(30, 30), to_ground(20, 50))
    assert z_in == pytest.approx(80)
    assert z_out == pytest.approx(50)


def test_port_impedance_is_per_side_in_differential_drive():
    print("a 100 ohm resistor between in_p and in_n reads 50 ohm a side")
    y = series(1e9, 1e9)
    y[0, 0] += 0.01
    y[1, 1] += 0.01
    y[0, 1] -= 0.01
    y[1, 0] -= 0.01
    z_in, _ = vmpairs.port_impedances(y, to_ground(1e9, 50))
    assert z_in == pytest.approx(50, rel=1e-6)


def test_superposed_pairs_add_their_changes():
    print("two bits on add the change that each makes alone")
    y_off = to_ground(100, 100)
    y_on = {(kind, bit): y_off + (bit + 1) * (1 if kind == "straight" else 10) * np.eye(4)
            for kind in ("straight", "cross") for bit in range(6)}
    total = vmpairs.superposed(y_off, y_on, 0b000101, 0b000010)
    assert np.allclose(total - y_off, (1 + 3 + 20) * np.eye(4))


def test_choose_takes_the_least_worst_corner():
    print("the pair of least worst reflection over the corners is taken, whichever corner holds the worst")
    full = {vmpairs.FULL_SCALE: (50 + 0j, 50 + 0j)}

    def corner(first, second):
        table = dict(full)
        for straight in range(vmpairs.CODES):
            for cross in range(vmpairs.CODES):
                table.setdefault((straight, cross), (80 + 0j, 80 + 0j))
        table[(10, 5)] = (first, 50 + 0j)
        table[(20, 15)] = (second, 50 + 0j)
        return table

    one, two = corner(52 + 0j, 55 + 0j), corner(60 + 0j, 53 + 0j)
    for order in ([one, two], [two, one]):
        chosen = vmpairs.choose(order)
        assert chosen[5][0] == (20, 15)
        assert chosen[5][1] == pytest.approx(vmpairs.distance(55, 50))
        assert chosen[63] == ((63, 0), 0.0)


def test_choice_file_round_trip(tmp_path):
    print("a written choice reads back; a missing, short or inconsistent one is refused")
    chosen = {int(net): ((max(net, 0) + 1, max(-net, 0) + 1) if abs(net) < 63 else (max(net, 0), max(-net, 0)), 0.01)
              for net in vmpairs.NETS}
    path = tmp_path / "pairs.csv"
    vmpairs.write_choice(path, chosen, ["tt"])
    found = vmpairs.read_choice(path)
    assert found[5] == (6, 1) and found[-63] == (0, 63)
    with pytest.raises(vmpairs.PairError, match="missing"):
        vmpairs.read_choice(tmp_path / "absent.csv")
    lines = path.read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(vmpairs.PairError, match="net codes"):
        vmpairs.read_choice(tmp_path / "short.csv")
    (tmp_path / "wrong.csv").write_text(path.read_text().replace("\n5,6,1,", "\n5,7,1,"))
    with pytest.raises(vmpairs.PairError, match="not one pair"):
        vmpairs.read_choice(tmp_path / "wrong.csv")
    (tmp_path / "garbled.csv").write_text(path.read_text().replace("\n5,6,1,", "\n5,six,1,"))
    with pytest.raises(vmpairs.PairError, match="unreadable"):
        vmpairs.read_choice(tmp_path / "garbled.csv")


def test_pairs_file_round_trip(tmp_path):
    print("every pair's impedances read back; a garbled or short file is refused")
    rows = [(straight, cross, complex(straight, cross), complex(cross, -straight))
            for straight in range(vmpairs.CODES) for cross in range(vmpairs.CODES)]
    path = tmp_path / "pairs.csv"
    vmpairs.write_pairs(path, rows)
    found = vmpairs.read_pairs(path)
    assert found[(3, 7)] == (3 + 7j, 7 - 3j)
    lines = path.read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(vmpairs.PairError, match="not 4096"):
        vmpairs.read_pairs(tmp_path / "short.csv")
    (tmp_path / "garbled.csv").write_text("\n".join(lines[:5] + ["1,2,x,0,0,0"]) + "\n")
    with pytest.raises(vmpairs.PairError, match="unreadable"):
        vmpairs.read_pairs(tmp_path / "garbled.csv")
    with pytest.raises(vmpairs.PairError, match="missing"):
        vmpairs.read_pairs(tmp_path / "absent.csv")
