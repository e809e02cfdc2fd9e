"""The read margins of benches/victim_margin.inc, run on stand-in waveforms with known answers."""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

INCLUDE = Path(__file__).resolve().parents[2] / "benches" / "victim_margin.inc"

# RWL of row 14 rises at 100 ns and of row 2 at 200 ns, SAE 5 ns after each; RBL holds rbl_zero
# from 90 to 150 ns and rbl_one from 190 to 250 ns, and a wrong level in between
HEAD = """victim margin stand-in
.param vdd=1.08
.csparam vdd_level={{vdd}}
.csparam vref_cs={vref}
.csparam trip_cs={trip}
vrwl14 rwl14 0 pwl(0 0 100n 0 100.1n {{vdd}} 110n {{vdd}} 110.1n 0)
vrwl2 rwl2 0 pwl(0 0 200n 0 200.1n {{vdd}} 210n {{vdd}} 210.1n 0)
vsae sae_a 0 pwl({sae})
vrbl rbl_source 0 pwl(0 0.5 90n 0.5 90.1n {zero} 150n {zero} 150.1n 0.5 190n 0.5 190.1n {one} 250n {one} 250.1n 0.5)
xcolumn rbl_source stand_in
.subckt stand_in IN
r1 IN rbl 1
c1 rbl 0 1f
.ends stand_in
.control
set num_threads=1
tran 0.1n 300n
.include {include}
.endc
.end
"""

BOTH_EDGES = "0 0 105n 0 105.1n {vdd} 108n {vdd} 108.1n 0 205n 0 205.1n {vdd} 208n {vdd} 208.1n 0"
FIRST_EDGE_ONLY = "0 0 105n 0 105.1n {vdd} 108n {vdd} 108.1n 0"


def run(zero, one, vref=0.15, trip=0.0, sae=BOTH_EDGES):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "run.sp"
        deck.write_text(HEAD.format(vref=vref, trip=trip, sae=sae, zero=zero, one=one, include=INCLUDE))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    figures = {}
    for name, value in re.findall(r"(?m)^(margin_\w+) = (\S+)$", done.stdout):
        figures[name] = float(value)
    return figures, done.stdout + done.stderr


class VictimMargin(unittest.TestCase):

    def test_known_levels(self):
        figures, _ = run(zero=0.40, one=0.01)
        self.assertAlmostEqual(figures["margin_zero_mv"], 250.0, delta=0.5)
        self.assertAlmostEqual(figures["margin_one_mv"], 140.0, delta=0.5)
        self.assertAlmostEqual(figures["margin_mv"], 140.0, delta=0.5)

    def test_smaller_margin_in_either_read(self):
        figures, _ = run(zero=0.17, one=0.01)
        self.assertAlmostEqual(figures["margin_mv"], 20.0, delta=0.5)
        figures, _ = run(zero=0.40, one=0.12)
        self.assertAlmostEqual(figures["margin_mv"], 30.0, delta=0.5)

    def test_trip_point_sign(self):
        figures, _ = run(zero=0.40, one=0.01, trip=5.0)
        self.assertAlmostEqual(figures["margin_zero_mv"], 245.0, delta=0.5)
        self.assertAlmostEqual(figures["margin_one_mv"], 145.0, delta=0.5)

    def test_wrong_read_is_negative(self):
        figures, _ = run(zero=0.10, one=0.01)
        self.assertAlmostEqual(figures["margin_mv"], -50.0, delta=0.5)

    def test_missing_sense_edge_gives_no_margin(self):
        figures, log = run(zero=0.40, one=0.01, sae=FIRST_EDGE_ONLY)
        self.assertIn("rbl_one", log)
        self.assertTrue(re.search(r"(?i)error|failed", log))
        self.assertNotIn("margin_one_mv", figures)
        self.assertNotIn("margin_mv", figures)


if __name__ == "__main__":
    unittest.main()
