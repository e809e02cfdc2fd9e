import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import retention_schedule as schedule  # noqa: E402

VDD = 1.32


def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", " ".join(line.lstrip("+") for line in text.splitlines()), re.S)[1]
    fields = body.split()
    points = []
    for time, value in zip(fields[::2], fields[1::2]):
        seconds = float(time[:-1]) * 1e-9 if time.endswith("n") else float(time)
        level = value.strip("{}")
        if level == "vdd":
            volts = VDD
        elif level.startswith("vdd*"):
            volts = VDD * float(level[4:])
        else:
            volts = float(level)
        points.append((seconds, volts))
    return points


def oscillator_half_period(level):
    # the period that d_osc takes from its table [0 vdd/2 vdd] -> [1e-9 200e6 200e6]
    if level >= VDD / 2:
        return 0.5 / schedule.RATE_HZ
    slope = (schedule.RATE_HZ - schedule.STOPPED_HZ) / (VDD / 2)
    return 0.5 / (schedule.STOPPED_HZ + level * slope)


class Schedule(unittest.TestCase):
    def test_committed_clock_is_the_ci_schedule(self):
        committed = (ROOT / "benches" / "retention_clock.inc").read_text()
        self.assertEqual(committed, schedule.include_text(list(schedule.CI_HOLDS_US)))

    def test_bench_top_default_rounds_match(self):
        driver = (ROOT / "benches" / "retention_top.sv").read_text()
        rounds = int(re.search(r"parameter int\s+ROUNDS\s*=\s*(\d+)", driver)[1])
        self.assertEqual(rounds, len(schedule.CI_HOLDS_US))

    def test_ci_fine_reads_within_the_ratio(self):
        holds = schedule.CI_HOLDS_US
        self.assertGreater(holds[0], 20 * 5)
        for low, high in zip(holds[1:], holds[2:]):
            self.assertLessEqual(high / low, 1.245)

    def test_first_edge_after_each_hold_lands_on_the_grid(self):
        holds = [1.0, 3.0, 250.0, 1000.0, 2e5, 1e6]
        text = schedule.include_text(holds, 0x0120)
        points = pwl_points(text)
        starts = schedule.round_starts(holds, 2)
        stops = [schedule.WRITE_END_PS] + [start + schedule.burst_ps(2) for start in starts[:-1]]
        for stop, start in zip(stops, starts):
            level = next(volts for seconds, volts in points if abs(seconds - (stop + 1) * 1e-12) < 1e-15)
            last_fall = (stop - schedule.LAST_FALL_PS) * 1e-12
            rise = last_fall + oscillator_half_period(level)
            self.assertAlmostEqual(rise, (start + schedule.FIRST_RISE_PS) * 1e-12, delta=1e-15)
            self.assertEqual(start % schedule.PERIOD_PS, schedule.START_PS)
            self.assertLess(level, VDD / 2)

    def test_hold_and_round_timing(self):
        text = schedule.include_text([100.0, 1000.0], 0x0120, 20e-6)
        self.assertIn(".csparam retention_rounds=2", text)
        self.assertIn(".csparam retention_rows=288", text)
        self.assertIn(".csparam retention_step=2e-05", text)
        stop = float(re.search(r"retention_stop=(\S+)", text)[1])
        end = 1000.001e-6 + 17 * 5e-9
        self.assertAlmostEqual(stop, end + 14e-9 + 2e-5 * end, delta=1e-12)
        points = pwl_points(text)
        self.assertEqual(points[-1][1], 0.0)
        times = [seconds for seconds, _ in points]
        self.assertEqual(times, sorted(times))

    def test_bad_schedules_fail(self):
        for holds, rows in (([], 0xFFFF), ([1.0] * 64, 1), ([100.0, 100.1], 0xFFFF), ([0.1], 1), ([1.0], 0)):
            with self.assertRaises(ValueError):
                schedule.include_text(holds, rows)

    def test_levels_stop_the_oscillators_for_every_hold(self):
        for hold in (10.0, 1e3, 1e6):
            starts = schedule.round_starts([hold], 16)
            level = schedule.hold_level(schedule.WRITE_END_PS, starts[0])
            half = oscillator_half_period(VDD * level)
            self.assertTrue(math.isclose(half, (starts[0] - schedule.WRITE_END_PS + 2500) * 1e-12, rel_tol=1e-12))


if __name__ == "__main__":
    unittest.main()
