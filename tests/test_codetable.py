"""Code table reading and enable mapping"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402


def sample_codes():
    return [(state, 63 - state, (state * 5) % 64, state // 2) for state in range(64)]


def write_sample(tmp_path):
    path = tmp_path / "table.mem"
    codetable.write(path, sample_codes(), ["test table"])
    return path


def test_round_trip(tmp_path):
    assert codetable.read(write_sample(tmp_path)) == sample_codes()


def test_word_layout():
    assert codetable.pack(1, 0, 0, 0) == 1 << 18
    assert codetable.pack(0, 1, 0, 0) == 1 << 12
    assert codetable.pack(0, 0, 1, 0) == 1 << 6
    assert codetable.pack(0, 0, 0, 63) == 0x00003F
    assert codetable.pack(63, 0, 0, 0) == 0xFC0000
    assert codetable.unpack(0xFC0FC5) == (63, 0, 63, 5)
    assert codetable.unpack(0x02F001) == (0, 47, 0, 1)


def test_pack_and_unpack_refuse_out_of_range():
    with pytest.raises(codetable.TableError, match="magnitudes of 0 to 63"):
        codetable.pack(64, 0, 0, 0)
    with pytest.raises(codetable.TableError, match="magnitudes of 0 to 63"):
        codetable.pack(0, -1, 0, 0)
    with pytest.raises(codetable.TableError, match="bits above bit 23"):
        codetable.unpack(1 << 24)
    with pytest.raises(codetable.TableError, match="bits above bit 23"):
        codetable.unpack(-1)


def test_net_codes_are_straight_less_crossed():
    assert codetable.net((40, 10, 3, 50)) == (30, -47)
    assert codetable.net((10, 40, 50, 3)) == (-30, 47)
    assert codetable.net((32, 32, 63, 63)) == (0, 0)


def test_one_pair_puts_positive_on_straight_and_negative_on_crossed():
    assert codetable.one_pair(5, -3) == (5, 0, 0, 3)
    assert codetable.one_pair(-63, 63) == (0, 63, 63, 0)
    assert codetable.one_pair(0, 0) == (0, 0, 0, 0)
    for value in range(-63, 64):
        assert codetable.net(codetable.one_pair(value, -value)) == (value, -value)


def test_one_pair_refuses_a_code_out_of_range():
    with pytest.raises(codetable.TableError, match="-63 to \\+63"):
        codetable.one_pair(64, 0)
    with pytest.raises(codetable.TableError):
        codetable.one_pair(0, -64)


def test_enables_of_a_bit_on_in_both_pairs():
    levels = codetable.enables((63, 63, 0, 1))
    assert levels["i_straight_n"] == [0] * 6
    assert levels["i_cross_n"] == [0] * 6
    assert levels["q_straight_n"] == [1] * 6
    assert levels["q_cross_n"] == [1, 1, 1, 1, 1, 0]


def test_enables_of_one_pair_codes():
    levels = codetable.enables(codetable.one_pair(63, -1))
    assert levels["i_straight_n"] == [0] * 6
    assert levels["i_cross_n"] == [1] * 6
    assert levels["q_straight_n"] == [1] * 6
    assert levels["q_cross_n"] == [1, 1, 1, 1, 1, 0]


def test_enable_vector_is_the_inverse_of_the_word():
    for code in sample_codes():
        word = codetable.pack(*code)
        assert codetable.enable_vector(code) == [1 - ((word >> bit) & 1) for bit in range(23, -1, -1)]


def test_enable_bit_order_is_high_first():
    levels = codetable.enables((32, 0, 0, 0))
    assert levels["i_straight_n"] == [0, 1, 1, 1, 1, 1]
    assert codetable.enable_names()[0] == "i_straight_n[5]"
    assert codetable.enable_names()[-1] == "q_cross_n[0]"


def test_missing_table(tmp_path):
    with pytest.raises(codetable.TableError, match="no such"):
        codetable.read(tmp_path / "absent.mem")


@pytest.mark.parametrize("word", ["0g0000", "1f80", "1000000", "fc 000"])
def test_garbled_word(tmp_path, word):
    path = write_sample(tmp_path)
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if not line.startswith("//"))
    lines[first] = word + lines[first][6:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(codetable.TableError, match="6-digit hex word"):
        codetable.read(path)


def test_short_table(tmp_path):
    path = write_sample(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(codetable.TableError, match="63 words, not 64"):
        codetable.read(path)


def test_long_table(tmp_path):
    path = write_sample(tmp_path)
    path.write_text(path.read_text() + "000000\n")
    with pytest.raises(codetable.TableError, match="65 words, not 64"):
        codetable.read(path)


def test_write_refuses_bad_codes_and_keeps_the_file(tmp_path):
    path = write_sample(tmp_path)
    before = path.read_text()
    with pytest.raises(codetable.TableError, match="63 codes"):
        codetable.write(path, sample_codes()[:-1], ["short"])
    bad = sample_codes()
    bad[9] = (0, 64, 0, 0)
    with pytest.raises(codetable.TableError, match="magnitudes"):
        codetable.write(path, bad, ["out of range"])
    assert path.read_text() == before


def test_table_lines_give_net_codes():
    assert codetable.entry(5, (10, 40, 63, 0)) == "2a8fc0  //  5  I 10 40 -30  Q 63  0 +63"


def test_product_table_reads():
    codes = codetable.read(ROOT / "rtl" / "code_table.mem")
    assert len(codes) == 64


def test_spice_vectors_follow_states():
    codes = [(0, 0, 0, 0)] * 64
    codes[1] = (1, 0, 0, 0)
    codes[2] = (1, 1, 0, 0)
    text = codetable.spice_vectors(codes)
    straight = next(line for line in text.splitlines() if line.startswith("compose table_i_straight_n_0 "))
    cross = next(line for line in text.splitlines() if line.startswith("compose table_i_cross_n_0 "))
    assert straight.split()[3:6] == ["1", "0", "0"]
    assert cross.split()[3:6] == ["1", "1", "0"]
