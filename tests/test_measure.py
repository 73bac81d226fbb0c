"""Measurement code against signals with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

STATES = np.arange(64)


def ideal_transfer(offset_deg=-40.0, gain=0.13, step=5.625, errors=None):
    phase = offset_deg + STATES * step + (0 if errors is None else errors)
    return gain * np.exp(1j * np.deg2rad(phase))


# Phase and gain error

def test_ideal_states_have_no_phase_error():
    assert measure.rms(measure.phase_errors_deg(ideal_transfer(), STATES)) < 1e-9


def test_one_state_off_by_two_degrees():
    errors = np.zeros(64)
    errors[5] = 2.0
    found = measure.phase_errors_deg(ideal_transfer(errors=errors), STATES)
    assert found[5] == pytest.approx(2.0 * 63 / 64, abs=1e-3)
    assert measure.rms(found) == pytest.approx(np.sqrt((2 * 63 / 64) ** 2 + 63 * (2 / 64) ** 2) / 8, rel=1e-3)


def test_reversed_or_doubled_step_is_caught():
    assert measure.rms(measure.phase_errors_deg(ideal_transfer(step=-5.625), STATES)) > 50
    assert measure.rms(measure.phase_errors_deg(ideal_transfer(step=11.25), STATES)) > 50


def test_offset_across_the_wrap_is_removed():
    assert measure.rms(measure.phase_errors_deg(ideal_transfer(offset_deg=179.0), STATES)) < 1e-9


def test_gain_error_against_the_mean():
    gains_db = np.where(STATES % 2, 0.5, -0.5)
    transfer = 10 ** ((gains_db - 18) / 20) * np.exp(1j * np.deg2rad(STATES * 5.625))
    assert measure.rms(measure.gain_errors_db(transfer)) == pytest.approx(0.5, abs=1e-9)
    doubled = 10 ** ((2 * gains_db - 18) / 20) * np.exp(1j * np.deg2rad(STATES * 5.625))
    assert measure.rms(measure.gain_errors_db(doubled)) == pytest.approx(1.0, abs=1e-9)


def test_zero_transfer_fails():
    transfer = ideal_transfer()
    transfer[3] = 0
    with pytest.raises(measure.MeasureError):
        measure.phase_errors_deg(transfer, STATES)


# Mixed-mode conversion

def four_port(transmission, crossed=False, reflection=0.0):
    """Two uncoupled lines between (a_p, a_n) and (b_p, b_n), straight or crossed."""
    s = np.zeros((1, 4, 4), dtype=complex)
    pairs = ((0, 3), (1, 2)) if crossed else ((0, 2), (1, 3))
    for one, other in pairs:
        s[0, one, other] = s[0, other, one] = transmission
    for port in range(4):
        s[0, port, port] = reflection
    return s


def test_mixed_mode_of_straight_and_crossed_lines():
    transmission = 0.3 * np.exp(1j * 0.7)
    assert measure.mixed_mode(four_port(transmission))[0, 1, 0] == pytest.approx(transmission)
    assert measure.mixed_mode(four_port(transmission, crossed=True))[0, 1, 0] == pytest.approx(-transmission)


def test_mixed_mode_reflection_and_swapped_ports():
    single = four_port(0.5, reflection=0.2)
    differential = measure.mixed_mode(single)
    assert differential[0, 0, 0] == pytest.approx(0.2)
    swapped = single[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]
    assert abs(measure.mixed_mode(swapped)[0, 1, 0]) < 1e-9


def test_mixed_mode_needs_four_ports():
    with pytest.raises(measure.MeasureError):
        measure.mixed_mode(np.zeros((3, 2, 2)))


def test_mode_conversion_of_unequal_lines():
    single = four_port(1.0)
    single[0, 1, 3] = single[0, 3, 1] = 0.5
    mixed = measure.mixed_mode_all(single)
    assert mixed[0, 1, 0] == pytest.approx(0.75)
    assert measure.mode_conversion_db(mixed[None]) == pytest.approx(20 * np.log10(0.25 / 0.75))


def test_mode_conversion_takes_the_worst_state_and_direction():
    balanced = measure.mixed_mode_all(four_port(0.2))
    for bad_state, bad_direction in ((0, "forward"), (5, "reverse")):
        mixed = np.repeat(balanced[None], 6, axis=0)
        mixed[:, :, 3, 0] = mixed[:, :, 2, 1] = 0.002
        row, column = (3, 0) if bad_direction == "forward" else (2, 1)
        mixed[bad_state, 0, row, column] = 0.02
        assert measure.mode_conversion_db(mixed) == pytest.approx(-20.0)


def test_mode_conversion_needs_mixed_mode_matrices():
    with pytest.raises(measure.MeasureError):
        measure.mode_conversion_db(np.zeros((2, 3, 2, 2)))


def test_shifter_figures_on_known_network():
    frequency = np.array([26e9, 28e9, 32e9])
    errors = np.zeros(64)
    errors[10], errors[40] = 3.0, -3.0
    differential = np.zeros((64, 3, 2, 2), dtype=complex)
    for state in STATES:
        differential[state, :, 1, 0] = 0.1 * np.exp(1j * np.deg2rad(state * 5.625 + errors[state]))
        differential[state, :, 0, 0] = 0.1
        differential[state, :, 1, 1] = 0.05
    differential[7, 2, 0, 0] = 0.4
    differential[60, 0, 1, 1] = 0.3
    figures = measure.shifter_figures(frequency, differential, STATES)
    assert figures["phase_rms_deg"] == pytest.approx(np.sqrt(18 / 64), rel=1e-6)
    assert figures["gain_rms_db"] == pytest.approx(0, abs=1e-9)
    assert figures["il_mean_db"] == pytest.approx(-20, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.4))
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.3))


def test_worst_reflection_in_either_order():
    frequency = np.array([28e9])
    for first, second in ((0.4, 0.2), (0.2, 0.4)):
        differential = np.full((64, 1, 2, 2), 0.01, dtype=complex)
        differential[:, 0, 1, 0] = 0.1 * np.exp(1j * np.deg2rad(STATES * 5.625))
        differential[0, 0, 0, 0], differential[1, 0, 0, 0] = first, second
        assert measure.shifter_figures(frequency, differential, STATES)["s11_max_db"] == pytest.approx(20 * np.log10(0.4))


def test_band_figure_takes_the_worst_frequency_in_either_order():
    for bad in (0, 2):
        frequency = np.array([26e9, 28e9, 32e9])
        differential = np.full((64, 3, 2, 2), 0.01, dtype=complex)
        for index in range(3):
            spread = 4.0 if index == bad else 1.0
            wobble = spread * np.where(STATES % 2, 1, -1)
            differential[:, index, 1, 0] = 0.1 * np.exp(1j * np.deg2rad(STATES * 5.625 + wobble))
        assert measure.shifter_figures(frequency, differential, STATES)["phase_rms_band_deg"] == pytest.approx(4.0, rel=1e-6)


def test_reciprocity_takes_the_worst_state_in_either_order():
    frequency = np.array([26e9, 28e9])
    for bad in (0, 63):
        differential = np.full((64, 2, 2, 2), 0.01, dtype=complex)
        differential[:, :, 1, 0] = 0.1 * np.exp(1j * np.deg2rad(STATES * 5.625))[:, None]
        differential[:, :, 0, 1] = differential[:, :, 1, 0]
        differential[bad, 1, 0, 1] *= 1 + 0.02j
        differential[31, 0, 0, 1] *= 1.005
        assert measure.shifter_figures(frequency, differential, STATES)["reciprocity_error_max"] == pytest.approx(0.02)


# Files

def test_missing_sparameter_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_sparameters(tmp_path / "absent.txt")


def test_garbled_sparameter_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("2.6e10 0.1 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_sparameters(path)


def test_short_sparameter_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" ".join(["1"] * 45) + "\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_sparameters(path)


def test_sparameter_file_order(tmp_path):
    rows = []
    for frequency in (26e9, 28e9):
        row = []
        for index in range(16):
            row += [frequency, index, -index]
        rows.append(" ".join(map(str, row)))
    path = tmp_path / "s.txt"
    path.write_text("\n".join(rows) + "\n")
    frequency, values = measure.read_sparameters(path)
    assert list(frequency) == [26e9, 28e9]
    assert values[0, 1, 2, 1] == 9 - 9j
    assert values[0, 0, 1, 2] == 6 - 6j
    with pytest.raises(measure.MeasureError, match="blocks"):
        measure.read_sparameters(path, 3)
    with pytest.raises(measure.MeasureError, match="same rising"):
        measure.read_sparameters(path, 2)
    path.write_text(rows[1] + "\n" + rows[1] + "\n")
    frequency, values = measure.read_sparameters(path, 2)
    assert values.shape == (2, 1, 4, 4)


# Transient waveforms

def test_phasor_amplitude_and_phase_sign():
    frequency = 28e9
    time = np.arange(0, 2e-9, 0.5e-12)
    value = 0.3 * np.cos(2 * np.pi * frequency * time + np.deg2rad(30)) + 0.05
    found = measure.phasor(time, value, frequency, 0.5e-9, 1.5e-9)
    assert abs(found) == pytest.approx(0.3, rel=1e-3)
    assert np.rad2deg(np.angle(found)) == pytest.approx(30, abs=0.1)


def test_phasor_window_outside_waveform():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.sin(time), 28e9, 0.5e-9, 1.5e-9)


def test_compression_point_of_known_curve():
    pin = np.arange(-10.0, 20.0, 0.25)
    # Gain flat to 8 dBm, then falling 0.5 dB per dB: 1 dB down at 10 dBm.
    gain = -18 - np.clip(pin - 8, 0, None) * 0.5
    assert measure.compression_point(pin, pin + gain) == pytest.approx(10.0, abs=1e-6)
    assert measure.compression_point(pin, pin - 18) is None


def test_ron_model_estimate():
    assert measure.ron_model_ip1db(0.0, -40.0) == pytest.approx(10.4)


def test_slope():
    assert measure.slope([0, 1, 2], [1, 3, 5]) == pytest.approx(2)
    with pytest.raises(measure.MeasureError):
        measure.slope([1, 1], [2, 3])
