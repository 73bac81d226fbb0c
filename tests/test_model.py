"""Model bench fitting and figures"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

OMEGA = 2 * np.pi * model.CENTRE_HZ
IN_P, IN_N, OUT_P, OUT_N = range(4)


def branch(y, a, b, value):
    y[a, a] += value
    y[b, b] += value
    y[a, b] -= value
    y[b, a] -= value


def shunt(y, a, value):
    y[a, a] += value


def scattering(y, z0=model.Z0):
    unit = np.eye(4)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def known_parameters():
    """Unequal values for every bit and kind, with each kind's off branch shared by on conductance."""
    parameters = {"gnode_in": 20e-3, "cnode_in": 18e-15, "gnode_out": 10e-3, "cnode_out": 23e-15,
                  "gpair_in": 1e-6, "cpair_in": 2e-15, "gpair_out": 2e-6, "cpair_out": 3.5e-15}
    for kind, scale in (("straight", 1.0), ("cross", 1.1)):
        for bit in range(model.BITS):
            weight = 2 ** bit / 63
            parameters[f"gon_{kind}_{bit}"] = scale * 26e-3 * weight
            parameters[f"goff_{kind}_{bit}"] = -scale * 30e-6 * weight
            parameters[f"con_{kind}_{bit}"] = scale * 6e-15 * weight
            parameters[f"coff_{kind}_{bit}"] = scale * 5e-15 * weight
            parameters[f"cin_{kind}_{bit}"] = (0.05 + 0.03 * bit) * 1e-15
            parameters[f"cout_{kind}_{bit}"] = (0.05 + 0.045 * bit) * 1e-15
            parameters[f"cgate_{kind}_{bit}"] = (0.01 + 0.05 * bit) * 1e-15 * scale
    return parameters


def vm_admittance(parameters, on=None):
    """Y of the model's equations with every pair off, or with one (kind, bit) pair on."""
    y = np.zeros((4, 4), dtype=complex)
    for node, side in ((IN_P, "in"), (IN_N, "in"), (OUT_P, "out"), (OUT_N, "out")):
        shunt(y, node, parameters[f"gnode_{side}"] + 1j * OMEGA * parameters[f"cnode_{side}"])
    branch(y, IN_P, IN_N, parameters["gpair_in"] + 1j * OMEGA * parameters["cpair_in"])
    branch(y, OUT_P, OUT_N, parameters["gpair_out"] + 1j * OMEGA * parameters["cpair_out"])
    ends = {"straight": ((IN_P, OUT_P), (IN_N, OUT_N)), "cross": ((IN_P, OUT_N), (IN_N, OUT_P))}
    for kind in model.KINDS:
        for bit in range(model.BITS):
            state = "on" if on == (kind, bit) else "off"
            value = parameters[f"g{state}_{kind}_{bit}"] + 1j * OMEGA * parameters[f"c{state}_{kind}_{bit}"]
            for a, b in ends[kind]:
                branch(y, a, b, value)
            if state == "on":
                for a, b in ends[kind]:
                    shunt(y, a, 1j * OMEGA * parameters[f"cin_{kind}_{bit}"])
                    shunt(y, b, 1j * OMEGA * parameters[f"cout_{kind}_{bit}"])
                # the gate coupling joins the middles of the two channels, which puts a quarter of it
                # across each pair of their ends and takes a quarter off each channel
                (a_p, b_p), (a_n, b_n) = ends[kind]
                quarter = 0.25 * 1j * OMEGA * parameters[f"cgate_{kind}_{bit}"]
                for x, y_node in ((a_p, a_n), (a_p, b_n), (b_p, a_n), (b_p, b_n)):
                    branch(y, x, y_node, quarter)
                for x, y_node in ends[kind]:
                    branch(y, x, y_node, -quarter)
    return y


# Admittance and fit

def test_admittance_gives_back_a_known_network():
    expected = np.zeros((4, 4), dtype=complex)
    branch(expected, IN_P, OUT_P, 5e-3 + 1j * OMEGA * 3e-15)
    for node in range(4):
        shunt(expected, node, 20e-3 + 1j * OMEGA * 10e-15)
    found = model.admittance(scattering(expected))
    assert -found[IN_P, OUT_P].real == pytest.approx(5e-3, rel=1e-9)
    assert -found[IN_P, OUT_P].imag / OMEGA == pytest.approx(3e-15, rel=1e-9)
    assert found[IN_N, IN_N].real == pytest.approx(20e-3, rel=1e-9)
    assert found[IN_N, IN_N].imag / OMEGA == pytest.approx(10e-15, rel=1e-9)
    assert np.allclose(model.admittance(scattering(vm_admittance(known_parameters(), ("cross", 2)))),
                       vm_admittance(known_parameters(), ("cross", 2)), rtol=1e-9, atol=1e-12)


def test_fit_gives_back_every_parameter():
    parameters = known_parameters()
    y_off = vm_admittance(parameters)
    y_on = {(kind, bit): vm_admittance(parameters, (kind, bit)) for kind in model.KINDS for bit in range(model.BITS)}
    fitted, unexplained = model.fit_parameters(y_off, y_on)
    for name, value in parameters.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-21), name
    assert max(unexplained.values()) < 1e-9


def test_fit_keeps_input_and_output_nodes_apart():
    parameters = known_parameters()
    parameters["cin_cross_3"], parameters["cout_cross_3"] = 0.9e-15, 0.1e-15
    y_off = vm_admittance(parameters)
    y_on = {(kind, bit): vm_admittance(parameters, (kind, bit)) for kind in model.KINDS for bit in range(model.BITS)}
    fitted, _ = model.fit_parameters(y_off, y_on)
    assert fitted["cin_cross_3"] == pytest.approx(0.9e-15, rel=1e-6)
    assert fitted["cout_cross_3"] == pytest.approx(0.1e-15, rel=1e-6)


def test_fit_reports_what_it_cannot_explain():
    parameters = known_parameters()
    y_off = vm_admittance(parameters)
    y_on = {(kind, bit): vm_admittance(parameters, (kind, bit)) for kind in model.KINDS for bit in range(model.BITS)}
    stray = np.zeros((4, 4), dtype=complex)
    branch(stray, IN_P, OUT_P, 1e-3)
    y_on[("straight", 2)] = y_on[("straight", 2)] + stray
    _, unexplained = model.fit_parameters(y_off, y_on)
    assert max(unexplained, key=unexplained.get) == ("straight", 2)
    assert unexplained[("straight", 2)] > 0.1


def test_fit_refuses_a_missing_pair_or_a_dead_switch():
    parameters = known_parameters()
    y_off = vm_admittance(parameters)
    y_on = {(kind, bit): vm_admittance(parameters, (kind, bit)) for kind in model.KINDS for bit in range(model.BITS)}
    partial = dict(y_on)
    del partial[("cross", 0)]
    with pytest.raises(model.ModelError):
        model.fit_parameters(y_off, partial)
    y_on[("cross", 4)] = y_off
    with pytest.raises(model.ModelError):
        model.fit_parameters(y_off, y_on)


def test_fit_gives_a_dead_pair_no_share_of_the_off_branch():
    parameters = known_parameters()
    parameters["gon_straight_2"] = parameters["goff_straight_2"] = parameters["coff_straight_2"] = 0.0
    parameters["con_straight_2"] = 0.02e-15
    y_off = vm_admittance(parameters)
    y_on = {(kind, bit): vm_admittance(parameters, (kind, bit)) for kind in model.KINDS for bit in range(model.BITS)}
    fitted, _ = model.fit_parameters(y_off, y_on)
    assert fitted["gon_straight_2"] == pytest.approx(0.0, abs=1e-12)
    assert fitted["coff_straight_2"] == pytest.approx(0.0, abs=1e-21)
    assert fitted["gon_straight_3"] == pytest.approx(parameters["gon_straight_3"], rel=1e-6)


def test_admittance_refuses_a_garbled_matrix():
    with pytest.raises(model.ModelError):
        model.admittance(np.zeros((3, 3)))
    with pytest.raises(model.ModelError):
        model.admittance(np.full((4, 4), np.nan))


def test_modulation_gives_back_a_known_curve():
    volts = np.array(model.BIAS_VOLTS)
    conductance = 13e-3 * (1 - 0.9 * volts - 0.3 * volts ** 2)
    linear, square = model.fit_modulation(volts, conductance)
    assert linear == pytest.approx(-0.9, rel=1e-6)
    assert square == pytest.approx(-0.3, rel=1e-6)


def test_modulation_refuses_a_garbled_sweep():
    with pytest.raises(model.ModelError):
        model.fit_modulation([0.1, 0.2, 0.3], [1.0, 0.9, 0.8])
    with pytest.raises(model.ModelError):
        model.fit_modulation([0.0, 0.1], [1.0, 0.9])
    with pytest.raises(model.ModelError):
        model.fit_modulation([-0.1, 0.0, 0.1], [1.0, np.nan, 0.8])


# Figures

def test_comparison_of_a_known_phase_offset():
    transistors = np.exp(1j * np.deg2rad(np.arange(64) * 5.625)) * 0.1
    figures = model.comparison(transistors * np.exp(1j * np.deg2rad(0.5)), transistors)
    assert figures["phase_diff_rms_deg"] == pytest.approx(0.5, abs=1e-9)
    assert figures["phase_diff_mean_deg"] == pytest.approx(0.5, abs=1e-9)
    lagging = model.comparison(transistors * np.exp(-1j * np.deg2rad(0.5)), transistors)
    assert lagging["phase_diff_mean_deg"] == pytest.approx(-0.5, abs=1e-9)


def test_comparison_keeps_the_offset_and_finds_the_worst_state_in_both_orders():
    transistors = np.full(4, 0.1 + 0j)
    phases = np.array([1.0, -3.0, 2.0, 0.0])
    figures = model.comparison(transistors * np.exp(1j * np.deg2rad(phases)), transistors)
    assert figures["phase_diff_rms_deg"] == pytest.approx(np.sqrt(np.mean(phases ** 2)))
    assert figures["phase_diff_max_deg"] == pytest.approx(3.0)
    assert figures["phase_diff_worst_state"] == 1
    reverse = model.comparison(transistors * np.exp(1j * np.deg2rad(phases[::-1])), transistors)
    assert reverse["phase_diff_max_deg"] == pytest.approx(3.0)
    assert reverse["phase_diff_worst_state"] == 2


def test_comparison_of_a_known_gain_difference():
    transistors = np.full(8, 0.1 + 0.05j)
    gains = np.array([0.5, -1.0, 0, 0, 0, 0, 0, 0])
    figures = model.comparison(transistors * 10 ** (gains / 20), transistors)
    assert figures["gain_diff_max_db"] == pytest.approx(1.0)
    assert figures["gain_diff_rms_db"] == pytest.approx(np.sqrt(np.mean(gains ** 2)))


def test_comparison_refuses_missing_or_dead_states():
    with pytest.raises(model.ModelError):
        model.comparison(np.ones(64), np.ones(63))
    with pytest.raises(model.ModelError):
        model.comparison(np.zeros(4), np.ones(4))


# Netlists

NETLIST = """* cells
.subckt vm in_p in_n out_p out_n s5 vdd vss
x1 in_p s5 out_p vss sg13_lv_nmos w=1u l=0.13u
.ends vm

.subckt qhyb in_p in_n i_p i_n q_p q_n vss
r1 in_p i_p 1
.ends qhyb
"""


def test_netlist_loses_the_vm_alone():
    text = model.without_subckt(NETLIST, "vm")
    assert ".subckt vm " not in text
    assert ".subckt qhyb" in text and ".ends qhyb" in text


def test_netlist_without_a_vm_or_with_two_fails():
    with pytest.raises(model.ModelError):
        model.without_subckt(NETLIST.replace("vm", "vx"), "vm")
    with pytest.raises(model.ModelError):
        model.without_subckt(NETLIST + NETLIST, "vm")


def test_model_card_refuses_an_unknown_parameter():
    with pytest.raises(model.ModelError):
        model.model_card({"gon_straight_6": 1e-3})


def test_block_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_sparameters(tmp_path / "block.txt", len(model.block_states()))
    (tmp_path / "block.txt").write_text("1 2 3\n4 5 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_sparameters(tmp_path / "block.txt", len(model.block_states()))


# Compiled model in ngspice

def test_compiled_model_matches_its_equations(tmp_path):
    assert model.OSDI.is_file(), f"{model.OSDI} is missing; run make model"
    parameters = known_parameters()
    enables = model.enable_names()
    sources = "\n".join(f"ve_{name} {name} 0 dc {{vdd}}" for name in enables)
    runs = []
    for on in (None, ("cross", 3), ("straight", 5)):
        lines = [f"alter ve_{name} dc = {0 if on and name == f'{on[0]}_n_{on[1]}' else 1.2}" for name in enables]
        lines.append(f"sp lin 1 {model.CENTRE_HZ:.6g} {model.CENTRE_HZ:.6g}")
        lines.append("wrdata s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 "
                     "S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4")
        runs.append("\n".join(lines))
    deck = f"""* compiled vm
{model.OSDI_PREAMBLE.format(osdi=model.OSDI)}
.param vdd=1.2
{model.model_card(parameters)}
vin_p in_p 0 dc 0 ac 1 portnum 1 z0 50
vin_n in_n 0 dc 0 ac 1 portnum 2 z0 50
vout_p out_p 0 dc 0 ac 1 portnum 3 z0 50
vout_n out_n 0 dc 0 ac 1 portnum 4 z0 50
vsup vdd 0 1.2
{sources}
xdut in_p in_n out_p out_n {' '.join(enables)} vdd 0 vm
.control
set appendwrite
{chr(10).join(runs)}
.endc
.end
"""
    (tmp_path / "vm.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "vm.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    _, single = measure.read_sparameters(tmp_path / "s.txt", 3)
    for (on, each) in zip((None, ("cross", 3), ("straight", 5)), single):
        assert np.allclose(model.admittance(each[0]), vm_admittance(parameters, on), rtol=1e-6, atol=1e-9), on


# Long sweeps

def band_transfer(errors_deg, frequencies=3):
    states = np.arange(64)
    angles = np.deg2rad(states * 5.625 + 17.0 + np.asarray(errors_deg))
    return np.repeat((0.1 * np.exp(1j * angles))[:, None], frequencies, axis=1)


def test_band_errors_of_a_known_phase_error():
    errors = np.zeros(64)
    errors[[3, 40]] = [2.0, -2.0]
    rows = model.band_errors([27e9, 28e9, 29e9], band_transfer(errors))
    assert [row[0] for row in rows] == [27e9, 28e9, 29e9]
    assert rows[1][1] == pytest.approx(np.sqrt(8 / 64), rel=1e-6)
    assert rows[1][2] == pytest.approx(0.0, abs=1e-9)
    assert rows[1][3] == pytest.approx(-20.0, abs=1e-9)


def test_band_errors_refuse_a_short_table():
    with pytest.raises(model.ModelError):
        model.band_errors([28e9], band_transfer(np.zeros(64), 1)[:63])


def write_sweep(folder, corner, rows, points=None):
    path = folder / "spec" / "modelsweep" / corner / model.SWEEP_NAME
    path.parent.mkdir(parents=True)
    model.write_band(path, rows)
    points = points or {state: 12.0 + 0.01 * state for state in range(64)}
    model.write_compression(path.parent / model.COMPRESSION_NAME, points, 25.0)


def test_record_takes_the_worst_frequency_of_each_corner(tmp_path):
    tt_points = {state: 15.0 for state in range(64)}
    tt_points.update({5: 4.0, 60: None})
    hot_points = {state: 15.0 for state in range(64)}
    hot_points.update({5: 9.0, 60: 6.5})
    write_sweep(tmp_path, "tt", [(26e9, 3.0, 0.2, -20), (28e9, 0.5, 0.1, -19), (30e9, 1.0, 0.4, -19)], tt_points)
    write_sweep(tmp_path, "ss_hot", [(26e9, 1.0, 0.4, -21), (28e9, 4.5, 0.1, -20), (30e9, 2.0, 0.2, -20)],
                hot_points)
    text = tmp_path / "record.txt"
    model.record(tmp_path, ["tt", "ss_hot"], text, tmp_path / "record.png", "test")
    lines = {line.split()[0]: line.split() for line in text.read_text().splitlines()[7:9]}
    assert lines["tt"][1:7] == ["0.500", "0.100", "3.000", "26.00", "0.400", "30.00"]
    assert lines["ss_hot"][1:7] == ["4.500", "0.100", "4.500", "28.00", "0.400", "26.00"]
    assert "phase meets" in " ".join(lines["tt"]) and "band MISSES" in " ".join(lines["tt"])
    assert "phase MISSES" in " ".join(lines["ss_hot"])
    compression = {line.split()[0]: line.split() for line in text.read_text().splitlines()
                   if line.split()[:1] in (["tt"], ["ss_hot"]) and "p1db" in line}
    assert compression["tt"][1:3] == ["4.00", "5"] and compression["tt"][4] == "1"
    assert "p1db MISSES" in " ".join(compression["tt"])
    assert compression["ss_hot"][1:3] == ["6.50", "60"] and compression["ss_hot"][4] == "0"
    assert "p1db meets" in " ".join(compression["ss_hot"])
    assert (tmp_path / "record.png").stat().st_size > 1000


def test_compression_record_round_trip_and_garbled_rows(tmp_path):
    points = {state: 10.0 + state / 10 for state in range(64)}
    points[7] = None
    path = tmp_path / "compression.csv"
    model.write_compression(path, points, 24.8)
    found = model.read_compression(path)
    assert found[3] == (10.3, False)
    assert found[7] == (24.8, True)
    path.write_text(path.read_text().replace("\n12,", "\n12,x"))
    with pytest.raises(model.ModelError):
        model.read_compression(path)
    model.write_compression(path, {state: 10.0 for state in range(63)}, 24.8)
    with pytest.raises(model.ModelError):
        model.read_compression(path)
    with pytest.raises(model.ModelError):
        model.read_compression(tmp_path / "missing.csv")


def test_record_of_a_missing_or_garbled_corner_fails(tmp_path):
    write_sweep(tmp_path, "tt", [(26e9, 3.0, 0.2, -20), (28e9, 0.5, 0.1, -19)])
    with pytest.raises(model.ModelError):
        model.record(tmp_path, ["tt", "ff_hot"], tmp_path / "r.txt", tmp_path / "r.png", "test")
    path = tmp_path / "spec" / "modelsweep" / "ff_hot" / model.SWEEP_NAME
    path.parent.mkdir(parents=True)
    path.write_text("frequency_hz,phase_rms_deg,gain_rms_db,gain_mean_db\n26e9,1.0,0.1\n28e9,x,0.1,-20\n")
    with pytest.raises(model.ModelError):
        model.record(tmp_path, ["tt", "ff_hot"], tmp_path / "r.txt", tmp_path / "r.png", "test")
    assert not (tmp_path / "r.txt").exists()
