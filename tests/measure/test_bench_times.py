import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from bench_times import read  # noqa: E402

RUNS = [
    "600.00 30.00 0\t/ci/build/signoff/asaki/spec/pattern/slow\t-b /ci/build/signoff/asaki/spec/pattern/slow/run.sp",
    "300.00 0.00 0\t/ci/build/signoff/asaki/spec/pattern/fast\t-b /ci/build/signoff/asaki/spec/pattern/fast/run.sp",
    "10.50 1.50 1\t/ci\t-b /ci/build/signoff/column/spec/column/typ/run.sp",
    "2.00 0.00 0\t/ci/build/signoff/asaki/spec/model/typ/trip\t-b deck.sp",
]


class Read(unittest.TestCase):
    def test_known_sums(self):
        totals = read(RUNS)
        self.assertEqual(totals[("asaki", "pattern")], [930.0, 2, 0])
        self.assertEqual(totals[("column", "column")], [12.0, 1, 1])
        self.assertEqual(totals[("asaki", "model")], [2.0, 1, 0])

    def test_order_does_not_matter(self):
        self.assertEqual(read(RUNS), read(list(reversed(RUNS))))

    def test_arguments_before_folder(self):
        line = "1.00 1.00 0\t/ci/build/signoff/asaki/spec/trip/typ\t-b /ci/build/signoff/asaki/spec/access/typ/run.sp"
        self.assertEqual(read([line]), {("asaki", "access"): [2.0, 1, 0]})

    def test_runs_outside_signoff_share_a_row(self):
        lines = ["1.00 0.00 0\t/tmp/tmpa\t-b run.sp", "2.00 0.00 1\t/tmp/tmpb\t-b run.sp"]
        self.assertEqual(read(lines), {("other", "runs outside signoff"): [3.0, 2, 1]})

    def test_garbled_line_fails(self):
        for bad in ["abc 1.0 0\t/x\t-b", "1.0 2.0\t/x\t-b", "Command terminated by signal 9"]:
            with self.assertRaises(ValueError):
                read([RUNS[0], bad])


class Shim(unittest.TestCase):
    def test_shim_logs_and_keeps_exit_code(self):
        with tempfile.TemporaryDirectory() as work:
            fake = Path(work, "real")
            fake.mkdir()
            (fake / "ngspice").write_text("#!/bin/sh\nexit 3\n")
            (fake / "ngspice").chmod(0o755)
            log = Path(work, "runs.log")
            env = dict(os.environ, PATH=f"{work}/shim:{fake}:/usr/bin:/bin")
            made = subprocess.run([sys.executable, str(ROOT / "scripts/bench_times.py"), "shim", f"{work}/shim", str(log)],
                                  env=env, capture_output=True, text=True)
            self.assertEqual(made.returncode, 0, made.stderr)
            run_folder = Path(work, "build/signoff/asaki/spec/window/typ")
            run_folder.mkdir(parents=True)
            ran = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, env=env)
            self.assertEqual(ran.returncode, 3)
            totals = read(log.read_text().splitlines())
            self.assertEqual(list(totals), [("asaki", "window")])
            self.assertEqual(totals[("asaki", "window")][1:], [1, 1])

    def test_missing_log_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "scripts/bench_times.py"), "report", "/nonexistent/runs.log"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
