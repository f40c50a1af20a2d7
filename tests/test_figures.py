"""Known answers for the channel's figure code."""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import figures  # noqa: E402


def uneven_times(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / np.sum(steps)


class Harmonics(unittest.TestCase):
    def setUp(self):
        self.times = uneven_times(3e-3, 30000)
        phase = 2 * math.pi * 1e3 * self.times
        self.source = 0.003 * np.sin(phase + 0.3)
        self.output = 0.6 - 0.03 * np.sin(phase + 0.3) + 0.0003 * np.sin(2 * phase) + 0.0004 * np.cos(3 * phase)

    def test_gain_of_ten_is_20_db(self):
        self.assertAlmostEqual(figures.gain_db(self.times, self.output, self.source, 1e3, 1e-3, 2), 20.0, places=2)

    def test_swapped_signals_give_minus_20_db(self):
        self.assertAlmostEqual(figures.gain_db(self.times, self.source, self.output, 1e3, 1e-3, 2), -20.0, places=2)

    def test_thd_of_known_harmonics(self):
        # 0.3 mV and 0.4 mV on 30 mV give 0.5 mV, or 1.667%
        self.assertAlmostEqual(figures.thd_pct(self.times, self.output, 1e3, 1e-3, 2), 100 * 0.0005 / 0.03, places=3)

    def test_window_outside_run_fails(self):
        with self.assertRaises(ValueError):
            figures.harmonic(self.times, self.output, 1e3, 2e-3, 2)


class FittedTone(unittest.TestCase):
    """A 1 kHz tone at a gain of ten riding on the slow transients after hand-over."""

    def setUp(self):
        self.times = uneven_times(2.5e-3, 25000)
        self.phase = 2 * math.pi * 1e3 * self.times + 0.7
        self.source = 0.003 * np.sin(self.phase)
        self.tone = 0.6 - 0.03 * np.sin(self.phase)

    def check_gain(self, baseline):
        output = self.tone + baseline
        fitted = figures.fitted_gain_db(self.times, output, self.source, 1e3, 0.3e-3, 2)
        self.assertAlmostEqual(fitted, 20.0, delta=0.01)
        return figures.gain_db(self.times, output, self.source, 1e3, 0.3e-3, 2)

    def test_decaying_exponential_both_signs(self):
        for sign in (1, -1):
            plain = self.check_gain(sign * 0.04 * np.exp(-(self.times - 0.11e-3) / 2.2e-3))
            # The plain projection misses by far more than the 0.1 dB the fit is held to.
            self.assertGreater(abs(plain - 20.0), 0.3)

    def test_ramp_both_signs(self):
        for sign in (1, -1):
            plain = self.check_gain(sign * 10.0 * self.times)
            self.assertGreater(abs(plain - 20.0), 0.3)

    def test_swapped_signals_give_minus_20_db(self):
        output = self.tone + 0.04 * np.exp(-self.times / 2.2e-3)
        self.assertAlmostEqual(figures.fitted_gain_db(self.times, self.source, output, 1e3, 0.3e-3, 2), -20.0, delta=0.01)

    def test_baseline_at_start(self):
        for sign in (1, -1):
            drift = sign * 0.04 * np.exp(-self.times / 2.2e-3)
            _, baseline = figures.tone_fit(self.times, self.tone + drift, 1e3, 0.3e-3, 2)
            self.assertAlmostEqual(baseline, 0.6 + sign * 0.04 * math.exp(-0.3 / 2.2), delta=20e-6)

    def test_thd_on_a_ramp(self):
        # 0.3 mV and 0.4 mV on 30 mV give 0.5 mV, or 1.667%
        output = self.tone + 0.0003 * np.sin(2 * self.phase) + 0.0004 * np.cos(3 * self.phase) - 10.0 * self.times
        self.assertAlmostEqual(figures.fitted_thd_pct(self.times, output, 1e3, 0.3e-3, 2), 100 * 0.0005 / 0.03, delta=0.005)

    def test_missing_tone_fails(self):
        with self.assertRaises(ValueError):
            figures.fitted_gain_db(self.times, self.tone, np.zeros_like(self.times), 1e3, 0.3e-3, 2)

    def test_window_outside_run_fails(self):
        with self.assertRaises(ValueError):
            figures.tone_fit(self.times, self.tone, 1e3, 1e-3, 2)

    def test_window_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "window.txt")
            path.write_text("0.3e-3 2\n")
            self.assertEqual(figures.read_window(path), (0.3e-3, 2))
            for garbled in ("0.3e-3 1.5", "0.3e-3", "0.3e-3 x", "0.3e-3 0"):
                path.write_text(garbled)
                with self.assertRaises(ValueError):
                    figures.read_window(path)
            with self.assertRaises(OSError):
                figures.read_window(Path(folder, "absent.txt"))


class Wake(unittest.TestCase):
    def test_settle_of_exponential(self):
        times = uneven_times(1.1e-3, 20000)
        values = 0.7 - 0.05 * np.exp(-times / 100e-6)
        settle, level = figures.settle_mv(times, values, 200e-6, 1e-3)
        expected = 50 * (math.exp(-2) - math.exp(-10))
        self.assertAlmostEqual(settle, expected, places=2)
        self.assertAlmostEqual(level, 0.7 - 0.05 * math.exp(-10), places=6)

    def test_settle_picks_worst_side_in_both_orders(self):
        times = np.linspace(0, 1e-3, 10001)
        for sign in (1, -1):
            values = 0.6 + sign * np.where((times > 0.3e-3) & (times < 0.31e-3), 0.03, 0.0)
            values = values - sign * np.where((times > 0.5e-3) & (times < 0.51e-3), 0.01, 0.0)
            self.assertAlmostEqual(figures.settle_mv(times, values, 0.2e-3, 1e-3)[0], 30.0, places=6)

    def test_tone_error_of_growing_tone(self):
        times = uneven_times(1e-3, 40000)
        envelope = 1 - 0.04 * np.exp(-(times - 0.2e-3) / 50e-6)
        values = 0.6 + 0.1 * envelope * np.sin(2 * math.pi * 1e4 * times)
        error = figures.tone_error_pct(times, values, 1e4, 0.2e-3, 1e-3, 0.2)
        # The first cycle's peak and trough fall at 225 us and 275 us.
        short = 0.04 * (math.exp(-0.5) + math.exp(-1.5)) / 2
        self.assertAlmostEqual(error, 100 * short, places=2)

    def test_tone_error_worst_cycle_in_both_orders(self):
        times = np.linspace(0, 1e-3, 100001)
        for first, second in ((0.95, 1.02), (1.02, 0.95)):
            amplitude = np.where(times < 0.3e-3, first, np.where(times < 0.4e-3, second, 1.0))
            values = amplitude * np.sin(2 * math.pi * 1e4 * times)
            self.assertAlmostEqual(figures.tone_error_pct(times, values, 1e4, 0.2e-3, 1e-3, 2.0), 5.0, places=1)

    def test_tone_error_of_a_ramp_both_signs(self):
        # A ramp of 20 mV/ms under a 100 mV tone puts 1 mV between each cycle's peak and trough,
        # half a period apart, so every cycle reads 0.5% against the steady 200 mV.
        times = uneven_times(1.1e-3, 60000)
        for sign in (1, -1):
            values = 0.7 + 0.1 * np.sin(2 * math.pi * 1e4 * times) + sign * 20.0 * times
            self.assertAlmostEqual(figures.tone_error_pct(times, values, 1e4, 0.2e-3, 1e-3, 0.2), 0.5, delta=0.005)

    def test_tone_error_against_a_bad_steady_value_fails(self):
        times = np.linspace(0, 1e-3, 10001)
        values = np.sin(2 * math.pi * 1e4 * times)
        for steady in (0.0, -2.0):
            with self.assertRaises(ValueError):
                figures.tone_error_pct(times, values, 1e4, 0.2e-3, 1e-3, steady)

    def test_steady_peak_to_peak_under_a_line_both_signs(self):
        # The same 20 mV/ms ramp reads 199 mV cycle by cycle, and 200 mV once the line is out.
        times = uneven_times(1.1e-3, 60000)
        for sign in (1, -1):
            values = 0.7 + 0.1 * np.sin(2 * math.pi * 1e4 * times + 0.4) + sign * 20.0 * times
            self.assertAlmostEqual(figures.steady_peak_to_peak(times, values, 1e4, 0.5e-3, 1e-3), 0.2, delta=2e-5)
            plain = np.mean(figures.cycle_spans(times, values, 1e4, 0.5e-3, 1e-3))
            self.assertGreater(abs(plain - 0.2), 5e-4)

    def test_steady_peak_to_peak_of_a_flat_output_fails(self):
        times = np.linspace(0, 1.1e-3, 20001)
        with self.assertRaises(ValueError):
            figures.steady_peak_to_peak(times, np.full_like(times, 0.7), 1e4, 0.5e-3, 1e-3)

    def test_phase_at_peak_and_trough(self):
        times = uneven_times(1e-3, 40000)
        for phase, expected in ((0.0, 90.0), (math.pi, 270.0), (math.pi / 2, 0.0)):
            values = 0.002 + 0.01 * np.sin(2 * math.pi * 1e4 * (times - 0.3e-3) + math.pi / 2 - phase)
            # at 0.3 ms the tone is at its peak for phase 0, at its trough for phase pi
            got = figures.phase_at_deg(times, values, 1e4, 0.3e-3)
            self.assertAlmostEqual((got - expected + 180) % 360 - 180, 0.0, delta=0.1)


class WakeFiles(unittest.TestCase):
    """The wake post-script on tables written as the deck writes them."""

    enable = 10.3e-6
    release = 85.3e-6

    def write(self, folder, first, second, steady_amplitude=0.1):
        times = np.arange(0, 1.02e-3, 0.25e-6)
        omega = 2 * math.pi * 1e4
        Path(folder, "enable_time.txt").write_text(f"{self.enable}\n")
        Path(folder, "release_time.txt").write_text(f"{self.release}\n")
        silent = 0.79 - 0.002 * np.exp(-times / 300e-6)
        Path(folder, "silent.txt").write_text("".join(f"{t:.9e} {v:.9e} {t:.9e} 0.785\n" for t, v in zip(times, silent)))
        tone = 0.79 + first * np.sin(omega * (times - self.enable))
        opposite = 0.79 - second * np.sin(omega * (times - self.enable))
        steady = 0.79 + steady_amplitude * np.sin(omega * (times - self.enable))
        source = 0.01 * np.sin(omega * (times - self.enable))
        rows = zip(times, tone, opposite, steady, source)
        Path(folder, "tones.txt").write_text("".join(
            f"{t:.9e} {a:.9e} {t:.9e} {b:.9e} {t:.9e} {c:.9e} {t:.9e} 0.786 {t:.9e} {d:.9e}\n" for t, a, b, c, d in rows))

    def run_wake(self, folder):
        output = io.StringIO()
        previous = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = folder
        try:
            with contextlib.redirect_stdout(output):
                figures.main(["figures.py", "wake"])
        finally:
            if previous is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = previous
        return dict(line.split(" = ") for line in output.getvalue().splitlines())

    def test_worst_channel_in_both_orders(self):
        for first, second in ((0.101, 0.0995), (0.0995, 0.101)):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, first, second)
                figures_out = self.run_wake(folder)
                self.assertAlmostEqual(float(figures_out["steady_pp_mv"]), 200.0, delta=0.01)
                self.assertAlmostEqual(float(figures_out["tone_error_pct"]), 1.0, delta=0.01)
                # the tone from zero is at its trough 75 us after enable, when settle falls
                self.assertAlmostEqual(float(figures_out["handover_phase_deg"]), 270.0, delta=0.5)

    def test_dead_steady_channel_voids(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 0.1, 0.1, steady_amplitude=0.001)
            with self.assertRaises(SystemExit):
                self.run_wake(folder)

    def test_missing_tone_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 0.1, 0.1)
            Path(folder, "tones.txt").unlink()
            with self.assertRaises(ValueError):
                self.run_wake(folder)


class Noise(unittest.TestCase):
    def test_flat_density_over_gain_of_ten(self):
        frequency = np.logspace(math.log10(20), math.log10(20e3), 400)
        result = figures.noise_uvrms(frequency, np.full_like(frequency, 1e-6), np.full_like(frequency, 10.0), 20, 20e3)
        self.assertAlmostEqual(result, 1e6 * 1e-7 * math.sqrt(20e3 - 20), delta=0.01)

    def test_short_sweep_fails(self):
        frequency = np.logspace(2, 4, 50)
        with self.assertRaises(ValueError):
            figures.noise_uvrms(frequency, frequency, frequency, 20, 20e3)

    def write_table(self, path, gain):
        frequency = np.logspace(math.log10(20), math.log10(20e3), 151)
        path.write_text("".join(f"{f:.10e} 2e-6 {f:.10e} {gain}\n" for f in frequency))

    def test_tables_of_both_ranges(self):
        # 2 uV/rtHz at the output over gains of 10 and 20 give 0.2 and 0.1 uV/rtHz at the input
        with tempfile.TemporaryDirectory() as folder:
            low, high = Path(folder, "noise.txt"), Path(folder, "noise_high.txt")
            self.write_table(low, 10.0)
            self.write_table(high, 20.0)
            self.assertAlmostEqual(figures.noise_table_uvrms(low, 20, 20e3), 0.2 * math.sqrt(20e3 - 20), delta=0.01)
            self.assertAlmostEqual(figures.noise_table_uvrms(high, 20, 20e3), 0.1 * math.sqrt(20e3 - 20), delta=0.01)

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                figures.noise_table_uvrms(Path(folder, "noise_high.txt"), 20, 20e3)
            garbled = Path(folder, "garbled.txt")
            self.write_table(garbled, 10.0)
            garbled.write_text(garbled.read_text().replace("2e-6", "nan", 1))
            with self.assertRaises(ValueError):
                figures.noise_table_uvrms(garbled, 20, 20e3)
            one_column = Path(folder, "one_column.txt")
            one_column.write_text("".join(f"{f} 2e-6\n" for f in range(20, 2000, 50)))
            with self.assertRaises(ValueError):
                figures.noise_table_uvrms(one_column, 20, 20e3)


class Tables(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                figures.read_table(Path(folder, "absent.txt"), 1)
            garbled = Path(folder, "garbled.txt")
            garbled.write_text("0 1\n1 x\n" * 20)
            with self.assertRaises(ValueError):
                figures.read_table(garbled, 1)
            short = Path(folder, "short.txt")
            short.write_text("0 1 0 2\n" * 20)
            with self.assertRaises(ValueError):
                figures.read_table(short, 1)

    def test_wrdata_pairs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "pairs.txt")
            path.write_text("".join(f"{t} {2 * t} {t} {3 * t}\n" for t in range(20)))
            scale, (first, second) = figures.read_table(path, 2)
            self.assertEqual(list(first[:3]), [0, 2, 4])
            self.assertEqual(list(second[:3]), [0, 3, 6])


if __name__ == "__main__":
    unittest.main()
