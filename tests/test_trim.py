import os
import random
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import trim  # noqa: E402

MV = 1e-3


class Comparator:
    """Synthetic comparator that reads the pins as the trim array does.

    The first frame after a code change is inverted, as if the taps had not
    recovered, and every decision carries seeded Gaussian noise. With levels, each
    frame also gives the comparator input, which falls with vin and is FLIP at the
    threshold, or at the threshold moved by `flip_shift` at codes other than 0.
    """

    SLOPE = -0.78
    FLIP = -0.35 * MV

    def __init__(self, offset, step=0.6 * MV, noise=0.0, seed=1, levels=False, flip_shift=0.0):
        self.offset = offset
        self.step = step
        self.noise = noise
        self.random = random.Random(seed)
        self.pins = (0, 0, 0, 0, 0, 0)
        self.read_levels = levels
        self.flip_shift = flip_shift
        self.levels = []
        self.count = 0  # frames run

    def threshold(self, pins):
        magnitude = pins[0] + 2 * pins[1] + 4 * pins[2] + 8 * pins[3] + 16 * pins[4]
        sign = -1 if pins[5] else 1
        return trim.VCOM + self.offset + sign * magnitude * self.step

    def frames(self, vin, pins, count):
        changed = pins != self.pins
        self.pins = pins
        self.count += count
        decisions = []
        for frame in range(count):
            high = vin > self.threshold(pins) + self.random.gauss(0, self.noise)
            decisions.append(not high if changed and frame == 0 else high)
        if self.read_levels:
            shift = self.flip_shift if any(pins[:5]) else 0.0
            level = self.FLIP + self.SLOPE * (vin - self.threshold(pins) - shift)
            self.levels = [level] * count
        return decisions


class Scripted:
    def __init__(self, *answers):
        self.answers = list(answers)

    def frames(self, vin, pins, count):
        return self.answers.pop(0)


# CODE AND PINS

class PinTest(unittest.TestCase):
    def test_known_codes(self):
        table = {
            0: (0, 0, 0, 0, 0, 0),
            1: (1, 0, 0, 0, 0, 0),
            6: (0, 1, 1, 0, 0, 0),
            16: (0, 0, 0, 0, 1, 0),
            19: (1, 1, 0, 0, 1, 0),
            -1: (1, 0, 0, 0, 0, 1),
            -12: (0, 0, 1, 1, 0, 1),
            -31: (1, 1, 1, 1, 1, 1),
        }
        for code, pins in table.items():
            self.assertEqual(trim.code_to_pins(code), pins, code)

    def test_out_of_range(self):
        for code in (32, -32, 1.0, True):
            with self.assertRaises(ValueError):
                trim.code_to_pins(code)


# DECISIONS

class DecideTest(unittest.TestCase):
    def test_first_frame_dropped(self):
        self.assertFalse(trim.decide(Scripted([True, False]), trim.VCOM, 0, 1))
        self.assertTrue(trim.decide(Scripted([False, True]), trim.VCOM, 0, 1))

    def test_majority(self):
        self.assertFalse(trim.decide(Scripted([True, True, False, False]), trim.VCOM, 0, 3))
        self.assertTrue(trim.decide(Scripted([False, False, True, True]), trim.VCOM, 0, 3))

    def test_even_votes_refused(self):
        with self.assertRaises(ValueError):
            trim.decide(Scripted([True] * 3), trim.VCOM, 0, 2)

    def test_bad_frames_raise(self):
        for frames in ([True], [True, True, True], [True, 1], [True, None]):
            with self.assertRaises(trim.TrimError, msg=frames):
                trim.decide(Scripted(frames), trim.VCOM, 0, 1)

    def test_new_transient_drops_nothing(self):
        frontend = Scripted([False])
        frontend.fresh = True
        self.assertFalse(trim.decide(frontend, trim.VCOM, 5, 1))


# ONE CONDITION

class ConditionTest(unittest.TestCase):
    def test_decision_read_once(self):
        comparator = Comparator(2.0 * MV)
        condition = trim.Condition(comparator)
        first = condition.decide(trim.VCOM + MV, 0)
        count = comparator.count
        self.assertEqual(condition.decide(trim.VCOM + MV, 0), first)
        self.assertEqual(comparator.count, count)

    def test_known_decisions_close_the_bracket(self):
        comparator = Comparator(2.0 * MV)
        condition = trim.Condition(comparator)
        measured = condition.offset(0, 0.0, trim.WIDE_BRACKET, trim.RESOLUTION / 8)
        count = comparator.count
        again = condition.offset(0, 0.0, trim.NARROW_BRACKET)
        self.assertEqual(comparator.count, count)
        self.assertAlmostEqual(again, measured, delta=trim.RESOLUTION / 16)

    def test_contradiction_raises(self):
        frontend = Scripted([True], [False])
        frontend.fresh = True
        condition = trim.Condition(frontend)
        self.assertTrue(condition.decide(trim.VCOM, 0))
        self.assertFalse(condition.decide(trim.VCOM + MV, 0))
        with self.assertRaises(trim.TrimError):
            condition.offset(0)

    def test_prediction(self):
        comparator = Comparator(3.3 * MV, levels=True)
        condition = trim.Condition(comparator)
        condition.offset(0, 0.0, trim.WIDE_BRACKET, trim.RESOLUTION / 8)
        condition.decide(trim.VCOM, -4)
        self.assertAlmostEqual(condition.predict(-4) - trim.VCOM, 0.9 * MV,
                               delta=trim.RESOLUTION / 16)
        self.assertAlmostEqual(condition.step(3.3 * MV), 0.6 * MV, delta=trim.RESOLUTION / 64)


# CODE SEARCH

class SearchTest(unittest.TestCase):
    def test_known_codes(self):
        # offset in mV: code that leaves the threshold on its own side, within a step
        cases = [(7.5, -12), (-7.5, 12), (4.05, -6), (-11.1, 18), (16.5, -27),
                 (-2.1, 3), (0.3, 0), (-0.3, 0), (25.0, -31), (-25.0, 31)]
        for levels in (False, True):
            for offset, code in cases:
                result = trim.run_trim(Comparator(offset * MV, levels=levels))
                self.assertEqual(result.code, code, (offset, levels))

    def test_other_step(self):
        for levels in (False, True):
            for offset, code in [(5.0, -11), (-5.0, 11), (14.0, -31), (-1.0, 2)]:
                comparator = Comparator(offset * MV, step=0.45 * MV, levels=levels)
                self.assertEqual(trim.run_trim(comparator).code, code, (offset, levels))

    def test_noise_with_votes(self):
        for seed in range(1, 6):
            for offset, code in [(7.5, -12), (-9.3, 15)]:
                comparator = Comparator(offset * MV, noise=0.15 * MV, seed=seed)
                self.assertEqual(trim.run_trim(comparator, votes=9).code, code)

    def test_search_ends_on_its_code(self):
        for offset in (7.5, -9.3, 1.3, 25.0):
            comparator = Comparator(offset * MV, levels=True)
            condition = trim.Condition(comparator)
            high = condition.decide(trim.VCOM, 0)
            untrimmed = condition.offset(0, 0.0, trim.WIDE_BRACKET, trim.RESOLUTION / 8)
            code = trim.trim_code(condition, untrimmed, high)
            self.assertEqual(trim.code_to_pins(code), comparator.pins, offset)


# OFFSET AND STEP

class OffsetTest(unittest.TestCase):
    def test_bisection(self):
        for offset in (3.21, -3.21, 0.0, 0.47):
            measured = trim.measure_offset(Comparator(offset * MV), 0)
            self.assertAlmostEqual(measured / trim.LSB, offset * MV / trim.LSB, delta=0.026)

    def test_bracket_widens(self):
        for offset in (-24.3, 31.7):
            measured = trim.measure_offset(Comparator(offset * MV), 0)
            self.assertAlmostEqual(measured / trim.LSB, offset * MV / trim.LSB, delta=0.026)

    def test_offset_with_code(self):
        comparator = Comparator(7.5 * MV)
        measured = trim.measure_offset(comparator, -12, guess=-12 * 0.6 * MV)
        self.assertAlmostEqual(measured / MV, 0.3, delta=0.06)

    def test_no_threshold_raises(self):
        with self.assertRaises(trim.TrimError):
            trim.measure_offset(Comparator(0.9), 0)
        with self.assertRaises(trim.TrimError):
            trim.measure_offset(Comparator(-0.9), 0)

    def test_step(self):
        # offset and step in mV, then the code: small codes take the step from +/-16
        cases = [(7.5, 0.6, -12), (-7.5, 0.6, 12), (3.3, 0.45, -7), (-1.1, 0.71, 1),
                 (0.2, 0.6, 0), (-0.2, 0.6, 0), (-14.0, 0.52, 26)]
        for offset, step, code in cases:
            result = trim.run_trim(Comparator(offset * MV, step=step * MV))
            self.assertEqual(result.code, code, offset)
            self.assertAlmostEqual(result.step / MV, step, delta=0.015, msg=offset)
            self.assertAlmostEqual(result.untrimmed / MV, offset, delta=0.06, msg=offset)

    def test_bracket_widens(self):
        # at the end of the range the untrimmed offset lies 6 mV past the step bracket's guess
        result = trim.run_trim(Comparator(25.0 * MV, step=0.52 * MV))
        self.assertEqual(result.code, -31)
        self.assertAlmostEqual(result.untrimmed / MV, 25.0, delta=0.06)
        self.assertAlmostEqual(result.step / MV, 0.52, delta=0.015)

    def test_fine_step(self):
        # offsets read to an eighth of the resolution give the step about eight times finer
        for levels in (False, True):
            for offset, step, code in [(3.3, 0.45, -7), (-1.1, 0.71, 1), (-14.0, 0.52, 26)]:
                comparator = Comparator(offset * MV, step=step * MV, levels=levels)
                result = trim.run_trim(comparator, 1, trim.RESOLUTION / 8)
                self.assertEqual(result.code, code, offset)
                self.assertAlmostEqual(result.step / MV, step, delta=0.002, msg=offset)
                self.assertAlmostEqual(result.untrimmed / MV, offset, delta=0.008, msg=offset)

    def test_predicted_flip_off(self):
        # the comparator flips 40 uV away at other codes: the bracket widens and still holds
        for offset, step, code in [(3.3, 0.45, -7), (-14.0, 0.52, 26), (0.2, 0.6, 0)]:
            for shift in (-0.04 * MV, 0.04 * MV):
                comparator = Comparator(offset * MV, step=step * MV, levels=True,
                                        flip_shift=shift)
                result = trim.run_trim(comparator, 1, trim.RESOLUTION / 8)
                self.assertEqual(result.code, code, offset)
                self.assertAlmostEqual(result.step / MV, step, delta=0.002, msg=offset)

    def test_levels_save_frames(self):
        for offset, step in [(3.3, 0.45), (-1.1, 0.71), (-14.0, 0.52), (0.2, 0.6)]:
            counts = []
            for levels in (False, True):
                comparator = Comparator(offset * MV, step=step * MV, levels=levels)
                trim.run_trim(comparator, 1, trim.RESOLUTION / 8)
                counts.append(comparator.count)
            self.assertLess(counts[1], counts[0], offset)
            self.assertLessEqual(counts[1], 26, offset)


# WORST CASE

class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(trim.worst([1.2, -1.4]), -1.4)
        self.assertEqual(trim.worst([-1.4, 1.2]), -1.4)
        self.assertEqual(trim.worst([1.4, -1.2]), 1.4)
        self.assertEqual(trim.worst([-1.2, 1.4]), 1.4)
        self.assertEqual(trim.worst([0.1, 0.5, -0.3]), 0.5)

    def test_bad_values(self):
        for values in ([], [0.2, float("nan")], [float("inf"), 0.1]):
            with self.assertRaises(trim.TrimError):
                trim.worst(values)


# WHOLE PROCEDURE

class ProcedureTest(unittest.TestCase):
    def run_die(self, offset, drifts):
        result = trim.run_trim(Comparator(offset * MV))
        checks = [(name, Comparator((offset + drift) * MV)) for name, drift in drifts]
        return trim.check_offsets(result, checks)

    def test_drift_both_orders(self):
        drifts = [("low_cold", 1.0), ("low_hot", -2.0), ("high_cold", 0.5), ("high_hot", -0.4)]
        for order in (drifts, drifts[::-1]):
            result = self.run_die(7.5, order)
            self.assertEqual(result.code, -12)
            self.assertAlmostEqual(result.untrimmed / MV, 7.5, delta=0.06)
            self.assertAlmostEqual(result.step / MV, 0.6, delta=0.015)
            self.assertAlmostEqual(result.trimmed / MV, 0.3, delta=0.06)
            self.assertAlmostEqual(result.checks["low_hot"] / MV, -1.7, delta=0.06)
            self.assertAlmostEqual(result.residual / MV, -1.7, delta=0.06)

    def test_negative_offset(self):
        drifts = [("low_cold", 2.2), ("low_hot", -0.6), ("high_cold", 0.9), ("high_hot", -1.5)]
        for order in (drifts, drifts[::-1]):
            result = self.run_die(-5.0, order)
            self.assertEqual(result.code, 8)
            self.assertAlmostEqual(result.trimmed / MV, -0.2, delta=0.06)
            self.assertAlmostEqual(result.residual / MV, 2.0, delta=0.06)

    def test_trim_condition_counts(self):
        result = self.run_die(-11.3, [("low_cold", 0.1)])
        self.assertEqual(result.code, 18)
        self.assertAlmostEqual(result.residual / MV, -0.5, delta=0.06)


# CONDITIONS

HEADER = """* tt sample 3
.param MC_MM_SWITCH=1
.include /models/parameters_fet_tt.spice
.option seed=3
.temp 27
.param vdd=1.8
.param vref=1.2
"""


class HeaderTest(unittest.TestCase):
    def copy(self, text, temp, vdd):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "header.spice")
            target = os.path.join(folder, "condition.spice")
            with open(source, "w") as handle:
                handle.write(text)
            trim.condition_header(source, target, temp, vdd)
            with open(target) as handle:
                return handle.read()

    def test_replaced(self):
        expected = HEADER.replace(".temp 27", ".temp -40").replace("vdd=1.8", "vdd=1.62")
        self.assertEqual(self.copy(HEADER, -40, 1.62), expected)
        expected = HEADER.replace(".temp 27", ".temp 85").replace("vdd=1.8", "vdd=1.98")
        self.assertEqual(self.copy(HEADER, 85, 1.98), expected)

    def test_missing_lines(self):
        for text in (HEADER.replace(".temp 27\n", ""), HEADER.replace(".param vdd=1.8\n", ""),
                     HEADER + ".temp 85\n"):
            with self.assertRaises(trim.TrimError):
                self.copy(text, 85, 1.98)


# NGSPICE OUTPUT

def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ParseTest(unittest.TestCase):
    def test_good(self):
        text = case("trim_ngspice_good.txt")
        self.assertEqual(trim.parse_decisions(text, 3), [True, False, True])

    def test_more_frames_than_printed(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_decisions(case("trim_ngspice_good.txt"), 4)

    def test_bad_output_raises(self):
        for name in ("truncated", "garbled", "nan", "undecided", "failed_measure", "aborted"):
            with self.assertRaises(trim.TrimError, msg=name):
                trim.parse_decisions(case(f"trim_ngspice_{name}.txt"), 3)

    def test_empty(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_decisions("", 2)

    def test_levels(self):
        text = "trim_vx_0 = 6.01e-01\ntrim_refn_0 = 6.0e-01\ntrim_vx_1 = 5.99e-01\ntrim_refn_1 = 6.0e-01\n"
        levels = trim.parse_levels(text, 2)
        self.assertAlmostEqual(levels[0], 1e-3, delta=1e-12)
        self.assertAlmostEqual(levels[1], -1e-3, delta=1e-12)
        for bad in (text.replace("trim_refn_1 = 6.0e-01\n", ""), text.replace("5.99e-01", "nan")):
            with self.assertRaises(trim.TrimError):
                trim.parse_levels(bad, 2)


class FrontendTest(unittest.TestCase):
    def frontend(self, mode):
        script = os.path.join(CASES, "trim_fake_ngspice.py")
        return trim.SpiceFrontend("trim.cir", command=[sys.executable, script, mode])

    def test_timing_through_pipe(self):
        with self.frontend("comparator") as frontend:
            self.assertEqual(frontend.frame_ns, 192.3077)
            self.assertEqual(frontend.input_ns, 132.5)
            self.assertTrue(frontend.fresh)

    def test_trim_through_pipe(self):
        # bisection steps continue the transient, and a code change drops its first frame
        with self.frontend("comparator") as frontend:
            result = trim.run_trim(frontend, 1, trim.RESOLUTION / 8)
            self.assertFalse(frontend.fresh)
        self.assertEqual(result.code, -7)
        self.assertAlmostEqual(result.untrimmed / MV, 4.5, delta=0.008)
        self.assertAlmostEqual(result.step / MV, 0.6, delta=0.002)
        self.assertAlmostEqual(result.trimmed / MV, 0.3, delta=0.06)

    def test_levels_through_pipe(self):
        with self.frontend("comparator") as frontend:
            trim.decide(frontend, trim.VCOM + 5.0 * MV, 0)
            self.assertAlmostEqual(frontend.levels[0], -0.35 * MV - 0.78 * 0.5 * MV, delta=1e-9)

    def test_truncated_run_raises(self):
        with self.frontend("truncated") as frontend:
            with self.assertRaises(trim.TrimError):
                trim.run_trim(frontend)

    def test_garbled_run_raises(self):
        with self.frontend("garbled") as frontend:
            with self.assertRaises(trim.TrimError):
                trim.run_trim(frontend)


if __name__ == "__main__":
    unittest.main()
