"""Known answers for the noise breakdown by block."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_blocks  # noqa: E402

FOLLOWER = "onoise_n.xchannel.xbuffer.xmf.nsg13_lv_pmos"
BIAS = "onoise_n.xchannel.xbias.xm3.nsg13_lv_pmos"
DIVIDER = "onoise_n.xchannel.xfeedback.xtop.nr1"
PAIR = "onoise_n.xchannel.xota.x5.nsg13_lv_nmos"
LOAD = "onoise_n.xchannel.xota.x0.nsg13_lv_pmos"

# An extracted OTA: renumbered devices, the pair found by its gates
NETLIST = """* cells
.subckt piewake_ota vdd vss inp inn out nbias
X0 d1 d1 vdd vdd sg13_lv_pmos w=3.75u l=3u
X5 d2 inn tail vss sg13_lv_nmos w=10u l=1u
X7 tail inp d1 vss sg13_lv_nmos w=10u l=1u
C0 inn vss 4f
.ends
"""


def write_raw(path, vectors, points=None):
    """An ngspice ASCII raw file of the given vectors, frequency first."""
    names = list(vectors)
    count = len(vectors[names[0]]) if points is None else points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(vectors[names[0]])):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


class Breakdown(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise_devices.raw"
        frequency = np.logspace(math.log10(20), math.log10(20e3), 301)
        # Follower flat at 1 uV/rtHz at the output, bias 1/f with 1 uV/rtHz at 1 kHz, divider flat at 0.5 uV/rtHz,
        # all over a gain of 10.
        follower = np.full_like(frequency, 1e-6)
        bias = 1e-6 * np.sqrt(1e3 / frequency)
        divider = np.full_like(frequency, 0.5e-6)
        self.netlist = Path(self.folder.name) / "cells.spice"
        self.netlist.write_text(NETLIST)
        self.vectors = {
            "frequency": frequency,
            "gain": np.full_like(frequency, 10.0),
            "inoise_spectrum": np.full_like(frequency, 1.0),
            "onoise_spectrum": np.sqrt(follower ** 2 + bias ** 2 + divider ** 2),
            FOLLOWER: follower,
            FOLLOWER + "_flicker": 0.9 * follower,
            FOLLOWER + "_igs": 0.4 * follower,
            BIAS: bias,
            BIAS + "_flicker": bias,
            DIVIDER: divider,
            DIVIDER + "_body 1/f noise": 0.3 * divider,
        }
        self.follower = 1e6 * 1e-7 * math.sqrt(20e3 - 20)
        self.bias = 1e6 * 1e-7 * math.sqrt(1e3 * math.log(1000))
        self.divider = self.follower / 2

    def tearDown(self):
        self.folder.cleanup()

    def test_known_spectra(self):
        write_raw(self.path, self.vectors)
        groups, total = noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)
        self.assertAlmostEqual(groups["follower"], self.follower, delta=0.002 * self.follower)
        # trapezoids on 1/f over 100 points a decade
        self.assertAlmostEqual(groups["bias"], self.bias, delta=0.002 * self.bias)
        self.assertAlmostEqual(groups["divider_holds"], self.divider, delta=0.002 * self.divider)
        self.assertEqual(groups["ota_pair"], 0.0)
        expected = math.sqrt(self.follower ** 2 + self.bias ** 2 + self.divider ** 2)
        self.assertAlmostEqual(total, expected, delta=0.002 * expected)
        self.assertAlmostEqual(math.sqrt(sum(v ** 2 for v in groups.values())), total, delta=1e-6 * total)

    def test_unequal_groups_in_both_orders(self):
        self.vectors[FOLLOWER], self.vectors[DIVIDER] = self.vectors[DIVIDER], self.vectors[FOLLOWER]
        write_raw(self.path, self.vectors)
        groups, _ = noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)
        self.assertAlmostEqual(groups["follower"], self.divider, delta=0.002 * self.divider)
        self.assertAlmostEqual(groups["divider_holds"], self.follower, delta=0.002 * self.follower)

    def test_gain_divides(self):
        self.vectors["gain"] = np.full_like(self.vectors["frequency"], 5.0)
        write_raw(self.path, self.vectors)
        groups, _ = noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)
        self.assertAlmostEqual(groups["follower"], 2 * self.follower, delta=0.004 * self.follower)

    def test_band_limits(self):
        write_raw(self.path, self.vectors)
        groups, _ = noise_blocks.breakdown_file(self.path, self.netlist, 200, 2e3)
        self.assertAlmostEqual(groups["follower"], 1e6 * 1e-7 * math.sqrt(1800), delta=0.01)

    def test_pair_found_by_gates_of_renumbered_devices(self):
        self.assertEqual(noise_blocks.pair_devices(NETLIST), {"x5", "x7"})
        self.assertEqual(noise_blocks.group_of(PAIR[len("onoise_"):], {"x5", "x7"}), "ota_pair")
        self.assertEqual(noise_blocks.group_of(LOAD[len("onoise_"):], {"x5", "x7"}), "ota_loads")

    def test_pair_and_loads_in_both_orders(self):
        pair = np.full_like(self.vectors["frequency"], 2e-6)
        load = np.full_like(self.vectors["frequency"], 1e-6)
        for first, second in ((pair, load), (load, pair)):
            vectors = dict(self.vectors)
            vectors[PAIR], vectors[LOAD] = first, second
            vectors["onoise_spectrum"] = np.sqrt(self.vectors["onoise_spectrum"] ** 2 + first ** 2 + second ** 2)
            write_raw(self.path, vectors)
            groups, _ = noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)
            self.assertAlmostEqual(groups["ota_pair"] / groups["ota_loads"], first[0] / second[0], places=6)

    def test_netlist_without_pair_fails(self):
        with self.assertRaises(ValueError):
            noise_blocks.pair_devices(NETLIST.replace("piewake_ota", "other_block"))
        with self.assertRaises(ValueError):
            noise_blocks.pair_devices(NETLIST.replace(" inn tail", " d2 tail").replace(" inp d1", " d1 d1"))

    def test_missing_netlist_fails(self):
        with self.assertRaises(ValueError):
            noise_blocks.breakdown_file(self.path, Path(self.folder.name) / "none.spice", 20, 20e3)

    def test_device_in_no_group_fails(self):
        self.vectors["onoise_n.xchannel.xnew.xm1.nsg13_lv_nmos"] = np.full_like(self.vectors["frequency"], 1e-9)
        self.vectors["onoise_spectrum"] = np.sqrt(self.vectors["onoise_spectrum"] ** 2 + 1e-18)
        write_raw(self.path, self.vectors)
        with self.assertRaisesRegex(ValueError, "matches 0 groups"):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)

    def test_device_in_two_groups_fails(self):
        saved = list(noise_blocks.GROUPS)
        noise_blocks.GROUPS.append(("overlap", r"xchannel\.xbuffer\."))
        try:
            with self.assertRaisesRegex(ValueError, "matches 2 groups"):
                noise_blocks.group_of(FOLLOWER[len("onoise_"):], {"x0", "x5"})
        finally:
            noise_blocks.GROUPS[:] = saved

    def test_devices_short_of_total_fail(self):
        del self.vectors[DIVIDER]
        del self.vectors[DIVIDER + "_body 1/f noise"]
        write_raw(self.path, self.vectors)
        with self.assertRaisesRegex(ValueError, "add up"):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)

    def test_sweep_short_of_band_fails(self):
        write_raw(self.path, self.vectors)
        with self.assertRaises(ValueError):
            noise_blocks.breakdown_file(self.path, self.netlist, 10, 20e3)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(ValueError, "missing"):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)

    def test_truncated_file_fails(self):
        write_raw(self.path, self.vectors)
        text = self.path.read_text().splitlines()
        self.path.write_text("\n".join(text[:-5]) + "\n")
        with self.assertRaises(ValueError):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)

    def test_garbled_value_fails(self):
        write_raw(self.path, self.vectors)
        self.path.write_text(self.path.read_text().replace("e-06", "x-06", 1))
        with self.assertRaises(ValueError):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)

    def test_wrong_point_count_fails(self):
        write_raw(self.path, self.vectors, points=300)
        with self.assertRaises(ValueError):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)

    def test_missing_gain_fails(self):
        del self.vectors["gain"]
        write_raw(self.path, self.vectors)
        with self.assertRaisesRegex(ValueError, "gain"):
            noise_blocks.breakdown_file(self.path, self.netlist, 20, 20e3)


if __name__ == "__main__":
    unittest.main()
