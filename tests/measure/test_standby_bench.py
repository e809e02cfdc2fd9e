import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import standby_bench as bench


class Figures(unittest.TestCase):
    def test_known_values(self):
        log = "ctrl_ua = -1.6e-07 from= 4e-07 to= 1.4e-06\nidle = 1.000000e+00\nctrl_power_uw = 2.019e-01\n"
        found = bench.figures(log, ["idle", "ctrl_power_uw"])
        self.assertEqual(found, {"idle": 1.0, "ctrl_power_uw": 0.2019})

    def test_measure_and_print_that_agree(self):
        log = "busy_at_stop = 3.0e-03\nbusy_at_stop = 3.0e-03\n"
        self.assertEqual(bench.figures(log, ["busy_at_stop"]), {"busy_at_stop": 0.003})

    def test_measure_and_print_that_differ_fail(self):
        with self.assertRaises(bench.Failed):
            bench.figures("right_bits = 32\nright_bits = 31\n", ["right_bits"])

    def test_missing_figure_fails(self):
        with self.assertRaises(bench.Failed):
            bench.figures("array_power_uw = 0.757\n", ["array_power_uw", "hb_drift_mv"])

    def test_garbled_value_fails(self):
        with self.assertRaises(bench.Failed):
            bench.figures("array_power_uw = 0.75.7\n", ["array_power_uw"])

    def test_not_a_number_fails(self):
        with self.assertRaises(bench.Failed):
            bench.figures("array_power_uw = nan\n", ["array_power_uw"])


class Failures(unittest.TestCase):
    def test_error_line_found(self):
        self.assertEqual(len(bench.failures("Error: no such vector v(x)\ntimestep too small\n")), 2)

    def test_node_named_errors_is_no_error(self):
        self.assertEqual(bench.failures("errors9_o                                    0\n"), [])


class Deck(unittest.TestCase):
    def test_schematic_column_left_out_and_includes_absolute(self):
        text = bench.deck_text("standby_array", "/h/header.spice", "/h/cells.spice", Path("/project"))
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("standby bench, array"))
        self.assertEqual(lines[1:3], [".include /h/header.spice", ".include /h/cells.spice"])
        self.assertNotIn("circuits/column.sp", text)
        self.assertNotIn("column_wire.sp", text)
        self.assertIn(f".include {(ROOT / 'circuits' / 'array.sp').resolve()}", text)
        self.assertIn('sim_args=["/project/build/rtl/standby_top.vvp"]', text)

    def test_controller_deck_takes_the_standard_cells_before_its_body(self):
        text = bench.deck_text("standby_controller", "/h/header.spice", "/h/cells.spice", ROOT, [".include /kit/cells.spice"])
        lines = text.splitlines()
        self.assertEqual(lines[3], ".include /kit/cells.spice")
        self.assertIn(f".include {(ROOT / 'build' / 'netlist' / 'asaki_ctrl.spice').resolve()}", text)


if __name__ == "__main__":
    unittest.main()
