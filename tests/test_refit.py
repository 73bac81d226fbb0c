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


def test_earlier_load_keeps_the_earlier_lines():
    print("at the earlier loads the fit returns the earlier lines")
    values, residual = refit.fit("hybrid", refit.HYBRID_LOAD)
    assert values == refit.HYBRID and residual == 0.0
    values, residual = refit.fit("combiner", 50e-15)
    assert values == refit.COMBINER and residual == 0.0


def test_heavier_load_refit_keeps_quadrature():
    print("with 12 fF more at i and q the refit holds 90 degrees within half a degree at 28 GHz")
    values, _ = refit.fit("hybrid", 50e-15)
    s = refit.hybrid(values, 50e-15, 28e9)
    assert abs(np.degrees(np.angle(s[2, 0] / s[1, 0])) - 90) < 0.5
    assert values["inductance"] < refit.HYBRID["inductance"]


def test_heavier_arm_end_shortens_the_combiner_arm():
    print("more capacitance at the arm ends takes inductance out of the arm")
    values, _ = refit.fit("combiner", 75e-15)
    assert values["arm_end"] == pytest.approx(75e-15)
    assert values["inductance"] < refit.COMBINER["inductance"]


def test_node_capacitance_from_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("in_ff_code0 = 51.0\nin_ff_code1 = 49.0\nout_ff_code0 = 76.0\nout_ff_code1 = 74.0\n")
    assert refit.node_capacitance(log) == pytest.approx((50e-15, 75e-15))


def test_missing_or_garbled_run_log_fails(tmp_path):
    with pytest.raises(refit.RefitError, match="missing"):
        refit.node_capacitance(tmp_path / "run.log")
    log = tmp_path / "run.log"
    log.write_text("in_ff_code0 = 51.0\nin_ff_code1 = 49.0\nout_ff_code0 = 76.0\n")
    with pytest.raises(refit.RefitError, match="out_ff_code1"):
        refit.node_capacitance(log)
    log.write_text("in_ff_code0 = 51.0\nin_ff_code1 = 49.0\nout_ff_code0 = 76.0\nout_ff_code1 = 7.4e-14\n")
    with pytest.raises(refit.RefitError, match="out of range"):
        refit.node_capacitance(log)
