"""The recovery measures of benches/hb_recovery.sp, run on stand-in waveforms with known answers."""

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

DECK = Path(__file__).resolve().parents[2] / "benches" / "hb_recovery.sp"

# the deck's own parameters and measures, on sources in place of the circuit
HEAD = """hb recovery stand-in
.param vdd = 1.2
.param tclk = 5n
.param tenter = 20n
.param tstress = 100n
.param trecover = 4u
.csparam vdd = {vdd}
.csparam tclk = {tclk}
.csparam tenter = {tenter}
.csparam tstress = {tstress}
.csparam trecover = {trecover}
.param tclose = {tenter + tstress + 2.5n}
VHOLD hold 0 PWL(0 {vdd} {tenter} {vdd} {tenter+0.1n} 0 {tclose} 0 {tclose+0.1n} {vdd})
VHOLDA hold_a 0 PWL(0 {vdd} {tenter+2n} {vdd} {tenter+2.1n} 0 {tclose+3n} 0 {tclose+3.1n} {vdd})
VWBL wbl15 0 PWL(0 1.0 {tenter+3n} 1.0 {tenter+4n} 0 {tclose+3n} 0 {tclose+4n} 0.2 {tclose+1u} 1.0)
"""


def control():
    text = DECK.read_text()
    start = text.index(".control")
    return text[start:text.index(".endc") + len(".endc")]


def run(source):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "run.sp"
        deck.write_text(HEAD + source + "\n" + control() + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M):
        figures[name] = float(value)
    return figures


def recovery(tap, low, tau):
    """HB at its tap until HOLD closes, then an exponential from low back to the tap."""
    return f"BHB hb 0 V = time < tclose + 3n ? {tap} : {tap} - ({tap} - {low})*exp(-(time - tclose - 3n)/{tau})\n"


class RecoveryTest(unittest.TestCase):

    def test_known_time_constant(self):
        # 0.8 V below the tap with tau = 200 ns: 5 mV after 200 ns * ln(160), 20 mV after 200 ns * ln(40),
        # counted from HOLD at vdd/2, 3 ns before the buffered line
        figures = run(recovery(1.0, 0.2, "200n"))
        self.assertAlmostEqual(figures["recovery5_us"], 0.003 + 0.2 * 5.0752, delta=0.01)
        self.assertAlmostEqual(figures["recovery20_us"], 0.003 + 0.2 * 3.6889, delta=0.01)
        self.assertAlmostEqual(figures["hb_lowest_v"], 0.2, delta=0.002)
        self.assertAlmostEqual(figures["hold_delay_ns"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["tap_v"], 1.0, delta=1e-6)

    def test_slower_recovery_takes_longer(self):
        fast = run(recovery(1.0, 0.2, "100n"))["recovery5_us"]
        slow = run(recovery(1.0, 0.2, "400n"))["recovery5_us"]
        self.assertAlmostEqual(slow / fast, 4.0, delta=0.1)

    def test_no_recovery_prints_no_figure(self):
        # HB stays 50 mV low, so neither crossing exists and the figures are not printed
        figures = run(recovery(1.0, 0.95, "1"))
        self.assertNotIn("recovery5_us", figures)
        self.assertNotIn("recovery20_us", figures)


if __name__ == "__main__":
    unittest.main()
