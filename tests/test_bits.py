"""Tests of logic levels and of the place-counting rule."""

import math

import pytest

from bidrow.bits import Read, count_places, logic_level, place_status
from bidrow.waveform import MeasureError


def bits_of(value):
    return tuple((value >> b) & 1 for b in range(8))


def checker(word):
    return 0x55 if word % 2 == 0 else 0xAA


def clean_reads():
    reads = [Read("checker", w, checker(w), bits_of(checker(w))) for w in range(32)]
    reads += [Read("inverse", w, 0xFF ^ checker(w), bits_of(0xFF ^ checker(w))) for w in range(32)]
    return reads


def flip(read, bit):
    observed = list(read.observed)
    observed[bit] = 1 - observed[bit]
    return Read(read.pattern, read.word, read.expected, tuple(observed))


def test_logic_level_thresholds_follow_vdd():
    assert logic_level(1.27, 1.8) == 1
    assert logic_level(1.25, 1.8) is None  # below 0.7 * 1.8 = 1.26
    assert logic_level(0.53, 1.8) == 0
    assert logic_level(0.55, 1.8) is None  # above 0.3 * 1.8 = 0.54
    assert logic_level(0.9, 1.8) is None
    # The same voltages at another supply.
    assert logic_level(1.0, 1.2) == 1  # above 0.84
    assert logic_level(0.5, 1.5) is None  # above 0.45
    assert logic_level(-0.05, 1.8) == 0
    assert logic_level(1.9, 1.8) == 1


def test_logic_level_errors():
    with pytest.raises(MeasureError):
        logic_level(math.nan, 1.8)
    with pytest.raises(MeasureError):
        logic_level(1.0, 0.0)
    with pytest.raises(MeasureError):
        logic_level(1.0, math.nan)


def test_all_right_gives_512():
    assert count_places(clean_reads(), ("checker", "inverse")) == 512
    assert count_places(clean_reads(), "checker") == 256


def test_one_wrong_bit_in_one_read_gives_511():
    reads = clean_reads()
    reads[37] = flip(reads[37], 5)
    assert count_places(reads, ("checker", "inverse")) == 511


def test_pattern_read_twice_with_one_wrong_bit_gives_511():
    first = clean_reads()
    second = clean_reads()
    second[3] = flip(second[3], 0)
    assert count_places(first + second, ("checker", "inverse")) == 511
    # Order of the reads does not matter.
    assert count_places(second + first, ("checker", "inverse")) == 511
    # Read twice, all right: still 512, not 1024.
    assert count_places(first + clean_reads(), ("checker", "inverse")) == 512


def test_undecided_level_counts_as_wrong():
    reads = clean_reads()
    observed = list(reads[0].observed)
    observed[7] = None
    reads[0] = Read("checker", 0, reads[0].expected, tuple(observed))
    assert count_places(reads, ("checker", "inverse")) == 511


def test_place_never_read_is_not_counted():
    reads = [r for r in clean_reads() if not (r.pattern == "inverse" and r.word == 9)]
    assert count_places(reads, ("checker", "inverse")) == 504
    assert len(place_status(reads)) == 504


def test_unique_pattern_counted_apart():
    values = [(w * 37 + 11) & 0xFF for w in range(32)]
    unique = [Read("unique", w, v, bits_of(v)) for w, v in enumerate(values)]
    unique[4] = flip(unique[4], 2)
    reads = clean_reads() + unique
    assert count_places(reads, "unique") == 255
    assert count_places(reads, ("checker", "inverse")) == 512


def test_expected_bit_order_is_lsb_first():
    # Expected 0x01 means q0 high and the rest low; the mirror image is wrong in two places.
    assert count_places([Read("unique", 0, 0x01, (1, 0, 0, 0, 0, 0, 0, 0))], "unique") == 8
    assert count_places([Read("unique", 0, 0x01, (0, 0, 0, 0, 0, 0, 0, 1))], "unique") == 6


@pytest.mark.parametrize(
    "read",
    [
        Read("checker", 0, 0x55, (1, 0, 1, 0, 1, 0, 1)),  # seven bits
        Read("checker", 0, 256, bits_of(0)),
        Read("checker", -1, 0x55, bits_of(0x55)),
        Read("checker", 0, 0x55, (1, 0, 1, 0, 1, 0, 1, 2)),
        Read("", 0, 0x55, bits_of(0x55)),
    ],
)
def test_bad_reads_are_refused(read):
    with pytest.raises(MeasureError):
        count_places([read], "checker")
