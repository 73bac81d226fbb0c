"""RF measurements of the phase shifter"""

import math
from pathlib import Path

import numpy as np

STEP_DEG = 5.625
SOURCE_OHMS = 100.0


class MeasureError(ValueError):
    pass


def wrap_deg(angle):
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("RMS of an empty or non-finite set")
    return float(np.sqrt(np.mean(values ** 2)))


def phase_errors_deg(transfer, states):
    """Phase error of each state against k times 5.625 degrees, less the mean offset."""
    transfer = np.asarray(transfer, dtype=complex)
    states = np.asarray(states)
    if transfer.shape != states.shape or transfer.size < 2:
        raise MeasureError("phase error needs one transfer per state, and two states or more")
    if np.any(transfer == 0) or not np.all(np.isfinite(transfer)):
        raise MeasureError("a transfer is zero or not finite")
    turned = transfer / np.abs(transfer) * np.exp(-1j * np.deg2rad(states * STEP_DEG))
    offset = np.angle(np.mean(turned))
    return wrap_deg(np.rad2deg(np.angle(turned) - offset))


def gain_errors_db(transfer):
    gains = 20 * np.log10(np.abs(np.asarray(transfer, dtype=complex)))
    if not np.all(np.isfinite(gains)):
        raise MeasureError("a transfer is zero or not finite")
    return gains - gains.mean()


def db(value):
    return 20 * np.log10(np.abs(value))


# S-parameter files

def read_columns(path, columns=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.size == 0:
        raise MeasureError(f"{path}: empty")
    if columns is not None and data.shape[1] != columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return data


def read_waveforms(path, vectors):
    """Time and the value columns of a wrdata file of transient vectors, which repeats time before each."""
    data = read_columns(path, 2 * vectors)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: the time columns disagree")
    return time, data[:, 1::2]


def read_sparameters(path, blocks=1):
    """Frequencies and 4x4 single-ended S matrices (block, frequency, 4, 4) from wrdata of S_1_1 .. S_4_4.

    The file holds blocks of rows, one block a state, each over the same rising frequencies."""
    data = read_columns(path, 48)
    for column in range(3, 48, 3):
        if not np.allclose(data[:, column], data[:, 0]):
            raise MeasureError(f"{path}: the frequency columns disagree, so the file is not S_1_1 .. S_4_4")
    if len(data) % blocks:
        raise MeasureError(f"{path}: {len(data)} rows do not split into {blocks} blocks")
    data = data.reshape(blocks, len(data) // blocks, 48)
    frequency = data[0, :, 0]
    if np.any(np.diff(frequency) <= 0) or not np.allclose(data[:, :, 0], frequency):
        raise MeasureError(f"{path}: each block must hold the same rising frequencies")
    values = data[:, :, 1::3] + 1j * data[:, :, 2::3]
    return frequency, values.reshape(blocks, len(frequency), 4, 4)


def mixed_mode_all(single_ended):
    """Mixed-mode S (4x4 per frequency, ordered d1 d2 c1 c2) of ports (a_p, a_n, b_p, b_n), 50 ohm single-ended."""
    import skrf

    single_ended = np.asarray(single_ended, dtype=complex)
    if single_ended.ndim != 3 or single_ended.shape[1:] != (4, 4):
        raise MeasureError("mixed_mode needs 4x4 S matrices")
    network = skrf.Network(s=single_ended, f=np.arange(1, len(single_ended) + 1), z0=50)
    network.se2gmm(p=2)
    return network.s


def mixed_mode(single_ended):
    """Differential S (2x2 per frequency), 100 ohm differential."""
    return mixed_mode_all(single_ended)[:, :2, :2]


def mode_conversion_db(mixed):
    """Worst common-mode output against the differential one, either direction, over (state, frequency, 4, 4)."""
    mixed = np.asarray(mixed)
    if mixed.ndim != 4 or mixed.shape[2:] != (4, 4):
        raise MeasureError("mode conversion needs 4x4 mixed-mode S matrices")
    forward = np.abs(mixed[:, :, 3, 0]) / np.abs(mixed[:, :, 1, 0])
    reverse = np.abs(mixed[:, :, 2, 1]) / np.abs(mixed[:, :, 0, 1])
    return float(db(max(np.max(forward), np.max(reverse))))


def at_frequency(frequency, values, wanted):
    index = int(np.argmin(np.abs(np.asarray(frequency) - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise MeasureError(f"no point at {wanted / 1e9:g} GHz")
    return values[index]


def shifter_figures(frequency, differential, states, centre=28e9):
    """The AC figures over the states: differential[state] is the 2x2 Sdd per frequency."""
    differential = np.asarray(differential)
    transfer = np.array([at_frequency(frequency, each[:, 1, 0], centre) for each in differential])
    band = [rms(phase_errors_deg(differential[:, index, 1, 0], states)) for index in range(len(frequency))]
    forward, reverse = differential[:, :, 1, 0], differential[:, :, 0, 1]
    return {
        "phase_rms_deg": rms(phase_errors_deg(transfer, states)),
        "gain_rms_db": rms(gain_errors_db(transfer)),
        "il_mean_db": float(np.mean(db(transfer))),
        "s11_max_db": float(np.max(db(differential[:, :, 0, 0]))),
        "s22_max_db": float(np.max(db(differential[:, :, 1, 1]))),
        "phase_rms_band_deg": max(band),
        "reciprocity_error_max": float(np.max(np.abs(forward - reverse) / np.abs(forward))),
    }


# Transient waveforms

def uniform(time, value, step):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs rising time points")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency, start, stop, step=None):
    """Complex amplitude at one frequency over a window of whole periods, as A cos(wt + phi) = Re(A e^jwt)."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError("the window holds less than one period")
    step = step or 1 / (frequency * 64)
    grid = start + np.arange(int(round(periods / frequency / step))) * step
    sampled = np.interp(grid, time, value)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.mean(sampled * turn)


def compression_point(input_dbm, output_dbm, drop_db=1.0, small_points=5):
    """Input power where the gain falls drop_db below its small-signal value."""
    input_dbm, output_dbm = np.asarray(input_dbm, dtype=float), np.asarray(output_dbm, dtype=float)
    if input_dbm.size < small_points + 2 or input_dbm.shape != output_dbm.shape or np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("compression needs a rising power sweep")
    gain = output_dbm - input_dbm
    small = np.mean(gain[:small_points])
    below = np.nonzero(gain <= small - drop_db)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        raise MeasureError("compressed already at the lowest power")
    x0, x1, g0, g1 = input_dbm[index - 1], input_dbm[index], gain[index - 1], gain[index]
    return float(x0 + (small - drop_db - g0) * (x1 - x0) / (g1 - g0))


def dbm(amplitude_volts, ohms=SOURCE_OHMS):
    """Power of a sine of this peak amplitude across ohms, in dBm."""
    return 10 * np.log10(np.abs(amplitude_volts) ** 2 / (2 * ohms) / 1e-3)


def ron_model_ip1db(input_dbm, im3_dbc):
    """Input P1dB from 2 (IP1dB + 9.6) = 2 Pin - IM3, with IM3 in dBc."""
    return input_dbm - im3_dbc / 2 - 9.6


def slope(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0:
        raise MeasureError("a slope needs two distinct points or more")
    return float(np.polyfit(x, y, 1)[0])
