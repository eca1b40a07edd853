import unittest

from tyrslope import flow

REPORT = """OpenROAD 26Q2
setup_slack_slow = 27.5015
hold_slack_slow = 0.2803
setup_slack_fast = 28.6754
hold_slack_fast = 0.1175
slew_violations = 0
capacitance_violations = 0
[INFO ANT-0002] Found 0 net violations.
antenna_violations = 0
check_types_begin
check_types_end
counter_power_begin
[
{
  "name": "counter/result\\[1\\]$_DFFE_NN0P_",
  "internal": 6.65e-07,
  "switching": 9.73e-08,
  "leakage": 6.70e-10,
  "total": 7.63e-07
}
,
{
  "name": "counter/_279_",
  "internal": 1.0e-07,
  "switching": 1.0e-07,
  "leakage": 1.0e-09,
  "total": 2.37e-07
}
]
counter_power_end
design_power_begin
{
  "Sequential": {"internal": 1.0e-06, "switching": 0.0, "leakage": 0.0, "total": 3.0e-06},
  "Combinational": {"internal": 1.0e-06, "switching": 0.0, "leakage": 0.0, "total": 1.5e-06},
  "Clock": {"internal": 1.0e-06, "switching": 0.0, "leakage": 0.0, "total": 0.5e-06},
  "Total": {"internal": 3.0e-06, "switching": 0.0, "leakage": 0.0, "total": 5.0e-06}
}
design_power_end
"""

FANOUT = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     10     -2 (VIOLATED)
counter/_279_/X                           8      9     -1 (VIOLATED)
"""

DRC = """violation type: Short
    srcs: net _12_ net _13_
    bbox = ( 10.1, 20.2 ) - ( 10.5, 20.6) on Layer Metal2
violation type: Metal1.a
    srcs: net _14_
    bbox = ( 1.0, 2.0 ) - ( 1.5, 2.5) on Layer Metal1
"""


def swapped(text, first, second):
    return text.replace(first, "@@").replace(second, first).replace("@@", second)


class Judge(unittest.TestCase):
    def test_known(self):
        result = flow.judge(REPORT, "")
        self.assertAlmostEqual(result["setup_slack_ns"], 27.5015)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.1175)
        self.assertEqual(result["violations"], 0)
        self.assertAlmostEqual(result["counter_power_uw"], 1.0)
        self.assertAlmostEqual(result["logic_power_uw"], 5.0)

    def test_worst_in_both_orders(self):
        for text in (REPORT, swapped(REPORT, "setup_slack_slow", "setup_slack_fast")):
            self.assertAlmostEqual(flow.judge(text, "")["setup_slack_ns"], 27.5015)
        for text in (REPORT, swapped(REPORT, "hold_slack_slow", "hold_slack_fast")):
            self.assertAlmostEqual(flow.judge(text, "")["hold_slack_ns"], 0.1175)

    def test_negative_slack_kept(self):
        text = REPORT.replace("hold_slack_fast = 0.1175", "hold_slack_fast = -0.0420")
        self.assertAlmostEqual(flow.judge(text, "")["hold_slack_ns"], -0.042)

    def test_violations_summed(self):
        text = REPORT.replace("antenna_violations = 0", "antenna_violations = 3")
        text = text.replace("check_types_begin\n", "check_types_begin\n" + FANOUT)
        result = flow.judge(text, DRC)
        self.assertEqual(result["routing_drc_violations"], 2)
        self.assertEqual(result["antenna_violations"], 3)
        self.assertEqual(result["fanout_violations"], 2)
        self.assertEqual(result["violations"], 7)

    def test_missing_figure(self):
        for name in ("setup_slack_fast", "hold_slack_slow", "antenna_violations", "slew_violations"):
            text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(flow.FlowError):
                flow.judge(text, "")

    def test_garbled_figure(self):
        for old, new in (("setup_slack_slow = 27.5015", "setup_slack_slow = INF?"),
                         ("setup_slack_slow = 27.5015", "setup_slack_slow = inf"),
                         ("hold_slack_slow = 0.2803", "hold_slack_slow = 1e+30"),
                         ("hold_slack_fast = 0.1175", "hold_slack_fast = 0.1175\nhold_slack_fast = 0.2")):
            with self.subTest(new=new), self.assertRaises(flow.FlowError):
                flow.judge(REPORT.replace(old, new), "")

    def test_missing_section(self):
        for name in ("check_types", "counter_power", "design_power"):
            text = REPORT.replace(f"{name}_end", "")
            with self.subTest(name=name), self.assertRaises(flow.FlowError):
                flow.judge(text, "")

    def test_garbled_power(self):
        broken = REPORT.replace('"total": 7.63e-07', '"total": 7.63e-07,,')
        with self.assertRaises(flow.FlowError):
            flow.judge(broken, "")
        empty = REPORT[:REPORT.index("counter_power_begin\n") + 20] + "[]\n" + REPORT[REPORT.index("counter_power_end"):]
        with self.assertRaises(flow.FlowError):
            flow.judge(empty, "")
        no_total = REPORT.replace('"Total"', '"Sum"')
        with self.assertRaises(flow.FlowError):
            flow.judge(no_total, "")

    def test_garbled_drc(self):
        with self.assertRaises(flow.FlowError):
            flow.judge(REPORT, "routing report truncated\n")


if __name__ == "__main__":
    unittest.main()
