# ---------------------------------------------------------------------------
# test_prbs.py    PRBS streams and TX pattern
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from toulane import prbs


def test_prbs7_period_is_127():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits_from_all_ones():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs.prbs7(16, 0x7F).tolist() == expected


def test_prbs7_recurrence():
    bits = prbs.prbs7(300, 0x55)
    for n in range(7, 300):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_prbs7_has_64_ones_per_period():
    assert int(prbs.prbs7(127).sum()) == 64


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)


def test_alignment_word_bits_and_rotations():
    assert prbs.word_bits(prbs.ALIGN_WORD).tolist() == [1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    assert len(set(prbs.rotations(prbs.ALIGN_WORD))) == 16


def test_pattern_sections_and_words():
    pattern = prbs.tx_pattern(400, 176)
    assert pattern.lock_bits == 176 and pattern.align_bits == 48 and pattern.check_bits == 176
    assert pattern.bits[:176].tolist() == prbs.prbs7(176, prbs.LOCK_SEED).tolist()
    assert pattern.bits[176:192].tolist() == prbs.word_bits(prbs.ALIGN_WORD).tolist()
    words = pattern.words()
    assert len(words) == 50
    assert words[22] == 0x35 and words[23] == 0x0F


def test_pattern_too_short_fails():
    with pytest.raises(ValueError):
        prbs.tx_pattern(352, 176)


def test_state_file_steps_and_holds():
    text = prbs.state_file([0x01, 0x80])
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0].split()[:9] == ["0", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "0s"]
    assert lines[0].endswith("-> 1")
    assert lines[2].split()[8] == "1s" and lines[2].endswith("-> 1")


def test_pwl_edges_start_at_bit_boundaries():
    points = prbs.bits_pwl([0, 1, 1, 0], 0.5, 2.0, 0.1, 0.0, 1.8)
    assert points == [(0.0, 0.0), (2.5, 0.0), (2.6, 1.8), (3.5, 1.8), (3.6, 0.0)]
