import math
import numbers

import numpy

BITS = 9
LEVELS = {0: 0, 1: 1, "0": 0, "1": 1}


class RecordError(Exception):
    pass


def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise RecordError(f"{name} {value!r} is not a positive integer")
    return int(value)


def check_level(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise RecordError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{name} is {value}")
    return float(value)


def check_codes(codes, bits):
    """Record as an integer array, once every sample is a code of `bits` bits."""
    check_count("bits", bits)
    if codes is None or isinstance(codes, (str, bytes)):
        raise RecordError(f"the record {codes!r} is no sequence of codes")
    try:
        samples = list(codes)
    except TypeError:
        raise RecordError(f"the record {codes!r} is no sequence of codes") from None
    if not samples:
        raise RecordError("the record is empty")

    top = (1 << bits) - 1
    for index, sample in enumerate(samples):
        if isinstance(sample, bool) or not isinstance(sample, numbers.Integral):
            raise RecordError(f"sample {index} is {sample!r}, not an integer code")
        if not 0 <= sample <= top:
            raise RecordError(f"sample {index} is code {sample}, outside 0 to {top}")
    return numpy.array([int(sample) for sample in samples], dtype=numpy.int64)


def bits_to_codes(words, bits=BITS):
    """Codes of a record given as words of bits, MSB first ("100000011" or [1, 0, ...])."""
    check_count("bits", bits)
    if words is None or isinstance(words, (str, bytes)):
        raise RecordError(f"the record {words!r} is no sequence of words")
    codes = []
    for index, word in enumerate(words):
        try:
            levels = list(word)
        except TypeError:
            raise RecordError(f"word {index} is {word!r}, not a sequence of bits") from None
        if len(levels) != bits:
            raise RecordError(f"word {index} has {len(levels)} bits, not {bits}")
        code = 0
        for level in levels:
            if isinstance(level, bool) or not isinstance(level, (numbers.Integral, str)) \
                    or level not in LEVELS:
                raise RecordError(f"word {index} holds {level!r}, not a bit")
            code = 2 * code + LEVELS[level]
        codes.append(code)
    if not codes:
        raise RecordError("the record is empty")
    return codes
