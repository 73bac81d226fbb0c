"""Code table search over corners, on synthetic vector modulators"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl"))

import code_table  # noqa: E402
import codetable  # noqa: E402


def paths(scale, turn, squeeze, quadrature_db=0.0):
    """Each path alone: a compressing transfer, Q leading I by 90 degrees."""
    x = code_table.SIGNED / 63.0
    shape = np.sign(x) * np.abs(x) / (1 + squeeze * np.abs(x))
    i_sweep = scale * np.exp(1j * turn) * shape + 1e-3
    q_sweep = 1j * scale * 10 ** (quadrature_db / 20) * np.exp(1j * turn) * shape + 1e-3
    return i_sweep, q_sweep


def grid(*corners):
    return np.array([code_table.candidate_grid(*paths(*corner)) for corner in corners])


MILD = (0.10, 0.0, 0.1)
HARD = (0.07, 0.4, 0.6, 0.8)


def test_one_ideal_corner_gives_a_fine_table():
    chosen, costs = code_table.search(grid(MILD), rounds=0)
    transfer = grid(MILD)[0, chosen]
    phase, gain = code_table.figures(transfer)
    assert phase < 0.5 and gain < 0.1
    assert costs[0] == pytest.approx(phase / 4 + gain / 1.5)


def test_states_turn_in_order():
    chosen, _ = code_table.search(grid(MILD), rounds=0)
    angles = np.rad2deg(np.angle(grid(MILD)[0, chosen]))
    steps = (np.diff(angles) + 180) % 360 - 180
    assert np.allclose(steps, codetable.STEP_DEG, atol=2.0)


def test_minimax_lowers_the_worst_corner_in_either_order():
    both = grid(MILD, HARD)
    one, _ = code_table.search(both[:1], rounds=0)
    alone = max(code_table.cost(both[corner, one]) for corner in range(2))
    for order in ([0, 1], [1, 0]):
        chosen, costs = code_table.search(both[order])
        assert costs.max() < 0.9 * alone
        assert costs.max() == pytest.approx(max(code_table.cost(both[corner, chosen]) for corner in range(2)))


def test_corrections_move_the_choice():
    candidates = grid(MILD)
    chosen, _ = code_table.search(candidates, rounds=0)
    # A measured transfer 20% larger than superposition in every state looks like a gain the search undoes
    corrections = 0.2 * candidates[:, chosen] * (np.arange(64) % 2)
    corrected, _ = code_table.search(candidates, corrections[None, 0], rounds=0)
    assert (corrected != chosen).sum() >= 16


def test_transfer_file_round_trip(tmp_path):
    rows = [("i", code, complex(code, -code)) for code in code_table.SIGNED]
    code_table.write_transfers(tmp_path / "sweep.csv", rows)
    read = code_table.read_transfers(tmp_path / "sweep.csv", ("i",))
    assert read["i"][-63] == complex(-63, 63)


def test_garbled_and_missing_files(tmp_path):
    with pytest.raises(code_table.SearchError, match="missing"):
        code_table.read_transfers(tmp_path / "absent.csv", ("i",))
    (tmp_path / "bad.csv").write_text("path,code,real,imag\ni,3,zero,1\n")
    with pytest.raises(code_table.SearchError, match="unreadable"):
        code_table.read_transfers(tmp_path / "bad.csv", ("i",))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(code_table.SearchError, match="not a transfer file"):
        code_table.read_transfers(tmp_path / "other.csv", ("i",))


def test_a_missing_corner_stops_the_search(tmp_path):
    folder = tmp_path / "spec" / "codesweep" / "tt"
    folder.mkdir(parents=True)
    rows = [(path, code, value) for path, sweep in zip("iq", paths(*MILD)) for code, value in zip(code_table.SIGNED, sweep)]
    code_table.write_transfers(folder / code_table.SWEEP_NAME, rows)
    assert code_table.load_sweeps(tmp_path, ["tt"]).shape == (1, 127 * 127)
    with pytest.raises(code_table.SearchError, match="ss_cold"):
        code_table.load_sweeps(tmp_path, ["tt", "ss_cold"])
    rows = [row for row in rows if not (row[0] == "q" and row[1] == 5)]
    code_table.write_transfers(folder / code_table.SWEEP_NAME, rows)
    with pytest.raises(code_table.SearchError, match="lacks codes"):
        code_table.load_sweeps(tmp_path, ["tt"])


def test_the_largest_radius_near_the_least_cost_is_kept(monkeypatch):
    # A compressing corner favours small codes: the search must not shrink the constellation for a few percent
    both = grid(MILD, HARD)
    reach = np.abs(both[0]).max()
    monkeypatch.setattr(code_table, "RADIUS_SLACK", 0.0)
    tight, tight_costs = code_table.search(both, rounds=0)
    monkeypatch.setattr(code_table, "RADIUS_SLACK", 0.2)
    kept, kept_costs = code_table.search(both, rounds=0)
    assert np.mean(np.abs(both[0, kept])) > 1.2 * np.mean(np.abs(both[0, tight]))
    assert np.mean(np.abs(both[0, kept])) / reach > 0.6
    assert kept_costs.max() <= 1.2 * tight_costs.max() + 1e-9


def rule_breaks(chosen):
    """Sign, order and monotonic breaks of a table, by the rules of the decoder testbench."""
    i_values, q_values = code_table.code_values(chosen)
    angles = np.arange(len(chosen)) * codetable.STEP_DEG
    breaks = 0
    for state, angle in enumerate(angles):
        breaks += not code_table.allowed(i_values[state:state + 1], q_values[state:state + 1], angle)[0]
        following = (state + 1) % len(chosen)
        steps = code_table.monotonic(chosen[state:state + 1], chosen[following:following + 1],
                                     angles[[state, following]])
        breaks += not steps[0, 0]
    return breaks


def test_a_wobbling_gain_still_gives_a_monotonic_table():
    # Odd codes 3% strong: the free pick would step |I| back and forth near the axes
    candidates = grid(MILD)
    wobble = 1 + 0.03 * (np.abs(code_table.SIGNED) % 2)
    i_sweep, q_sweep = paths(*MILD)
    wobbled = code_table.candidate_grid(i_sweep * wobble, q_sweep * wobble)[None, :]
    for each in (candidates, wobbled):
        chosen, _ = code_table.search(each, rounds=0)
        assert rule_breaks(chosen) == 0


def test_monotonic_steps_follow_the_quadrant():
    count = len(code_table.SIGNED)
    index = lambda i_value, q_value: (i_value + 63) * count + (q_value + 63)
    # First quadrant: |I| falls and |Q| rises; second: the reverse
    first = np.array([index(40, 10)])
    second = np.array([index(38, 12), index(42, 12)])
    assert list(code_table.monotonic(first, second, np.array([10.0, 15.0]))[0]) == [True, False]
    assert list(code_table.monotonic(second, first, np.array([100.0, 105.0]))[:, 0]) == [True, False]
    # A step across an axis is free
    assert code_table.monotonic(first, second, np.array([357.0 - 5.0, 357.0 + 5.0 - 360])).all() == (
        not (code_table.quadrants(352.0) & code_table.quadrants(2.0)))


def test_signs_and_order_follow_the_angle():
    assert code_table.allowed(np.array([40, -40, 10]), np.array([10, 10, 40]), 20.0).tolist() == [True, False, False]
    assert code_table.allowed(np.array([-10, -40]), np.array([-40, -10]), 250.0).tolist() == [True, False]
    # On an axis the vanishing component may take either sign
    assert code_table.allowed(np.array([50, 50]), np.array([1, -1]), 0.0).tolist() == [True, True]


def test_no_monotonic_path_is_reported():
    count = len(code_table.SIGNED)
    index = lambda i_value, q_value: (i_value + 63) * count + (q_value + 63)
    angles = np.arange(64) * codetable.STEP_DEG
    # Only |I| = 50 at state 1 and 60 at state 2, in the first quadrant where |I| must fall
    options = [np.array([index(50, 0)])] + [np.array([index(50, 1)]), np.array([index(60, 2)])] + \
        [np.array([index(30, 30)])] * 61
    costs = [np.zeros(1)] * 64
    assert code_table.ordered(options, costs, angles) is None


def choice_of_pairs():
    """Each net code on a pair with both sides on below full scale, so the two magnitudes differ from it."""
    return {int(net): ((net + 10, 10) if 0 <= net <= 53 else (63, 63 - net) if net > 53 else (10, 10 - net) if net >= -53
                       else (63 + net, 63)) for net in code_table.SIGNED}


def test_net_codes_go_on_their_chosen_pairs():
    print("a net code pair maps through the choice, and the table's codes map back to the same candidates")
    choice = choice_of_pairs()
    assert code_table.code_of(5, -7, choice) == (15, 10, 10, 17)
    count = len(code_table.SIGNED)
    indices = np.array([(5 + 63) * count + (-7 + 63), (63 + 63) * count + 63])
    codes = code_table.pairs(indices, choice)
    assert codes[1] == (63, 0, 10, 10)
    assert list(code_table.indices_of(codes)) == list(indices)


def test_record_prints_the_port_impedance_of_each_state(tmp_path):
    print("the record gives each state's I and Q pair and their impedances, and the largest reflection")
    choice = choice_of_pairs()
    codes = [code_table.code_of(63 if state < 32 else -63, 0, choice) for state in range(64)]
    table = tmp_path / "table.mem"
    codetable.write(table, codes, ["test table"])
    verify = tmp_path / "verify" / "spec" / "codeverify" / "tt"
    verify.mkdir(parents=True)
    transfers = 0.2 * np.exp(1j * np.deg2rad(np.arange(64) * codetable.STEP_DEG))
    code_table.write_transfers(verify / code_table.VERIFY_NAME, [("state", state, value) for state, value in enumerate(transfers)])
    sweep = tmp_path / "sweep" / "spec" / "codesweep" / "tt"
    sweep.mkdir(parents=True)
    rows = [(side, int(net), complex(50 + (10 if net == 0 else 0), -5)) for net in code_table.SIGNED for side in ("in", "out")]
    code_table.write_transfers(sweep / code_table.IMPEDANCE_NAME, rows)
    output = tmp_path / "record.txt"
    code_table.record(tmp_path / "verify", ["tt"], table, output, tmp_path / "sweep")
    text = output.read_text()
    assert "full scale 50.00-5.00j in" in text
    # Q at net 0 sits at 60 - j5 ohm against 50 - j5: a reflection of 10 / (110 - j10)
    assert "largest reflection of a state's pair against full scale 0.0905" in text
    rows = [line.split() for line in text.splitlines() if line.strip().startswith("40 ")]
    assert rows and rows[0][1:3] == ["0", "63"] and rows[0][5:7] == ["10", "10"]
    (sweep / code_table.IMPEDANCE_NAME).write_text("path,code,real,imag\nin,0,1,0\n")
    with pytest.raises(code_table.SearchError, match="lacks net codes"):
        code_table.record(tmp_path / "verify", ["tt"], table, output, tmp_path / "sweep")
