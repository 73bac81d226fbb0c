"""Bench post scripts on synthetic waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import codetable  # noqa: E402
import im3  # noqa: E402
import measure  # noqa: E402
import p1db  # noqa: E402
import tran  # noqa: E402
import wiring  # noqa: E402

VDD = 1.2
CODES = [(state, 63 - state, (state * 5) % 64, state // 2) for state in range(64)]


def write_columns(path, time, columns):
    """wrdata layout: a time column before every value column."""
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


# tran

def tran_waveforms(phase_error=None, wrong_enable=None):
    time = np.arange(0, tran.STOP_NS * 1e-9, 0.5e-12)
    source = 0.14 * np.sin(2 * np.pi * 28e9 * time)
    output = np.zeros_like(time)
    enables = np.zeros((len(time), 24))
    for index, word in enumerate(tran.WORDS):
        start = (tran.FIRST_CLOCK_NS + index * tran.WORD_NS) * 1e-9
        inside = time >= start
        shift = np.deg2rad(word * 5.625 + (phase_error or {}).get(word, 0.0) - 30)
        output[inside] = 0.02 * np.sin(2 * np.pi * 28e9 * time[inside] + shift)
        enables[inside] = np.array(codetable.enable_vector(CODES[word])) * VDD
    if wrong_enable:
        word, column = wrong_enable
        index = tran.WORDS.index(word)
        start = (tran.FIRST_CLOCK_NS + index * tran.WORD_NS) * 1e-9
        inside = (time >= start) & (time < start + tran.WORD_NS * 1e-9)
        enables[inside, column] = VDD - enables[inside, column]
    return time, np.column_stack([source / 2, -source / 2, output / 2, -output / 2, enables])


def test_tran_phase_error_of_one_word():
    time, columns = tran_waveforms({22: 3.0})
    errors, _ = tran.phase_errors(time, columns[:, :4])
    assert errors[tran.WORDS.index(22)] == pytest.approx(3.0 * 7 / 8, abs=0.05)
    assert np.max(np.abs(errors)) == pytest.approx(3.0 * 7 / 8, abs=0.05)


def settling_gates(tau_ns, rising=True, ripple=0.1):
    """Twelve gates that all move at every word's edge, an RC settle with carrier ripple on top."""
    time = np.arange(0, tran.STOP_NS * 1e-9, 1e-12)
    gates = np.zeros((len(time), 12))
    level = np.zeros_like(time)
    for index in range(len(tran.WORDS)):
        edge = (tran.FIRST_CLOCK_NS + index * tran.WORD_NS) * 1e-9
        after = time >= edge
        target = VDD if (index % 2 == 0) == rising else 0.0
        start = np.interp(edge, time, level)
        level[after] = target + (start - target) * np.exp(-(time[after] - edge) / (tau_ns * 1e-9))
    gates[:] = (level + ripple * np.sin(2 * np.pi * 28e9 * time))[:, None]
    return time, gates


@pytest.mark.parametrize("rising", [True, False])
def test_tran_gate_settling_of_a_known_time_constant(rising):
    time, gates = settling_gates(0.25, rising)
    # 1% of the rail after ln(100) time constants, from an edge that starts at the other rail
    assert tran.gate_settling(time, gates, VDD) == pytest.approx(0.25 * np.log(100), abs=0.03)
    time, gates = settling_gates(0.125, rising)
    assert tran.gate_settling(time, gates, VDD) == pytest.approx(0.125 * np.log(100), abs=0.03)


def test_tran_gate_settling_needs_the_windows():
    time, gates = settling_gates(0.25)
    keep = time < 10e-9
    with pytest.raises(measure.MeasureError, match="not recorded"):
        tran.gate_settling(time[keep], gates[keep], VDD)


def test_tran_swapped_output_polarity_is_not_an_offset():
    time, columns = tran_waveforms()
    errors, _ = tran.phase_errors(time, columns[:, :4])
    assert np.max(np.abs(errors)) < 0.05
    columns[:, 2:4] = columns[:, [3, 2]]
    inverted, _ = tran.phase_errors(time, columns[:, :4])
    assert np.max(np.abs(inverted)) < 0.05


def test_tran_window_without_carrier_fails():
    time, columns = tran_waveforms()
    _, start, stop = list(tran.windows())[3]
    columns[(time >= start - 0.1e-9) & (time <= stop + 0.1e-9), :2] = 0
    with pytest.raises(measure.MeasureError, match="word 29"):
        tran.phase_errors(time, columns[:, :4])


def test_tran_enables_checked_against_table():
    time, columns = tran_waveforms()
    assert tran.enable_misses(time, columns[:, 4:], CODES, VDD) == []
    time, columns = tran_waveforms(wrong_enable=(29, 7))
    misses = tran.enable_misses(time, columns[:, 4:], CODES, VDD)
    assert len(misses) == 1 and "word 29 i_cross_n[4]" in misses[0]


def test_tran_worst_error_in_either_order():
    assert tran.worst_error([0.5, -3.0, 1.0]) == 3.0
    assert tran.worst_error([-1.0, 3.0, -0.5]) == 3.0
    assert tran.worst_error([2.0, -1.0]) == tran.worst_error([-1.0, 2.0]) == 2.0


def test_tran_garbled_file(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(measure.MeasureError):
        tran.read_waveforms(path)


def test_waveform_time_columns_must_agree(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1e-12, 1, 2e-12, 2]])
    with pytest.raises(measure.MeasureError, match="time columns"):
        measure.read_waveforms(path, 2)


# wiring

def wiring_waveforms(codes):
    """Driver outputs, the inverse of each word's active-low enables."""
    time = np.arange(0, 81.5e-9, 20e-12)
    drivers = np.full((len(time), 24), VDD)
    for word in range(64):
        inside = time >= (1.6 + 1.25 * word) * 1e-9 + 0.2e-9
        drivers[inside] = (1 - np.array(codetable.enable_vector(codes[word]))) * VDD
    return time, drivers


def test_wiring_clean_and_swapped_bits():
    time, drivers = wiring_waveforms(CODES)
    assert wiring.misses(time, drivers, CODES, VDD) == []
    swapped = [CODES[((word & 7) << 3) | (word >> 3)] for word in range(64)]
    time, drivers = wiring_waveforms(swapped)
    found = wiring.misses(time, drivers, CODES, VDD)
    assert {word for word, *_ in found} == {word for word in range(64) if CODES[word] != swapped[word]}


def test_wiring_reads_drivers_inverted():
    # Enables fed where driver outputs are wanted fail every word: the post expects the inverse
    time, drivers = wiring_waveforms(CODES)
    found = wiring.misses(time, VDD - drivers, CODES, VDD)
    assert len(found) == 64 * 24


def test_wiring_two_drivers_exchanged():
    time, drivers = wiring_waveforms(CODES)
    drivers[:, [2, 3]] = drivers[:, [3, 2]]
    found = wiring.misses(time, drivers, CODES, VDD)
    differing = [word for word in range(64) if codetable.enable_vector(CODES[word])[2] != codetable.enable_vector(CODES[word])[3]]
    assert sorted({word for word, *_ in found}) == differing
    assert {name for _, name, *_ in found} == {"xvm_i.straight_on_3", "xvm_i.straight_on_2"}


def test_wiring_short_run():
    time, drivers = wiring_waveforms(CODES)
    keep = time < 40e-9
    with pytest.raises(measure.MeasureError, match="before the last word"):
        wiring.misses(time[keep], drivers[keep], CODES, VDD)


def quarter_waveforms(codes, first):
    """Driver outputs of a run that loads words first to first + 15."""
    time = np.arange(0, 21.5e-9, 20e-12)
    drivers = np.full((len(time), 24), VDD)
    for index in range(16):
        inside = time >= (1.6 + 1.25 * index) * 1e-9 + 0.2e-9
        drivers[inside] = (1 - np.array(codetable.enable_vector(codes[first + index]))) * VDD
    return time, drivers


def test_wiring_quarters_read_their_own_words(tmp_path):
    for name, first in wiring.QUARTERS:
        (tmp_path / name).mkdir()
        time, drivers = quarter_waveforms(CODES, first)
        write_columns(tmp_path / name / "wiring.txt", time, drivers.T)
    found, words = wiring.judge(tmp_path, CODES, VDD)
    assert (found, words) == ([], 64)


def test_wiring_halves_exchanged_are_caught(tmp_path):
    for name, first in wiring.QUARTERS:
        (tmp_path / name).mkdir()
        time, drivers = quarter_waveforms(CODES, first ^ 32)
        write_columns(tmp_path / name / "wiring.txt", time, drivers.T)
    found, _ = wiring.judge(tmp_path, CODES, VDD)
    differing = {word for word in range(64) if CODES[word] != CODES[word ^ 32]}
    assert {word for word, *_ in found} == differing


def test_wiring_missing_quarter(tmp_path):
    for name, first in wiring.QUARTERS[:3]:
        (tmp_path / name).mkdir()
        time, drivers = quarter_waveforms(CODES, first)
        write_columns(tmp_path / name / "wiring.txt", time, drivers.T)
    with pytest.raises(measure.MeasureError):
        wiring.judge(tmp_path, CODES, VDD)


def test_wiring_quarter_decks():
    print("each quarter holds phase_5 and phase_4 at its own words' values")
    decks = {first: wiring.quarter_deck(first, "header.spice", "cells.spice") for _, first in wiring.QUARTERS}
    assert "words 0 to 15" in decks[0] and "words 48 to 63" in decks[48]
    for first, deck in decks.items():
        for bit in (5, 4):
            level = "{vdd}" if (first >> bit) & 1 else "0"
            assert f"vphase_{bit} sphase_{bit} 0 dc {level}\n" in deck
    assert "vphase_4 sphase_4 0 dc {vdd}\n" in decks[16] and "vphase_5 sphase_5 0 dc 0\n" in decks[16]
    assert ".include header.spice" in decks[0] and "{{" not in decks[0]
    with pytest.raises(ValueError):
        wiring.quarter_deck(8, "header.spice", "cells.spice")


def test_wiring_round_trip_file(tmp_path):
    time, drivers = wiring_waveforms(CODES)
    write_columns(tmp_path / "wiring.txt", time, drivers.T)
    read_time, read_drivers = wiring.read_drivers(tmp_path / "wiring.txt")
    assert np.allclose(read_drivers, drivers)


# p1db

def compressing_run(p1db_dbm, gain_db=-18.0):
    """Ramp through a soft limiter whose input 1 dB compression point is known."""
    time = np.arange(0, 5.2e-9, 0.5e-12)
    start_dbm = -10.0
    level_dbm = start_dbm + 35.0 * time / 5e-9
    drive = np.sqrt(8 * 100 * 1e-3 * 10 ** (level_dbm / 10))
    # Output amplitude = a x / (1 + (x/x1)^2)^(1/2): 1 dB down where (x/x1)^2 = 10^0.1 - 1.
    knee = np.sqrt(8 * 100 * 1e-3 * 10 ** (p1db_dbm / 10)) / np.sqrt(10 ** 0.1 - 1)
    linear = 10 ** (gain_db / 20) * 2 * drive / 2
    output = linear / np.sqrt(1 + (drive / knee) ** 2)
    return time, drive * np.sin(2 * np.pi * 28e9 * time), output * np.sin(2 * np.pi * 28e9 * time)


@pytest.mark.parametrize("expected", [6.0, 12.0])
def test_p1db_of_known_limiter(expected):
    pin, pout = p1db.sweep(*compressing_run(expected))
    assert measure.compression_point(pin, pout) == pytest.approx(expected, abs=0.3)


def test_p1db_worst_state_in_either_order():
    assert p1db.worst_state({0: 11.7, 16: 9.2, 8: 12.5}) == 16
    assert p1db.worst_state({8: 12.5, 16: 13.0, 0: 9.2}) == 0
    with pytest.raises(measure.MeasureError):
        p1db.worst_state({})


def test_p1db_worst_port_in_either_order():
    assert p1db.worst_state({("a", 0): 11.7, ("b", 0): 9.2, ("a", 8): 12.5}) == ("b", 0)
    assert p1db.worst_state({("b", 8): 12.5, ("a", 16): 9.0, ("b", 16): 13.0}) == ("a", 16)


def write_p1db_folder(folder, ports, state_points):
    """Ramp files of each port in its own run folder, and the two tones in port A's."""
    for port in ports:
        (folder / f"port_{port}").mkdir(exist_ok=True)
        for state, point in state_points.items():
            time, drive, output = compressing_run(point)
            write_columns(folder / f"port_{port}" / f"{p1db.PORTS[port]}_{state}.txt", time, [drive, output, -output])
    (folder / "port_a").mkdir(exist_ok=True)
    time = np.arange(0, 2.5e-9, 0.5e-12)
    tones = np.sin(2 * np.pi * 27.5e9 * time) + np.sin(2 * np.pi * 28.5e9 * time)
    write_columns(folder / "port_a" / "twotone.txt", time, [tones, tones / 2, -tones / 2])


def test_p1db_figures_from_both_ports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(p1db, "STATES", {"a": (0, 16, 8), "b": (0, 16, 8)})
    write_p1db_folder(tmp_path, "a", {0: 12.0, 16: 12.0, 8: 12.0})
    write_p1db_folder(tmp_path, "b", {0: 12.0, 16: 7.0, 8: 12.0})
    p1db.report(*p1db.measure_folder(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["ip1db_dbm"]) == pytest.approx(7.0, abs=0.3)
    assert figures["worst_state"] == "16"
    assert float(figures["ip1db_port_a_dbm"]) == pytest.approx(12.0, abs=0.3)
    assert float(figures["ip1db_port_b_dbm"]) == pytest.approx(7.0, abs=0.3)


def test_p1db_without_the_port_b_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(p1db, "STATES", {"a": (0, 16, 8), "b": (0, 16, 8)})
    write_p1db_folder(tmp_path, "a", {0: 12.0, 16: 12.0, 8: 12.0})
    with pytest.raises(p1db.measure.MeasureError, match="p1db_reverse_0"):
        p1db.measure_folder(tmp_path)


def test_p1db_outside_its_bench_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        p1db.main()


def test_im3_of_known_cubic():
    time = np.arange(0, 2.5e-9, 0.5e-12)
    tones = np.sin(2 * np.pi * 27.5e9 * time) + np.sin(2 * np.pi * 28.5e9 * time)
    products = 0.01 * (np.sin(2 * np.pi * 26.5e9 * time) + np.sin(2 * np.pi * 29.5e9 * time))
    assert p1db.im3_dbc(time, tones + products) == pytest.approx(-40.0, abs=0.01)


def test_p1db_file_with_wrong_columns(tmp_path):
    path = tmp_path / "p1db_0.txt"
    np.savetxt(path, np.ones((20, 4)))
    with pytest.raises(measure.MeasureError, match="columns"):
        p1db.read_run(path)


# im3 slopes

def test_im3_slopes_of_the_model_give_one():
    vdd, vth = 1.2, 0.4
    amplitude = {level: -50 + 2 * level for level in (0, 4, 8)}
    overdrive = {share: -42 - 3 * 20 * np.log10((share * vdd - vth) / (vdd - vth)) for share in (0.8, 0.9, 1.0)}
    assert im3.slopes(amplitude, overdrive, vdd, vth) == pytest.approx((1.0, 1.0))


def test_im3_slopes_catch_doubling_and_sign():
    vdd, vth = 1.2, 0.4
    amplitude = {level: -50 + 4 * level for level in (8, 0, 4)}
    overdrive = {share: -42 + 3 * 20 * np.log10(share * vdd - vth) for share in (1.0, 0.8, 0.9)}
    assert im3.slopes(amplitude, overdrive, vdd, vth) == pytest.approx((2.0, -1.0))


def switch_sweep(threshold, drain_volts=0.01, beta=2e-3):
    """Gate sweep whose drain current is exactly linear, beta Vds (Vg - Vt - Vds/2), from 0.2 to 0.5 V above
    threshold, and bends with a smaller transconductance on either side."""
    gate = np.arange(0, 1.32, 0.002)
    knee_low, knee_high, bend = threshold + 0.2, threshold + 0.5, 0.15
    slope = beta * drain_volts
    line = slope * (gate - threshold - drain_volts / 2)
    below = slope * (knee_low - threshold - drain_volts / 2) + slope * (gate - knee_low) + slope * (gate - knee_low) ** 2 / (2 * bend)
    floor = slope * (knee_low - threshold - drain_volts / 2) - slope * bend / 2
    above = slope * (knee_high - threshold - drain_volts / 2) + slope * (gate - knee_high) - slope * (gate - knee_high) ** 2 / (4 * bend)
    drain = np.where(gate < knee_low - bend, floor, np.where(gate < knee_low, below, np.where(gate <= knee_high, line, above)))
    return gate, drain


@pytest.mark.parametrize("threshold", [0.45, 0.60])
def test_im3_extrapolated_threshold_of_known_line(threshold):
    gate, drain = switch_sweep(threshold)
    assert im3.extrapolated_threshold(gate, drain, 0.01) == pytest.approx(threshold, abs=1e-3)


def test_im3_extrapolated_threshold_needs_a_peak():
    gate = np.arange(0, 1.32, 0.002)
    with pytest.raises(measure.MeasureError, match="peaks at an end"):
        im3.extrapolated_threshold(gate, 1e-4 * gate ** 2)


def test_im3_constant_current_threshold_of_known_exponential():
    gate = np.arange(0, 1.32, 0.002)
    drain = im3.THRESHOLD_AMPS * np.exp((gate - 0.4123) / 0.035)
    assert im3.constant_current_threshold(gate, drain) == pytest.approx(0.4123, abs=1e-4)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        im3.constant_current_threshold(gate, drain * 1e-12)
    with pytest.raises(measure.MeasureError, match="starts at or above"):
        im3.constant_current_threshold(gate, drain * 1e12)


def test_im3_threshold_sweep_files(tmp_path):
    gate, drain = switch_sweep(0.547)
    path = tmp_path / "im3_threshold_10mv.txt"
    np.savetxt(path, np.column_stack([gate, drain]))
    assert im3.extrapolated_threshold(*im3.read_sweep(path)) == pytest.approx(0.547, abs=1e-3)
    np.savetxt(path, np.column_stack([gate[::-1], drain]))
    with pytest.raises(measure.MeasureError, match="rising gate sweep"):
        im3.read_sweep(path)
    np.savetxt(path, np.column_stack([gate, drain, drain]))
    with pytest.raises(measure.MeasureError, match="columns"):
        im3.read_sweep(path)
    path.write_text("vth = 0.45\n")
    with pytest.raises(measure.MeasureError):
        im3.read_sweep(path)
    with pytest.raises(measure.MeasureError, match="missing"):
        im3.read_sweep(tmp_path / "absent.txt")


# im3 mechanism study

def test_im3_study_figures_of_known_waveforms():
    import im3_study

    time = np.arange(0, 2.5e-9, 0.5e-12)
    tone = 2 * np.pi * 27.5e9 * time
    drive = 0.4 * (np.sin(tone) + np.sin(2 * np.pi * 28.5e9 * time))
    node = 0.12 * np.sin(tone)
    output = 2 * 0.08 * np.sin(tone)
    gate = 0.05 * np.sin(tone)
    found = im3_study.figures(time, drive, output, node, gate)
    assert found["channel_v"] == pytest.approx(0.10, rel=1e-3)
    assert found["divider"] == pytest.approx(0.04 / 0.2, rel=1e-3)
    assert found["gate_follow"] == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        im3_study.figures(time, drive * 0, output, node, gate)


def test_im3_study_model_prediction_and_slope():
    import im3_study

    overdrive = np.array([0.4, 0.5, 0.6])
    ideal = im3_study.model_prediction_db(overdrive, [0.1] * 3, 0.2 * overdrive[0] / overdrive)
    assert ideal[0] == pytest.approx(20 * np.log10((0.1 / 0.4) ** 2 * 0.2))
    assert im3_study.overdrive_slope_ratio(overdrive, ideal) == pytest.approx(1.0)
    assert im3_study.overdrive_slope_ratio(overdrive[::-1], ideal[::-1]) == pytest.approx(1.0)
    held = im3_study.model_prediction_db(overdrive, [0.1] * 3, [0.2] * 3)
    assert im3_study.overdrive_slope_ratio(overdrive, held) == pytest.approx(2 / 3)
    assert im3_study.overdrive_slope_ratio(overdrive, -ideal) == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        im3_study.model_prediction_db([0.4, -0.1], [0.1, 0.1], [0.2, 0.2])


def test_im3_study_unknown_corner():
    import im3_study

    assert [corner["name"] for corner in im3_study.corners(["ss_cold", "tt"])] == ["ss_cold", "tt"]
    with pytest.raises(measure.MeasureError, match="no corner"):
        im3_study.corners(["tt", "slow_frozen"])


def test_wiring_needs_its_signoff_inputs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER is not set"):
        wiring.main()
