import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import distortion  # noqa: E402

FRAMES = 64
AMPLITUDE_MV = 534.75
CAPACITANCE_PF = 0.64


def held_log(sine="nyquist", cycles=31, hd2_dbc=-60.0, hd3_dbc=-70.0, delay_ps=50.0,
             frames=FRAMES, skip=None):
    """Log lines of a held-sample record with known harmonics and sampling delay."""
    omega = 2 * math.pi * cycles / frames
    shift = 2 * math.pi * cycles * distortion.SAMPLE_RATE / frames * delay_ps * 1e-12
    second = 10 ** (hd2_dbc / 20)
    third = 10 ** (hd3_dbc / 20)
    lines = [f"{sine} record {frames} frames", f"{sine} track fall_ns 0.4 delay_ns 0.2"]
    for k in range(frames):
        if k == skip:
            continue
        phase = omega * k + 0.3
        input_mv = 600 + AMPLITUDE_MV * math.sin(phase)
        late = phase - shift
        held = math.sin(late) + second * math.cos(2 * late) + third * math.sin(3 * late)
        charge_fc = -CAPACITANCE_PF * AMPLITUDE_MV * held + 12.0
        difference_mv = -0.8 * AMPLITUDE_MV * held
        lines.append(f"{sine} frame {k} input_mv {input_mv:.6f} vcom_mv {600 + 0.05 * k:.4f} "
                     f"difference_mv {difference_mv:.6f} charge_fc {charge_fc:.6f}")
    return lines


class KnownAnswerTest(unittest.TestCase):
    def test_near_nyquist(self):
        result = distortion.figures(distortion.read_log(held_log()))
        self.assertAlmostEqual(result["nyquist_hd2_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(result["nyquist_hd3_dbc"], -70.0, delta=0.05)
        self.assertAlmostEqual(result["nyquist_voltage_hd2_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(result["nyquist_capacitance_pf"], CAPACITANCE_PF, delta=1e-4)
        self.assertAlmostEqual(result["nyquist_delay_ps"], 50.0, delta=0.5)
        self.assertAlmostEqual(result["nyquist_frequency_khz"], 968.75, delta=1e-6)
        self.assertAlmostEqual(result["nyquist_track_fall_ns"], 0.4)

    def test_residue_is_the_harmonics(self):
        result = distortion.figures(distortion.read_log(held_log(hd2_dbc=-50.0, hd3_dbc=-200.0)))
        expected_uv = 1e3 * AMPLITUDE_MV * 10 ** (-50 / 20) / math.sqrt(2)
        self.assertAlmostEqual(result["nyquist_residue_uv"], expected_uv, delta=0.01 * expected_uv)

    def test_slow_sine_and_early_sample(self):
        result = distortion.figures(distortion.read_log(
            held_log("slow", cycles=1, hd2_dbc=-66.0, delay_ps=-20.0)))
        self.assertAlmostEqual(result["slow_hd2_dbc"], -66.0, delta=0.05)
        self.assertAlmostEqual(result["slow_delay_ps"], -20.0, delta=0.5)
        self.assertAlmostEqual(result["slow_frequency_khz"], 31.25, delta=1e-6)

    def test_harmonic_twice_as_large(self):
        result = distortion.figures(distortion.read_log(held_log(hd2_dbc=-60.0 + 20 * math.log10(2))))
        self.assertAlmostEqual(result["nyquist_hd2_dbc"], -53.98, delta=0.05)

    def test_two_records(self):
        lines = held_log() + held_log("slow", cycles=1, hd2_dbc=-80.0)
        result = distortion.figures(distortion.read_log(lines))
        self.assertAlmostEqual(result["nyquist_hd2_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(result["slow_hd2_dbc"], -80.0, delta=0.05)


class BadLogTest(unittest.TestCase):
    def test_missing_frame(self):
        with self.assertRaises(distortion.DistortionError):
            distortion.read_log(held_log(skip=17))

    def test_truncated_record(self):
        with self.assertRaises(distortion.DistortionError):
            distortion.read_log(held_log()[:40])

    def test_no_record(self):
        with self.assertRaises(distortion.DistortionError):
            distortion.read_log(["Note: Simulation executed from .control section"])

    def test_garbled_number(self):
        lines = held_log()
        lines[10] = lines[10].replace("charge_fc ", "charge_fc x")
        with self.assertRaises(distortion.DistortionError):
            distortion.read_log(lines)

    def test_nan(self):
        lines = held_log()
        lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
        with self.assertRaises(distortion.DistortionError):
            distortion.read_log(lines)

    def test_missing_field(self):
        lines = held_log()
        lines[7] = lines[7].split(" charge_fc")[0]
        with self.assertRaises(distortion.DistortionError):
            distortion.read_log(lines)


if __name__ == "__main__":
    unittest.main()
