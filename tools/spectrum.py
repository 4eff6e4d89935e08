import math

import numpy

from records import BITS, RecordError, check_codes, check_count

FLOOR = 1e-30  # power ratio read as -300 dB when a bin is exactly empty


def fold(harmonic, length):
    harmonic %= length
    return length - harmonic if harmonic > length // 2 else harmonic


def decibels(ratio):
    return 10 * math.log10(max(ratio, FLOOR))


def one_sided_power(record):
    """Power of each bin in codes squared, DC left out.

    The Nyquist bin of an even record has no mirror, so it is counted once.
    """
    length = len(record)
    power = 2 * numpy.abs(numpy.fft.rfft(numpy.asarray(record, dtype=float)) / length) ** 2
    if length % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def figures(codes, cycles, length, bits=BITS):
    """Dynamic figures of a coherently sampled sine of `cycles` periods in `length` codes.

    No window is applied, so the signal is the one bin at `cycles`. Full scale is a
    sine of 2**bits codes peak to peak.
    """
    record = check_codes(codes, bits)
    length = check_count("length", length)
    if len(record) != length:
        raise RecordError(f"the record holds {len(record)} samples, not {length}")
    cycles = check_count("cycles", cycles)
    if 2 * cycles >= length:
        raise RecordError(f"{cycles} cycles in {length} samples is not below Nyquist")
    if math.gcd(cycles, length) != 1:
        raise RecordError(f"{cycles} cycles and {length} samples share a factor")
    harmonics = {order: fold(order * cycles, length) for order in (2, 3)}
    if any(bin in (0, cycles) for bin in harmonics.values()):
        raise RecordError(f"a harmonic of {cycles} cycles in {length} samples folds onto DC or the signal")

    power = one_sided_power(record)

    # SIGNAL AND THE REST
    signal = power[cycles]
    if signal == 0:
        raise RecordError(f"nothing at the signal bin {cycles}")
    rest = power.copy()
    rest[cycles] = 0.0
    noise = rest.sum()
    if noise == 0:
        raise RecordError("the record holds nothing but the signal")
    spur = int(numpy.argmax(rest))

    full_scale = (2 ** bits / 2) ** 2 / 2
    sndr = decibels(signal / noise)
    return {
        "sndr_db": sndr,
        "sfdr_db": -decibels(rest[spur] / signal),
        "spur_bin": spur,
        "hd2_dbc": decibels(power[harmonics[2]] / signal),
        "hd3_dbc": decibels(power[harmonics[3]] / signal),
        "signal_dbfs": decibels(signal / full_scale),
        "enob": (sndr - 1.76) / 6.02,
    }
