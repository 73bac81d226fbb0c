"""vm pin and termination currents on synthetic runs"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import currents  # noqa: E402
import measure  # noqa: E402

# One termination in each form: pin on terminal 2 or 1, a split net or the port itself
CELLS = """* The cells of bench currents
.subckt vm in_p in_n out_p out_n straight_n[0]
+ vdd vss
X1 vss__1 in_p__2 vss__3 rppd l=2.59u w=5.4u postsim=1
X2 in_n vss vss rppd w=5.4e-6 l=2.59e-6 m=1 b=0 postsim=1
X3 out_p__4 vss__5 vss rppd l=2.56u w=5.4u postsim=1
X4 vss__6 out_n vss rppd l=2.56u w=5.4u postsim=1
X5 in_p__2 out_p__4 straight_gate vss sg13_lv_nmos w=0.3u l=0.13u
.ends vm
.subckt wcomb a b vss
X9 a b vss rppd w=4u l=1.35u
.ends wcomb
"""
DECK = """* run at tt
xvm_i vm_i_in_p vm_i_in_n vm_i_out_p vm_i_out_n e0 vdd 0 vm
xvm_q vm_q_in_p vm_q_in_n vm_q_out_p vm_q_out_n
+ e1 vdd 0 vm
"""
# Rows: current into terminal 1 and 2; columns: 1 V on terminal 1, 2 and bulk. Unequal rows, so that
# the wrong terminal gives the wrong current.
INPUT_MATRIX = np.array([[0.03, -0.01, -0.02], [-0.01, 0.02, -0.01]])
OUTPUT_MATRIX = INPUT_MATRIX / 2
# Peak phasors at state scale 1: into each pin, and on the termination's nets
PIN_AMPS = {"in_p": 0.025, "in_n": 0.025, "out_p": 0.004, "out_n": -0.004}
NET_VOLTS = {"xvm_{path}.in_p__2": 0.5, "vm_{path}_in_n": 0.5, "xvm_{path}.out_p__4": 0.2j, "xvm_{path}.vss__6": 0.1,
             "vm_{path}_out_n": -0.2j, "xvm_{path}.vss__1": 0.0, "xvm_{path}.vss__3": 0.0, "xvm_{path}.vss__5": 0.0}
# Peak amps into each termination: in_p 0.02 * 0.5 (terminal 2), in_n 0.03 * 0.5 (terminal 1),
# out_p 0.015 * 0.2j (terminal 1), out_n -0.005 * 0.1 + 0.01 * -0.2j (terminal 2)
TERMINATION_AMPS = {"in_p": 0.01, "in_n": 0.015, "out_p": 0.003j, "out_n": -0.0005 - 0.002j}


def rms_ma(amps):
    return abs(amps) / math.sqrt(2) * 1e3


def plot_vectors(port, scale, paths=("i", "q")):
    drive = math.sqrt(8 * 100 * 1e-3 * 10)
    vectors = {"frequency": 28e9}
    for each in currents.PORTS:
        vectors[f"v(drive_{each}_p)"] = drive / 2 if each == port else 0.0
        vectors[f"v(drive_{each}_n)"] = -drive / 2 if each == port else 0.0
    for replica, parameters in currents.REPLICAS.items():
        matrix = INPUT_MATRIX if parameters["l"] > 2.575e-6 else OUTPUT_MATRIX
        for row, terminal in enumerate(("1", "2")):
            for column, drive_at in enumerate(currents.RPPD_TERMINALS):
                vectors[f"i(v.{replica}.vdrive{drive_at}_at{terminal})"] = -matrix[row, column]
    for path in paths:
        for pin, amps in PIN_AMPS.items():
            vectors[f"i(vpin_{path}_{pin})"] = scale * amps
        for net, volts in NET_VOLTS.items():
            vectors[f"v({net.format(path=path)})"] = scale * volts
    return vectors


def write_raw(path, plots):
    """ASCII raw file as ngspice writes it with appendwrite, one complex point a plot."""
    text = []
    for vectors in plots:
        text += ["Title: synthetic", "Date: today", "Command: ngspice-45", "Plotname: AC Analysis", "Flags: complex",
                 f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
        text += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for index, name in enumerate(vectors)]
        text.append("Values:")
        for index, value in enumerate(vectors.values()):
            value = complex(value)
            text.append(f"{' 0' if index == 0 else ''}\t{value.real:.15e},{value.imag:.15e}")
        text.append("")
    Path(path).write_text("\n".join(text) + "\n")


def make_run(folder, big_state=None, cells=CELLS):
    """A run folder: every state at scale 1, except big_state[port] at scale 2."""
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(DECK)
    for port in currents.PORTS:
        scales = [2.0 if (big_state or {}).get(port) == state else 1.0 for state in range(currents.STATES)]
        write_raw(folder / f"currents_{port}.raw", [plot_vectors(port, scale) for scale in scales])
    return folder


# Known answers

def test_currents_of_each_pin_termination_and_switch_array(tmp_path):
    values, _ = currents.measure_folder(make_run(tmp_path))
    assert values["available_dbm"] == pytest.approx(10.0, abs=1e-6)
    for port in currents.PORTS:
        for path in currents.PATHS:
            for pin in currents.PINS:
                name = f"{port}_{path}_{pin}"
                assert values[f"{name}_pin_ma"] == pytest.approx(rms_ma(PIN_AMPS[pin]), rel=1e-9)
                assert values[f"{name}_termination_ma"] == pytest.approx(rms_ma(TERMINATION_AMPS[pin]), rel=1e-9)
                switches = PIN_AMPS[pin] - TERMINATION_AMPS[pin]
                assert values[f"{name}_switches_ma"] == pytest.approx(rms_ma(switches), rel=1e-9)
    assert values["current_max_ma"] == pytest.approx(rms_ma(0.025), rel=1e-9)


def test_switch_array_is_the_phasor_difference(tmp_path):
    # 25 mA into in_p, 10 mA of it into the termination, in phase: 15 mA peak, not 35
    values, _ = currents.measure_folder(make_run(tmp_path))
    assert values["a_i_in_p_switches_ma"] == pytest.approx(15 / math.sqrt(2), rel=1e-9)
    # out_p: 4 mA into the pin and 3 mA at 90 degrees into the termination leave 5 mA peak, not 1
    assert values["a_q_out_p_switches_ma"] == pytest.approx(5 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("big", [{"a": 40, "b": 3}, {"a": 3, "b": 40}])
def test_state_with_twice_the_current_found_in_either_order(tmp_path, big):
    values, where = currents.measure_folder(make_run(tmp_path, big))
    for port, state in big.items():
        assert values[f"{port}_i_in_p_pin_ma"] == pytest.approx(2 * rms_ma(0.025), rel=1e-9)
        assert values[f"{port}_i_in_p_pin_state"] == state
        assert values[f"{port}_q_out_n_termination_state"] == state
    assert values["current_max_ma"] == pytest.approx(2 * rms_ma(0.025), rel=1e-9)
    assert where == f"a_i_in_p_pin in state {big['a']}"


def test_worst_of_unequal_values_in_both_orders():
    rising = np.linspace(1.0, 2.0, currents.STATES)
    assert currents.worst(rising) == (2.0, currents.STATES - 1)
    assert currents.worst(rising[::-1]) == (2.0, 0)
    with pytest.raises(measure.MeasureError):
        currents.worst(rising[:10])
    with pytest.raises(measure.MeasureError):
        currents.worst(np.full(currents.STATES, np.nan))


def test_spice_numbers():
    assert currents.number("0.9u") == pytest.approx(0.9e-6)
    assert currents.number("6e-6") == pytest.approx(6e-6)
    assert currents.number("1.5MEG") == pytest.approx(1.5e6)
    with pytest.raises(measure.MeasureError):
        currents.number("6um")


# Missing and garbled inputs

def test_missing_raw_file(tmp_path):
    make_run(tmp_path)
    (tmp_path / "currents_b.raw").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        currents.measure_folder(tmp_path)


def test_missing_netlist(tmp_path):
    make_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        currents.measure_folder(tmp_path)


def test_garbled_value(tmp_path):
    make_run(tmp_path)
    raw = tmp_path / "currents_a.raw"
    lines = raw.read_text().split("\n")
    index = next(n for n, line in enumerate(lines) if line.startswith("Values:")) + 3
    lines[index] = "\t4.2e-03,nonsense"
    raw.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="unreadable value"):
        currents.measure_folder(tmp_path)


def test_raw_file_cut_short(tmp_path):
    make_run(tmp_path)
    raw = tmp_path / "currents_a.raw"
    text = raw.read_text()
    raw.write_text(text[:len(text) - 200])
    with pytest.raises(measure.MeasureError):
        currents.measure_folder(tmp_path)


def test_state_missing(tmp_path):
    make_run(tmp_path)
    write_raw(tmp_path / "currents_b.raw", [plot_vectors("b", 1.0) for _ in range(currents.STATES - 1)])
    with pytest.raises(measure.MeasureError, match="63 plots"):
        currents.measure_folder(tmp_path)


def test_vector_missing(tmp_path):
    make_run(tmp_path)
    plots = [plot_vectors("a", 1.0) for _ in range(currents.STATES)]
    del plots[7]["v(xvm_q.in_p__2)"]
    write_raw(tmp_path / "currents_a.raw", plots)
    with pytest.raises(measure.MeasureError, match=re.escape("v(xvm_q.in_p__2)")):
        currents.measure_folder(tmp_path)


def test_wrong_port_driven(tmp_path):
    make_run(tmp_path)
    write_raw(tmp_path / "currents_b.raw", [plot_vectors("a", 1.0) for _ in range(currents.STATES)])
    with pytest.raises(measure.MeasureError, match="port b"):
        currents.measure_folder(tmp_path)


def test_termination_without_replica(tmp_path):
    make_run(tmp_path, cells=CELLS.replace("l=2.56u w=5.4u postsim=1\nX4", "l=2.56u w=4u postsim=1\nX4"))
    with pytest.raises(measure.MeasureError, match="no replica"):
        currents.measure_folder(tmp_path)


def test_pin_without_termination(tmp_path):
    make_run(tmp_path, cells=CELLS.replace("X4 vss__6 out_n vss rppd l=2.56u w=5.4u postsim=1\n", ""))
    with pytest.raises(measure.MeasureError, match="no rppd from out_n"):
        currents.measure_folder(tmp_path)


def test_termination_not_to_vss(tmp_path):
    make_run(tmp_path, cells=CELLS.replace("X2 in_n vss vss", "X2 in_n out_p vss"))
    with pytest.raises(measure.MeasureError, match="not to vss"):
        currents.measure_folder(tmp_path)


def test_main_exits_with_the_error(tmp_path, monkeypatch):
    make_run(tmp_path)
    (tmp_path / "currents_a.raw").write_text("")
    monkeypatch.setattr(sys, "argv", ["currents.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        currents.main()
    assert "currents:" in str(stop.value.code)


# The deck against the post

def test_deck_holds_the_replicas_and_the_pin_sources():
    deck = " ".join(currents.spice_lines(ROOT / "benches" / "currents.sp"))
    for replica, parameters in currents.REPLICAS.items():
        found = re.search(rf"\b{replica} 0 termination_replica w=(\S+) l=(\S+) postsim=(\S+)", deck)
        assert found, replica
        assert currents.number(found[1]) == pytest.approx(parameters["w"])
        assert currents.number(found[2]) == pytest.approx(parameters["l"])
        assert float(found[3]) == parameters["postsim"]
    for path in currents.PATHS:
        for pin in currents.PINS:
            assert re.search(rf"\bvpin_{path}_{pin} {path}_{pin} vm_{path}_{pin} dc 0\b", deck)
