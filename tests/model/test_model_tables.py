import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_tables import (BlockError, capacitance, crossing, include, interpolate, merged, probe_netlist,  # noqa: E402
                          probe_slice, read_figures, read_table, refined_levels)

CASES = ROOT / "tests" / "cases"
WRITES = ("zero_old_high = 1.1\nzero_from_high = 0.3\nzero_old_middle = 0.9\nzero_from_middle = 0.2\nzero_old_low = 0.0\n"
          "zero_from_low = 0.01\none_old_high = 1.2\none_from_high = 1.3\none_old_middle = 0.4\none_from_middle = 1.29\n"
          "one_old_low = 0.05\none_from_low = 1.28\nwbl_data_ns = 16.7\nwbl_coupling = 0.011\n")


COLUMN_PORTS = ([f"WWL{row}" for row in range(16)] + [f"RWL{row}" for row in range(16)]
                + ["WDATA", "WEN", "HOLD", "HB", "PDIS", "SAE", "VREF", "Q", "VDD", "VSS"])


class Probe(unittest.TestCase):
    def test_extracted_column_gets_its_nets_as_ports(self):
        text, ports, extra = probe_netlist((CASES / "model_column_extracted.spice").read_text())
        header = text.split("\n")[0].split()
        self.assertEqual(header[1], "column_probe")
        self.assertEqual(header[2:], ports + extra)
        self.assertEqual(ports, COLUMN_PORTS)
        self.assertEqual(extra, ["RBL", "WBL"] + [f"xc{row}_sn" for row in range(16)])
        self.assertIn("X2 VSS xc0_sn cap_cmim", text)
        self.assertTrue(text.rstrip().endswith(".ends column_probe"))

    def test_schematic_cells_are_written_out(self):
        text, _, _ = probe_netlist((CASES / "model_column_schematic.spice").read_text())
        self.assertIn("XMW_xc3 WBL WWL3 xc3_sn VDD sg13_lv_pmos w=0.15u l=0.5u", text)
        self.assertIn("XMR_xc3 RBL xc3_sn RWL3 VDD sg13_lv_pmos", text)
        self.assertIn("XCS_xc15 VSS xc15_sn cap_cmim", text)
        self.assertNotIn("gc_cell\n", text.split(".ends column_probe")[0])

    def test_a_port_already_there_is_kept(self):
        text = (CASES / "model_column_extracted.spice").read_text().replace(" Q VDD VSS\n", " Q RBL VDD VSS\n", 1)
        _, ports, extra = probe_netlist(text)
        self.assertEqual((ports + extra).count("RBL"), 1)
        self.assertEqual(extra, ["WBL"] + [f"xc{row}_sn" for row in range(16)])

    def test_missing_storage_node_fails(self):
        text = (CASES / "model_column_extracted.spice").read_text().replace("xc7_sn", "xc7_node")
        with self.assertRaises(BlockError):
            probe_netlist(text)
        with self.assertRaises(BlockError):
            probe_netlist(".subckt other A B\n.ends other\n")

    def test_slice_instance(self):
        _, ports, extra = probe_netlist((CASES / "model_column_extracted.spice").read_text())
        nodes = " ".join(port.lower() + "x" for port in COLUMN_PORTS)
        patched = probe_slice(f"xcolumn {nodes} column\nxother wdatax column_wire\n", ports, extra)
        line = patched.split("\n")[0].split()
        self.assertEqual(line[-1], "column_probe")
        self.assertEqual(line[-19:-1], ["rbl", "wbl"] + [f"sn{row}" for row in range(16)])
        with self.assertRaises(BlockError):
            probe_slice("xother d column_wire\n", ports, extra)
        with self.assertRaises(BlockError):
            probe_slice(f"xcolumn {nodes} column\nxcolumn {nodes} column\n", ports, extra)
        with self.assertRaises(BlockError):
            probe_slice(f"xcolumn {nodes} extra column\n", ports, extra)

    def test_slice_port_renamed_to_its_bench_node(self):
        ports = COLUMN_PORTS[:-2] + ["RBL"] + COLUMN_PORTS[-2:]
        extra = ["WBL"] + [f"xc{row}_sn" for row in range(16)]
        nodes = [port.lower() + "x" for port in COLUMN_PORTS]
        nodes = nodes[:-2] + ["bitline7"] + nodes[-2:]
        patched = probe_slice(f"xcolumn {' '.join(nodes)} column\nxprobe bitline7 0 cparasitic c=1f\n", ports, extra)
        self.assertNotIn("bitline7", patched)
        self.assertIn("xprobe rbl 0", patched)
        self.assertEqual(patched.split("\n")[0].split()[-18:-1], ["wbl"] + [f"sn{row}" for row in range(16)])


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        (self.folder / name).write_text(text)
        return self.folder / name

    def test_table(self):
        path = self.write("t.txt", " v-sweep  i(vsn)\n 0.0 1e-12\n 0.5 -2e-12\n")
        self.assertEqual(read_table(path, 2), [[0.0, 1e-12], [0.5, -2e-12]])

    def test_garbled_or_missing_table_fails(self):
        for text in (" v-sweep i(vsn)\n 0.0 1e-12\n 0.5 nan\n", " v-sweep i(vsn)\n 0.0 1e-12\n 0.5\n",
                     " v-sweep i(vsn)\n 0.0 1e-12\n", "", " v-sweep\n 0.0\n 0.5\n", " v-sweep i(vsn)\n 0.0 1e-12\n x 2\n"):
            with self.assertRaises(BlockError, msg=repr(text)):
                read_table(self.write("t.txt", text), 2)
        with self.assertRaises(BlockError):
            read_table(self.folder / "none.txt", 2)

    def test_figures(self):
        path = self.write("a.log", "trip_mv = -3.5\nnoise\ndecision_ns = 1.2\n")
        self.assertEqual(read_figures(path, ["trip_mv", "decision_ns"]), {"trip_mv": -3.5, "decision_ns": 1.2})
        for text in ("trip_mv = -3.5\n", "trip_mv = nan\ndecision_ns = 1\n", "trip_mv = 1\ntrip_mv = 2\ndecision_ns = 1\n",
                     "trip_mv = x\ndecision_ns = 1\n"):
            with self.assertRaises(BlockError, msg=text):
                read_figures(self.write("a.log", text), ["trip_mv", "decision_ns"])
        with self.assertRaises(BlockError):
            read_figures(self.folder / "none.log", ["trip_mv"])


class Fits(unittest.TestCase):
    def test_interpolate(self):
        self.assertAlmostEqual(interpolate([0, 1, 3], [0, 2, 0], 0.25), 0.5)
        self.assertAlmostEqual(interpolate([0, 1, 3], [0, 2, 0], 2.5), 0.5)
        self.assertAlmostEqual(interpolate([0, 1, 3], [0, 2, 0], 4), -1)
        self.assertAlmostEqual(interpolate([0, 1, 3], [0, 2, 0], -1), -2)
        with self.assertRaises(BlockError):
            interpolate([0, 0, 1], [0, 1, 2], 0.5)

    def test_capacitance_from_one_megahertz(self):
        current = 2 * math.pi * 1e6 * 5e-15
        self.assertAlmostEqual(capacitance(1e6, [current, -2 * current])[0] * 1e15, 5.0, places=9)
        self.assertAlmostEqual(capacitance(1e6, [current, -2 * current])[1] * 1e15, 10.0, places=9)
        with self.assertRaises(BlockError):
            capacitance(1e6, [current, 0.0])

    def test_crossing_both_directions(self):
        self.assertAlmostEqual(crossing([0, 1, 2], [1.0, 0.5, -0.5], 0.0), 1.5)
        self.assertAlmostEqual(crossing([0, 1, 2], [-0.5, 0.5, 1.0], 0.0), 0.5)
        self.assertIsNone(crossing([0, 1, 2], [1.0, 0.9, 0.8], 0.0))

    def test_merged_and_refined(self):
        self.assertEqual(merged([(1.0, 5), (0.0, 3), (1.0, 7)]), ([0.0, 1.0], [3, 5]))
        levels = refined_levels([0.0, 0.1, 0.2, 0.3], [0.9, 0.7, 0.2, 0.0], [0.45], 4)
        self.assertEqual(len(levels), 4)
        self.assertAlmostEqual(levels[0], 0.15 - 0.1 + 0.025)
        self.assertAlmostEqual(levels[-1], 0.15 + 0.1 - 0.025)
        self.assertEqual(refined_levels([0.0, 0.1], [0.9, 0.7], [0.1], 4), [])

    def test_include(self):
        parameters = {"source": "a test", "vdd": 1.2, "vref": 0.15, "trip": -0.004, "c_coupling": 2.7e-16, "hb_v": 1.08,
                      "wbl_coupling": 0.011,
                      "zero_writes": ([0.0, 1.0, 1.3], [0.0, 0.25, 0.3]), "one_writes": ([0.1, 0.5, 1.2], [1.3, 1.3, 1.3]),
                      "rwl_ns": 5.1, "sae_ns": 5.0, "decision_ns": 1.2, "end_margin": 0.06, "wbl_data_ns": 16.7,
                      "leak": {"v": [0, 1], "c_first": [5e-15, 5e-15], "c_inner": [5e-15, 5e-15], "c_last": [5e-15, 5e-15],
                               "hb": [1e-12, -1e-12], "ground": [0, 0], "vdd": [2e-12, 1e-12]},
                      "read": {"v": [0, 1, 2], "rbl": [0.9, 0.1, 0.0]}}
        text = include(parameters)
        self.assertIn("localparam real TRIP = -4.000000e-03;", text)
        self.assertIn("localparam int LEAK_POINTS = 2;", text)
        self.assertIn("localparam int READ_POINTS = 3;", text)
        self.assertIn("leak_hb[1] = -1.000000e-12;", text)
        self.assertIn("read_rbl[2] = 0.000000e+00;", text)
        self.assertIn("zero_old[1] = 1.000000e+00; zero_new[1] = 2.500000e-01;", text)
        parameters["one_writes"] = ([0.1, 1.2, 0.5], [1.3, 1.3, 1.3])
        with self.assertRaises(BlockError):
            include(parameters)
        self.assertIn("c_inner[1] = 5.000000e-15;", text)


class BlockRuns(unittest.TestCase):
    """The bench stops on a block run whose output is missing or garbled."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.saved = model_bench.ngspice

    def tearDown(self):
        model_bench.ngspice = self.saved

    def fake(self, log_text, tables=None):
        def run(folder, name, parameters=""):
            (folder / f"{name}.log").write_text(log_text)
            for file, text in (tables or {}).items():
                (folder / file).write_text(text)
            return folder / f"{name}.log"
        model_bench.ngspice = run

    def leak_tables(self, broken=None):
        tables = {f"leak_{name}.txt": " v-sweep i(vsn)\n 0.0 1e-12\n 0.5 -1e-12\n 1.0 -3e-12\n" for name in ("hb", "ground", "vdd")}
        if broken:
            tables[f"leak_{broken}.txt"] = " v-sweep i(vsn)\n 0.0 1e-12\n 0.5 -1e-12\n"
        return tables

    def capacitance_lines(self, broken=""):
        # 4 fF of the row's own and 0.25 fF to each neighbour at 0 V, twice that at 1 V
        omega = 2 * math.pi * 1e6
        lines = []
        for level, scale in ((0.0, 1), (1.0, 2)):
            own, near = scale * 4e-15 * omega, scale * 0.25e-15 * omega
            lines += [f"csn_point 0 {level} -{own + near} 0 {near}", f"csn_point 4 {level} -{own + 2 * near} {near} {near}",
                      f"csn_point 15 {level} -{own + near} {near} 0"]
        lines.append("hb_v = 1.188")
        if broken == "row":
            lines = [line for line in lines if not line.startswith("csn_point 15 1.0")]
        if broken == "word":
            lines[2] = lines[2].rsplit(" ", 1)[0] + " x"
        return "\n".join(lines) + "\n"

    def test_leakage(self):
        self.fake(self.capacitance_lines(), self.leak_tables())
        leak = model_bench.leakage(self.folder)
        self.assertEqual(leak["v"], [0.0, 0.5, 1.0])
        for name in ("c_first", "c_inner", "c_last"):
            self.assertAlmostEqual(leak[name][0] * 1e15, 4.0)
            self.assertAlmostEqual(leak[name][1] * 1e15, 6.0)
        self.assertAlmostEqual(leak["coupling"] * 1e15, 0.375)
        self.assertEqual(leak["hb"][2], -3e-12)
        self.assertEqual(leak["hb_v"], 1.188)

    def test_leakage_fails(self):
        for lines, tables in ((self.capacitance_lines("row"), self.leak_tables()), (self.capacitance_lines("word"), self.leak_tables()),
                              (self.capacitance_lines(), self.leak_tables("vdd")), ("", self.leak_tables()),
                              (self.capacitance_lines().replace("hb_v = 1.188", "hb_v = x"), self.leak_tables())):
            self.fake(lines, tables)
            with self.assertRaises(BlockError):
                model_bench.leakage(self.folder)

    def test_reads(self):
        levels = [0.1 * row for row in range(16)]
        lines = "".join(f"read_point {row} {1.0 - levels[row]} 0.0 5.1 5.0\n" for row in range(16))
        self.fake(lines + WRITES)
        points, written = model_bench.reads(self.folder, levels)
        self.assertEqual(points[3][:2], (levels[3], 1.0 - levels[3]))
        self.assertEqual(written["zero_writes"], ([0.0, 0.9, 1.1], [0.01, 0.2, 0.3]))
        self.assertEqual(written["one_writes"], ([0.05, 0.4, 1.2], [1.28, 1.29, 1.3]))
        self.assertEqual(written["wbl_coupling"], 0.011)
        self.fake(lines)
        points, written = model_bench.reads(self.folder, levels, writes=False)
        self.assertEqual((len(points), written), (16, {}))

    def test_reads_fail(self):
        levels = [0.1 * row for row in range(16)]
        lines = "".join(f"read_point {row} 0.5 0.0 5.1 5.0\n" for row in range(16))
        for log in (lines.replace("read_point 7 ", "read_point 77 ") + WRITES,
                    lines.replace("read_point 7 0.5", "read_point 7 nan?") + WRITES,
                    lines + WRITES.replace("one_from_high = 1.3\n", "")):
            self.fake(log)
            with self.assertRaises(BlockError):
                model_bench.reads(self.folder, levels)
        with self.assertRaises(BlockError):
            model_bench.reads(self.folder, levels[:15])

    def test_reads_against_the_trip_point(self):
        # q high reads a one, which the trip point at 0.2 V gives below it
        points = [(0.9, 0.10, 1.2, 5, 5), (0.5, 0.19, 0.0, 5, 5), (0.4, 0.225, 1.2, 5, 5), (0.1, 0.5, 0.0, 5, 5)]
        self.assertAlmostEqual(model_bench.against_trip(points, 0.2, 1.2), 0.025)
        self.assertAlmostEqual(model_bench.against_trip(points[:2], 0.2, 1.2), -0.01)
        self.assertEqual(model_bench.against_trip(points[:1] + points[3:], 0.2, 1.2), 0.0)
        with self.assertRaises(BlockError):
            model_bench.against_trip(points + [(0.3, 0.24, 1.2, 5, 5)], 0.2, 1.2)
        with self.assertRaises(BlockError):
            model_bench.against_trip([(0.9, 0.10, 0.0, 5, 5)], 0.2, 1.2)

    def test_ngspice_log_errors(self):
        self.assertEqual(model_bench.failures("Note: ok\ntrip_mv = 1\n"), [])
        for text in ("Error: no decision at rbl = vref -+ 15 mV\n", "doAnalyses: TRAN:  Timestep too small\n",
                     "Error on line 12 or its substitute:\n", "meas tran q_rise failed!\n"):
            self.assertTrue(model_bench.failures(text), text)

    def test_command_without_netlist_exits_nonzero(self):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="typ", SIGNOFF_TEMP="27",
                           SIGNOFF_NETLIST=str(self.folder / "none.spice"), SIGNOFF_HEADER=str(self.folder / "none.spice"))
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("retention_error_pct", done.stdout)


if __name__ == "__main__":
    unittest.main()
