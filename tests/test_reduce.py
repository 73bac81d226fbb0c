"""Reduction of an RC extraction"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

SCRIPT = str(ROOT / "layout" / "reduce.py")
UNIT = "sg13_lv_nmos ad={ad} pd=0.68u as={as_} ps=1.28u w=0.3u l=0.13u pre_layout=0"
FINGER = "sg13_lv_nmos w=0.3u l=0.13u"


def subckt(*elements):
    return [".subckt vm a b g vss", *elements, ".ends vm"]


def reduced(*elements, **limits):
    lines, counts = reduce.reduce(reduce.read(subckt(*elements)), **limits)
    return lines[1:-1], counts


def of_kind(lines, letter):
    return [line.split() for line in lines if line[0] == letter]


def values(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_fingers_on_one_node_merge_with_areas_turned():
    print("reduce: three fingers on one node, one of them turned round")
    lines, counts = reduced(f"X1 a g b vss {UNIT.format(ad='57f', as_='0.102p')}",
                            f"X2 b g a vss {UNIT.format(ad='57f', as_='0.102p')}",
                            f"X3 a g b vss {UNIT.format(ad='57f', as_='0.102p')}",
                            "R1 a a__t1 1", "C1 a vss 1f")
    devices = of_kind(lines, "X")
    assert len(devices) == 1 and counts["fingers"] == 3
    merged = values(devices[0])
    assert devices[0][1:5] == ["a", "g", "b", "vss"]
    assert merged["w"] == "0.3u" and merged["m"] == "3" and merged["pre_layout"] == "0"
    # a is the drain: 57f from X1 and X3, and X2's source turned round, a finger each
    assert float(merged["ad"]) == pytest.approx((2 * 57e-15 + 0.102e-12) / 3)
    assert float(merged["as"]) == pytest.approx((2 * 0.102e-12 + 57e-15) / 3)


def test_unlike_fingers_stay_apart():
    print("reduce: fingers of another gate, width or junction left to the model")
    lines, _ = reduced(f"X1 a g b vss {UNIT.format(ad='57f', as_='57f')}",
                       f"X2 a vss b vss {UNIT.format(ad='57f', as_='57f')}",
                       "X3 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.6u l=0.13u pre_layout=0",
                       f"X4 a g b vss {UNIT.format(ad='57f', as_='0')}",
                       "R1 a a__t1 1")
    assert len(of_kind(lines, "X")) == 4


def test_joined_fingers_see_their_contacts_in_parallel():
    # 1 ohm from the pin to a branch point, then 10 and 30 ohm to the two fingers: joined, the pair
    # sees 1 + 10 || 30 = 8.5 ohm
    print("reduce: two fingers 20 ohm apart in distance from the pin, joined")
    elements = [f"X1 a__t1 g b vss {FINGER}", f"X2 a__t2 g b vss {FINGER}",
                "R1 a a__n0 1", "R2 a__n0 a__t1 10", "R3 a__n0 a__t2 30"]
    lines, _ = reduced(*elements, merge_ohms=50, join_ohms=0, join_other_ohms=0)
    device = of_kind(lines, "X")[0]
    assert values(device)["m"] == "2" and device[1].startswith("a__merged")
    wires = {tuple(sorted(fields[1:3])): float(fields[3]) for fields in of_kind(lines, "R")}
    assert wires == {("a", "a__n0"): pytest.approx(1.0), tuple(sorted(("a__n0", device[1]))): pytest.approx(7.5)}


def test_fingers_beyond_the_limit_keep_the_wiring_as_extracted():
    print("reduce: two fingers 20 ohm apart in distance from the pin, left alone")
    elements = [f"X1 a__t1 g b vss {FINGER}", f"X2 a__t2 g b vss {FINGER}",
                "R1 a a__n0 1", "R2 a__n0 a__t1 10", "R3 a__n0 a__t2 30"]
    lines, counts = reduced(*elements, join_ohms=0, join_other_ohms=0)
    assert counts["mos"] == 2 and "m" not in values(of_kind(lines, "X")[0])
    wires = sorted((fields[1], fields[2], float(fields[3])) for fields in of_kind(lines, "R"))
    assert wires == [("a", "a__n0", 1.0), ("a__n0", "a__t1", 10.0), ("a__n0", "a__t2", 30.0)]


def test_gates_and_bodies_have_their_own_limit():
    print("reduce: drains 1 ohm apart in distance from the pin, gates 60 ohm apart")
    elements = [f"X1 a__t1 g__t1 b vss {FINGER}", f"X2 a__t2 g__t1 b vss {FINGER}",
                f"X3 a__t1 g__t2 b vss {FINGER}",
                "R1 a__t1 a__t2 1", "R2 g__t1 g__t2 60", "R3 a a__t1 5"]
    joins = {"join_ohms": 0, "join_other_ohms": 0}
    assert reduced(*elements, **joins)[1]["mos"] == 1
    assert reduced(*elements, merge_gate_ohms=50, **joins)[1]["mos"] == 2
    assert reduced(*elements, merge_ohms=0.5, **joins)[1]["mos"] == 2


def test_shared_diffusion_joins_once():
    # The straight and crossed fingers of each unit share their in piece, as the vm's strips do
    print("reduce: two units, each a straight and a crossed finger on one in piece")
    elements = [f"X1 a__t1 gs b__t1 vss {FINGER}", f"X2 a__t2 gs b__t2 vss {FINGER}",
                f"X3 a__t1 gc c__t1 vss {FINGER}", f"X4 a__t2 gc c__t2 vss {FINGER}",
                "R1 a a__t1 20", "R2 a a__t2 20", "R3 b b__t1 10", "R4 b b__t2 10", "R5 c c__t1 10",
                "R6 c c__t2 10"]
    lines, counts = reduced(*elements, join_ohms=0, join_other_ohms=0)
    assert counts["mos"] == 2
    wires = {tuple(sorted(fields[1:3])): float(fields[3]) for fields in of_kind(lines, "R")}
    devices = {fields[2]: fields for fields in of_kind(lines, "X")}
    assert devices["gs"][1] == devices["gc"][1]
    assert wires[tuple(sorted(("a", devices["gs"][1])))] == pytest.approx(10.0)
    assert wires[tuple(sorted(("b", devices["gs"][3])))] == pytest.approx(5.0)


def test_nearby_wiring_nodes_join_by_net():
    print("reduce: an RF net's nodes 0.02 ohm apart join, a gate net's 40 ohm apart join, 120 ohm apart not")
    elements = [f"X1 in_p__t1 g__t1 b vss {FINGER}", "R1 in_p in_p__n1 0.02", "R2 in_p__n1 in_p__t1 30",
                "R3 g g__n1 40", "R4 g__n1 g__t1 80", "C1 in_p__n1 vss 2f", "C2 in_p vss 1f"]
    lines, _ = reduced(*elements)
    wires = {tuple(sorted(fields[1:3])): float(fields[3]) for fields in of_kind(lines, "R")}
    assert wires[("in_p", "in_p__t1")] == pytest.approx(30.0)
    assert wires[("g", "g__t1")] == pytest.approx(80.0) and len(wires) == 2
    capacitors = {tuple(fields[1:3]): float(fields[3]) for fields in of_kind(lines, "C")}
    assert capacitors == {("in_p", "vss"): pytest.approx(3e-15)}


def test_capacitance_is_kept_on_joined_wiring():
    print("reduce: capacitors moved to the joined fingers and summed")
    lines, counts = reduced(f"X1 a__t1 g b vss {FINGER}", f"X2 a__t2 g b vss {FINGER}",
                            "R1 a a__t1 5", "R2 a__t1 a__t2 0.5", "R3 a__t2 a__t3 0.1",
                            "C1 a__t1 vss 2f", "C2 a__t2 vss 3f", "C3 a g 0.5f", "Rfloat0 a__t3 0 1e15",
                            join_ohms=0, join_other_ohms=0)
    device = of_kind(lines, "X")[0]
    capacitors = {(fields[1], fields[2]): float(fields[3]) for fields in of_kind(lines, "C")}
    assert counts["capacitors_before"] == 3 and counts["lost_farads"] == 0
    assert capacitors == {tuple(sorted((device[1], "vss"))): pytest.approx(5e-15), ("a", "g"): pytest.approx(0.5e-15)}
    assert [fields[1] for fields in of_kind(lines, "R") if fields[0] == "Rfloat0"] == ["a__t3"]


def test_garbled_netlists_fail():
    print("reduce: garbled netlists")
    with pytest.raises(reduce.NetlistError, match="not a number"):
        reduce.read(subckt("R1 a a__t1 1x"))
    with pytest.raises(reduce.NetlistError, match="continuation"):
        reduce.read(subckt("X1 a g b vss sg13_lv_nmos", "+ w=0.3u l=0.13u"))
    with pytest.raises(reduce.NetlistError, match="no instance, resistor or capacitor"):
        reduce.read(subckt("V1 a 0 1"))
    with pytest.raises(reduce.NetlistError, match="no complete"):
        reduce.read([".subckt vm a b", "R1 a a__t1 1"])
    with pytest.raises(reduce.NetlistError, match="wiring resistor of -2"):
        reduce.read(subckt("R1 a a__t1 -2"))
    with pytest.raises(reduce.NetlistError, match="no l"):
        reduce.reduce(reduce.read(subckt("X1 a g b vss sg13_lv_nmos w=0.3u", "R1 a a__t1 1")))
    with pytest.raises(reduce.NetlistError, match="m=2 is already set"):
        reduce.reduce(reduce.read(subckt(f"X1 a g b vss {FINGER} m=2", "R1 a a__t1 1")))


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_missing_or_unwired_netlists_fail(tmp_path):
    print("reduce: a missing file, a netlist without resistance and a garbled one")
    output = tmp_path / "out.spice"
    done = run(tmp_path / "absent.spice", output)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "c_only.spice").write_text("\n".join(subckt(f"X1 a g b vss {FINGER}", "C1 a vss 1f")))
    done = run(tmp_path / "c_only.spice", output)
    assert done.returncode != 0 and "no wiring resistor" in done.stderr
    (tmp_path / "garbled.spice").write_text("\n".join(subckt(f"X1 a g b vss {FINGER}", "R1 a a__t 1 2")))
    done = run(tmp_path / "garbled.spice", output)
    assert done.returncode != 0 and "NAME NODE NODE VALUE" in done.stderr
    assert not output.exists()


def test_written_netlist_says_what_made_it(tmp_path):
    print("reduce: the script on a file")
    source = tmp_path / "vm.spice"
    source.write_text("\n".join(subckt(f"X1 a__t1 g b vss {FINGER}", f"X2 a__t2 g b vss {FINGER}",
                                       "R1 a a__t1 2", "R2 a a__t2 2")) + "\n")
    done = run(source, tmp_path / "out.spice", "--merge-ohms", "5")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text().splitlines()
    assert text[0].startswith("* Generated by layout/reduce.py") and text[1].startswith(".subckt vm")
    assert "2 MOS fingers into 1 devices" in done.stdout
