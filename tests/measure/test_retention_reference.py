import math
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import retention_reference as reference  # noqa: E402
from retention_schedule import include_text  # noqa: E402

VDD = 1.32
REF_MV = 150.0


def margin_at(hold, crossing, slope=300.0):
    """A cell whose margin falls 300 mV for each factor e of hold, through 60 mV at its crossing."""
    if crossing is None:
        return 200.0
    return 60.0 - slope * math.log(hold / crossing)


def fake_run(crossings, calls):
    """simulate() on cells with known crossings: rows map to the hold in us where each passes 60 mV."""
    def simulate(folder, holds, rows, setup, step):
        calls.append((list(holds), step))
        values = {"vdd_level": VDD, "trip_cs": 0.0, "retention_rounds": len(holds),
                  "retention_rows": sum(1 << row for row in rows), "wrong_reads": 0}
        for row in rows:
            for index, hold in enumerate(holds):
                margin = margin_at(hold, crossings[row])
                one = row >= 8
                values[f"hold_us_{index}_{row}"] = hold
                values[f"rbl_mv_{index}_{row}"] = REF_MV - margin if one else REF_MV + margin
                values[f"ref_mv_{index}_{row}"] = REF_MV
                # the latch reads wrong once the margin is gone
                values[f"q_v_{index}_{row}"] = (VDD if one else 0.0) if margin > 0 else (0.0 if one else VDD)
                values["wrong_reads"] += margin <= 0
        return values, 10.0
    return simulate


def setup(**changes):
    values = dict(out=Path("/nonexistent"), zero_row=5, one_row=8, ratio=1.1, predict=None, spread=1.5,
                  limit=1e6, step=1e-3, header="h.spice", netlist="n.spice", hb_code=6)
    values.update(changes)
    return SimpleNamespace(**values)


class Search(unittest.TestCase):
    def search(self, crossings, **changes):
        calls = []
        with mock.patch.object(reference, "simulate", fake_run(crossings, calls)):
            result, found, cpu, passes = reference.reference(setup(**changes))
        return result, found, cpu, passes, calls

    def test_coarse_then_fine_brackets_within_the_ratio(self):
        result, found, cpu, passes, calls = self.search({5: 1700.0, 8: None})
        self.assertEqual(passes, 2)
        self.assertEqual(cpu, 20.0)
        self.assertEqual((result["retention_bound"], result["retention_row"], result["retention_datum"]), (0, 5, 0))
        self.assertLessEqual(result["retention_bracket"], 1.1)
        self.assertAlmostEqual(result["retention_us"], 1700.0, delta=1e-6)
        self.assertEqual(calls[0][0][0], 1.0)
        self.assertGreaterEqual(calls[0][0][-1], 1e6)
        self.assertIsNone(found[8])
        # the coarse run on the given step cap, the fine run on 0.1 % of the bracket's low end
        self.assertEqual(calls[0][1], 1e-3)
        self.assertAlmostEqual(calls[1][1], 0.001 * 1024e-6, delta=1e-12)

    def test_earlier_cell_wins_in_both_orders(self):
        for zero, one, row in ((700.0, 9000.0, 5), (9000.0, 700.0, 8)):
            result, found, _, _, _ = self.search({5: zero, 8: one})
            self.assertEqual(result["retention_row"], row)
            self.assertAlmostEqual(result["retention_us"], 700.0, delta=1e-6)
            self.assertIsNotNone(found[5])
            self.assertIsNotNone(found[8])

    def test_prediction_skips_the_coarse_pass(self):
        result, _, _, passes, calls = self.search({5: 50e3, 8: None}, predict=45e3)
        self.assertEqual(passes, 1)
        self.assertAlmostEqual(result["retention_us"], 50e3, delta=1e-3)
        self.assertLess(calls[0][0][-1], 1e5)

    def test_prediction_far_off_falls_back(self):
        result, _, _, passes, _ = self.search({5: 50e3, 8: None}, predict=2e3)
        self.assertGreater(passes, 1)
        self.assertEqual(result["retention_bound"], 0)
        self.assertAlmostEqual(result["retention_us"], 50e3, delta=1e-3)

    def test_no_crossing_is_a_bound_at_the_limit(self):
        result, found, _, passes, _ = self.search({5: None, 8: None}, limit=1e4)
        self.assertEqual((result["retention_bound"], passes), (1, 1))
        self.assertGreaterEqual(result["retention_us"], 1e4)
        self.assertEqual(found, {5: None, 8: None})

    def test_bracketed_only_for_a_clean_crossing(self):
        clean = {"retention_bound": 0, "errors": 0, "retention_bracket": 1.09}
        self.assertEqual(reference.bracketed(clean, 1.1), 1)
        self.assertEqual(reference.bracketed(dict(clean, retention_bracket=1.11), 1.1), 0)
        self.assertEqual(reference.bracketed(dict(clean, retention_bound=1), 1.1), 0)
        self.assertEqual(reference.bracketed(dict(clean, errors=1, retention_bracket=0.0), 1.1), 0)

    def test_wrong_read_before_the_crossing_stops_the_search(self):
        calls = []

        def wrong_early(folder, holds, rows, setup, step):
            values, seconds = fake_run({5: 1700.0, 8: None}, calls)(folder, holds, rows, setup, step)
            values["q_v_3_5"] = VDD
            values["wrong_reads"] += 1
            return values, seconds
        with mock.patch.object(reference, "simulate", wrong_early):
            result, _, _, passes = reference.reference(setup())
        self.assertEqual((result["errors"], passes), (1, 1))
        self.assertEqual(reference.bracketed(result, 1.1), 0)

    def test_fine_holds_cover_the_bracket(self):
        holds = reference.fine_holds(1000.0, 2000.0, 1.1)
        self.assertLess(holds[0], 1000.0 / 2)
        self.assertLessEqual(holds[1], 1000.0 / 1.1 + 1e-3)
        self.assertGreaterEqual(holds[-1], 2000.0 * 1.1 - 1e-3)
        for low, high in zip(holds[1:], holds[2:]):
            self.assertLessEqual(high / low, 1.1)
        self.assertEqual(reference.coarse_holds(8.0), [1.0, 2.0, 4.0, 8.0])
        self.assertEqual(reference.coarse_holds(5.0), [1.0, 2.0, 4.0, 8.0])
        with self.assertRaises(reference.Failed):
            reference.coarse_holds(1e30)


class Deck(unittest.TestCase):
    def test_deck_has_the_kit_and_cells_once_and_its_own_top(self):
        text = reference.deck_text("/run/header.spice", "/run/cells.spice", include_text([1.0, 2.0], 0x0120), 3,
                                   Path("/run/pass0/retention_top.vvp"))
        lines = text.splitlines()
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertFalse([line for line in lines if line.startswith(".include")][2:])
        self.assertNotIn("../circuits", text)
        self.assertIn('sim_args=["/run/pass0/retention_top.vvp"]', text)
        self.assertIn(".param hb_code=3", text)
        self.assertNotIn(".param hb_code=6", text)
        self.assertIn(".csparam retention_rows=288", text)
        self.assertIn("xcolumn ", text)
        self.assertIn("let wrong_reads", text)

    def test_failed_program_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(reference.Failed):
                reference.run(["false"], folder, Path(folder) / "log")
            self.assertGreaterEqual(reference.run(["true"], folder, Path(folder) / "log"), 0.0)


if __name__ == "__main__":
    unittest.main()
