"""Known netlists for the adaptive bench's search of the OTA's tail sinks."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adaptive  # noqa: E402

SCHEMATIC = """* cells
.subckt piewake_bias vdd vss en pbias nbias rbias
XM1 nbias nbias vss vss sg13_lv_nmos w=10u l=1u
.ends
.subckt piewake_ota vdd vss inp inn out nbias
XM1 d1 inp tail vss sg13_lv_nmos w=300u l=1u ng=30
XM5 tail nbias foot vss sg13_lv_nmos w=70u l=1u ng=7
XN1I tail x1 foot vss sg13_lv_nmos w=60u l=1u ng=15
XN1D x1 x1 foot vss sg13_lv_nmos w=20u l=1u ng=5
XSW foot run vss vss sg13_lv_nmos w=40u l=0.13u ng=4
.ends
"""

# extracted units, one drawn with drain and source swapped, and a capacitor on tail
EXTRACTED = """.subckt piewake_ota vdd vss inp inn out nbias
X0 tail inn d2 vss sg13_lv_nmos w=10u l=1u
X8 tail x2 foot vss sg13_lv_nmos w=4u l=1u
X10 foot nbias tail vss sg13_lv_nmos w=10u l=1u
C5 tail foot 2f
.ends
"""


class TailSinks(unittest.TestCase):
    def test_schematic_sinks(self):
        self.assertEqual(adaptive.tail_sinks(SCHEMATIC), ["xm5", "xn1i"])

    def test_extracted_sinks_in_either_orientation(self):
        self.assertEqual(adaptive.tail_sinks(EXTRACTED), ["x8", "x10"])

    def test_other_blocks_are_not_searched(self):
        netlist = SCHEMATIC.replace("XM1 nbias nbias vss vss", "XM9 tail nbias foot vss")
        self.assertEqual(adaptive.tail_sinks(netlist), ["xm5", "xn1i"])

    def test_missing_ota_fails(self):
        with self.assertRaises(ValueError):
            adaptive.tail_sinks(SCHEMATIC.replace("piewake_ota", "other"))

    def test_ota_without_sinks_fails(self):
        with self.assertRaises(ValueError):
            adaptive.tail_sinks(SCHEMATIC.replace(" foot vss sg13", " vss vss sg13"))


class Deck(unittest.TestCase):
    def test_probes_and_header_in_place(self):
        template = "* title\n.include controls.spice\nsave v(out) TAIL_PROBES\nlet itail = TAIL_SINKS\n.end\n"
        text = adaptive.deck(template, ".temp 27\n", Path("/run/cells.spice"), ["x8", "x10"], Path("/benches"))
        lines = text.splitlines()
        self.assertEqual(lines[0], "* title")
        self.assertEqual(lines[1:3], [".temp 27", ".include /run/cells.spice"])
        self.assertIn(".include /benches/controls.spice", lines)
        self.assertIn("save v(out) @n.xota.x8.nsg13_lv_nmos[ids] @n.xota.x10.nsg13_lv_nmos[ids]", lines)
        self.assertIn("let itail = @n.xota.x8.nsg13_lv_nmos[ids] + @n.xota.x10.nsg13_lv_nmos[ids]", lines)
        self.assertNotIn("TAIL_", text)

    def test_template_has_both_markers(self):
        template = adaptive.TEMPLATE.read_text()
        self.assertIn("TAIL_PROBES", template)
        self.assertIn("TAIL_SINKS", template)


if __name__ == "__main__":
    unittest.main()
