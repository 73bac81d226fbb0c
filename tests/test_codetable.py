"""Code table reading and enable mapping"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import codetable  # noqa: E402


def sample_codes():
    return [(state % 2, state, (state // 2) % 2, 63 - state) for state in range(64)]


def test_round_trip(tmp_path):
    path = tmp_path / "table.mem"
    codetable.write(path, sample_codes(), ["test table"])
    assert codetable.read(path) == sample_codes()


def test_word_layout():
    assert codetable.pack(1, 0, 0, 0) == 0x2000
    assert codetable.pack(0, 1, 0, 0) == 0x0080
    assert codetable.pack(0, 0, 1, 0) == 0x0040
    assert codetable.pack(0, 0, 0, 63) == 0x003F
    assert codetable.unpack(0x2FC0 | 5) == (1, 31, 1, 5)


def test_enables_of_positive_and_negative_codes():
    levels = codetable.enables((0, 63, 1, 1))
    assert levels["i_straight_n"] == [0] * 6
    assert levels["i_cross_n"] == [1] * 6
    assert levels["q_straight_n"] == [1] * 6
    assert levels["q_cross_n"] == [1, 1, 1, 1, 1, 0]


def test_enable_bit_order_is_high_first():
    levels = codetable.enables((0, 32, 0, 0))
    assert levels["i_straight_n"] == [0, 1, 1, 1, 1, 1]
    assert codetable.enable_names()[0] == "i_straight_n[5]"
    assert codetable.enable_names()[-1] == "q_cross_n[0]"


def test_missing_table(tmp_path):
    with pytest.raises(codetable.TableError, match="no such"):
        codetable.read(tmp_path / "absent.mem")


def test_garbled_word(tmp_path):
    path = tmp_path / "table.mem"
    codetable.write(path, sample_codes(), ["test"])
    path.write_text(path.read_text().replace("0f80", "0g80", 1) if "0f80" in path.read_text() else path.read_text() + "zz12\n")
    with pytest.raises(codetable.TableError):
        codetable.read(path)


def test_short_table(tmp_path):
    path = tmp_path / "table.mem"
    codetable.write(path, sample_codes(), ["test"])
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(codetable.TableError, match="63 words"):
        codetable.read(path)


def test_spice_vectors_follow_states():
    codes = [(0, 0, 0, 0)] * 64
    codes[1] = (0, 1, 0, 0)
    text = codetable.spice_vectors(codes)
    line = next(line for line in text.splitlines() if line.startswith("compose table_i_straight_n_0 "))
    assert line.split()[3:5] == ["1", "0"]
