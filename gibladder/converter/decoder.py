from typing import NamedTuple

import numpy as np

LATCHES = 16
WORDS = 1 << LATCHES
ALL_ONES = WORDS - 1
CODES = 2 * LATCHES


class Decoded(NamedTuple):
    code: int
    flag: bool                  # a flagged word gives code 0


def word_value(word):
    """The latch word as a whole number with bit k for latch k, from that number or from 16 characters with
    latch 15 on the left."""
    if isinstance(word, str):
        if len(word) != LATCHES:
            raise ValueError(f"word {word!r} has {len(word)} characters, not {LATCHES}")
        if set(word) - {"0", "1"}:
            raise ValueError(f"word {word!r} holds characters other than 0 and 1")
        return int(word, 2)
    if isinstance(word, (bool, np.bool_)) or not isinstance(word, (int, np.integer)):
        raise TypeError(f"word {word!r} is neither a string of {LATCHES} characters nor a whole number")
    if not 0 <= word <= ALL_ONES:
        raise ValueError(f"word {word} is outside 0 to {ALL_ONES}")
    return int(word)


def word_text(word):
    return f"{word_value(word):0{LATCHES}b}"


def decode(word):
    value = word_value(word)
    zeros = [latch for latch in range(LATCHES) if not value >> latch & 1]
    if not zeros:
        return Decoded(0, False)
    if len(zeros) == 1:
        return Decoded(2 * zeros[0] + 1, False)
    if len(zeros) == 2 and zeros[1] == zeros[0] + 1:
        return Decoded(2 * zeros[1], False)
    return Decoded(0, True)


def decode_words(words):
    """Codes (int16) and flags (bool) of an integer array of words, element by element."""
    array = np.asarray(words)
    if array.dtype.kind not in "iu":
        raise TypeError(f"words must be an integer array, not {array.dtype}")
    if array.size:
        outside = (array < 0) | (array > ALL_ONES)
        if outside.any():
            first = array[outside].flat[0]
            raise ValueError(f"{np.count_nonzero(outside)} words lie outside 0 to {ALL_ONES}, "
                             f"the first is {first}")

    # the zeros as set bits, and the lowest of them alone
    zeros = ~array.astype(np.int64) & ALL_ONES
    lowest = zeros & -zeros
    position = np.frexp(lowest.astype(np.float64))[1] - 1

    single = (zeros != 0) & (zeros == lowest)
    pair = (zeros != 0) & (zeros == 3 * lowest)
    codes = np.zeros(array.shape, np.int16)
    codes[single] = 2 * position[single] + 1
    codes[pair] = 2 * position[pair] + 2
    flags = (zeros != 0) & ~single & ~pair
    return codes, flags
