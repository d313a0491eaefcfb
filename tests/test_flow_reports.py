import unittest
from pathlib import Path

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


class RouteViolations(unittest.TestCase):
    def test_clean_route(self):
        count = reports.route_violations(case("route_drc_clean.rpt"), case("route_clean_log.txt"))
        self.assertEqual(count, 0)

    def test_two_violations(self):
        count = reports.route_violations(case("route_drc.rpt"), case("route_log.txt"))
        self.assertEqual(count, 2)

    def test_entry_cut_short(self):
        with self.assertRaises(ReportError):
            reports.route_violations(case("route_drc_cut.rpt"), case("route_log.txt"))

    def test_report_and_log_disagree(self):
        with self.assertRaises(ReportError):
            reports.route_violations(case("route_drc_clean.rpt"), case("route_log.txt"))

    def test_log_without_count(self):
        log = "\n".join(line for line in case("route_clean_log.txt").splitlines()
                        if "DRT-0199" not in line)
        with self.assertRaises(ReportError):
            reports.route_violations(case("route_drc_clean.rpt"), log)

    def test_unknown_line(self):
        text = case("route_drc.rpt") + "\tlayer met1 is congested\n"
        with self.assertRaises(ReportError):
            reports.route_violations(text, case("route_log.txt"))


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        slack = reports.corner_slack(case("corner_slack.rpt"), CORNERS)
        self.assertEqual(slack, {
            ("slow", "max"): 2.132,
            ("slow", "min"): 0.562,
            ("fast", "max"): 4.167,
            ("fast", "min"): 0.184,
        })

    def test_cut_short(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(case("corner_slack_cut.rpt"), CORNERS)

    def test_section_without_table(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(case("corner_slack_garbled.rpt"), CORNERS)

    def test_every_cut(self):
        text = case("corner_slack.rpt")
        for length in range(len(text.rstrip()) - len("end")):
            with self.subTest(length=length), self.assertRaises(ReportError):
                reports.corner_slack(text[:length], CORNERS)

    def test_corner_missing(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(case("corner_slack.rpt"), ("slow", "fast", "typical"))

    def test_negative_slack(self):
        text = case("corner_slack.rpt").replace("0.184", "-0.031")
        slack = reports.corner_slack(text, CORNERS)
        self.assertEqual(slack[("fast", "min")], -0.031)


class FinishWorstSetup(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(reports.finish_worst_setup(case("finish.rpt")), 2.13)

    def test_cut_inside_section(self):
        text = case("finish.rpt")
        cut = text[:text.index("worst slack max 2.13") + len("worst slack max 2.1")]
        with self.assertRaises(ReportError):
            reports.finish_worst_setup(cut)

    def test_section_missing(self):
        text = case("finish.rpt").replace("report_worst_slack", "report_slack")
        with self.assertRaises(ReportError):
            reports.finish_worst_setup(text)


class ClockGate(unittest.TestCase):
    def test_known_answer(self):
        cells = reports.netlist_cells(case("final_netlist.v"))
        self.assertEqual(cells, {
            "sky130_fd_sc_hd__inv_1": 1,
            "sky130_fd_sc_hd__clkbuf_16": 1,
            "sky130_fd_sc_hd__dlclkp_1": 1,
            "sky130_fd_sc_hd__dfrtn_1": 2,
            "sky130_fd_sc_hd__conb_1": 1,
        })
        reports.check_clock_gate(cells)

    def test_latch_and_gate(self):
        cells = reports.netlist_cells(case("final_netlist_latch.v"))
        with self.assertRaises(ReportError):
            reports.check_clock_gate(cells)

    def test_two_clock_gates(self):
        cells = reports.netlist_cells(case("final_netlist.v"))
        cells["sky130_fd_sc_hd__dlclkp_2"] = 1
        with self.assertRaises(ReportError):
            reports.check_clock_gate(cells)

    def test_delay_cell_is_no_latch(self):
        cells = reports.netlist_cells(case("final_netlist.v"))
        cells["sky130_fd_sc_hd__dlygate4sd3_1"] = 2
        reports.check_clock_gate(cells)

    def test_netlist_cut_short(self):
        text = case("final_netlist.v")
        with self.assertRaises(ReportError):
            reports.netlist_cells(text[:text.index("endmodule")])


class CellUsage(unittest.TestCase):
    def test_known_answer(self):
        count, area = reports.cell_usage(case("report_cells.txt"))
        self.assertEqual(count, 107)
        self.assertAlmostEqual(area, 1308.77, places=2)

    def test_cut_short(self):
        text = case("report_cells.txt")
        with self.assertRaises(ReportError):
            reports.cell_usage(text[:text.index("  Total")])

    def test_garbled_row(self):
        text = case("report_cells.txt").replace("603.08", "n/a")
        with self.assertRaises(ReportError):
            reports.cell_usage(text)


if __name__ == "__main__":
    unittest.main()
