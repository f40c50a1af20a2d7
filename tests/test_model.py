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
        "supply_to_bufout": [0.0, 0.0], "supply_to_ota": [0.0, 0.0],
        "c_supply_sum": [0.0, 0.0], "c_supply_ref": [0.0, 0.0], "g_ref": 1e-30, "c_ref": 22e-12,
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

    def test_even_stack_current(self):
        # i = g2 v^2 across the stack: HD2 of out is g2 V / (4 w Cf)
        swing, omega = 0.2, 2 * math.pi * 1e3
        g2 = 0.01 * 4 * omega * 1e-12 / swing
        stack = (np.polynomial.Polynomial([0.0]), np.polynomial.Polynomial([0.0, 0.0, g2]))
        out = model.channel_period(0.02, parameters(), self.linear, self.ideal, stack)
        self.assertAlmostEqual(model.thd_pct(out), 1.0, delta=2e-3)
        self.assertAlmostEqual(np.max(np.abs(out)), swing, delta=2e-3)

    def test_odd_stack_current(self):
        # i = g3 v^3: HD3 of out is g3 V^2 / (12 w Cf)
        swing, omega = 0.2, 2 * math.pi * 1e3
        g3 = 0.005 * 12 * omega * 1e-12 / swing ** 2
        stack = (np.polynomial.Polynomial([0.0]), np.polynomial.Polynomial([0.0, 0.0, 0.0, g3]))
        out = model.channel_period(0.02, parameters(), self.linear, self.ideal, stack)
        self.assertAlmostEqual(model.thd_pct(out), 0.5, delta=3e-3)
        spectrum = np.abs(np.fft.rfft(out))
        self.assertLess(spectrum[2], 1e-6 * spectrum[1])

    def test_even_stack_charge(self):
        # q = c2 v^2 on top of Cf: HD2 of out is c2 V / (2 Cf), whatever its linear part
        swing = 0.2
        c2 = 0.01 * 2 * 1e-12 / swing
        stack = (np.polynomial.Polynomial([0.0, 0.9e-12, c2]), np.polynomial.Polynomial([0.0]))
        out = model.channel_period(0.02, parameters(), self.linear, self.ideal, stack)
        self.assertAlmostEqual(model.thd_pct(out), 1.0, delta=2e-3)

    def test_stack_charge_against_follower(self):
        # the same HD2 from the follower and the stack, in phase and in opposition
        swing, x = 0.2, 0.02
        bend = 0.005 * 2 / x
        c2 = 0.005 * 2 * 1e-12 / swing
        for sign, expected in ((1.0, 1.0), (-1.0, 0.0)):
            follower = np.polynomial.Polynomial([0.0, 1.0, sign * bend])
            stack = (np.polynomial.Polynomial([0.0, 0.0, c2]), np.polynomial.Polynomial([0.0]))
            out = model.channel_period(x, parameters(), follower, self.ideal, stack)
            self.assertAlmostEqual(model.thd_pct(out), expected, delta=5e-3)

    def test_gate_node_linear_is_the_divider(self):
        c_node, g_node = 15e-15, 4.5e-10
        gate = (np.polynomial.Polynomial([0.0, c_node]), np.polynomial.Polynomial([0.0, g_node]))
        v = model.gate_node_period(0.02, 5e-12, gate)
        phasor = 2 * np.fft.rfft(v)[1] / v.size
        # sin is -j in phasors
        expected = -0.02j * model.input_divider(1e3, 5e-12, c_node, g_node)
        self.assertAlmostEqual(abs(phasor / expected - 1), 0.0, places=9)
        self.assertLess(model.thd_pct(v), 1e-9)

    def test_gate_node_even_current(self):
        # i = g1 v + g2 v^2 on Cs + Cn: V2 = -g2 V1^2 / (2 (j 2w Ctot + g1)), and in moves to where the
        # mean current is zero, g1 V0 + g2 (V0^2 + |V1|^2 / 2) = 0
        c_source, c_node, g1, omega = 5e-12, 15e-15, 5e-9, 2 * math.pi * 1e3
        load = 2j * omega * (c_source + c_node) + g1
        v1 = 0.02 * abs(model.input_divider(1e3, c_source, c_node, g1))
        for g2 in (0.01 * 2 * abs(load) / v1, -0.01 * 2 * abs(load) / v1):
            gate = (np.polynomial.Polynomial([0.0, c_node]), np.polynomial.Polynomial([0.0, g1, g2]))
            v = model.gate_node_period(0.02, c_source, gate)
            spectrum = 2 * np.fft.rfft(v) / v.size
            ratio = spectrum[2] / spectrum[1] ** 2
            self.assertAlmostEqual(abs(ratio / (-g2 / (2 * load)) - 1), 0.0, delta=0.01)
            self.assertAlmostEqual(model.thd_pct(v), 1.0, delta=0.01)
            shift = (-g1 + math.sqrt(g1 ** 2 - 2 * g2 ** 2 * abs(spectrum[1]) ** 2)) / (2 * g2)
            self.assertAlmostEqual(np.mean(v) / shift, 1.0, delta=0.01)

    def test_gate_node_even_charge(self):
        # q = Cn v + c2 v^2: V2 = -j 2w c2 V1^2 / (2 (j 2w Ctot + g1)), about c2 V1 / (2 Ctot) of HD2
        c_source, c_node, g1, omega = 5e-12, 15e-15, 4.5e-10, 2 * math.pi * 1e3
        load = 2j * omega * (c_source + c_node) + g1
        v1 = 0.02 * abs(model.input_divider(1e3, c_source, c_node, g1))
        c2 = 0.005 * 2 * (c_source + c_node) / v1
        gate = (np.polynomial.Polynomial([0.0, c_node, c2]), np.polynomial.Polynomial([0.0, g1]))
        v = model.gate_node_period(0.02, c_source, gate)
        spectrum = 2 * np.fft.rfft(v) / v.size
        expected = -2j * omega * c2 / (2 * load)
        self.assertAlmostEqual(abs(spectrum[2] / spectrum[1] ** 2 / expected - 1), 0.0, delta=0.01)
        self.assertAlmostEqual(model.thd_pct(v), 0.5, delta=0.01)

    def test_gate_node_against_follower(self):
        # an HD2 of 0.5% at in from a charge c2 v^2 and 0.5% from the follower, in phase and in opposition
        c_source, c_node = 5e-12, 1e-30
        c2 = 0.005 * 2 * c_source / 0.02
        bend = c2 / c_source
        gate = (np.polynomial.Polynomial([0.0, c_node, c2]), np.polynomial.Polynomial([0.0, 1e-30]))
        for sign, expected in ((-1.0, 1.0), (1.0, 0.0)):
            follower = np.polynomial.Polynomial([0.0, 1.0, sign * bend])
            out = model.channel_period(0.02, parameters(), follower, self.ideal, gate=gate)
            self.assertAlmostEqual(model.thd_pct(out), expected, delta=5e-3)
            self.assertAlmostEqual(2 * abs(np.fft.rfft(out)[1]) / out.size, 0.2, delta=1e-3)

    def test_gate_node_without_conductance_fails(self):
        gate = (np.polynomial.Polynomial([0.0, 15e-15]), np.polynomial.Polynomial([0.0, -1e-10]))
        with self.assertRaises(ValueError):
            model.gate_node_period(0.02, 5e-12, gate)

    linear = np.polynomial.Polynomial([0.0, 1.0])
    # gain 1e7 over the +-0.3 V that a fitted OTA curve covers
    ideal = np.polynomial.Polynomial([0.0, 0.3], domain=[-3e-8, 3e-8])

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
        # 0.22 pF from the supply on 22 pF puts 10 mV/V on ref, times the noise gain of 11
        paths = model.supply_paths(1e3, parameters(c_supply_ref=[0.22e-12, 0.0]))
        self.assertAlmostEqual(paths["ref"].real, 0.11, places=4)
        self.assertAlmostEqual(abs(paths["sum"]) + abs(paths["buffer"]) + abs(paths["ota"]), 0.0, places=12)

    def test_sum_path_through_cf(self):
        paths = model.supply_paths(1e3, parameters(c_supply_sum=[0.1e-12, 0.0]))
        self.assertAlmostEqual(paths["sum"].real, -0.1, places=4)

    def test_injections_in_opposition(self):
        # ref +0.2 against sum -0.1 per volt, signal gain 10: 40 dB
        p = parameters(c_supply_ref=[0.4e-12, 0.0], c_supply_sum=[0.1e-12, 0.0])
        paths = model.supply_paths(1e3, p)
        self.assertAlmostEqual(model.supply_rejection_db(model.channel_gain(1e3, p), paths.values()), 40.0, places=2)

    def test_injections_in_phase(self):
        # ref +0.2 with sum +0.1 per volt: 20 log(10 / 0.3)
        p = parameters(c_supply_ref=[0.4e-12, 0.0], c_supply_sum=[-0.1e-12, 0.0])
        paths = model.supply_paths(1e3, p)
        self.assertAlmostEqual(model.supply_rejection_db(model.channel_gain(1e3, p), paths.values()),
                               20 * math.log10(10 / 0.3), places=2)

    def test_ref_filter_turns_the_ref_path(self):
        # a conductance equal to ref's capacitive admittance halves the power and turns it by 45 degrees
        g_ref = 2 * math.pi * 1e3 * 22e-12
        paths = model.supply_paths(1e3, parameters(c_supply_ref=[0.22e-12, 0.0], g_ref=g_ref))
        self.assertAlmostEqual(abs(paths["ref"]), 0.11 / math.sqrt(2), places=4)
        self.assertAlmostEqual(math.degrees(np.angle(paths["ref"])), 45.0, places=1)


class Wake(unittest.TestCase):
    def test_settled_release_is_the_release(self):
        # the gain is there only once settle falls, 3 us of synchroniser plus the count
        self.assertAlmostEqual(model.wake_us(100, parameters()), 103.0, places=1)
        self.assertAlmostEqual(model.wake_us(64, parameters()), 67.0, places=1)

    def test_bias_later_than_release_sets_the_wake(self):
        self.assertAlmostEqual(model.wake_us(100, parameters(bias_us=150.0, follow_us=20.0)), 153.0, places=1)
        self.assertAlmostEqual(model.wake_us(100, parameters(bias_us=20.0, follow_us=160.0)), 163.0, places=1)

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


# ngspice ascii raw files, typed here and written to a scratch folder by the tests
RAW_AC = (
    'Title: * known answer\n'
    'Date: none\n'
    'Plotname: AC Analysis\n'
    'Flags: complex\n'
    'No. Variables: 2\n'
    'No. Points: 3\n'
    'Variables:\n'
    '\t0\tfrequency\tfrequency grid=3\n'
    '\t1\tv(out)\tvoltage\n'
    'Values:\n'
    ' 0\t1.000000000e+02,0.000000000e+00\n'
    '\t-1.000000000e+01,1.000000000e-01\n'
    '\n'
    ' 1\t1.000000000e+03,0.000000000e+00\n'
    '\t-9.500000000e+00,2.500000000e-01\n'
    '\n'
    ' 2\t1.000000000e+04,0.000000000e+00\n'
    '\t-5.000000000e+00,3.000000000e+00\n'
    '\n'
)
# the last point left out, and one value garbled
RAW_AC_SHORT = RAW_AC[:RAW_AC.index(" 2\t")]
RAW_AC_GARBLED = RAW_AC.replace("\t-9.500000000e+00,2.500000000e-01", "\t-9.5e+00;2.5e-01x")
assert RAW_AC_SHORT != RAW_AC and RAW_AC_GARBLED != RAW_AC


class Results(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def raw(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_raw_file_reads(self):
        run = blocks.read_raw(self.raw("ac.raw", RAW_AC))
        self.assertEqual(len(run["frequency"]), 3)
        self.assertAlmostEqual(run["v(out)"][1], complex(-9.5, 0.25))

    def test_missing_raw_fails(self):
        with self.assertRaises(ValueError):
            blocks.read_raw(Path(self.folder.name) / "absent.raw")

    def test_short_raw_fails(self):
        with self.assertRaises(ValueError):
            blocks.read_raw(self.raw("ac_short.raw", RAW_AC_SHORT))

    def test_garbled_raw_fails(self):
        with self.assertRaises(ValueError):
            blocks.read_raw(self.raw("ac_garbled.raw", RAW_AC_GARBLED))

    def test_capacitors_found_by_nets(self):
        cells = blocks.subcircuits((CASES / "feedback.spice").read_text())
        self.assertEqual(blocks.capacitors_between(cells, "piewake_feedback", "sum", "out"), ["xcf"])
        self.assertEqual(blocks.capacitors_between(cells, "piewake_feedback", "bufout", "sum"), ["xcin1", "xcin2"])
        self.assertEqual(blocks.series_path(cells, "piewake_feedback", "sum", "out"), ["xstack0", "xstack1"])
        with self.assertRaises(ValueError):
            blocks.capacitors_between(cells, "piewake_feedback", "sum", "ref")

    def test_input_plates_behind_the_plate_switch(self):
        cells = blocks.subcircuits((CASES / "feedback_plate.spice").read_text())
        self.assertEqual(blocks.input_capacitors(cells), ["xcin1", "xcin2"])
        direct = blocks.subcircuits((CASES / "feedback.spice").read_text())
        self.assertEqual(blocks.input_capacitors(direct), ["xcin1", "xcin2"])
        # a plate joined to bufout by a switch on another control is not Cin's
        other = blocks.subcircuits((CASES / "feedback_plate.spice").read_text().replace("bufout average_n", "bufout range_n"))
        with self.assertRaises(ValueError):
            blocks.input_capacitors(other)

    def test_feedback_units_by_range(self):
        cells = blocks.subcircuits((CASES / "feedback_units.spice").read_text())
        self.assertEqual(blocks.feedback_capacitors(cells, 1), ["xcf_main"])
        self.assertEqual(blocks.feedback_capacitors(cells, 0), ["xcf_main", "xcf_range"])
        single = blocks.subcircuits((CASES / "feedback.spice").read_text())
        self.assertEqual(blocks.feedback_capacitors(single, 0), ["xcf"])

    def test_range_from_the_run(self):
        self.assertEqual(blocks.gain_high_from({}), 0)
        self.assertEqual(blocks.gain_high_from({"SIGNOFF_GAIN_HIGH": "1.0"}), 1)
        self.assertEqual(blocks.gain_high_from({"SIGNOFF_GAIN_HIGH": "0"}), 0)
        for garbled in ("2", "0.5", "high", ""):
            with self.assertRaises(ValueError):
                blocks.gain_high_from({"SIGNOFF_GAIN_HIGH": garbled})

    def test_summing_node_from_three_runs(self):
        # a node with Cin 10 pF, Cf 1 pF with 30 pS, 0.5 pF to ground and a coupling that follows out
        s = 2j * math.pi * np.array([1.0, 1e3])
        y_in, y_f, y_n = s * 10e-12, 3e-11 + s * 1e-12, s * 0.5e-12
        runs = []
        for vb, vo, current in ((1.0, -9.0, 0.0), (0.0, 11.0, 0.0), (0.0, -2.0, 1.0)):
            vs = (y_in * vb + y_f * vo + current) / (y_in + y_f + y_n)
            runs.append((vb * np.ones(2), vs, vo * np.ones(2)))
        found = blocks.solve_sum_node(*runs)
        for value, expected in zip(found, (y_in, y_f, y_n)):
            np.testing.assert_allclose(value, expected, rtol=1e-9)

    def test_summing_node_from_alike_runs_fails(self):
        run = (np.ones(1), 0.1 * np.ones(1), -9 * np.ones(1))
        with self.assertRaises(ValueError):
            blocks.solve_sum_node(run, run, run)

    def test_stack_curves_from_a_drive(self):
        time = np.arange(2000) * 1e-6
        voltage = 0.2 * np.sin(2 * math.pi * 1e3 * time)
        rate = 0.2 * 2 * math.pi * 1e3 * np.cos(2 * math.pi * 1e3 * time)
        charge = np.polynomial.Polynomial([0.0, 1e-12, -0.2e-12, 0.4e-12])
        conduct = np.polynomial.Polynomial([5e-12, 5e-10, 0.0, -1e-9])
        current = charge.deriv()(voltage) * rate + conduct(voltage)
        found_charge, found_current = model.fit_charge_current(time, voltage, current)
        probe = np.linspace(-0.2, 0.2, 9)
        np.testing.assert_allclose(found_charge(probe), charge(probe), atol=1e-16)
        np.testing.assert_allclose(found_current(probe), conduct(probe), atol=1e-15)

    def test_garbled_stack_drive_fails(self):
        time = np.arange(2000) * 1e-6
        voltage = 0.2 * np.sin(2 * math.pi * 1e3 * time)
        current = 1e-9 * np.cos(2 * math.pi * 1e3 * time)
        with self.assertRaises(ValueError):
            model.fit_charge_current(time[:20], voltage[:20], current[:20])
        broken = current.copy()
        broken[100] = np.nan
        with self.assertRaises(ValueError):
            model.fit_charge_current(time, voltage, broken)
        with self.assertRaises(ValueError):
            model.fit_charge_current(time, np.zeros_like(voltage), current)
        # a current that drifts across the window, as from gates still settling
        drifting = current + 2e-11 * time / time[-1] + 1e-11 * np.sin(2 * math.pi * 1e3 * time) ** 2
        with self.assertRaises(ValueError):
            model.fit_charge_current(time, voltage, drifting)

    def test_gate_drive_current_into_in(self):
        # a bare 15 fF on in: the source's current is -C dv/dt, and the curves must give +15 fF
        end = blocks.GATE_END_MS * 1e-3
        time = np.linspace(end - 3e-3, end, 3001)
        voltage = 0.01 + 0.02 * np.sin(2 * math.pi * 1e3 * time)
        source = -15e-15 * 0.02 * 2 * math.pi * 1e3 * np.cos(2 * math.pi * 1e3 * time) - 1e-10 * (voltage - 0.01)
        lines = ["Title: * known answer", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                 "No. Variables: 3", f"No. Points: {time.size}", "Variables:",
                 "\t0\ttime\ttime", "\t1\tv(g_in)\tvoltage", "\t2\ti(vg_in)\tcurrent", "Values:"]
        for index in range(time.size):
            lines += [f" {index}\t{time[index]:.12e}", f"\t{voltage[index]:.12e}", f"\t{source[index]:.12e}", ""]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "gate_drive.raw"
            path.write_text("\n".join(lines) + "\n")
            charge, current = blocks.gate_curves({"gate_drive": blocks.read_gate(path, 0.01)})
        self.assertAlmostEqual(charge.deriv()(0.0) / 15e-15, 1.0, places=3)
        self.assertAlmostEqual(current.deriv()(0.0) / 1e-10, 1.0, places=3)

    def test_gate_drive_short_of_its_window_fails(self):
        time = np.linspace(0.0, 1e-3, 101)
        lines = ["Title: * short", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                 "No. Variables: 3", f"No. Points: {time.size}", "Variables:",
                 "\t0\ttime\ttime", "\t1\tv(g_in)\tvoltage", "\t2\ti(vg_in)\tcurrent", "Values:"]
        for index in range(time.size):
            lines += [f" {index}\t{time[index]:.12e}", "\t0.0", "\t0.0", ""]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "gate_drive.raw"
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(ValueError):
                blocks.read_gate(path, 0.0)
            with self.assertRaises(ValueError):
                blocks.read_gate(Path(folder) / "absent.raw", 0.0)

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
