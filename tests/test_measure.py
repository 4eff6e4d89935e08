import bisect
import cmath
import math
import os
import random
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import histogram  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402

LENGTH = 4096
CYCLES = 1867  # 911.6 kHz at 2 MS/s, HD2 folds to bin 362 and HD3 to bin 1505
LSB = 1.2 / 512
HITS = 80
BELOW = 8  # LSB of ramp under code 0 and over code 511
TOP = 511


def sine(bits=9, dbfs=-1.0, harmonics=None, cycles=CYCLES, length=LENGTH):
    """Codes of a floor-quantised sine with harmonics {order: dBc}."""
    amplitude = 2 ** bits / 2 * 10 ** (dbfs / 20)
    codes = []
    for k in range(length):
        phase = 2 * math.pi * cycles * k / length + 0.4
        value = math.sin(phase)
        for order, dbc in (harmonics or {}).items():
            value += 10 ** (dbc / 20) * math.sin(order * phase + 1.1)
        codes.append(math.floor(2 ** bits / 2 + amplitude * value))
    return codes


def parseval_sndr(codes, cycles):
    """SNDR from the total AC power less the one signal bin, in plain Python."""
    length = len(codes)
    mean = sum(codes) / length
    total = sum((code - mean) ** 2 for code in codes) / length
    bin = sum(code * cmath.exp(-2j * math.pi * cycles * k / length) for k, code in enumerate(codes))
    signal = 2 * abs(bin / length) ** 2
    return 10 * math.log10(signal / (total - signal))


def ramp(moves=None, hits=HITS, noise=0.0):
    """Ramp codes, start and stop in volts, with transition k at k LSB plus moves {k: LSB}.

    Gaussian noise of `noise` LSB rms is added at the input, from a fixed seed.
    """
    moves = moves or {}
    transitions = [k + moves.get(k, 0.0) for k in range(1, TOP + 1)]
    span = TOP + 1 + 2 * BELOW
    source = random.Random(1)
    codes = [bisect.bisect_right(transitions, -BELOW + (i + 0.5) / hits + source.gauss(0, noise))
             for i in range(span * hits)]
    return codes, -BELOW * LSB, (TOP + 1 + BELOW) * LSB


def measure(codes, start, stop, length=None):
    return histogram.figures(codes, 9, start, stop, LSB, len(codes) if length is None else length)


def reversed_words(codes):
    return [format(code, "09b")[::-1] for code in codes]


# SPECTRUM

class SpectrumTest(unittest.TestCase):
    def test_known_harmonics(self):
        result = spectrum.figures(sine(20, -1.0, {2: -50.0, 3: -60.0}), CYCLES, LENGTH, 20)
        expected = -10 * math.log10(10 ** -5 + 10 ** -6)
        self.assertAlmostEqual(result["sndr_db"], expected, delta=0.01)
        self.assertAlmostEqual(result["hd2_dbc"], -50.0, delta=0.01)
        self.assertAlmostEqual(result["hd3_dbc"], -60.0, delta=0.01)
        self.assertAlmostEqual(result["sfdr_db"], 50.0, delta=0.01)
        self.assertEqual(result["spur_bin"], 362)
        self.assertAlmostEqual(result["signal_dbfs"], -1.0, delta=0.01)
        self.assertAlmostEqual(result["enob"], (expected - 1.76) / 6.02, delta=0.01)

    def test_quantised_sine(self):
        codes = sine()
        result = spectrum.figures(codes, CYCLES, LENGTH)
        self.assertAlmostEqual(result["sndr_db"], parseval_sndr(codes, CYCLES), delta=0.01)
        self.assertAlmostEqual(result["sndr_db"], 6.02 * 9 + 1.76 - 1.0, delta=0.5)
        self.assertAlmostEqual(result["signal_dbfs"], -1.0, delta=0.02)

    def test_quantised_sine_with_hd2(self):
        codes = sine(harmonics={2: -52.0})
        result = spectrum.figures(codes, CYCLES, LENGTH)
        self.assertAlmostEqual(result["sndr_db"], parseval_sndr(codes, CYCLES), delta=0.01)
        self.assertAlmostEqual(result["hd2_dbc"], -52.0, delta=0.2)

    def test_nyquist_bin_counted_once(self):
        codes = sine(20, -6.0)
        codes = [code + (300 if k % 2 else -300) for k, code in enumerate(codes)]
        amplitude = 2 ** 19 * 10 ** (-6 / 20)
        expected = 10 * math.log10(amplitude ** 2 / 2 / 300 ** 2)
        result = spectrum.figures(codes, CYCLES, LENGTH, 20)
        self.assertAlmostEqual(result["sndr_db"], expected, delta=0.01)
        self.assertEqual(result["spur_bin"], LENGTH // 2)

    def test_largest_spur_either_order(self):
        cases = [({2: -60.0, 3: -70.0}, 362), ({2: -70.0, 3: -60.0}, 1505)]
        for harmonics, bin in cases:
            result = spectrum.figures(sine(20, -1.0, harmonics), CYCLES, LENGTH, 20)
            self.assertAlmostEqual(result["sfdr_db"], 60.0, delta=0.01, msg=harmonics)
            self.assertEqual(result["spur_bin"], bin, harmonics)
            self.assertAlmostEqual(result["hd2_dbc"], harmonics[2], delta=0.01)
            self.assertAlmostEqual(result["hd3_dbc"], harmonics[3], delta=0.01)

    def test_swapped_bit_order(self):
        codes = sine()
        self.assertEqual(records.bits_to_codes([format(code, "09b") for code in codes]), codes)
        swapped = records.bits_to_codes(reversed_words(codes))
        straight = spectrum.figures(codes, CYCLES, LENGTH)["sndr_db"]
        self.assertGreater(straight, 54.0)
        self.assertLess(spectrum.figures(swapped, CYCLES, LENGTH)["sndr_db"], 20.0)

    def test_truncated_or_long_record(self):
        codes = sine()
        for record in (codes[:-1], codes[:LENGTH // 2], codes + codes[:1]):
            with self.assertRaises(records.RecordError, msg=len(record)):
                spectrum.figures(record, CYCLES, LENGTH)

    def test_bad_cycles(self):
        codes = sine()
        for cycles in (0, -3, 1024, 2048, 2049, 1867.0, True, None):
            with self.assertRaises(records.RecordError, msg=cycles):
                spectrum.figures(codes, cycles, LENGTH)

    def test_garbled_record(self):
        codes = sine()
        bad = [[], None, "", "1867", b"\x01\x02", [[1, 2]], codes[:-1] + [512],
               codes[:-1] + [-1], codes[:-1] + [3.0], codes[:-1] + [float("nan")],
               codes[:-1] + [float("inf")], codes[:-1] + ["7"], codes[:-1] + [True]]
        for record in bad:
            length = len(record) if isinstance(record, list) and record else LENGTH
            with self.assertRaises(records.RecordError, msg=repr(record)[-30:]):
                spectrum.figures(record, CYCLES, length)

    def test_no_signal(self):
        with self.assertRaises(records.RecordError):
            spectrum.figures([256] * LENGTH, CYCLES, LENGTH)


# HISTOGRAM

class HistogramTest(unittest.TestCase):
    def test_ideal_ramp(self):
        result = measure(*ramp())
        for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "inl_ideal_lsb"):
            self.assertAlmostEqual(result[name], 0.0, delta=1e-9, msg=name)
        self.assertEqual(sorted(result["dnl"]), list(range(1, TOP)))
        self.assertEqual(sorted(result["inl"]), list(range(1, TOP + 1)))
        self.assertEqual(result["missing_codes"], [])
        self.assertAlmostEqual(result["hits_per_code"], HITS)

    def test_missing_code(self):
        result = measure(*ramp({201: -1.0}))
        self.assertEqual(result["missing_codes"], [200])
        self.assertAlmostEqual(result["dnl"][200], -1.0, delta=1e-9)
        self.assertAlmostEqual(result["dnl"][201], 1.0, delta=1e-9)
        self.assertAlmostEqual(result["dnl"][199], 0.0, delta=1e-9)
        self.assertEqual((result["dnl_min_lsb"], result["dnl_min_code"]), (-1.0, 200))
        self.assertEqual((result["dnl_max_lsb"], result["dnl_max_code"]), (1.0, 201))
        self.assertAlmostEqual(result["inl"][201], -1.0, delta=1e-9)
        self.assertAlmostEqual(result["inl_ideal"][201], -1.0, delta=1e-9)

    def test_wide_code(self):
        result = measure(*ramp({301: 0.5}))
        self.assertAlmostEqual(result["dnl"][300], 0.5, delta=1e-9)
        self.assertAlmostEqual(result["dnl"][301], -0.5, delta=1e-9)
        self.assertEqual(result["dnl_max_code"], 300)
        self.assertEqual(result["dnl_min_code"], 301)
        self.assertAlmostEqual(result["inl"][301], 0.5, delta=1e-9)
        self.assertAlmostEqual(result["inl"][300], 0.0, delta=1e-9)
        self.assertAlmostEqual(result["inl"][302], 0.0, delta=1e-9)
        self.assertEqual((result["inl_max_lsb"], result["inl_max_code"]), (0.5, 301))
        self.assertEqual((result["inl_ideal_lsb"], result["inl_ideal_code"]), (0.5, 301))

    def test_wide_code_moves_the_rest(self):
        moves = {k: 0.5 for k in range(301, TOP + 1)}
        result = measure(*ramp(moves))
        width = (TOP + 0.5 - 1) / (TOP - 1)
        self.assertAlmostEqual(result["dnl"][300], 1.5 / width - 1, delta=1e-9)
        self.assertAlmostEqual(result["dnl"][299], 1 / width - 1, delta=1e-9)
        self.assertAlmostEqual(result["inl"][300], 299 / width - 299, delta=1e-9)
        self.assertAlmostEqual(result["inl"][301], 300.5 / width - 300, delta=1e-9)
        self.assertEqual(result["inl_max_code"], 301)
        self.assertEqual(result["inl_min_code"], 300)
        self.assertAlmostEqual(result["inl_ideal"][300], 0.0, delta=1e-9)
        self.assertAlmostEqual(result["inl_ideal"][301], 0.5, delta=1e-9)
        self.assertAlmostEqual(result["inl_ideal"][TOP], 0.5, delta=1e-9)
        self.assertAlmostEqual(result["inl_ideal_lsb"], 0.5, delta=1e-9)

    def test_offset_and_gain(self):
        # offset and gain error in LSB, then the worst ideal INL, at the first or last code
        for offset, gain in ((2.0, 0.002), (-3.0, 0.002), (-2.0, -0.002), (3.0, -0.002)):
            moves = {k: offset + gain * k for k in range(1, TOP + 1)}
            result = measure(*ramp(moves))
            first, last = offset + gain, offset + gain * TOP
            self.assertAlmostEqual(result["inl_ideal"][1], first, delta=1 / HITS)
            self.assertAlmostEqual(result["inl_ideal"][TOP], last, delta=1 / HITS)
            expected = max(first, last, key=abs)
            self.assertAlmostEqual(result["inl_ideal_lsb"], expected, delta=1 / HITS)
            self.assertLess(max(-result["inl_min_lsb"], result["inl_max_lsb"]), 1.5 / HITS)
            self.assertLess(max(-result["dnl_min_lsb"], result["dnl_max_lsb"]), 1.5 / HITS)

    def test_worst_either_order(self):
        # moves, then (value, code) of dnl max, dnl min, inl max, inl min and ideal INL
        cases = [
            ({100: 0.75, 300: -0.25}, (0.75, 99), (-0.75, 100), (0.75, 100), (-0.25, 300), (0.75, 100)),
            ({100: -0.25, 300: 0.75}, (0.75, 299), (-0.75, 300), (0.75, 300), (-0.25, 100), (0.75, 300)),
            ({100: -0.75, 300: 0.25}, (0.75, 100), (-0.75, 99), (0.25, 300), (-0.75, 100), (-0.75, 100)),
            ({100: 0.25, 300: -0.75}, (0.75, 300), (-0.75, 299), (0.25, 100), (-0.75, 300), (-0.75, 300)),
        ]
        names = ("dnl_max", "dnl_min", "inl_max", "inl_min", "inl_ideal")
        for moves, *expected in cases:
            result = measure(*ramp(moves))
            for name, (value, code) in zip(names, expected):
                self.assertAlmostEqual(result[f"{name}_lsb"], value, delta=1e-9, msg=(name, moves))
                self.assertEqual(result[f"{name}_code"], code, (name, moves))

    def test_noisy_ramp(self):
        result = measure(*ramp(noise=0.5))
        self.assertLess(result["dnl_max_lsb"], 0.35)
        self.assertGreater(result["dnl_min_lsb"], -0.35)
        self.assertEqual(result["missing_codes"], [])

    def test_swapped_bit_order(self):
        # The swap only relabels codes, and the histogram stays flat. It is the ramp's
        # order that shows it.
        codes, start, stop = ramp()
        swapped = records.bits_to_codes(reversed_words(codes))
        self.assertEqual(sorted(swapped), sorted(codes))
        with self.assertRaises(records.RecordError):
            measure(swapped, start, stop)

    def test_truncated_ramp(self):
        codes, start, stop = ramp()
        part = codes[:len(codes) * 3 // 4]
        with self.assertRaises(records.RecordError):
            measure(part, start, stop, len(codes))
        with self.assertRaises(records.RecordError):
            measure(part, start, stop)
        with self.assertRaises(records.RecordError):
            measure(codes[len(codes) // 4:], start, stop)
        with self.assertRaises(records.RecordError):
            measure(codes, start, stop, len(codes) + 1)

    def test_too_few_hits(self):
        measure(*ramp(hits=histogram.MIN_HITS))
        with self.assertRaises(records.RecordError):
            measure(*ramp(hits=histogram.MIN_HITS - 1))

    def test_garbled_input(self):
        codes, start, stop = ramp()
        bad_records = [[], None, "0 1 2", codes[:-1] + [512], codes[:-1] + [-1],
                       codes[:-1] + [511.0], codes[:-1] + [float("nan")], codes[:-1] + ["511"]]
        for record in bad_records:
            with self.assertRaises(records.RecordError, msg=repr(record)[-30:]):
                measure(record, start, stop, len(codes))
        for first, last, lsb in ((float("nan"), stop, LSB), (start, float("inf"), LSB),
                                 (stop, start, LSB), (start, stop, 0.0), (start, stop, "lsb"),
                                 (start, None, LSB)):
            with self.assertRaises(records.RecordError, msg=(first, last, lsb)):
                histogram.figures(codes, 9, first, last, lsb, len(codes))
        for bits in (0, 9.0, None):
            with self.assertRaises(records.RecordError, msg=bits):
                histogram.figures(codes, bits, start, stop, LSB, len(codes))


# BITS

class BitsTest(unittest.TestCase):
    def test_msb_first(self):
        words = ["000000000", "000000001", "100000000", "100000011", "111111111",
                 [0, 1, 0, 0, 0, 0, 0, 0, 1], ("1", "0", "0", "0", "0", "0", "0", "1", "0")]
        self.assertEqual(records.bits_to_codes(words), [0, 1, 256, 259, 511, 129, 258])

    def test_other_width(self):
        self.assertEqual(records.bits_to_codes(["1000", "0011"], 4), [8, 3])

    def test_garbled_words(self):
        bad = [[], None, "100000000", ["10000000"], ["1000000001"], ["10000000x"],
               ["10000000 "], [[1, 0, 0, 0, 0, 0, 0, 0, 2]], [[1, 0, 0, 0, 0, 0, 0, 0, 1.0]],
               [[True] * 9], [256], [b"100000000"]]
        for words in bad:
            with self.assertRaises(records.RecordError, msg=words):
                records.bits_to_codes(words)


if __name__ == "__main__":
    unittest.main()
