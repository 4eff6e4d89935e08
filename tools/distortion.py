#!/usr/bin/env python3
import cmath
import math
import os
import re
import sys

SAMPLE_RATE = 26e6 / 13
RECORD = re.compile(r"^(\w+) record (\d+) frames$")
FRAME = re.compile(r"^(\w+) frame (\d+) (.*)$")
TRACK = re.compile(r"^(\w+) track (.*)$")
FIELDS = ("input_mv", "vcom_mv", "difference_mv", "charge_fc")


class DistortionError(Exception):
    pass


def pairs(text, line):
    words = text.split()
    if len(words) % 2:
        raise DistortionError(f"odd field list: {line!r}")
    values = {}
    for name, word in zip(words[0::2], words[1::2]):
        try:
            value = float(word)
        except ValueError:
            raise DistortionError(f"{name} is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise DistortionError(f"{name} is not finite: {line!r}")
        values[name] = value
    return values


def read_log(lines):
    """Records of held samples by sine name, each a dict of field arrays in frame order."""
    lengths = {}
    frames = {}
    tracks = {}
    for line in lines:
        line = line.strip()
        match = RECORD.match(line)
        if match:
            lengths[match.group(1)] = int(match.group(2))
            frames[match.group(1)] = {}
            continue
        match = FRAME.match(line)
        if match:
            sine, index = match.group(1), int(match.group(2))
            if sine not in frames:
                raise DistortionError(f"frame before its record line: {line!r}")
            values = pairs(match.group(3), line)
            missing = [name for name in FIELDS if name not in values]
            if missing:
                raise DistortionError(f"{', '.join(missing)} missing: {line!r}")
            frames[sine][index] = values
            continue
        match = TRACK.match(line)
        if match:
            tracks[match.group(1)] = pairs(match.group(2), line)
    if not lengths:
        raise DistortionError("no record in the log")

    records = {}
    for sine, length in lengths.items():
        if sorted(frames[sine]) != list(range(length)):
            raise DistortionError(f"{sine}: {len(frames[sine])} of {length} frames")
        records[sine] = {name: [frames[sine][k][name] for k in range(length)] for name in FIELDS}
        records[sine]["track"] = tracks.get(sine, {})
    return records


def fold(harmonic, length):
    harmonic %= length
    return length - harmonic if harmonic > length // 2 else harmonic


def transform(values):
    """Bins 0 to N/2 of the discrete Fourier transform."""
    length = len(values)
    return [sum(value * cmath.exp(-2j * math.pi * bin * k / length) for k, value in enumerate(values))
            for bin in range(length // 2 + 1)]


def spectrum(record):
    """Figures of one record: harmonics of the held charge against the sampled input."""
    length = len(record["input_mv"])
    if length < 8:
        raise DistortionError(f"{length} frames are too few")
    mean = sum(record["input_mv"]) / length
    source = transform([value - mean for value in record["input_mv"]])
    fundamental = max(range(1, len(source)), key=lambda bin: abs(source[bin]))
    if fundamental >= length // 2:
        raise DistortionError("the input has no fundamental below Nyquist")

    charge = transform(record["charge_fc"])
    voltage = transform(record["difference_mv"])

    # Charge falls as the input rises, so the gain is negated before its phase is read.
    gain = -charge[fundamental] / source[fundamental]
    frequency = fundamental * SAMPLE_RATE / length
    capacitance_pf = abs(gain)
    delay_ps = -cmath.phase(gain) / (2 * math.pi * frequency) * 1e12

    def relative(bins, harmonic):
        ratio = abs(bins[fold(harmonic * fundamental, length)]) / abs(bins[fundamental])
        return 20 * math.log10(max(ratio, 1e-15))

    power = 0.0
    for bin in range(1, len(charge)):
        if bin != fundamental:
            weight = 1.0 if 2 * bin == length else 2.0
            power += weight * abs(charge[bin]) ** 2
    residue_fc = math.sqrt(power) / length
    return {
        "frequency_khz": frequency / 1e3,
        "hd2_dbc": relative(charge, 2),
        "hd3_dbc": relative(charge, 3),
        "voltage_hd2_dbc": relative(voltage, 2),
        "capacitance_pf": capacitance_pf,
        "delay_ps": delay_ps,
        "residue_uv": 1e3 * residue_fc / capacitance_pf,
        "vcom_swing_mv": max(record["vcom_mv"]) - min(record["vcom_mv"]),
    }


def figures(records):
    result = {}
    for sine, record in records.items():
        for name, value in spectrum(record).items():
            result[f"{sine}_{name}"] = value
        for name, value in record["track"].items():
            result[f"{sine}_track_{name}"] = value
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("distortion: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, "run.log")) as log:
            result = figures(read_log(log))
    except (OSError, DistortionError) as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
