import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from model_tables import include  # noqa: E402

C_SN = 5e-15
GRID = [-0.2 + 0.1 * index for index in range(19)]


def linear_leak(tau, v_eq):
    """Current into the node for an exponential decay towards v_eq with time constant tau."""
    return [-(C_SN / tau) * (v - v_eq) for v in GRID]


def parameters(v_zero, v_one, hb, ground=None, coupling=0.0, zero_from_high=None, wbl_coupling=0.0):
    # rbl = 1 - v, read against vref + trip = 0.4, so a zero's margin is 0.6 - v and a one's is v - 0.6
    return {"source": "test tables", "vdd": 1.2, "vref": 0.41, "trip": -0.01,
            "rwl_ns": 5.0, "sae_ns": 5.0, "decision_ns": 1.5, "end_margin": 0.06, "wbl_data_ns": 16.7, "c_coupling": coupling,
            "hb_v": 1.08, "wbl_coupling": wbl_coupling,
            "zero_writes": ([0.0, 0.3, 1.2], [v_zero, v_zero if zero_from_high is None else zero_from_high / 4,
                                              v_zero if zero_from_high is None else zero_from_high]),
            "one_writes": ([0.0, 0.6, 1.2], [v_one] * 3),
            "leak": {"v": GRID, "c_first": [C_SN] * len(GRID), "c_inner": [C_SN] * len(GRID), "c_last": [C_SN] * len(GRID),
                     "hb": hb, "ground": ground or hb, "vdd": hb},
            "read": {"v": [-0.2, 1.6], "rbl": [1.2, -0.6]}}


def simulate(tables, top, sources, overrides=()):
    folder = Path(tempfile.mkdtemp())
    (folder / "model_params.svh").write_text(include(tables))
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(binary), *(f"-P{value}" for value in overrides),
                    str(ROOT / "model" / "asaki_model.sv"), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def retention(tables, zero_row=5):
    found = simulate(tables, "model_retention_tb", [ROOT / "model" / "retention_tb.sv"], [f"model_retention_tb.ZERO_ROW={zero_row}"])
    return {name: float(value) for name, value in found.items()}


class Retention(unittest.TestCase):
    tau_us = 100.0

    def test_one_sets_it(self):
        # zero from 0 V crosses at 0.54 V, tau ln 10; one from 1.0 V at 0.66 V, tau ln(0.4/0.06)
        found = retention(parameters(0.0, 1.0, linear_leak(self.tau_us * 1e-6, 0.6)))
        self.assertAlmostEqual(found["model_zero_us"] / (self.tau_us * math.log(10)), 1, delta=0.003)
        self.assertAlmostEqual(found["model_one_us"] / (self.tau_us * math.log(0.4 / 0.06)), 1, delta=0.003)
        self.assertEqual(found["model_retention_us"], found["model_one_us"])
        self.assertEqual((found["model_zero_bound"], found["model_one_bound"]), (0, 0))

    def test_zero_sets_it(self):
        found = retention(parameters(0.3, 1.5, linear_leak(self.tau_us * 1e-6, 0.6)))
        self.assertAlmostEqual(found["model_zero_us"] / (self.tau_us * math.log(0.3 / 0.06)), 1, delta=0.003)
        self.assertAlmostEqual(found["model_one_us"] / (self.tau_us * math.log(0.9 / 0.06)), 1, delta=0.003)
        self.assertEqual(found["model_retention_us"], found["model_zero_us"])

    def test_curved_leak_follows_the_table(self):
        # a current of k (1 - v)^2 gives 1/(1 - v) = 1 + k t / C, so the zero reaches 0.54 V at 1.174 C / k
        k = 5e-12
        hb = [k * (1 - v) ** 2 if v <= 0.6 + 1e-9 else 0.0 for v in GRID]
        found = retention(parameters(0.0, 1.2, hb))
        expected_us = 1e6 * (1 / 0.46 - 1) * C_SN / k
        self.assertAlmostEqual(found["model_zero_us"] / expected_us, 1, delta=0.01)
        self.assertEqual(found["model_one_bound"], 1)

    def test_neighbours_couple(self):
        # Cells rest at 0.6 V and each write's step reaches the rows beside it times 1 fF / 5 fF. Row 4's write
        # leaves row 5 at 0.48 V, row 5's write leaves row 6 at 0.504 V, and row 6's write then pulls row 5 to
        # -0.1008 V. Row 7 is written to 0 V and lifted by row 8's step, (1 - 0.50016 V) / 5, to 0.099968 V, and
        # decays on 6 fF, because the one in row 8 adds its coupling.
        tables = parameters(0.0, 1.0, linear_leak(self.tau_us * 1e-6, 0.6), coupling=1e-15)
        inner = retention(tables)["model_zero_us"]
        edge = retention(tables, zero_row=7)["model_zero_us"]
        self.assertAlmostEqual(inner / (self.tau_us * math.log(0.7008 / 0.06)), 1, delta=0.003)
        self.assertAlmostEqual(edge / (self.tau_us * 6 / 5 * math.log((0.6 - 0.099968) / 0.06)), 1, delta=0.003)

    def test_wbl_step_couples(self):
        # a zero is left at 0 V while wbl is at 0 V, and wbl's return to hb (1.08 V) lifts it by 1 %
        found = retention(parameters(0.0, 1.0, linear_leak(self.tau_us * 1e-6, 0.6), wbl_coupling=0.01))
        self.assertAlmostEqual(found["model_zero_us"] / (self.tau_us * math.log((0.6 - 0.0108) / 0.06)), 1, delta=0.003)

    def test_write_over_the_resting_level(self):
        # cells rest at 0.6 V where the hold current is zero; a zero written there lands a third of the way
        # from 0.1 V (over 0.3 V) to 0.4 V (over 1.2 V), at 0.2 V
        found = retention(parameters(0.0, 1.0, linear_leak(self.tau_us * 1e-6, 0.6), zero_from_high=0.4))
        self.assertAlmostEqual(found["model_zero_us"] / (self.tau_us * math.log(0.4 / 0.06)), 1, delta=0.003)

    def test_no_crossing_is_a_bound(self):
        found = retention(parameters(0.0, 1.0, [0.0] * len(GRID)))
        self.assertEqual((found["model_zero_bound"], found["model_one_bound"]), (1, 1))


class Ports(unittest.TestCase):
    def test_short_hold_stress_and_read_delay(self):
        # hb holds both data for 100 ms towards 0.5 V, the short cell 1000 times faster; a stress hold pulls to ground in 100 us
        found = simulate(parameters(0.0, 1.0, linear_leak(0.1, 0.5), ground=linear_leak(1e-4, 0.0)), "model_case_tb",
                         [ROOT / "tests" / "model" / "model_case_tb.sv"])
        self.assertEqual(found["short_row"], "ffdf")
        self.assertEqual(found["zero_row"], "0000")
        self.assertEqual(found["stress_row"], "0000")
        self.assertEqual(found["before_delay"], "ffff")
        self.assertEqual(found["after_delay"], "0000")


if __name__ == "__main__":
    unittest.main()
