"""Known layouts for the LU.b and wide-metal spacing measurements."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def write_gds(folder, shapes, name="case.gds"):
    """shapes: (layer, datatype, x1, y1, x2, y2) boxes in um, in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [(1, 0, x1, y1, x2, y2)]


def ptap(x1, y1, x2, y2):
    return [(1, 0, x1, y1, x2, y2), (14, 0, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


class LatchUp(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_nplus_within_reach_passes(self):
        path = write_gds(self.folder.name, nplus(0, 0, 2, 2) + ptap(19, 0, 20, 1))
        self.assertEqual(rules.measure(path)["LU.b"], 0)

    def test_far_corner_fails(self):
        # the tie is 19 um to the right, but the N+ strip runs 10 um up, so its top corner is 21.5 um away
        path = write_gds(self.folder.name, nplus(0, 0, 1, 10) + ptap(20, 0, 21, 1))
        self.assertEqual(rules.measure(path)["LU.b"], 1)

    def test_diagonal_distance_is_euclidean(self):
        # 15 um across and 15 um up: 21.2 um on the diagonal, which a square reach would pass
        path = write_gds(self.folder.name, nplus(0, 0, 1, 1) + ptap(16, 16, 17, 17))
        self.assertEqual(rules.measure(path)["LU.b"], 1)

    def test_nplus_inside_nwell_is_exempt(self):
        shapes = nplus(0, 0, 2, 2) + [(31, 0, -1, -1, 3, 3)] + ptap(40, 0, 41, 1)
        path = write_gds(self.folder.name, shapes)
        self.assertEqual(rules.measure(path)["LU.b"], 0)

    def test_no_tie_at_all_fails(self):
        path = write_gds(self.folder.name, nplus(0, 0, 2, 2))
        self.assertEqual(rules.measure(path)["LU.b"], 1)

    def test_tie_inside_nwell_does_not_count(self):
        shapes = nplus(0, 0, 2, 2) + ptap(5, 0, 6, 1) + [(31, 0, 4, -1, 7, 2)]
        path = write_gds(self.folder.name, shapes)
        self.assertEqual(rules.measure(path)["LU.b"], 1)


class WideSpace(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def count(self, shapes, rule):
        return rules.measure(write_gds(self.folder.name, shapes))[rule]

    def test_metal1_wide_line_too_close_fails(self):
        # 0.5 um wide, 5 um run, 0.2 um apart against 0.22
        shapes = [(8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 0, 0.86, 5)]
        self.assertEqual(self.count(shapes, "M1.e"), 1)

    def test_metal1_wide_line_at_rule_passes(self):
        shapes = [(8, 0, 0, 0, 0.5, 5), (8, 0, 0.72, 0, 0.88, 5)]
        self.assertEqual(self.count(shapes, "M1.e"), 0)

    def test_metal1_narrow_lines_are_exempt(self):
        # both 0.3 um wide, which is not wider than 0.3 um
        shapes = [(8, 0, 0, 0, 0.3, 5), (8, 0, 0.48, 0, 0.78, 5)]
        self.assertEqual(self.count(shapes, "M1.e"), 0)

    def test_metal1_short_run_is_exempt(self):
        # the narrow line faces the wide one over 0.8 um only
        shapes = [(8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 2, 0.86, 2.8)]
        self.assertEqual(self.count(shapes, "M1.e"), 0)

    def test_wide_line_either_side(self):
        # the wide line first on the right, then on the left
        right = [(8, 0, 0, 0, 0.16, 5), (8, 0, 0.36, 0, 0.86, 5)]
        left = [(8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 0, 0.86, 5)]
        self.assertEqual(self.count(right, "M1.e"), 1)
        self.assertEqual(self.count(left, "M1.e"), 1)

    def test_metal2_threshold_is_its_own(self):
        # 0.35 um is wide on Metal1 but not on Metal2
        shapes = [(10, 0, 0, 0, 0.35, 5), (10, 0, 0.57, 0, 0.77, 5)]
        self.assertEqual(self.count(shapes, "M2.e"), 0)
        shapes = [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.72, 0, 0.92, 5)]
        self.assertEqual(self.count(shapes, "M2.e"), 1)

    def test_metal4_very_wide_needs_0u6(self):
        shapes = [(50, 0, 0, 0, 12, 12), (50, 0, 12.5, 0, 13, 12)]
        self.assertEqual(self.count(shapes, "M4.f"), 1)
        shapes = [(50, 0, 0, 0, 12, 12), (50, 0, 12.6, 0, 13, 12)]
        self.assertEqual(self.count(shapes, "M4.f"), 0)

    def test_topmetal2_wide_line(self):
        shapes = [(134, 0, 0, 0, 6, 60), (134, 0, 10, 0, 12, 60)]
        self.assertEqual(self.count(shapes, "TM2.bR"), 1)
        shapes = [(134, 0, 0, 0, 6, 60), (134, 0, 11, 0, 13, 60)]
        self.assertEqual(self.count(shapes, "TM2.bR"), 0)

    def test_notch_of_one_wide_shape_fails(self):
        # a U of 0.5 um wide metal with a 0.2 um slot, drawn as one merged shape
        shapes = [(8, 0, 0, 0, 1.2, 0.5), (8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 0, 1.2, 5)]
        self.assertGreaterEqual(self.count(shapes, "M1.e"), 1)


class Inputs(unittest.TestCase):
    def test_missing_gds_fails(self):
        with self.assertRaises(ValueError):
            rules.measure("/nonexistent/none.gds")

    def test_garbled_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"this is not a stream file")
            with self.assertRaises(ValueError):
                rules.measure(path)
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(rules.main([str(path)]), 2)

    def test_clean_layout_exits_zero_and_dirty_one(self):
        with tempfile.TemporaryDirectory() as folder:
            clean = write_gds(folder, nplus(0, 0, 2, 2) + ptap(5, 0, 6, 1), "clean.gds")
            dirty = write_gds(folder, nplus(0, 0, 2, 2), "dirty.gds")
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(rules.main([str(clean)]), 0)
                self.assertEqual(rules.main([str(dirty)]), 1)
            self.assertIn("fail LU.b: 1 places", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
