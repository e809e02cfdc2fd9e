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

HOLDS = [250, 1000, 1200, 1440, 1728, 2500]
VDD = 1.32
REF_MV = 150.0
TRIP_MV = -40.0


def retention_values(margins=None, wrong=(), trip_mv=TRIP_MV, default=200.0, holds=HOLDS, rows=range(16)):
    """Printed figures of one run; margins maps a row to its margin at each hold, wrong lists (round, row) reads."""
    margins = margins or {}
    values = {"vdd_level": VDD, "trip_cs": trip_mv, "retention_rounds": len(holds),
              "retention_rows": sum(1 << row for row in rows)}
    for row in rows:
        one = row >= 8
        for index, hold in enumerate(holds):
            margin = margins.get(row, [default] * len(holds))[index]
            rbl = REF_MV + TRIP_MV - margin if one else REF_MV + TRIP_MV + margin
            bad = (index, row) in wrong
            values[f"hold_us_{index}_{row}"] = hold
            values[f"rbl_mv_{index}_{row}"] = rbl
            values[f"ref_mv_{index}_{row}"] = REF_MV
            values[f"q_v_{index}_{row}"] = VDD if one != bad else 0.0
    values["wrong_reads"] = len(wrong)
    return values


def log_share(low, high, share):
    return low * (high / low) ** share


class Retention(unittest.TestCase):
    def test_crossing_in_log_time(self):
        # 100 mV at 1200 us and 20 mV at 1440 us cross 60 mV at the geometric mean
        result = retention(retention_values({9: [150, 150, 100, 20, 10, 5]}))
        self.assertAlmostEqual(result["retention_us"], math.sqrt(1200 * 1440), places=6)
        self.assertEqual(result["retention_bound"], 0)
        self.assertEqual(result["retention_row"], 9)
        self.assertEqual(result["retention_datum"], 1)
        self.assertAlmostEqual(result["retention_bracket"], 1.2)
        self.assertEqual(result["errors"], 0)

    def test_known_share_and_halved_margins(self):
        # 120 mV at 1000 us and 20 mV at 1200 us: 60 mV lies 0.6 of the way in log time
        margins = [300, 120, 20, 5, 5, 5]
        result = retention(retention_values({0: margins}))
        self.assertAlmostEqual(result["retention_us"], log_share(1000, 1200, 0.6), places=6)
        self.assertEqual(result["retention_datum"], 0)
        halved = [value / 2 for value in margins]
        self.assertAlmostEqual(retention(retention_values({0: halved}))["retention_us"], 1000, places=6)

    def test_trip_point_sign_for_zero_and_one(self):
        # 90 mV at 1000 us and 50 mV at 1200 us from the trip point; read against vref alone, the
        # same rbl gives the zero 40 mV less and the one 40 mV more
        zero = retention_values({3: [200, 90, 50, 40, 40, 40]})
        self.assertAlmostEqual(retention(zero)["retention_us"], log_share(1000, 1200, 0.75), places=6)
        zero["trip_cs"] = 0.0
        self.assertLess(retention(zero)["retention_us"], 1000)
        one = retention_values({12: [200, 90, 50, 40, 40, 40]})
        self.assertAlmostEqual(retention(one)["retention_us"], log_share(1000, 1200, 0.75), places=6)
        one["trip_cs"] = 0.0
        self.assertEqual(retention(one)["retention_bound"], 1)
        self.assertEqual(retention(one)["retention_us"], 2500)

    def test_bracket_just_under_and_just_over_the_ratio(self):
        holds = [250, 1000, 1249.9, 2500]
        result = retention(retention_values({6: [200, 100, 20, 10]}, holds=holds))
        self.assertEqual(result["retention_bound"], 0)
        self.assertAlmostEqual(result["retention_us"], log_share(1000, 1249.9, 0.5), places=6)
        holds = [250, 1000, 1250.1, 2500]
        result = retention(retention_values({6: [200, 100, 20, 10]}, holds=holds))
        self.assertEqual(result["retention_bound"], 1)
        self.assertEqual(result["retention_us"], 1000)
        self.assertEqual(result["retention_row"], 6)
        self.assertAlmostEqual(result["retention_bracket"], 1.2501)

    def test_wide_bracket_bound_against_a_later_interpolated_crossing(self):
        # a zero that falls between 250 and 1000 us bounds the figure at 250 us, although a one
        # crosses at an interpolated 1315 us
        margins = {2: [200, 10, 5, 5, 5, 5], 13: [200, 200, 100, 20, 5, 5]}
        result = retention(retention_values(margins))
        self.assertEqual((result["retention_us"], result["retention_bound"], result["retention_row"]), (250, 1, 2))
        margins = {2: [200, 200, 200, 200, 200, 200], 13: [200, 200, 100, 20, 5, 5]}
        result = retention(retention_values(margins))
        self.assertEqual((result["retention_bound"], result["retention_row"]), (0, 13))
        self.assertAlmostEqual(result["retention_us"], math.sqrt(1200 * 1440), places=6)

    def test_earliest_cell_in_both_orders(self):
        early = [150, 150, 20, 10, 5, 5]
        late = [150, 150, 150, 100, 20, 5]
        first = retention(retention_values({2: early, 13: late}))
        second = retention(retention_values({2: late, 13: early}))
        self.assertEqual((first["retention_row"], second["retention_row"]), (2, 13))
        self.assertEqual((first["retention_datum"], second["retention_datum"]), (0, 1))
        self.assertAlmostEqual(first["retention_us"], log_share(1000, 1200, 90 / 130), places=6)
        self.assertAlmostEqual(second["retention_us"], log_share(1000, 1200, 90 / 130), places=6)
        self.assertAlmostEqual(first["margin_last_mv"], 5)
        self.assertAlmostEqual(second["margin_first_mv"], 150)

    def test_no_crossing_is_a_lower_bound(self):
        result = retention(retention_values())
        self.assertEqual(result["retention_us"], 2500)
        self.assertEqual(result["retention_bound"], 1)
        self.assertEqual(result["retention_bracket"], 0)
        self.assertEqual(result["errors"], 0)

    def test_first_read_under_the_limit_gives_zero(self):
        result = retention(retention_values({5: [50, 200, 200, 200, 200, 200]}))
        self.assertEqual((result["retention_us"], result["retention_bound"]), (0, 1))

    def test_two_cells_a_round(self):
        holds = [1, 2, 4, 8, 8.8, 9.68, 16]
        values = retention_values({4: [300, 300, 300, 300, 300, 300, 300], 12: [200, 200, 200, 200, 100, 20, 5]},
                                  holds=holds, rows=(4, 12))
        result = retention(values, ratio=1.1)
        self.assertEqual((result["retention_row"], result["retention_datum"], result["retention_bound"]), (12, 1, 0))
        self.assertAlmostEqual(result["retention_us"], log_share(8.8, 9.68, 0.5), places=6)
        result = retention(values, ratio=1.09)
        self.assertEqual((result["retention_us"], result["retention_bound"]), (8.8, 1))

    def test_wrong_read_before_the_crossing_ends_retention(self):
        result = retention(retention_values({10: [150, 150, 100, 20, 10, 5]}, wrong=[(1, 4), (2, 4), (3, 10)]))
        self.assertEqual(result["errors"], 2)
        self.assertEqual(result["retention_us"], 1000)
        self.assertEqual(result["retention_row"], 4)
        self.assertEqual(result["retention_bound"], 0)

    def test_wrong_read_after_the_crossing_is_no_error(self):
        result = retention(retention_values({10: [150, 150, 100, 20, 10, 5]}, wrong=[(3, 10), (4, 10)]))
        self.assertEqual(result["errors"], 0)
        self.assertAlmostEqual(result["retention_us"], math.sqrt(1200 * 1440), places=6)

    def test_half_level_output_is_a_wrong_read(self):
        values = retention_values(wrong=[(0, 1)])
        values["q_v_0_1"] = 0.5 * VDD
        self.assertEqual(retention(values)["errors"], 1)

    def test_missing_and_garbled_fail(self):
        broken = []
        values = retention_values()
        del values["rbl_mv_5_15"]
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
        values = retention_values()
        del values["retention_rounds"]
        broken.append(values)
        values = retention_values()
        values["retention_rounds"] = 7
        broken.append(values)
        values = retention_values()
        values["retention_rounds"] = 5.5
        broken.append(values)
        values = retention_values()
        values["retention_rows"] = 0
        broken.append(values)
        values = retention_values(rows=(4, 12))
        values["retention_rows"] = 0x1030
        broken.append(values)
        # an unfinished run adds every read of each round that the bench top did not finish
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
            self.assertIn("retention_us = 2500", done.stdout)
            self.assertIn("retention_bound = 1", done.stdout)


if __name__ == "__main__":
    unittest.main()
