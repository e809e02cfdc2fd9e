import os
import sys
import unittest

here = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(here, "..", "..", "scripts"))
import netlist_spice  # noqa: E402

CASES = os.path.join(here, "..", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Convert(unittest.TestCase):
    def setUp(self):
        self.verilog = case("small.v")
        self.cells = case("cells.spice")

    def convert(self, verilog=None, leave_out=("sg13g2_fill_1",)):
        text, count = netlist_spice.convert(self.verilog if verilog is None else verilog, self.cells, "small", leave_out=leave_out)
        lines = [line for line in text.splitlines() if not line.startswith("*")]
        return lines, count

    def test_ports_in_order_msb_first(self):
        lines, count = self.convert()
        self.assertEqual(lines[0], ".subckt small clk d1 d0 q y1 y0 VDD VSS")
        self.assertEqual(lines[-1], ".ends small")
        self.assertEqual(count, 5)

    def test_pins_follow_the_library_order(self):
        lines, _ = self.convert()
        by_name = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
        # the assign names the flip-flop's output after the port q
        self.assertEqual(by_name["xstate_0___DFF_PN0_"], ["q", "clk", "n__00_", "n_net1", "VDD", "VSS", "sg13g2_dfrbpq_1"])
        self.assertEqual(by_name["x_07_"], ["n__00_", "d1", "q", "VDD", "VSS", "sg13g2_nand2_1"])
        self.assertEqual(by_name["x_08_"], ["y0", "q", "VDD", "VSS", "sg13g2_inv_1"])
        self.assertEqual(by_name["xoutput1"], ["y1", "n__00_", "VDD", "VSS", "sg13g2_buf_1"])

    def test_fill_is_left_out_and_said(self):
        text, _ = netlist_spice.convert(self.verilog, self.cells, "small", leave_out=("sg13g2_fill_1",))
        self.assertIn("* 1 x sg13g2_fill_1 left out", text)
        self.assertNotIn("FILLER", text)

    def test_fill_kept_unless_left_out(self):
        lines, count = self.convert(leave_out=())
        self.assertEqual(count, 6)

    def test_cell_with_devices_cannot_be_left_out(self):
        verilog = self.verilog.replace("sg13g2_fill_1 FILLER_0_1 ();", "sg13g2_decap_4 DECAP_0 ();")
        with self.assertRaises(netlist_spice.NetlistError):
            self.convert(verilog, leave_out=("sg13g2_decap_4",))

    def test_open_output_gets_its_own_node(self):
        verilog = self.verilog.replace(".Y(y[0]));", ".Y());")
        lines, _ = self.convert(verilog)
        self.assertIn("x_08_ open__08__Y q VDD VSS sg13g2_inv_1", lines)

    def test_unknown_cell_fails(self):
        with self.assertRaises(netlist_spice.NetlistError):
            self.convert(self.verilog.replace("sg13g2_inv_1 _08_", "sg13g2_inv_9 _08_"))

    def test_unknown_pin_fails(self):
        with self.assertRaises(netlist_spice.NetlistError):
            self.convert(self.verilog.replace(".Y(y[0]));", ".Z(y[0]));"))

    def test_garbled_netlist_fails(self):
        for broken in (self.verilog.replace("endmodule", ""), self.verilog.replace(" input clk;", " input clk"),
                       self.verilog.replace("module small", "module other"), ""):
            with self.assertRaises(netlist_spice.NetlistError):
                self.convert(broken)

    def test_two_ports_joined_fails(self):
        with self.assertRaises(netlist_spice.NetlistError):
            self.convert(self.verilog.replace("assign q = \\state[0] ;", "assign q = \\state[0] ;\n assign y[1] = q;"))

    def test_rtl_sets_the_port_order(self):
        text, _ = netlist_spice.convert(self.verilog, self.cells, "small", leave_out=("sg13g2_fill_1",),
                                        order_text=case("small.sv"))
        self.assertIn(".subckt small d1 d0 clk y1 y0 q VDD VSS", text)

    def test_rtl_with_other_ports_fails(self):
        rtl = case("small.sv").replace("output logic       q", "output logic       z")
        with self.assertRaises(netlist_spice.NetlistError):
            netlist_spice.convert(self.verilog, self.cells, "small", leave_out=("sg13g2_fill_1",), order_text=rtl)


if __name__ == "__main__":
    unittest.main()
