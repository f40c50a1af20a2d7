import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import piewake_model as model  # noqa: E402
import records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def parameters(**changes):
    """A channel with round numbers: Cin 10 pF, Cf 1 pF, an ideal OTA and a transparent gate node."""
    p = {
        "temp_c": 27.0, "vdd": 1.2,
        "c_source": 5e-12, "c_node": 1e-30, "g_node": 1e-30, "buffer_gain": [1.0, 0.0], "gate_current_in": 0.0,
        "c_in": 10e-12, "c_f": 1e-12, "c_sum": 0.0, "g_stack": 1e-30, "open_loop_dc": 1e12, "open_loop_pole": 1e9,
        "gate_current_sum": 0.0,
        "supply_to_bufout": [0.0, 0.0], "supply_to_ref": [0.0, 0.0], "supply_to_ota": [0.0, 0.0],
        "sync_us": 3.0, "bias_us": 20.0, "follow_us": 12.0, "release_before": 0.7, "release_after": 0.7, "out_final": 0.7,
    }
    p.update(changes)
    return model.check_parameters(p)


class Gain(unittest.TestCase):
    def test_capacitor_ratio_of_ten_gives_20_db(self):
        self.assertAlmostEqual(float(model.db(model.channel_gain(1e3, parameters()))), 20.0, places=4)

    def test_gain_is_inverting(self):
        self.assertAlmostEqual(model.channel_gain(1e3, parameters()).real, -10.0, places=3)

    def test_source_against_node_capacitance(self):
        # 5 pF against 5 pF halves the voltage at in
        gain = model.channel_gain(1e3, parameters(c_node=5e-12))
        self.assertAlmostEqual(abs(gain), 5.0, places=3)

    def test_finite_loop_gain(self):
        # noise gain 11 over 110 of loop gain loses exactly a tenth
        p = parameters(open_loop_dc=1100.0, open_loop_pole=1e12)
        self.assertAlmostEqual(abs(model.channel_gain(1e3, p)), 10 / 1.01, places=3)

    def test_single_pole_corner(self):
        corner = 2e3
        value = model.open_loop(corner, 1000.0, corner)
        self.assertAlmostEqual(float(model.db(value / 1000.0)), -3.0103, places=3)
        self.assertAlmostEqual(math.degrees(np.angle(value)), -45.0, places=6)

    def test_feedback_high_pass_corner(self):
        # 1 pF with 1/(2 pi 10 Hz 1 pF) puts the high-pass corner at 10 Hz
        g_stack = 2 * math.pi * 10.0 * 1e-12
        p = parameters(g_stack=g_stack)
        ratio = model.feedback_gain(10.0, p) / model.feedback_gain(1e6, p)
        self.assertAlmostEqual(float(model.db(ratio)), -3.0103, places=2)
        self.assertAlmostEqual(math.degrees(np.angle(ratio)), 45.0, places=1)


class Noise(unittest.TestCase):
    def test_kt_over_c(self):
        resistance, capacitance = 1e6, 1e-12
        frequency = np.logspace(-2, 12, 20001)
        density = model.resistor_current_density(1 / resistance, 27.0) * resistance ** 2 \
            / np.abs(1 + 2j * math.pi * frequency * resistance * capacitance) ** 2
        expected = math.sqrt(model.BOLTZMANN * 300.15 / capacitance)
        self.assertAlmostEqual(model.integrated_rms(frequency, density) / expected, 1.0, places=3)

    def test_shot_current_referred_to_the_source(self):
        # 1 pA on 5 pF at 1 kHz: sqrt(2 q I) / (2 pi f Cs)
        p = parameters(gate_current_in=1e-12)
        densities = model.noise_contributors(np.array([1e3]), p, {}, {})
        expected = 2 * model.CHARGE * 1e-12 / (2 * math.pi * 1e3 * 5e-12) ** 2
        self.assertAlmostEqual(densities["gate_current_in"][0] / expected, 1.0, places=6)

    def test_block_noise_at_out_is_divided_by_the_gain(self):
        densities = model.noise_contributors(np.array([1e3]), parameters(), {}, {"ota": np.array([100e-18])})
        self.assertAlmostEqual(densities["ota"][0] / 1e-18, 1.0, places=3)

    def test_falling_frequencies_fail(self):
        with self.assertRaises(ValueError):
            model.integrated_rms([2.0, 1.0], [1.0, 1.0])


class Distortion(unittest.TestCase):
    def test_known_cubic(self):
        amplitude, cubic = 0.2, 0.5
        phase = 2 * math.pi * np.arange(256) / 256
        x = amplitude * np.sin(phase)
        third = cubic * amplitude ** 3 / 4
        expected = 100 * third / (amplitude + 3 * third)
        self.assertAlmostEqual(model.thd_pct(x + cubic * x ** 3), expected, places=6)

    def test_pure_sine(self):
        phase = 2 * math.pi * np.arange(256) / 256
        self.assertLess(model.thd_pct(np.sin(phase + 0.3)), 1e-10)

    def test_linear_blocks_give_the_linear_gain(self):
        p = parameters(open_loop_dc=1000.0)
        follower = np.polynomial.Polynomial([0.4, 0.9])
        ota = np.polynomial.Polynomial([0.7, 1000.0])
        out = model.channel_period(0.01, p, follower, ota)
        expected = 0.01 * 0.9 * 10 / (1 + 11 / 1000)
        self.assertAlmostEqual(np.max(out) / expected, 1.0, places=4)
        self.assertLess(model.thd_pct(out), 1e-6)
        # inverting, so out is negative where the input peaks
        self.assertLess(out[len(out) // 4], 0)

    def test_compressing_follower_distorts(self):
        follower = np.polynomial.Polynomial([0.0, 1.0, 0.0, -50.0])
        out = model.channel_period(0.02, parameters(), follower, np.polynomial.Polynomial([0.0, 1e6]))
        x = 0.02
        third = 50 * x ** 3 / 4
        self.assertAlmostEqual(model.thd_pct(out), 100 * third / (x - 3 * third), places=3)


class SupplyRejection(unittest.TestCase):
    def test_two_paths_in_phase_add(self):
        self.assertAlmostEqual(model.supply_rejection_db(10.0, [0.05, 0.05]), 40.0, places=6)

    def test_two_paths_in_opposition_cancel(self):
        self.assertAlmostEqual(model.supply_rejection_db(10.0, [0.1, -0.09]), 60.0, places=6)

    def test_quadrature_paths(self):
        self.assertAlmostEqual(model.supply_rejection_db(1.0, [0.03, 0.04j]), -20 * math.log10(0.05), places=6)

    def test_ref_path_carries_the_noise_gain(self):
        p = parameters(supply_to_ref=[0.01, 0.0])
        paths = model.supply_paths(1e3, p)
        self.assertAlmostEqual(abs(paths["ref"]), 0.11, places=4)
        self.assertAlmostEqual(abs(paths["buffer"]), 0.0, places=12)


class Wake(unittest.TestCase):
    def test_settled_release_is_the_bias(self):
        self.assertAlmostEqual(model.wake_us(100, parameters()), 23.0, places=1)

    def test_slower_follow_sets_the_start(self):
        self.assertAlmostEqual(model.wake_us(100, parameters(bias_us=12.0, follow_us=20.0)), 23.0, places=1)
        self.assertAlmostEqual(model.wake_us(100, parameters(bias_us=30.0, follow_us=20.0)), 33.0, places=1)

    def test_kick_at_release(self):
        # 40 mV kick decaying with the loop: half of it is left after ln 2 time constants
        p = parameters(release_before=0.74, open_loop_dc=1e4, open_loop_pole=1.1e3 / (2 * math.pi))
        tau = model.tau_loop_us(p)
        self.assertAlmostEqual(tau, 1.0, places=6)
        self.assertAlmostEqual(model.wake_us(100, p), 103 + tau * math.log(2), places=1)

    def test_later_count_later_wake(self):
        p = parameters(release_before=0.74, open_loop_dc=1e4, open_loop_pole=1.1e3 / (2 * math.pi))
        self.assertAlmostEqual(model.wake_us(176, p) - model.wake_us(64, p), 112.0, places=1)

    def test_high_pass_drift(self):
        # 100 mV left after release on a 100 us high pass
        g_stack = 1e-12 / 100e-6
        p = parameters(release_after=0.8, g_stack=g_stack)
        level = 0.7 + 0.1 * math.exp(-(1000 - 103) / 100)
        expected = 103 + 100 * math.log(0.1 / (0.02 + level - 0.7))
        self.assertAlmostEqual(model.wake_us(100, p), expected, places=1)


class Parameters(unittest.TestCase):
    def test_missing_parameter_fails(self):
        p = dict(parameters())
        p.pop("c_f")
        with self.assertRaises(ValueError):
            model.check_parameters(p)

    def test_text_parameter_fails(self):
        p = {name: (value.real if isinstance(value, complex) else value) for name, value in parameters().items()}
        p["c_in"] = "10p"
        with self.assertRaises(ValueError):
            model.check_parameters(p)

    def test_nan_parameter_fails(self):
        p = {name: (value.real if isinstance(value, complex) else value) for name, value in parameters().items()}
        p["open_loop_dc"] = float("nan")
        with self.assertRaises(ValueError):
            model.check_parameters(p)


class Results(unittest.TestCase):
    def test_raw_file_reads(self):
        run = blocks.read_raw(CASES / "ac.raw")
        self.assertEqual(len(run["frequency"]), 3)
        self.assertAlmostEqual(run["v(out)"][1], complex(-9.5, 0.25))

    def test_missing_raw_fails(self):
        with self.assertRaises(ValueError):
            blocks.read_raw(CASES / "absent.raw")

    def test_short_raw_fails(self):
        with self.assertRaises(ValueError):
            blocks.read_raw(CASES / "ac_short.raw")

    def test_garbled_raw_fails(self):
        with self.assertRaises(ValueError):
            blocks.read_raw(CASES / "ac_garbled.raw")

    def test_capacitors_found_by_nets(self):
        cells = blocks.subcircuits((CASES / "feedback.spice").read_text())
        self.assertEqual(blocks.capacitors_between(cells, "piewake_feedback", "sum", "out"), ["xcf"])
        self.assertEqual(blocks.capacitors_between(cells, "piewake_feedback", "bufout", "sum"), ["xcin1", "xcin2"])
        self.assertEqual(blocks.series_path(cells, "piewake_feedback", "sum", "out"), ["xstack0", "xstack1"])
        with self.assertRaises(ValueError):
            blocks.capacitors_between(cells, "piewake_feedback", "sum", "ref")

    def test_balance_of_the_summing_node(self):
        omega = 2 * math.pi * np.array([1.0, 1e3])
        across, summing = np.array([1 + 0.2j, 2 - 0.1j]), np.array([0.01 + 0.003j, -0.002 + 0.001j])
        rest = 3e-11 * across - 1j * omega * 0.5e-12 * summing
        conductance, capacitance = blocks.balance_sum(omega, across, summing, rest)
        np.testing.assert_allclose(conductance, 3e-11, rtol=1e-9)
        np.testing.assert_allclose(capacitance, 0.5e-12, rtol=1e-9)

    def test_single_pole_fit(self):
        frequency = np.logspace(2, 5, 31)
        a0, pole, error = blocks.fit_single_pole(frequency, 500 / (1 + 1j * frequency / 3e3), 100, 1e5)
        self.assertAlmostEqual(a0, 500, places=6)
        self.assertAlmostEqual(pole, 3e3, places=3)
        self.assertLess(error, 1e-9)

    def test_spice_numbers(self):
        self.assertEqual(blocks.spice_number("5p"), 5e-12)
        self.assertEqual(blocks.spice_number("2.5meg"), 2.5e6)
        with self.assertRaises(ValueError):
            blocks.spice_number("five")


class Records(unittest.TestCase):
    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                records.load(Path(folder), ["tt_1v20_27"])

    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tt_1v20_27" / "spec" / "model" / "tt_1v20_27"
            path.mkdir(parents=True)
            (path / "params.json").write_text("{not json")
            with self.assertRaises(ValueError):
                records.load(Path(folder), ["tt_1v20_27"])

    def test_worst_picks_the_largest_either_order(self):
        self.assertEqual(records.worst({"a": 0.2, "b": 0.5}), ("b", 0.5))
        self.assertEqual(records.worst({"b": 0.5, "a": 0.2}), ("b", 0.5))
        self.assertEqual(json.loads(json.dumps(records.worst({"a": -0.7, "b": 0.5}))), ["a", -0.7])


if __name__ == "__main__":
    unittest.main()
