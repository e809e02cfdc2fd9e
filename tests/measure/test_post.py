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

HOLDS = [4, 100, 1000, 3000]
VDD = 1.32
REF_MV = 150.0
TRIP_MV = -40.0


def retention_values(margins=None, wrong=(), trip_mv=TRIP_MV, default=200.0):
    """Printed figures of one run; margins maps a row to its four margins, wrong lists (round, row) reads."""
    margins = margins or {}
    values = {"vdd_level": VDD, "trip_cs": trip_mv}
    for row in range(16):
        one = row >= 8
        for index, hold in enumerate(HOLDS):
            margin = margins.get(row, [default] * 4)[index]
            rbl = REF_MV + TRIP_MV - margin if one else REF_MV + TRIP_MV + margin
            bad = (index, row) in wrong
            values[f"hold_us_{index}_{row}"] = hold + 0.02 * row
            values[f"rbl_mv_{index}_{row}"] = rbl
            values[f"ref_mv_{index}_{row}"] = REF_MV
            values[f"q_v_{index}_{row}"] = VDD if one != bad else 0.0
    values["wrong_reads"] = len(wrong)
    return values


class Retention(unittest.TestCase):
    def test_crossing_in_log_time(self):
        # 100 mV at 100 us and 20 mV at 1000 us cross 60 mV at the geometric mean
        result = retention(retention_values({9: [150, 100, 20, 10]}))
        self.assertAlmostEqual(result["retention_us"], math.sqrt(100.18 * 1000.18), places=6)
        self.assertEqual(result["retention_bound"], 0)
        self.assertEqual(result["retention_row"], 9)
        self.assertEqual(result["errors"], 0)

    def test_known_share_and_halved_margins(self):
        # 120 mV at 100 us and 20 mV at 1000 us: 60 mV lies 0.6 of the way in log time
        margins = [300, 120, 20, 5]
        self.assertAlmostEqual(retention(retention_values({0: margins}))["retention_us"], 100 * 10 ** 0.6, places=6)
        halved = [value / 2 for value in margins]
        self.assertAlmostEqual(retention(retention_values({0: halved}))["retention_us"], 100, places=6)

    def test_trip_point_sign_for_zero_and_one(self):
        # 90 mV at 100 us and 50 mV at 1000 us from the trip point; read against vref alone, the
        # same rbl gives the zero 40 mV less and the one 40 mV more
        zero = retention_values({3: [200, 90, 50, 40]})
        self.assertAlmostEqual(retention(zero)["retention_us"], 100.06 * (1000.06 / 100.06) ** 0.75, places=6)
        zero["trip_cs"] = 0.0
        self.assertLess(retention(zero)["retention_us"], 100.06)
        one = retention_values({12: [200, 90, 50, 40]})
        self.assertAlmostEqual(retention(one)["retention_us"], 100.24 * (1000.24 / 100.24) ** 0.75, places=6)
        one["trip_cs"] = 0.0
        self.assertGreater(retention(one)["retention_us"], 1000.24)

    def test_earliest_cell_in_both_orders(self):
        early = [150, 20, 10, 5]
        late = [150, 150, 100, 20]
        first = retention(retention_values({2: early, 13: late}))
        second = retention(retention_values({2: late, 13: early}))
        self.assertEqual((first["retention_row"], second["retention_row"]), (2, 13))
        self.assertLess(first["retention_us"], 100)
        self.assertLess(second["retention_us"], 100)
        self.assertAlmostEqual(first["margin_last_mv"], 5)
        self.assertAlmostEqual(second["margin_first_mv"], 150)

    def test_no_crossing_is_a_lower_bound(self):
        result = retention(retention_values())
        self.assertEqual(result["retention_us"], 3000)
        self.assertEqual(result["retention_bound"], 1)
        self.assertEqual(result["errors"], 0)

    def test_first_read_under_the_limit_gives_zero(self):
        self.assertEqual(retention(retention_values({5: [50, 200, 200, 200]}))["retention_us"], 0)

    def test_wrong_read_before_the_crossing_ends_retention(self):
        result = retention(retention_values({10: [150, 100, 20, 10]}, wrong=[(1, 4), (2, 4), (3, 10)]))
        self.assertEqual(result["errors"], 2)
        self.assertAlmostEqual(result["retention_us"], 100.08)
        self.assertEqual(result["retention_row"], 4)
        self.assertEqual(result["retention_bound"], 0)

    def test_wrong_read_after_the_crossing_is_no_error(self):
        result = retention(retention_values({10: [150, 100, 20, 10]}, wrong=[(2, 10), (3, 10)]))
        self.assertEqual(result["errors"], 0)
        self.assertAlmostEqual(result["retention_us"], math.sqrt(100.2 * 1000.2), places=6)

    def test_half_level_output_is_a_wrong_read(self):
        values = retention_values(wrong=[(0, 1)])
        values["q_v_0_1"] = 0.5 * VDD
        self.assertEqual(retention(values)["errors"], 1)

    def test_missing_and_garbled_fail(self):
        broken = []
        values = retention_values()
        del values["rbl_mv_3_15"]
        broken.append(values)
        values = retention_values()
        values["q_v_2_7"] = math.nan
        broken.append(values)
        values = retention_values()
        values["hold_us_1_3"], values["hold_us_2_3"] = values["hold_us_2_3"], values["hold_us_1_3"]
        broken.append(values)
        values = retention_values()
        del values["trip_cs"]
        broken.append(values)
        values = retention_values()
        values["vdd_level"] = 1320
        broken.append(values)
        # an unfinished run adds 16 for each round that the bench top did not finish
        values = retention_values(wrong=[(0, 1)])
        values["wrong_reads"] = 17
        broken.append(values)
        for values in broken:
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
            path.write_text("Doing analysis\nhold_us_0_0          =  1.000000e+00\nq_v_0_0 = failed\nrbl_mv_0_0 = \n")
            values = read_log(path)
            self.assertEqual(values["hold_us_0_0"], 1.0)
            self.assertTrue(math.isnan(values["q_v_0_0"]))
            self.assertNotIn("rbl_mv_0_0", values)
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

    def test_retention_script_exits_nonzero_on_a_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            lines = [f"{name} = {value}" for name, value in retention_values().items() if name != "q_v_1_9"]
            path.write_text("\n".join(lines) + "\n")
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "retention_post.py"), str(path)],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("retention_us", done.stdout)
            path.write_text("\n".join(lines + ["q_v_1_9 = 1.32"]) + "\n")
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "retention_post.py"), str(path)],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0)
            self.assertIn("retention_us = 3000", done.stdout)


if __name__ == "__main__":
    unittest.main()
