"""Refit of the hybrid and combiner lines"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import refit  # noqa: E402


def test_series_resistor_between_ports():
    print("a 25 ohm series resistor between two ports")
    admittance = refit.port_admittance([("R", "a", "b", 25.0)], ["a", "b"], 28e9)
    assert admittance == pytest.approx(np.array([[0.04, -0.04], [-0.04, 0.04]]))


def test_resonator_through_inner_node():
    print("a series LC through an inner node is a short at resonance")
    inductance, capacitance = 1e-9, 1e-12
    resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    elements = [("L", "a", "m", inductance, "l1"), ("C", "m", "b", capacitance), ("R", "a", "b", 1e6)]
    admittance = refit.port_admittance(elements, ["a", "b"], resonance)
    assert abs(admittance[0, 0]) > 1e6


def test_coupled_inductors_in_series_add_their_mutual():
    print("two coupled inductors in series add as L1 + L2 + 2M")
    elements = [("L", "a", "m", 1e-9, "first"), ("L", "m", "0", 1e-9, "second"), ("K", "first", "second", 0.5)]
    frequency = 1e9
    admittance = refit.port_admittance(elements, ["a"], frequency)
    inductance = 1 / (2j * np.pi * frequency * admittance[0, 0])
    assert inductance.real == pytest.approx(3e-9, rel=1e-9)


def test_port_reference_impedance():
    print("a 50 ohm shunt reflects nothing on 50 ohm and a third on 25 ohm")
    admittance = refit.port_admittance([("R", "a", "0", 50.0)], ["a"], 28e9)
    assert abs(refit.s_parameters(admittance)[0, 0]) < 1e-12
    assert refit.s_parameters(admittance, [25.0])[0, 0].real == pytest.approx(1 / 3)


def test_section_elements_hold_the_vm_node():
    print("the vm-end shunt of a section holds its own capacitor and the vm node capacitance")
    values = {"outer": 10e-15, "series": 200e-12, "inner": 5e-15}
    elements = refit.section_elements("a", "v", values, 40e-15, "x")
    shunts = {element[1]: element[3] for element in elements if element[0] == "C"}
    assert shunts == {"a": pytest.approx(10e-15), "v": pytest.approx(45e-15)}
    series = [element for element in elements if element[0] == "R"][0]
    assert series[3] == pytest.approx(2 * np.pi * 28e9 * 200e-12 / 15)


def test_hybrid_in_schematic_splits_in_quadrature():
    print("the hybrid with its sections splits within 2 degrees and 1 dB of quadrature at 28 GHz")
    s = refit.hybrid_matched(refit.HYBRID_SECTION, 62e-15, 28e9)
    ratio = s[2, 0] / s[1, 0]
    assert abs(np.degrees(np.angle(ratio)) - 90) < 2
    assert abs(20 * np.log10(abs(ratio))) < 1


def test_combiner_fit_matches_the_band():
    print("the combiner and its sections fitted for 85 fF reach -15 dB of output match over 26 to 32 GHz")
    values, _ = refit.fit_matched("combiner", 85e-15)
    worst = max(abs(refit.combiner_matched(values, 85e-15, f)[0, 0]) for f in refit.BAND)
    assert 20 * np.log10(worst) < -15
    before = max(abs(refit.combiner_matched(refit.COMBINER_SECTION, 85e-15, f)[0, 0]) for f in refit.BAND)
    assert worst < before


def test_vm_ports_from_pairs(tmp_path):
    print("a full-scale port of 50 ohm beside 60 fF reads back as such")
    omega = 2 * np.pi * 28e9
    z_in = 1 / complex(1 / 50, omega * 60e-15)
    z_out = 1 / complex(1 / 40, omega * 80e-15)
    path = tmp_path / "pairs.csv"
    path.write_text("straight,cross,in_real,in_imag,out_real,out_imag\n0,0,1,1,1,1\n"
                    f"63,0,{z_in.real},{z_in.imag},{z_out.real},{z_out.imag}\n")
    (r_in, c_in), (r_out, c_out) = refit.vm_ports(path)
    assert (r_in, c_in) == (pytest.approx(50), pytest.approx(60e-15))
    assert (r_out, c_out) == (pytest.approx(40), pytest.approx(80e-15))


def test_missing_or_garbled_pairs_fail(tmp_path):
    with pytest.raises(refit.RefitError, match="missing"):
        refit.vm_ports(tmp_path / "pairs.csv")
    path = tmp_path / "pairs.csv"
    path.write_text("straight,cross,in_real,in_imag,out_real,out_imag\n0,0,1,1,1,1\n")
    with pytest.raises(refit.RefitError, match="no full-scale row"):
        refit.vm_ports(path)
    path.write_text("straight,cross,in_real,in_imag,out_real,out_imag\n63,0,1,x,1,1\n")
    with pytest.raises(refit.RefitError, match="unreadable"):
        refit.vm_ports(path)
    path.write_text("straight,cross,in_real,in_imag,out_real,out_imag\n63,0,0.1,0,50,0\n")
    with pytest.raises(refit.RefitError, match="out of range"):
        refit.vm_ports(path)


def test_schematic_values_from_netlists(tmp_path):
    print("the values that the schematics hold read back from their netlists, in SI units")
    (tmp_path / "qhyb.spice").write_text("Lp1 la_p i_p 297.0p m=1\nKp1 Lp1 Lp2 0.800\nXCp1 in_p vss cparasitic C=13.3f\n"
                                         "XCp5 in_p q_p cparasitic C=79.6f\n")
    (tmp_path / "imatch.spice").write_text("Rp1 hyb_p m_p 0.82 m=1\nLp1 m_p vm_p 69.6p m=1\n")
    (tmp_path / "wcomb.spice").write_text("Lp1 ma_p out_p 321.7p m=1\nXCp2 out_p vss cparasitic C=72.15f\n"
                                          "XCp4 out_p vss cparasitic C=72.15f\n")
    (tmp_path / "omatch.spice").write_text("Lp1 m_p cmb_p 60.0p m=1\nXCp2 vm_p vss cparasitic C=2f\n")
    hybrid, combiner = refit.schematic_values(tmp_path)
    assert hybrid == {"inductance": pytest.approx(297e-12), "coupling": pytest.approx(0.8), "end": pytest.approx(13.3e-15),
                      "line": pytest.approx(79.6e-15), "outer": 0.0, "series": pytest.approx(69.6e-12), "inner": 0.0}
    assert combiner["out_end"] == pytest.approx(144.3e-15) and combiner["inner"] == pytest.approx(2e-15)
    (tmp_path / "wcomb.spice").write_text("Lp1 ma_p out_p 321.7p m=1\n")
    with pytest.raises(refit.RefitError, match="XCp2"):
        refit.schematic_values(tmp_path)
    (tmp_path / "omatch.spice").unlink()
    with pytest.raises(refit.RefitError, match="missing"):
        refit.schematic_values(tmp_path)


def test_spice_numbers():
    assert refit.spice_number("293.3p") == pytest.approx(293.3e-12)
    assert refit.spice_number("0.8") == pytest.approx(0.8)
    with pytest.raises(refit.RefitError):
        refit.spice_number("12x")
