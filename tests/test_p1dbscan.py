"""Compression scan of every state"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import p1dbscan  # noqa: E402


def tone(amplitude, phase=0.3):
    time = np.linspace(0, p1dbscan.PERIODS / p1dbscan.CARRIER_HZ, 4001)
    return time, amplitude * np.cos(2 * np.pi * p1dbscan.CARRIER_HZ * time + phase)


def test_source_of_ten_dbm():
    print("+10 dBm available from 100 ohm differential is 2.83 V of peak EMF")
    assert p1dbscan.source_volts(10) == pytest.approx(np.sqrt(8), rel=1e-9)
    assert p1dbscan.source_volts(4) == pytest.approx(np.sqrt(8) / 10 ** 0.3, rel=1e-9)


def test_compression_of_a_known_tone():
    print("an output 1 dB under the small-signal gain reads 1 dB, and one above reads a negative figure")
    small = 0.25 * np.exp(0.7j)
    volts = p1dbscan.source_volts(p1dbscan.LEVEL_DBM)
    time, value = tone(abs(small) * volts * 10 ** (-1 / 20))
    assert p1dbscan.compression_db(small, time, value) == pytest.approx(1.0, abs=1e-3)
    time, value = tone(abs(small) * volts * 10 ** (0.5 / 20))
    assert p1dbscan.compression_db(small, time, value) == pytest.approx(-0.5, abs=1e-3)


def test_dead_state_fails():
    time, value = tone(0.0)
    with pytest.raises(p1dbscan.ScanError):
        p1dbscan.compression_db(0.25, time, value)


def test_worst_states_in_either_order():
    print("the states that compress most come first, whichever order they arrive in")
    found = {("a", 3): 0.5, ("a", 7): 1.2, ("a", 9): 0.9, ("b", 3): 2.0, ("a", 1): 0.1}
    assert p1dbscan.worst(found, "a", 2) == [7, 9]
    reordered = dict(reversed(list(found.items())))
    assert p1dbscan.worst(reordered, "a", 2) == [7, 9]
    assert p1dbscan.worst(found, "b", 1) == [3]
    with pytest.raises(p1dbscan.ScanError):
        p1dbscan.worst(found, "b", 2)


def test_groups_cover_every_state_from_both_ports():
    covered = {(port, state) for port, first, last in p1dbscan.groups() for state in range(first, last + 1)}
    assert covered == {(port, state) for port in "ab" for state in range(64)}


def test_deck_drives_the_named_port():
    print("the port b deck drives rf_b and loads rf_a")
    text = p1dbscan.deck("b", 0, 31, "header.spice", "cells.spice", "codes.spice")
    assert "rsource_p carrier_p rf_b_p 50" in text and "rload_n rf_a_n 0 50" in text
    assert "foreach state 0 1 2" in text and " 31\n" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(p1dbscan.measure.MeasureError, match="missing"):
        p1dbscan.judge(tmp_path)


def test_p1db_decks_drive_one_port_each():
    print("the port A deck drives port A, reads port B and holds the two tones; the port B deck the reverse")
    import p1db
    deck_a = p1db.port_deck("a", "header.spice", "cells.spice")
    deck_b = p1db.port_deck("b", "header.spice", "cells.spice")
    assert "vport_a port_a 0 dc 1" in deck_a and "vport_b port_b 0 dc 0" in deck_a
    assert "vport_a port_a 0 dc 0" in deck_b and "vport_b port_b 0 dc 1" in deck_b
    assert "wrdata p1db_{$state}.txt v(drive) v(rf_b_p) v(rf_b_n)" in deck_a
    assert "wrdata p1db_reverse_{$state}.txt v(drive) v(rf_a_p) v(rf_a_n)" in deck_b
    assert "twotone.txt" in deck_a.split(".control")[1] and "wrdata twotone" not in deck_b
    assert "foreach state " + " ".join(map(str, p1db.STATES["b"])) in deck_b


def test_p1db_missing_ramp_fails(tmp_path):
    import p1db
    with pytest.raises(p1db.measure.MeasureError, match="missing"):
        p1db.measure_folder(tmp_path)


def test_scan_record(tmp_path):
    print("a scan file reads back into its record; a short or garbled one is refused")
    found = {(port, state): 0.5 + 0.01 * state + (0.2 if port == "b" else 0.0) for port in "ab" for state in range(64)}
    p1dbscan.write(tmp_path / "scan.csv", found)
    assert p1dbscan.read(tmp_path / "scan.csv") == pytest.approx(found, abs=1e-4)
    p1dbscan.record(tmp_path / "scan.csv", tmp_path / "record.txt", "a test")
    text = (tmp_path / "record.txt").read_text()
    assert "# port A compresses most in states 63, 62, 61" in text and "     10             0.600             0.800" in text
    lines = (tmp_path / "scan.csv").read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(p1dbscan.ScanError, match="127 states"):
        p1dbscan.read(tmp_path / "short.csv")
    (tmp_path / "garbled.csv").write_text("\n".join(lines[:3] + ["a,4,x"]) + "\n")
    with pytest.raises(p1dbscan.ScanError, match="unreadable"):
        p1dbscan.read(tmp_path / "garbled.csv")
