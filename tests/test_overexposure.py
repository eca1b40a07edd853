import unittest

from tyrslope import overexposure, ratings
from tyrslope.measure import IDLE_S, MeasureError

VDD = 1.2


def row(code, over, valid=VDD):
    table = {"time": [0.0, IDLE_S + 1.1e-6, IDLE_S + 3.1e-6], "v(pd)": [3.1, 0.8, 0.9], "v(xcol.col)": [1.9, 1.6, 0.8],
             "v(xcol.xcore.inn)": [0.36, 0.35, 0.37], "v(xcol.xcore.kgate)": [1.2, 1.2, -0.3], "v(xcol.xcore.inp)": [0.36, -0.31, -0.2],
             "v(valid)": [0.0, 0.0, valid], "v(over)": [0.0, 0.0, VDD * over], "v(g)": [0.0, 1.0, 0.0]}
    for index in range(8):
        table[f"v(code{index})"] = [0.0, 0.0, VDD * ((code >> index) & 1)]
    return table


class Figures(unittest.TestCase):
    DEVICES = [ratings.Device("m", "pd", "g", "0", "0", "sg13_hv_nmos")]

    def test_saturated_code_and_lowest_levels(self):
        result, worst = overexposure.figures(row(255, 1), self.DEVICES, VDD)
        self.assertEqual((result["code"], result["over"]), (255, 1))
        self.assertAlmostEqual(result["pd_min_v"], 0.8)
        self.assertAlmostEqual(result["inp_min_v"], -0.31)
        self.assertAlmostEqual(result["inp_max_v"], 0.36)
        # clamp release at count 19, 7.0 us: 0.45 of the way from 1.6 V to 0.8 V
        self.assertAlmostEqual(result["column_at_release_v"], 1.24)
        # only the sample after the release counts: inn 0.37 V over kgate -0.3 V
        self.assertAlmostEqual(result["clamp_gate_drain_max_v"], 0.67)
        self.assertAlmostEqual(worst["sg13_hv_nmos"]["drain_source"].volts, 3.1)

    def test_code_bit_order(self):
        result, _ = overexposure.figures(row(0b00000110, 0), self.DEVICES, VDD)
        self.assertEqual((result["code"], result["over"]), (6, 0))

    def test_row_ended_before_valid(self):
        with self.assertRaises(MeasureError):
            overexposure.figures(row(255, 1, valid=0.0), self.DEVICES, VDD)

    def test_bit_between_levels(self):
        table = row(255, 1)
        table["v(code3)"][-1] = VDD / 2
        with self.assertRaises(MeasureError):
            overexposure.figures(table, self.DEVICES, VDD)


if __name__ == "__main__":
    unittest.main()
