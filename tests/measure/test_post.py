import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from figures import MissingFigure, read_log  # noqa: E402
from retention_post import retention  # noqa: E402
from window_post import ONES, ZEROS, window  # noqa: E402

HOLDS = [1, 3, 10, 30, 100, 300, 1000, 3000]


def retention_values(zero, one):
    values = {}
    for pair, hold in enumerate(HOLDS):
        values[f"hold_us_{pair}"] = hold
        values[f"margin_zero_mv_{pair}"] = zero[pair]
        values[f"margin_one_mv_{pair}"] = one[pair]
    return values


class Retention(unittest.TestCase):
    def test_crossing_in_log_time(self):
        # 100 mV at 10 us and 20 mV at 30 us cross 60 mV at the geometric mean
        one = [300, 200, 100, 20, 10, 5, 2, 1]
        result = retention(retention_values([500] * 8, one))
        self.assertAlmostEqual(result["retention_us"], math.sqrt(10 * 30), places=6)
        self.assertEqual(result["retention_bound"], 0)

    def test_smaller_margin_wins_in_both_orders(self):
        early = [300, 200, 100, 20, 10, 5, 2, 1]
        late = [300, 300, 300, 300, 100, 20, 10, 5]
        first = retention(retention_values(early, late))["retention_us"]
        second = retention(retention_values(late, early))["retention_us"]
        self.assertAlmostEqual(first, second)
        self.assertLess(first, 30)

    def test_known_share_and_halved_margins(self):
        # 120 mV at 10 us and 20 mV at 30 us: 60 mV lies 0.6 of the way in log time
        one = [300, 200, 120, 20, 10, 5, 2, 1]
        self.assertAlmostEqual(retention(retention_values([500] * 8, one))["retention_us"], 10 * 3 ** 0.6, places=6)
        halved = [value / 2 for value in one]
        self.assertAlmostEqual(retention(retention_values([500] * 8, halved))["retention_us"], 10, places=6)

    def test_no_crossing_is_a_lower_bound(self):
        result = retention(retention_values([500] * 8, [200] * 8))
        self.assertEqual(result["retention_us"], 3000)
        self.assertEqual(result["retention_bound"], 1)

    def test_first_read_failing_gives_zero(self):
        self.assertEqual(retention(retention_values([500] * 8, [50] + [200] * 7))["retention_us"], 0)

    def test_missing_and_garbled_fail(self):
        values = retention_values([500] * 8, [200] * 8)
        del values["margin_one_mv_4"]
        with self.assertRaises(MissingFigure):
            retention(values)
        values = retention_values([500] * 8, [200] * 8)
        values["hold_us_3"] = math.nan
        with self.assertRaises(MissingFigure):
            retention(values)
        values = retention_values([500] * 8, [200] * 8)
        values["hold_us_3"], values["hold_us_4"] = values["hold_us_4"], values["hold_us_3"]
        with self.assertRaises(MissingFigure):
            retention(values)


class Window(unittest.TestCase):
    def values(self, one=1.2, zero=0.3):
        return {**{name: one for name in ONES}, **{name: zero for name in ZEROS}}

    def test_known_window(self):
        self.assertAlmostEqual(window(self.values())["window_v"], 0.9)

    def test_worst_cells_in_both_orders(self):
        values = self.values()
        values[ONES[0]], values[ONES[-1]] = 1.0, 1.1
        values[ZEROS[0]], values[ZEROS[-1]] = 0.45, 0.35
        self.assertAlmostEqual(window(values)["window_v"], 0.55)
        values[ONES[0]], values[ONES[-1]] = 1.1, 1.0
        values[ZEROS[0]], values[ZEROS[-1]] = 0.35, 0.45
        self.assertAlmostEqual(window(values)["window_v"], 0.55)

    def test_missing_fails(self):
        values = self.values()
        del values[ZEROS[3]]
        with self.assertRaises(MissingFigure):
            window(values)


class Log(unittest.TestCase):
    def test_reads_ngspice_lines_and_fails_without_a_log(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("Doing analysis\nhold_us_0            =  1.000000e+00\nmargin_one_mv_0 = failed\n")
            values = read_log(path)
            self.assertEqual(values["hold_us_0"], 1.0)
            self.assertTrue(math.isnan(values["margin_one_mv_0"]))
            with self.assertRaises(MissingFigure):
                read_log(Path(folder) / "absent.log")

    def test_script_exits_nonzero_on_a_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("one_row0_col0 = 1.2\n")
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "window_post.py"), str(path)],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("window_v", done.stdout)


if __name__ == "__main__":
    unittest.main()
