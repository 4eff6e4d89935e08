import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import memory  # noqa: E402
import model_blocks as blocks  # noqa: E402
import transitions  # noqa: E402


def frame(level, previous):
    return {"level": level, "previous": previous}


class InjectionFit(unittest.TestCase):
    FRAMES = [frame(0.6, 0.6), frame(0.3, 0.6), frame(0.45, 0.3), frame(0.85, 0.45), frame(0.6, 0.85)]

    def held(self, c0, c1, c2):
        return [c0 + c1 * (f["level"] - 0.6) + c2 * (f["previous"] - 0.6) for f in self.FRAMES]

    def test_known_terms(self):
        (c0, c1, c2), residual = blocks.fit_injection(self.FRAMES, self.held(1.2e-4, 4e-6, -2.5e-5))
        self.assertAlmostEqual(c0, 1.2e-4, delta=1e-10)
        self.assertAlmostEqual(c1, 4e-6, delta=1e-10)
        self.assertAlmostEqual(c2, -2.5e-5, delta=1e-10)
        self.assertLess(residual, 1e-12)

    def test_level_and_previous_not_swapped(self):
        (_, c1, c2), _ = blocks.fit_injection(self.FRAMES, self.held(0.0, 3e-5, 0.0))
        self.assertAlmostEqual(c1, 3e-5, delta=1e-10)
        self.assertAlmostEqual(c2, 0.0, delta=1e-10)
        (_, c1, c2), _ = blocks.fit_injection(self.FRAMES, self.held(0.0, 0.0, 3e-5))
        self.assertAlmostEqual(c1, 0.0, delta=1e-10)
        self.assertAlmostEqual(c2, 3e-5, delta=1e-10)

    def test_too_few_frames_fail(self):
        with self.assertRaises(blocks.BlockError):
            blocks.fit_injection(self.FRAMES[:2], [0.0, 0.0])
        with self.assertRaises(blocks.BlockError):
            blocks.fit_injection(self.FRAMES, [0.0] * 4)

    def test_one_previous_level_fails(self):
        frames = [frame(level, 0.6) for level in (0.3, 0.45, 0.6, 0.85)]
        with self.assertRaises(blocks.BlockError):
            blocks.fit_injection(frames, [0.0] * 4)


class MemoryShifts(unittest.TestCase):
    def values(self, after_0, after_511, slope=0.01):
        """Readings at the first strobe: 1 LSB more input lowers them by `slope`."""
        readings = {2: 0.002, 4: 0.002 + after_0 * slope, 6: 0.002 + after_511 * slope,
                    7: 0.002 - slope}
        values = {f"transistor_code_{index + 1}": 256 for index in (2, 4, 6)}
        for index, reading in readings.items():
            values[f"outp_{index}"] = 0.5 + reading / 2
            values[f"outn_{index}"] = 0.5 - reading / 2
            values[f"vx_{index}"] = 0.6 + reading / 12
            values[f"refn_{index}"] = 0.6
        return values

    def test_known_shifts_both_signs(self):
        result = memory.figures(self.values(0.08, -0.03), "")
        self.assertAlmostEqual(result["output_shift_after_0_lsb"], 0.08, places=9)
        self.assertAlmostEqual(result["output_shift_after_511_lsb"], -0.03, places=9)
        self.assertAlmostEqual(result["vx_refn_shift_after_0_lsb"], 0.08, places=9)
        result = memory.figures(self.values(-0.03, 0.08), "held_")
        self.assertAlmostEqual(result["held_output_shift_after_0_lsb"], -0.03, places=9)
        self.assertAlmostEqual(result["held_output_shift_after_511_lsb"], 0.08, places=9)

    def test_wrong_slope_fails(self):
        with self.assertRaises(blocks.BlockError):
            memory.figures(self.values(0.08, -0.03, slope=-0.01), "")

    def test_missing_reading_fails(self):
        values = self.values(0.08, -0.03)
        del values["outp_4"]
        with self.assertRaises(KeyError):
            memory.figures(values, "")


class TransitionFigures(unittest.TestCase):
    def test_dnl_of_255_and_256(self):
        result = transitions.dnl({254: 255.1, 255: 255.9, 256: 257.1})
        self.assertAlmostEqual(result[255], -0.2, places=9)
        self.assertAlmostEqual(result[256], 0.2, places=9)

    def test_frames_and_trial_codes(self):
        pairs = [(15.5, 16.0), (511.5, 31.9)]
        levels = transitions.frames(pairs)
        self.assertEqual(len(levels), 5)
        self.assertAlmostEqual(levels[0] / blocks.LSB, 15.5)
        self.assertAlmostEqual(levels[4] / blocks.LSB, 31.9)
        self.assertEqual(transitions.trial_codes([15, 16, 511, 31]), [16, 31])

    def test_far_frame_is_the_far_end(self):
        self.assertEqual(transitions.previous_levels(15)["far"], 511.5)
        self.assertEqual(transitions.previous_levels(383)["far"], 0.5)
        self.assertEqual(transitions.previous_levels(255)["own"], 255.5)


if __name__ == "__main__":
    unittest.main()
