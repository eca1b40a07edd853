import unittest

from tyrslope import ratings
from tyrslope.measure import MeasureError

NETLIST = """
* two levels, with a kit capacitor and continuation lines
.subckt inner a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=0.3u l=0.13u
+ as=0.1p ad=0.1p ps=1.28u pd=1.28u $ comment
XM2 a b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XC1 a vss cap_cmim w=4u l=4u
.ends inner

.subckt outer in out vhigh vlow vss
Xstage in mid vlow vss inner
XMhigh out mid vhigh vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Mextracted out in vhigh vhigh sg13_hv_pmos w=0.3u l=0.4u
.ends outer
"""

TOP = ["Xdut in out vh vl 0 outer", "Vsupply vh 0 3.3", "Rload out 0 1k"]


def table(times, **waves):
    columns = {"time": times}
    for node, values in waves.items():
        columns[f"v({node})"] = values
    return columns


class Devices(unittest.TestCase):
    def test_flattened_terminals_and_families(self):
        found = {device.name: device for device in ratings.devices(NETLIST, TOP)}
        self.assertEqual(set(found), {"xdut.xstage.xm1", "xdut.xstage.xm2", "xdut.xmhigh", "xdut.mextracted"})
        self.assertEqual(found["xdut.xstage.xm1"], ratings.Device("xdut.xstage.xm1", "in", "xdut.mid", "0", "0", "sg13_lv_nmos"))
        self.assertEqual(found["xdut.xstage.xm2"][1:5], ("in", "xdut.mid", "vl", "vl"))
        self.assertEqual(found["xdut.xmhigh"][1:], ("out", "xdut.mid", "vh", "0", "sg13_hv_nmos"))
        self.assertEqual(found["xdut.mextracted"].family, "sg13_hv_pmos")

    def test_nodes_to_save_leave_out_ground(self):
        self.assertEqual(ratings.nodes(ratings.devices(NETLIST, TOP)), ["in", "out", "vh", "vl", "xdut.mid"])

    def test_unknown_cell_fails(self):
        with self.assertRaises(MeasureError):
            ratings.devices(NETLIST, ["Xdut in out vh vl 0 outr"])

    def test_wrong_port_count_fails(self):
        with self.assertRaises(MeasureError):
            ratings.devices(NETLIST, ["Xdut in out vh 0 outer"])

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(MeasureError):
            ratings.devices(NETLIST.replace(".ends outer", ""), TOP)

    def test_deck_without_devices_fails(self):
        with self.assertRaises(MeasureError):
            ratings.devices(NETLIST, ["Rload out 0 1k"])

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            ratings.devices(NETLIST.replace("XM1 a b vss", "XM1 a {b vss"), TOP)

    def test_instance_lines_skip_subcircuit_bodies_and_control(self):
        deck = "title\n" + NETLIST + "\n".join(TOP) + "\n.control\nmeas tran x find v(a) at=1u\n.endc\n.end\n"
        self.assertEqual(ratings.instance_lines(deck), ["xdut in out vh vl 0 outer"])


class Stress(unittest.TestCase):
    DEVICES = [
        ratings.Device("low", "d1", "g1", "0", "0", "sg13_lv_nmos"),
        ratings.Device("high", "d2", "g2", "s2", "b2", "sg13_hv_pmos"),
    ]

    def test_known_peaks(self):
        times = [0.0, 1e-6, 2e-6, 3e-6]
        waves = table(times, d1=[0.0, 1.2, 0.4, 0.0], g1=[0.0, 0.0, 1.3, 0.5],
                      d2=[3.0, 0.5, 3.0, 3.0], g2=[3.3, 3.3, 0.3, 3.3], s2=[3.3, 3.3, 3.3, 3.3], b2=[3.3, 3.3, 3.3, 1.0])
        worst = ratings.stress(waves, self.DEVICES)
        low = worst["sg13_lv_nmos"]
        self.assertAlmostEqual(low["gate_source"].volts, 1.3)
        self.assertEqual(low["gate_source"].time, 2e-6)
        self.assertAlmostEqual(low["gate_drain"].volts, 1.2)
        self.assertEqual(low["gate_drain"].time, 1e-6)
        self.assertAlmostEqual(low["drain_source"].volts, 1.2)
        high = worst["sg13_hv_pmos"]
        self.assertAlmostEqual(high["gate_source"].volts, 3.0)
        self.assertEqual(high["gate_source"].time, 2e-6)
        self.assertAlmostEqual(high["gate_drain"].volts, 2.8)
        self.assertEqual(high["gate_drain"].time, 1e-6)
        self.assertAlmostEqual(high["gate_channel"].volts, 2.3)
        self.assertEqual(high["gate_channel"].time, 3e-6)
        self.assertAlmostEqual(high["drain_source"].volts, 2.8)
        figures = ratings.summary(worst)
        self.assertAlmostEqual(figures["hv_gate_max_v"].volts, 3.0)
        self.assertAlmostEqual(figures["lv_gate_max_v"].volts, 1.3)
        self.assertAlmostEqual(figures["lv_drain_source_max_v"].volts, 1.2)
        self.assertEqual(figures["hv_drain_source_max_v"].device, "high")

    def test_gate_to_bulk_counts_in_accumulation_only(self):
        devices = [ratings.Device("pump", "p", "p", "k", "w", "sg13_lv_pmos"),
                   ratings.Device("clamp", "i", "k", "v", "0", "sg13_lv_nmos")]
        # pmos gate 2.2 V below its well (inverted), then 0.4 V above it; nmos gate 0.6 V below its bulk
        waves = table([0.0, 1e-6], p=[-0.9, 1.7], k=[-0.6, -0.6], w=[1.3, 1.3], i=[0.1, 0.1], v=[0.3, 0.3])
        worst = ratings.stress(waves, devices)
        self.assertAlmostEqual(worst["sg13_lv_pmos"]["gate_channel"].volts, 0.4)
        self.assertEqual(worst["sg13_lv_pmos"]["gate_channel"].time, 1e-6)
        self.assertAlmostEqual(worst["sg13_lv_nmos"]["gate_channel"].volts, 0.6)

    def test_worst_device_in_either_order(self):
        first = ratings.Device("first", "a", "g", "0", "0", "sg13_hv_nmos")
        second = ratings.Device("second", "b", "g", "0", "0", "sg13_hv_nmos")
        waves = table([0.0, 1.0], a=[0.0, 2.5], b=[3.1, 0.0], g=[0.0, 0.0])
        for order in ([first, second], [second, first]):
            peak = ratings.stress(waves, order)["sg13_hv_nmos"]["drain_source"]
            self.assertEqual((peak.device, peak.volts, peak.time), ("second", 3.1, 0.0))

    def test_missing_node_fails(self):
        waves = table([0.0, 1.0], d1=[0.0, 1.0])
        with self.assertRaises(MeasureError):
            ratings.stress(waves, self.DEVICES[:1])

    def test_missing_time_fails(self):
        with self.assertRaises(MeasureError):
            ratings.stress({"v(d1)": [0.0], "v(g1)": [0.0]}, self.DEVICES[:1])


if __name__ == "__main__":
    unittest.main()
