"""Known answers for what the datasheet generator reads from a run."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


class Values(unittest.TestCase):
    def setUp(self):
        self.figures = datasheet.read_values(CASES / "values.csv")

    def test_every_line_is_read(self):
        self.assertEqual(len(self.figures), 12)
        first = self.figures[0]
        self.assertEqual((first.row, first.corner, first.value, first.unit), ("gain", "tt_1v20_27", 20.18, "dB"))

    def test_places_split_into_corner_sample_and_statistic(self):
        self.assertEqual(datasheet.parse_where("ss_1v08_m20 sample 147"), ("ss_1v08_m20", 147, None))
        self.assertEqual(datasheet.parse_where("tt_1v20_27, 3sigma of 300 samples"),
                         ("tt_1v20_27", None, "3sigma of 300 samples"))
        self.assertEqual(datasheet.parse_where("ff_1v32_85"), ("ff_1v32_85", None, None))

    def test_places_with_a_range(self):
        self.assertEqual(datasheet.split_at("tt_1v20_27 gain_high=1.0"), ("tt_1v20_27", {"gain_high": 1.0}))
        self.assertEqual(datasheet.split_at("ss_1v08_m20 gain_high=1.0 sample 3"),
                         ("ss_1v08_m20 sample 3", {"gain_high": 1.0}))
        self.assertEqual(datasheet.split_at("ff_1v32_85"), ("ff_1v32_85", {}))
        figures = datasheet.read_values(CASES / "values_ranges.csv")
        self.assertEqual([(figure.row, figure.corner, figure.at) for figure in figures],
                         [("gain", "tt_1v20_27", {}), ("gain_high", "tt_1v20_27", {"gain_high": 1.0}),
                          ("gain_high", "ss_1v08_m20", {"gain_high": 1.0})])
        self.assertEqual(figures[2].sample, 2)

    def test_ranges_side_by_side(self):
        figures = datasheet.read_values(CASES / "values_ranges.csv")
        specs = [{"name": "gain", "unit": "dB"}, {"name": "gain_high", "unit": "dB"}]
        pairs = [("gain", "gain_high", "gain at 1 kHz")]
        rows = datasheet.range_rows(specs, figures, ["tt_1v20_27", "ss_1v08_m20"], pairs)
        # the ss figure of gain_high is a mismatch sample, so its cell stays blank
        self.assertEqual(rows, [["gain at 1 kHz", "20.18", "", "26.02", "", "dB"]])
        with self.assertRaises(ValueError):
            datasheet.range_rows(specs[:1], figures, ["tt_1v20_27"], pairs)

    def test_worst_tone_at_each_settle_count(self):
        figures = datasheet.read_values(CASES / "values_wake.csv")
        folder = CASES / "wake_counts"
        rows = datasheet.wake_count_rows(figures, [folder], ["tt_1v20_27", "ff_1v32_85"],
                                         datasheet.WAKE_COUNT_ROWS, 100.0)
        self.assertEqual([row[:3] for row in rows],
                         [(64.0, (0.45, "ff_1v32_85"), (0.85, "ff_1v32_85")),
                          (80.0, (0.25, "ff_1v32_85"), (0.49, "ff_1v32_85")),
                          (100.0, (0.3, "ff_1v32_85"), (0.62, "ff_1v32_85")),
                          (176.0, (0.18, "ff_1v32_85"), (0.38, "ff_1v32_85"))])
        self.assertEqual(rows[2][3:], (["tt_1v20_27", "ff_1v32_85"], True))
        self.assertEqual(rows[0][3:], (["ff_1v32_85"], False))

    def test_wake_counts_without_a_folder_or_a_range_fail(self):
        figures = datasheet.read_values(CASES / "values_wake.csv")
        for folders in ([], [CASES / "wake_counts_one_range"], [CASES / "band"]):
            with self.assertRaises(ValueError):
                datasheet.wake_count_rows(figures, folders, ["tt_1v20_27"], datasheet.WAKE_COUNT_ROWS, 100.0)

    def test_least_typical_greatest_with_the_least_at_slow(self):
        summary = datasheet.summarise(self.figures, "gain", "tt_1v20_27")
        self.assertEqual((summary["least"], summary["typical"], summary["greatest"]), (19.9, 20.18, 20.3))

    def test_least_typical_greatest_with_the_least_at_fast(self):
        summary = datasheet.summarise(self.figures, "noise", "tt_1v20_27")
        self.assertEqual((summary["least"], summary["typical"], summary["greatest"]), (12.5, 14.0, 16.5))

    def test_mismatch_spread(self):
        summary = datasheet.summarise(self.figures, "adaptive_gain_mismatch", "tt_1v20_27")
        count, low, high, sigma = summary["spread"]
        self.assertEqual((count, low, high), (4, 0.82, 0.88))
        self.assertAlmostEqual(sigma, float(np.std([0.84, 0.86, 0.82, 0.88], ddof=1)), places=12)
        self.assertIsNone(summary["typical"])

    def test_statistic_row_keeps_both_values(self):
        summary = datasheet.summarise(self.figures, "output_offset", "tt_1v20_27")
        self.assertEqual((summary["least"], summary["greatest"]), (20.5, 28.8))
        self.assertEqual(summary["statistic"], "3sigma of 300 samples")

    def test_row_without_figures(self):
        summary = datasheet.summarise(self.figures, "thd", "tt_1v20_27")
        self.assertEqual(summary["count"], 0)
        self.assertNotIn("least", summary)

    def test_two_typical_figures_fail(self):
        doubled = self.figures + [datasheet.Figure("gain", "tt_1v20_27", None, None, 20.0, "dB", "schematic")]
        with self.assertRaises(ValueError):
            datasheet.summarise(doubled, "gain", "tt_1v20_27")

    def test_worst_of_several_places_in_both_orders(self):
        for first, second in ((0.4, 0.7), (0.7, 0.4)):
            figures = [datasheet.Figure("tone", "tt_1v20_27", None, None, first, "%", "schematic", {"settle_count": 80.0}),
                       datasheet.Figure("tone", "tt_1v20_27", None, None, second, "%", "schematic", {"settle_count": 176.0})]
            self.assertEqual(datasheet.summarise(figures, "tone", "tt_1v20_27", {"max": 1})["typical"], 0.7)
            self.assertEqual(datasheet.summarise(figures, "tone", "tt_1v20_27", {"min": 0})["typical"], 0.4)
            with self.assertRaises(ValueError):
                datasheet.summarise(figures, "tone", "tt_1v20_27", {"min": 0, "max": 1})
        same = [datasheet.Figure("tone", "tt_1v20_27", None, None, value, "%", "schematic", {"settle_count": 80.0})
                for value in (0.4, 0.7)]
        with self.assertRaises(ValueError):
            datasheet.summarise(same, "tone", "tt_1v20_27", {"max": 1})

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_values(CASES / "absent.csv")

    def test_garbled_files_fail(self):
        for name in ("values_garbled_number.csv", "values_short_line.csv", "values_unknown_place.csv",
                     "values_bad_header.csv"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                datasheet.read_values(CASES / name)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text(",".join(datasheet.VALUE_HEADER) + "\n")
            with self.assertRaises(ValueError):
                datasheet.read_values(path)


class Table(unittest.TestCase):
    def test_status_by_row_text(self):
        rows = datasheet.read_status(CASES / "table.md")
        self.assertEqual(len(rows), 2)
        noise = rows["input-referred noise from 20 Hz to 20 kHz with the 5 pF source, from .noise of the "
                     "channel with the extracted OTA (an estimate)"]
        self.assertEqual((noise["least"], noise["greatest"], noise["status"]), ("12.5", "16.5", "missed on the schematic"))

    def test_missing_and_garbled_tables_fail(self):
        for name in ("absent.md", "table_garbled.md", "values.csv"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                datasheet.read_status(CASES / name)


class Logs(unittest.TestCase):
    def test_printed_figure(self):
        self.assertAlmostEqual(datasheet.printed_figure(CASES / "run.log", "vos_mv"), 25.651722631, places=9)

    def test_figure_printed_twice_or_never_fails(self):
        with self.assertRaises(ValueError):
            datasheet.printed_figure(CASES / "run_twice.log", "vos_mv")
        with self.assertRaises(ValueError):
            datasheet.printed_figure(CASES / "run.log", "iq_ua")
        with self.assertRaises(ValueError):
            datasheet.printed_figure(CASES / "absent.log", "vos_mv")


class Noise(unittest.TestCase):
    def test_flat_density(self):
        # 100 nV/rtHz over 19,980 Hz gives 14.135 uVrms
        frequency = np.geomspace(20, 20e3, 151)
        self.assertAlmostEqual(datasheet.band_uvrms(frequency, np.full(151, 1e-7), 20, 20e3),
                               0.1 * math.sqrt(19980), places=6)

    def test_density_rising_with_frequency(self):
        # a density of k sqrt(f) integrates to k sqrt((f2^2 - f1^2) / 2); trapezoids on a fine grid
        frequency = np.linspace(20, 20e3, 20001)
        expected = 1e-8 * math.sqrt((20e3 ** 2 - 20 ** 2) / 2) * 1e6
        self.assertAlmostEqual(datasheet.band_uvrms(frequency, 1e-8 * np.sqrt(frequency), 20, 20e3) / expected,
                               1.0, places=6)

    def test_short_sweep_fails(self):
        with self.assertRaises(ValueError):
            datasheet.band_uvrms(np.geomspace(100, 20e3, 50), np.ones(50), 20, 20e3)


class Folders(unittest.TestCase):
    def test_a_corner_without_a_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "spec" / "wake" / "tt_1v20_27").mkdir(parents=True)
            found = datasheet.bench_folders(folder, "wake", ["tt_1v20_27"])
            self.assertEqual(list(found), ["tt_1v20_27"])
            with self.assertRaises(ValueError):
                datasheet.bench_folders(folder, "wake", ["tt_1v20_27", "ff_1v32_85"])

    def test_pending_rows(self):
        self.assertEqual(datasheet.pending_rows(CASES / "pending"), ["noise", "wake_drift"])
        with self.assertRaises(ValueError):
            datasheet.pending_rows(CASES / "absent")


class Status(unittest.TestCase):
    def test_verdict_and_stretch(self):
        self.assertEqual(datasheet.parse_status("missed on the schematic (stretch)"), ("missed", True))
        self.assertEqual(datasheet.parse_status("met"), ("met", False))
        self.assertEqual(datasheet.status_text("met on the schematic", "on the model"), "met on the model")
        self.assertEqual(datasheet.status_text("missed (stretch)", "in the sequencer's OpenROAD flow"),
                         "missed in the sequencer's OpenROAD flow (stretch)")
        self.assertEqual(datasheet.status_text("not measured", "on the model"), "not measured")

    def test_garbled_status_fails(self):
        for text in ("", "passed", "met on the layout", "met (stretch) on the schematic"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                datasheet.parse_status(text)

    def test_netlists_of_the_channel(self):
        cells = [{"name": "piewake_ota", "parasitics": "c"}]
        self.assertEqual(datasheet.transistor_netlists(["piewake_ota"], cells),
                         "the transistors with piewake_ota extracted (C only) and the other blocks as schematics")
        self.assertEqual(datasheet.transistor_netlists([], cells), "the transistors with every block as a schematic")
        for wrong in ([], [{"name": "piewake_ota", "parasitics": "lumped"}]):
            with self.subTest(cells=wrong), self.assertRaises(ValueError):
                datasheet.transistor_netlists(["piewake_ota"], wrong)

    def test_source_of_each_kind_of_row(self):
        config = datasheet.read_config(ROOT / "signoff" / "piewake.toml")
        rows = {spec["name"]: spec for spec in config["spec"]}
        source = lambda name: datasheet.row_source(rows[name], config["bench"], "the transistors")
        self.assertEqual(source("gain"), ("transistors", "on the transistors"))
        self.assertEqual(source("model_gain"), ("model", "on the model"))
        self.assertEqual(source("logic_route")[0], "flow")
        self.assertEqual(source("logic_bench")[0], "RTL")
        with self.assertRaises(ValueError):
            datasheet.row_source({"name": "lost", "figure": "absent.gain_db"}, config["bench"], "the transistors")

    def test_table_names_the_netlists(self):
        specs, _ = datasheet.read_specs(ROOT / "signoff" / "piewake.toml")
        specs = [spec for spec in specs if spec["name"] in ("gain", "noise")]
        lines = datasheet.results_table(specs, datasheet.read_values(CASES / "values.csv"),
                                        datasheet.read_status(CASES / "table.md"), {}, "tt_1v20_27",
                                        lambda spec: ("transistors", "on the channel's netlists"))
        self.assertEqual([line.split("|")[-2].strip() for line in lines[2:]],
                         ["met on the channel's netlists", "missed on the channel's netlists"])


class Band(unittest.TestCase):
    def test_edges_at_every_corner(self):
        edges = datasheet.band_edges(CASES / "band", ["tt_1v20_27", "ss_1v08_m20"])
        self.assertEqual({corner: (band["hp_hz"], band["lp_hz"]) for corner, band in edges.items()},
                         {"tt_1v20_27": (22.54823, 194561.4), "ss_1v08_m20": (16.85735, 130659.6)})
        self.assertEqual(edges["ss_1v08_m20"]["stack_hp_hz"], 4.221203)
        lines = datasheet.band_lines(edges, "run")
        self.assertIn("| tt_1v20_27 | 22.5 | 14.3 | 15.7 | 195 |", lines)
        self.assertIn("| ss_1v08_m20 | 16.9 | 16.2 | 4.22 | 131 |", lines)

    def test_edges_of_the_26_db_range(self):
        edges = datasheet.band_edges(CASES / "band", ["tt_1v20_27", "ss_1v08_m20"])
        self.assertEqual((edges["tt_1v20_27"]["hp_high_hz"], edges["tt_1v20_27"]["lp_high_hz"]), (36.2, 112000.0))
        lines = datasheet.band_lines(edges, "run")
        self.assertIn("| tt_1v20_27 | 36.2 | 32.8 | 112 |", lines)
        self.assertIn("| ss_1v08_m20 | 15.2 | 13 | 73.7 |", lines)
        with self.assertRaises(ValueError):
            datasheet.band_edges(CASES / "band_high_inverted", ["tt_1v20_27"])

    def test_bound_at_the_gate_node(self):
        lines = datasheet.band_lines(datasheet.band_edges(CASES / "band", ["tt_1v20_27", "ss_1v08_m20"]), "run")
        # 14.34 Hz times 9.094 mV, and 16.21 Hz times 2.792 mV
        self.assertIn("| tt_1v20_27 | 4.75 | 9.09 | 14.3 | 0.13 |", lines)
        self.assertIn("| ss_1v08_m20 | 1.49 | 2.79 | 16.2 | 0.045 |", lines)

    def test_place_of_the_26_db_range(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                datasheet.range_place(folder, "model", "tt_1v20_27")
            (Path(folder) / "spec" / "model" / "tt_1v20_27_gain_high_1").mkdir(parents=True)
            self.assertEqual(datasheet.range_place(folder, "model", "tt_1v20_27"), "tt_1v20_27_gain_high_1")
            (Path(folder) / "spec" / "model" / "tt_1v20_27_gain_high_1.0").mkdir(parents=True)
            with self.assertRaises(ValueError):
                datasheet.range_place(folder, "model", "tt_1v20_27")

    def test_run_without_band_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIsNone(datasheet.band_edges(folder, ["tt_1v20_27"]))
        self.assertIn("no band bench", datasheet.band_lines(None, "run")[0])

    def test_missing_corner_void_run_inverted_edges_and_missing_split_fail(self):
        for name, corners in (("band", ["tt_1v20_27", "ff_1v32_85"]), ("band_void", ["tt_1v20_27"]),
                              ("band_inverted", ["tt_1v20_27"]), ("band_split_missing", ["tt_1v20_27"])):
            with self.subTest(name=name), self.assertRaises(ValueError):
                datasheet.band_edges(CASES / name, corners)


class Sources(unittest.TestCase):
    def test_limits(self):
        self.assertEqual(datasheet.limit_text({"min": 19.5, "max": 20.5}), "19.5 to 20.5")
        self.assertEqual(datasheet.limit_text({"max": 120}), "at most 120")
        self.assertEqual(datasheet.limit_text({"min": 1.5}), "at least 1.5")
        with self.assertRaises(ValueError):
            datasheet.limit_text({"name": "none"})

    def test_sequencer_ports_and_count_range(self):
        rtl = ROOT / "rtl" / "wake_sequencer.sv"
        ports = datasheet.module_ports(rtl)
        self.assertIn(("input", 8, "settle_count"), ports)
        self.assertIn(("output", 1, "ready"), ports)
        self.assertEqual(datasheet.local_parameter(rtl, "COUNT_MIN"), 64)
        self.assertEqual(datasheet.local_parameter(rtl, "COUNT_MAX"), 176)

    def test_specs_follow_the_include(self):
        specs, corners = datasheet.read_specs(ROOT / "signoff" / "piewake.toml")
        names = [spec["name"] for spec in specs]
        self.assertLess(names.index("gain"), names.index("wake_drift"))
        self.assertEqual({corner["name"] for corner in corners}, {"tt_1v20_27", "ss_1v08_m20", "ff_1v32_85"})


if __name__ == "__main__":
    unittest.main()
