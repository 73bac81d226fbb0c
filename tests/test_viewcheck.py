"""View check figures"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import viewcheck  # noqa: E402

FREQUENCY = np.array([26e9, 28e9, 30e9])
STATES = 8


def network(gain_db, phase_deg, s11_db, s22_db):
    """Differential S (state, frequency, 2, 2) of a shifter whose state k turns by k steps."""
    s = np.zeros((STATES, len(FREQUENCY), 2, 2), dtype=complex)
    for state in range(STATES):
        transfer = 10 ** (gain_db[state] / 20) * np.exp(1j * np.deg2rad(phase_deg[state] - 5.625 * state))
        s[state, :, 1, 0] = s[state, :, 0, 1] = transfer
        s[state, :, 0, 0] = 10 ** (s11_db[state] / 20)
        s[state, :, 1, 1] = 10 ** (s22_db[state] / 20)
    return s


def test_differences_have_known_values_in_both_orders():
    print("viewcheck: a view turned by 0.2 deg, one state 0.04 dB low")
    base = np.full(STATES, -17.0)
    full = network(base, np.zeros(STATES), np.full(STATES, -20.0) + [5, 0, 0, 0, 0, 0, 0, 0],
                   np.full(STATES, -20.0) + [0, 0, 0, 8, 0, 0, 0, 0])
    shifted = base + [0.02, -0.04, 0, 0, 0, 0, 0, 0]
    view = network(shifted, np.full(STATES, 0.2), np.full(STATES, -20.0) + [0, 0, 4.7, 0, 0, 0, 0, 0],
                   np.full(STATES, -20.0) + [0, 0, 0, 0, 0, 0, 0, 7.55])
    for first, second in ((view, full), (full, view)):
        figures = viewcheck.differences(FREQUENCY, first, second)
        assert figures["phase_diff_rms_deg"] == pytest.approx(0.2, rel=1e-6)
        assert figures["gain_diff_max_db"] == pytest.approx(0.04, rel=1e-6)
        assert figures["s11_diff_db"] == pytest.approx(0.3, rel=1e-6)
        assert figures["s22_diff_db"] == pytest.approx(0.45, rel=1e-6)
    assert figures["view_s11_max_db"] == pytest.approx(-15.0)
    assert figures["full_s11_max_db"] == pytest.approx(-15.3)


def test_unlike_runs_fail():
    print("viewcheck: runs of other sizes")
    full = network(np.full(STATES, -17.0), np.zeros(STATES), np.full(STATES, -20.0), np.full(STATES, -20.0))
    with pytest.raises(model.ModelError, match="same states"):
        viewcheck.differences(FREQUENCY, full[:4], full)
    with pytest.raises(measure.MeasureError, match="28 GHz"):
        viewcheck.differences(FREQUENCY + 1e8, full, full)


def test_full_cells_replace_the_view(tmp_path):
    print("viewcheck: Magic's netlist in place of the view")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vm a b\nR1 a b 1\n.ends vm\n.subckt qhyb a b\nR1 a b 2\n.ends qhyb\n")
    full = tmp_path / "vm.spice"
    full.write_text("* vm, extracted by Magic\n.subckt vm a b\nRw0 a a__t1 3\nX1 a__t1 b sub rppd\n.ends vm\n")
    text = viewcheck.full_cells(tmp_path, netlist, full).read_text()
    assert "Rw0 a a__t1 3" in text and ".subckt qhyb" in text and "R1 a b 1" not in text


def test_missing_or_garbled_full_netlist_fails(tmp_path):
    print("viewcheck: a missing and a garbled full netlist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vm a b\nR1 a b 1\n.ends vm\n")
    with pytest.raises(model.ModelError, match="missing"):
        viewcheck.full_cells(tmp_path, netlist, tmp_path / "absent.spice")
    (tmp_path / "other.spice").write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(model.ModelError, match="no single .subckt vm"):
        viewcheck.full_cells(tmp_path, netlist, tmp_path / "other.spice")


def test_outside_signoff_fails():
    print("viewcheck: run without its bench")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "viewcheck.py")], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
