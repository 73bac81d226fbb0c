"""Characterisation of the 64 states: plots and Touchstone files"""

import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import sparam

STATES = np.arange(64)


def touchstone(folder, frequency, single):
    import skrf

    folder.mkdir(parents=True, exist_ok=True)
    for state in STATES:
        network = skrf.Network(s=single[state], f=frequency, f_unit="Hz", z0=50, name=f"phovec_state_{state:02d}")
        network.comments = f"phovec state {state} ({state * 5.625:.3f} deg), ports rf_a_p rf_a_n rf_b_p rf_b_n, 50 ohm"
        network.write_touchstone(str(folder / f"phovec_state_{state:02d}"))


def plots(folder, frequency, differential):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    gigahertz = frequency / 1e9
    transfer = differential[:, :, 1, 0]
    centre = int(np.argmin(np.abs(frequency - 28e9)))
    relative = np.rad2deg(np.angle(transfer / transfer[0])) % 360
    relative[relative > 360 - 2.8] -= 360

    # Relative phase and gain of every state across the band
    figure, (phase_axis, gain_axis) = plt.subplots(1, 2, figsize=(10, 4))
    for state in STATES:
        phase_axis.plot(gigahertz, relative[state], linewidth=0.7)
        gain_axis.plot(gigahertz, measure.db(transfer[state]), linewidth=0.7)
    phase_axis.set(xlabel="Frequency (GHz)", ylabel="Phase of Sdd21 against state 0 (deg)", title="Relative phase, 64 states")
    gain_axis.set(xlabel="Frequency (GHz)", ylabel="Sdd21 (dB)", title="Gain, 64 states")
    for axis in (phase_axis, gain_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "states.png", dpi=90)
    plt.close(figure)

    # Errors at 28 GHz and RMS phase error across the band
    phase_errors = measure.phase_errors_deg(transfer[:, centre], STATES)
    gain_errors = measure.gain_errors_db(transfer[:, centre])
    band = [measure.rms(measure.phase_errors_deg(transfer[:, index], STATES)) for index in range(len(frequency))]
    figure, (state_axis, band_axis) = plt.subplots(1, 2, figsize=(10, 4))
    state_axis.plot(STATES, phase_errors, "o-", markersize=3, label="phase error (deg)")
    state_axis.plot(STATES, gain_errors, "s-", markersize=3, label="gain error (dB)")
    state_axis.set(xlabel="State", ylabel="Error at 28 GHz", title="Errors against the ideal step")
    state_axis.legend()
    band_axis.plot(gigahertz, band, "o-")
    band_axis.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)", title="RMS phase error, 64 states")
    for axis in (state_axis, band_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "errors.png", dpi=90)
    plt.close(figure)

    # Constellation at 28 GHz
    figure, axis = plt.subplots(figsize=(4.5, 4.5), subplot_kw={"projection": "polar"})
    centre_transfer = transfer[:, centre] / transfer[0, centre]
    axis.plot(np.angle(centre_transfer), measure.db(centre_transfer), "o", markersize=3)
    for state in range(0, 64, 8):
        axis.annotate(str(state), (np.angle(centre_transfer[state]), measure.db(centre_transfer[state])), fontsize=7)
    axis.set_rlim(-1.0, 0.6)
    axis.set_rticks([-0.5, 0.0, 0.5])
    axis.set_title("States at 28 GHz against state 0 (radius in dB)", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "polar.png", dpi=90)
    plt.close(figure)

    # Worst reflections across the band
    figure, axis = plt.subplots(figsize=(5, 4))
    axis.plot(gigahertz, measure.db(differential[:, :, 0, 0]).max(axis=0), label="Sdd11, worst state")
    axis.plot(gigahertz, measure.db(differential[:, :, 1, 1]).max(axis=0), label="Sdd22, worst state")
    axis.set(xlabel="Frequency (GHz)", ylabel="dB", title="Port match")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "match.png", dpi=90)
    plt.close(figure)


def word_change_plot(folder, tran_folder):
    """Gate voltages of the I vm through the eight tran words, with the measurement windows."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    import tran

    time, gates = measure.read_waveforms(tran_folder / "gates.txt", 12)
    time = time * 1e9
    figure, (straight_axis, cross_axis) = plt.subplots(2, 1, figsize=(10, 5), sharex=True)
    for axis, offset, label in ((straight_axis, 0, "straight"), (cross_axis, 6, "crossed")):
        for bit in range(6):
            axis.plot(time, gates[:, offset + bit], linewidth=0.8, label=f"bit {5 - bit}")
        for word, start, stop in tran.windows():
            axis.axvspan(start * 1e9, stop * 1e9, color="grey", alpha=0.2)
        axis.set(ylabel=f"{label} gate (V)")
        axis.grid(alpha=0.3)
    straight_axis.legend(ncol=6, fontsize=7, loc="upper right")
    cross_axis.set(xlabel="Time (ns)")
    straight_axis.set_title("I vm gates through words " + ", ".join(map(str, tran.WORDS)) + "; grey: measurement windows")
    figure.tight_layout()
    figure.savefig(folder / "word_change.png", dpi=90)
    plt.close(figure)


def compression_plot(folder, p1db_folder):
    """Gain against available input power in the states of the p1db bench."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    import p1db

    figure, axis = plt.subplots(figsize=(5, 4))
    for (port, prefix), style in zip(p1db.PORTS.items(), ("-", "--")):
        for state, colour in zip(p1db.STATES[port], ("C0", "C1", "C2")):
            time, drive, output = p1db.read_run(p1db_folder / f"port_{port}" / f"{prefix}_{state}.txt")
            pin, pout = p1db.sweep(time, drive, output)
            gain = pout - pin
            axis.plot(pin, gain - gain[:10].mean(), style, color=colour, linewidth=0.8,
                      label=f"state {state}, port {port.upper()}")
    axis.axhline(-1.0, color="grey", linewidth=0.6)
    axis.set(xlabel="Available input power (dBm)", ylabel="Gain against small signal (dB)", title="Compression at 28 GHz")
    axis.set_ylim(-3, 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "compression.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Touchstone files and plots from a sparam run")
    parser.add_argument("run_folder", help="folder of one sparam run, holding sparam.txt")
    parser.add_argument("output", help="folder to write")
    parser.add_argument("--tran", help="folder of one tran run, holding gates.txt, for the word-change plot")
    parser.add_argument("--p1db", help="folder of one p1db run, for the compression plot")
    parser.add_argument("--plots-only", action="store_true", help="write no Touchstone files")
    args = parser.parse_args()
    run, output = Path(args.run_folder), Path(args.output)
    print(f"characterise: reading {run / 'sparam.txt'}")
    try:
        frequency, single, mixed = sparam.load_states(run / "sparam.txt")
        differential = mixed[:, :, :2, :2]
        figures = measure.shifter_figures(frequency, differential, STATES)
    except measure.MeasureError as error:
        sys.exit(f"characterise: {error}")
    if not args.plots_only:
        touchstone(output / "touchstone", frequency, single)
        print(f"characterise: wrote 64 Touchstone files to {output / 'touchstone'}")
    plots(output, frequency, differential)
    print(f"characterise: wrote states.png, errors.png, polar.png and match.png to {output}")
    if args.tran:
        try:
            word_change_plot(output, Path(args.tran))
        except measure.MeasureError as error:
            sys.exit(f"characterise: {error}")
        print(f"characterise: wrote word_change.png to {output}")
    if args.p1db:
        try:
            compression_plot(output, Path(args.p1db))
        except measure.MeasureError as error:
            sys.exit(f"characterise: {error}")
        print(f"characterise: wrote compression.png to {output}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
