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
