import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import flow_figures  # noqa: E402

REPORT = """worst slack max 0.1134
worst slack min -0.0251
max_slew_violations 0
max_capacitance_violations 2
max_fanout_violations 1
unrouted_nets 0
cells 1048
fill_cells 4346
decap_cells 0
flip_flops 99
latches 0
end
"""

SDC = """create_clock -name clk -period 5.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


class TimingReport(unittest.TestCase):
    def test_known_answer(self):
        figures = flow_figures.timing_report(REPORT)
        self.assertEqual(figures["setup_slack_ns"], 0.1134)
        self.assertEqual(figures["hold_slack_ns"], -0.0251)
        self.assertEqual(figures["max_capacitance_violations"], 2)
        self.assertEqual(figures["max_fanout_violations"], 1)
        self.assertEqual(figures["flip_flops"], 99)

    def test_max_and_min_not_swapped(self):
        text = REPORT.replace("worst slack max 0.1134\nworst slack min -0.0251",
                              "worst slack min 0.3000\nworst slack max 1.2000")
        figures = flow_figures.timing_report(text)
        self.assertEqual(figures["setup_slack_ns"], 1.2)
        self.assertEqual(figures["hold_slack_ns"], 0.3)

    def test_cut_short_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.timing_report(REPORT.replace("end\n", ""))

    def test_garbled_number_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.timing_report(REPORT.replace("0.1134", "INF"))

    def test_missing_slack_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.timing_report(REPORT.replace("worst slack min -0.0251\n", ""))

    def test_empty_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.timing_report("")


class Derate(unittest.TestCase):
    def test_global(self):
        self.assertEqual(flow_figures.derate_pct(SDC), 5.0)

    def test_smallest_side_wins(self):
        for early, late in (("0.9700", "1.0500"), ("0.9500", "1.0300")):
            text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
            self.assertEqual(flow_figures.derate_pct(text), 3.0)

    def test_by_kind(self):
        text = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
                "set_timing_derate -net_delay -early 0.9000\nset_timing_derate -net_delay -late 1.1000\n")
        self.assertEqual(flow_figures.derate_pct(text), 5.0)

    def test_nets_left_out_fails(self):
        text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.derate_pct(text)

    def test_data_only_does_not_count(self):
        text = "set_timing_derate -data -early 0.9500\nset_timing_derate -data -late 1.0500\n"
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.derate_pct(text)

    def test_none_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            flow_figures.derate_pct("create_clock -period 5 clk\n")


class Route(unittest.TestCase):
    def test_count(self):
        text = ("violation type: Metal Spacing\n\tsrcs: net:VDD net:clk\n\tbbox = (1, 2) - (3, 4) on Layer Metal3\n"
                "violation type: Short\n\tsrcs: net:a net:b\n")
        self.assertEqual(flow_figures.route_violations(text), 2)
        self.assertEqual(flow_figures.route_violations(""), 0)

    def test_antenna(self):
        self.assertEqual(flow_figures.antenna_nets('{"detailedroute__antenna__violating__nets": 3}'), 3)
        for text in ("{}", "not json", '{"detailedroute__antenna__violating__nets": -1}'):
            with self.assertRaises(flow_figures.ReportError):
                flow_figures.antenna_nets(text)


class Folder(unittest.TestCase):
    def write(self, folder, name, text):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def test_whole_and_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            fast = REPORT.replace("0.1134", "0.8077").replace("-0.0251", "0.0993")
            self.write(folder, "sta_slow.rpt", REPORT)
            self.write(folder, "sta_fast.rpt", fast)
            self.write(folder, "sta_slow.sdc", SDC)
            self.write(folder, "sta_fast.sdc", SDC)
            self.write(folder, "5_route_drc.rpt", "violation type: Short\n")
            self.write(folder, "5_2_route.json", '{"detailedroute__antenna__violating__nets": 0}')
            result = flow_figures.figures(folder, folder, folder)
            self.assertEqual(result["setup_slack_slow_ns"], 0.1134)
            self.assertEqual(result["hold_slack_fast_ns"], 0.0993)
            self.assertEqual(result["electrical_violations"], 6)
            self.assertEqual(result["violations"], 7)
            self.assertEqual(result["derate_pct"], 5.0)
            os.remove(os.path.join(folder, "5_route_drc.rpt"))
            with self.assertRaises(flow_figures.ReportError):
                flow_figures.figures(folder, folder, folder)


if __name__ == "__main__":
    unittest.main()
