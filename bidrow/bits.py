"""Logic levels and the counting of bits read back right."""

import math
from dataclasses import dataclass

from bidrow.waveform import MeasureError

__all__ = ["HIGH_FRACTION", "LOW_FRACTION", "Read", "logic_level", "place_status", "count_places"]

# A voltage above HIGH_FRACTION * vdd is a 1, below LOW_FRACTION * vdd a 0, otherwise undecided.
HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3


def logic_level(v, vdd):
    """1, 0, or None (undecided) for voltage v at supply vdd."""
    vdd = float(vdd)
    v = float(v)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd!r} V is not a positive number")
    if not math.isfinite(v):
        raise MeasureError(f"sampled voltage {v!r} is not a finite number")
    if v > HIGH_FRACTION * vdd:
        return 1
    if v < LOW_FRACTION * vdd:
        return 0
    return None


@dataclass(frozen=True)
class Read:
    """One read of one word: `observed[b]` is the level (0, 1 or None) of output bit b, bit 0
    being the least significant bit of `expected`."""

    pattern: str
    word: int
    expected: int
    observed: tuple

    def check(self, width):
        if not isinstance(self.pattern, str) or not self.pattern:
            raise MeasureError(f"read has no pattern name: {self!r}")
        if isinstance(self.word, bool) or not isinstance(self.word, int) or self.word < 0:
            raise MeasureError(f"read has a bad word address: {self!r}")
        if (
            isinstance(self.expected, bool)
            or not isinstance(self.expected, int)
            or not 0 <= self.expected < (1 << width)
        ):
            raise MeasureError(f"read has an expected value outside {width} bits: {self!r}")
        if len(self.observed) != width:
            raise MeasureError(f"read has {len(self.observed)} observed bits, not {width}")
        for level in self.observed:
            if level is not None and (isinstance(level, bool) or level not in (0, 1)):
                raise MeasureError(f"read has an observed level that is not 0, 1 or None: {self!r}")


def place_status(reads, width=8):
    """Map each place (pattern, word, bit) that was read to True when every read of it was
    right, False otherwise. An undecided level is wrong."""
    status = {}
    for read in reads:
        read.check(width)
        for bit in range(width):
            right = read.observed[bit] == ((read.expected >> bit) & 1)
            place = (read.pattern, read.word, bit)
            status[place] = status.get(place, True) and right
    return status


def count_places(reads, patterns, width=8):
    """Number of places of the given patterns that are right in every read of them."""
    patterns = {patterns} if isinstance(patterns, str) else set(patterns)
    status = place_status(reads, width)
    return sum(1 for (pattern, _, _), right in status.items() if right and pattern in patterns)
