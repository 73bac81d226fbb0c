"""vm code order on synthetic sweeps"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
import vmcodes  # noqa: E402

WEIGHTS = [1, 2, 4, 8, 16, 32]


def sweep(straight=WEIGHTS, crossed=None, compression=0.01, turn=0.003):
    """Transmission of each code from bit weights, with a vm's compression and a phase that turns with the code."""
    crossed = crossed or [-weight for weight in straight]
    transfer = []
    for code in vmcodes.CODES:
        bits = [(abs(code) >> bit) & 1 for bit in range(6)]
        weights = crossed if code < 0 else straight
        value = sum(weight * on for weight, on in zip(weights, bits))
        transfer.append(0.006 * value / (1 + compression * abs(value)) * np.exp(1j * (0.4 + turn * abs(value))))
    return np.array(transfer)


def write_sweep(path, transfer, codes=vmcodes.CODES, frequency=28e9):
    """wrdata layout of transfer and code_column: frequency, real, imaginary, twice."""
    rows = [[frequency, value.real, value.imag, frequency, code, 0] for value, code in zip(transfer, codes)]
    np.savetxt(path, rows)
    return path


# projections and figures

def test_straight_line_projects_to_its_codes():
    transfer = 0.003 * vmcodes.CODES * np.exp(1j * 1.0)
    assert vmcodes.projections(transfer) == pytest.approx(0.003 * vmcodes.CODES, abs=1e-12)
    found = vmcodes.figures(transfer)
    assert found["order_errors"] == 0
    assert found["projection_min_v_per_v"] == pytest.approx(-0.189)
    assert found["projection_max_v_per_v"] == pytest.approx(0.189)
    assert found["step_min_v_per_v"] == pytest.approx(0.003)
    assert found["step_min_pct"] == pytest.approx(100 / 63)
    assert found["full_scale_db"] == pytest.approx(20 * np.log10(0.189))


def test_monotonic_sweep_has_no_order_error():
    found = vmcodes.figures(sweep())
    assert found["order_errors"] == 0
    assert found["step_min_code"] in (-62, 63)
    assert 0 < found["step_min_v_per_v"] < 0.003


def test_quadrature_error_does_not_count():
    transfer = sweep()
    transfer[vmcodes.CODES < 0] *= np.exp(1j * np.deg2rad(20))
    assert vmcodes.figures(transfer)["order_errors"] == 0


def test_swapped_pair_of_codes():
    for low in (10, -40):
        transfer = sweep()
        index = low + 63
        transfer[[index, index + 1]] = transfer[[index + 1, index]]
        found = vmcodes.figures(transfer)
        assert found["order_errors"] == 1
        assert found["step_min_code"] == low + 1


def test_equal_neighbours_count():
    transfer = sweep()
    transfer[63 + 21] = transfer[63 + 20]
    assert vmcodes.figures(transfer)["order_errors"] == 1


def test_deepest_dip_in_either_order():
    for first, second in ((-20, 30), (30, -20)):
        transfer = sweep()
        transfer[63 + first] = transfer[63 + first - 1] - 0.004
        transfer[63 + second] = transfer[63 + second - 1] - 0.001
        found = vmcodes.figures(transfer)
        assert found["order_errors"] == 2
        assert found["step_min_code"] == first


def test_bit5_crossed_wired_straight_folds_the_negative_half():
    transfer = sweep(crossed=[-1, -2, -4, -8, -16, 32])
    projection = vmcodes.projections(transfer)
    assert np.all(projection[:32] > 0)
    found = vmcodes.figures(transfer)
    assert found["order_errors"] == 1
    assert found["step_min_code"] == -31


def test_bit_weight_errors():
    assert vmcodes.figures(sweep(straight=[1, 2, 4, 8, 14, 32], crossed=[-1, -2, -4, -8, -14, -32]))["order_errors"] == 4
    assert vmcodes.figures(sweep(straight=[1, 2, 4, 8, 16, 30], crossed=[-1, -2, -4, -8, -16, -30]))["order_errors"] == 2
    assert vmcodes.figures(sweep(straight=[1, 2, 4, 8, 16, 30], crossed=[-w for w in WEIGHTS]))["order_errors"] == 1


def test_bad_transfers_fail():
    with pytest.raises(measure.MeasureError, match="not 127"):
        vmcodes.projections(sweep()[:-1])
    transfer = sweep()
    transfer[5] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        vmcodes.projections(transfer)
    transfer = sweep()
    transfer[-1] = 0
    with pytest.raises(measure.MeasureError, match="full-scale"):
        vmcodes.projections(transfer)


# sweep file

def test_file_round_trip(tmp_path):
    transfer = sweep()
    read = vmcodes.read_sweep(write_sweep(tmp_path / "vmcodes.txt", transfer))
    assert read == pytest.approx(transfer)


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        vmcodes.read_sweep(tmp_path / "vmcodes.txt")


def test_short_file(tmp_path):
    path = write_sweep(tmp_path / "vmcodes.txt", sweep()[:-1], vmcodes.CODES[:-1])
    with pytest.raises(measure.MeasureError, match="126 rows"):
        vmcodes.read_sweep(path)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_file(tmp_path):
    path = tmp_path / "vmcodes.txt"
    path.write_text("2.8e10 0.1 0.2 2.8e10 -63 0\nError: no such vector transfer\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        vmcodes.read_sweep(path)
    path.write_text("2.8e10 0.1 0.2\n" * 127)
    with pytest.raises(measure.MeasureError, match="3 columns"):
        vmcodes.read_sweep(path)
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        vmcodes.read_sweep(path)


def test_codes_out_of_order(tmp_path):
    transfer, codes = sweep(), vmcodes.CODES.copy()
    transfer[[0, 1]], codes[[0, 1]] = transfer[[1, 0]], codes[[1, 0]]
    with pytest.raises(measure.MeasureError, match="code column"):
        vmcodes.read_sweep(write_sweep(tmp_path / "vmcodes.txt", transfer, codes))
    with pytest.raises(measure.MeasureError, match="code column"):
        vmcodes.read_sweep(write_sweep(tmp_path / "vmcodes.txt", sweep()[::-1], vmcodes.CODES[::-1]))


def test_wrong_frequency(tmp_path):
    path = write_sweep(tmp_path / "vmcodes.txt", sweep(), frequency=28.5e9)
    with pytest.raises(measure.MeasureError, match="28 GHz"):
        vmcodes.read_sweep(path)


# post script

def test_post_prints_figures(tmp_path):
    write_sweep(tmp_path / "vmcodes.txt", sweep(crossed=[-1, -2, -4, -8, -16, 32]))
    done = subprocess.run([sys.executable, str(BENCHES / "vmcodes.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "order_errors = 1\n" in done.stdout
    assert "step_min_code = -31\n" in done.stdout


def test_post_fails_without_data(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "vmcodes.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "order_errors" not in done.stdout
    assert "missing" in done.stderr
