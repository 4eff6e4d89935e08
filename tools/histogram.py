import numpy

from records import RecordError, check_codes, check_count, check_level

# Input noise spreads the counts of an ideal converter. At 0.5 LSB rms its DNL read
# within 0.3 LSB at 65 hits a code on a seeded ramp, but 0.56 LSB at 16 hits, so
# fewer than 64 cannot be judged against a 0.5 LSB limit.
MIN_HITS = 64

# Codes relabelled by a swapped bit order leave the histogram as flat as before, so
# the ramp is also checked for order. Noise and a non-monotonic step of a few codes
# keep every sample within 8 codes of its place in the sorted record.
MAX_DISORDER = 8


def worst(values, pick):
    """Value and code of the worst entry of a {code: value} map."""
    code = pick(values, key=values.get)
    return values[code], code


def figures(codes, bits, start, stop, lsb, length):
    """Static figures of a rising ramp of `length` codes from `start` to `stop` volts.

    Sample i is taken to lie at start + (i + 1/2) * (stop - start) / length. The
    ideal transition into code k lies at k * lsb, and both maps of INL are keyed by
    the code that a transition enters.
    """
    record = check_codes(codes, bits)
    length = check_count("length", length)
    if len(record) != length:
        raise RecordError(f"the record holds {len(record)} samples, not {length}")
    start = check_level("start", start)
    stop = check_level("stop", stop)
    lsb = check_level("lsb", lsb)
    if not start < stop:
        raise RecordError(f"the ramp from {start} V to {stop} V does not rise")
    if lsb <= 0:
        raise RecordError(f"lsb {lsb} V is not positive")

    # END CODES
    top = (1 << bits) - 1
    hits = numpy.bincount(record, minlength=top + 1)
    for end in (0, top):
        if hits[end] == 0:
            raise RecordError(f"the ramp never reaches code {end}")

    # ORDER
    disorder = int(numpy.abs(record - numpy.sort(record)).max())
    if disorder > MAX_DISORDER:
        raise RecordError(f"a sample lies {disorder} codes from its place on the ramp")

    # HITS
    inner = hits[1:top]
    mean = inner.mean()
    if mean < MIN_HITS:
        raise RecordError(f"{mean:.1f} hits a code, fewer than {MIN_HITS}")

    # TRANSITIONS
    below = numpy.cumsum(hits)[:top]
    steps = numpy.arange(1, top + 1)
    endpoint = (below - below[0]) / mean - (steps - 1)
    ideal = (start + (stop - start) * below / length) / lsb - steps

    dnl = {code: float(inner[code - 1] / mean - 1) for code in range(1, top)}
    inl = {int(code): float(value) for code, value in zip(steps, endpoint)}
    inl_ideal = {int(code): float(value) for code, value in zip(steps, ideal)}
    dnl_max, dnl_max_code = worst(dnl, max)
    dnl_min, dnl_min_code = worst(dnl, min)
    inl_max, inl_max_code = worst(inl, max)
    inl_min, inl_min_code = worst(inl, min)
    ideal_code = max(inl_ideal, key=lambda code: abs(inl_ideal[code]))
    return {
        "dnl": dnl,
        "dnl_max_lsb": dnl_max,
        "dnl_max_code": dnl_max_code,
        "dnl_min_lsb": dnl_min,
        "dnl_min_code": dnl_min_code,
        "inl": inl,
        "inl_max_lsb": inl_max,
        "inl_max_code": inl_max_code,
        "inl_min_lsb": inl_min,
        "inl_min_code": inl_min_code,
        "inl_ideal": inl_ideal,
        "inl_ideal_lsb": inl_ideal[ideal_code],
        "inl_ideal_code": ideal_code,
        "missing_codes": [code for code in range(1, top) if inner[code - 1] == 0],
        "hits_per_code": float(mean),
    }
