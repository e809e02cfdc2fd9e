import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from figures import MissingFigure  # noqa: E402
from retention_sweep import runs, table  # noqa: E402


def write_run(folder, code, corner, retention, bound=0, datum=0, row=5, errors=0):
    path = folder / "spec" / "retention_long" / f"{corner}_hb_code_{code}.0"
    path.mkdir(parents=True)
    (path / "command.log").write_text(
        f"retention_us = {retention}\nretention_bound = {bound}\nretention_bracket = 1.08\n"
        f"retention_datum = {datum}\nretention_row = {row}\nerrors = {errors}\n")


class Sweep(unittest.TestCase):
    def sweep(self, figures):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            for (code, corner), retention in figures.items():
                write_run(folder, code, corner, retention)
            return table(runs(folder), corners=("fast", "slow"), codes=(5, 6))

    def test_worst_corner_picks_the_code_in_both_orders(self):
        text, chosen = self.sweep({(5, "fast"): 300, (5, "slow"): 9e4, (6, "fast"): 1700, (6, "slow"): 5e4})
        self.assertEqual(chosen, 6)
        self.assertIn("| 5 | 300 us, bracket 1.080 (zero, row 5)", text)
        self.assertIn("| 1700 us |", text)
        _, chosen = self.sweep({(5, "fast"): 1700, (5, "slow"): 5e4, (6, "fast"): 300, (6, "slow"): 9e4})
        self.assertEqual(chosen, 5)

    def test_bounds_are_marked(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, 5, "fast", 0, bound=1, datum=1, row=8)
            write_run(folder, 6, "fast", 1e6, bound=1)
            text, chosen = table(runs(folder), corners=("fast",), codes=(5, 6))
        self.assertIn("lost by the first read (one, row 8)", text)
        self.assertIn("at least 1000000 us (zero, row 5)", text)
        self.assertEqual(chosen, 6)

    def test_missing_or_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder, 5, "fast", 300)
            write_run(folder, 5, "slow", 300)
            write_run(folder, 6, "fast", 300)
            with self.assertRaises(MissingFigure):
                table(runs(folder), corners=("fast", "slow"), codes=(5, 6))
            write_run(folder, 6, "slow", "nan")
            with self.assertRaises(MissingFigure):
                table(runs(folder), corners=("fast", "slow"), codes=(5, 6))
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "retention_sweep.py"), name],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("chosen_code", done.stdout)


if __name__ == "__main__":
    unittest.main()
