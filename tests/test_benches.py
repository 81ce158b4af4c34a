import re
import unittest

from camber import stress
from camber.converter import WAKE_CYCLES
from camber.corners import ROOT


class StressCoverage(unittest.TestCase):
    def test_every_transistor_of_every_analog_copy_is_measured(self):
        rows = stress.devices()
        top = (ROOT / "spice" / "sar_adc.spice").read_text()
        expected = 0
        for cell in stress.BLOCKS:
            text = (ROOT / "spice" / f"{cell}.spice").read_text()
            transistors = len(re.findall(r"^XM\S+ .* sky130_fd_pr__[np]fet", text, re.M))
            copies = len(re.findall(rf"^X\S+ .* {cell}\b", top, re.M))
            self.assertGreater(transistors * copies, 0, cell)
            expected += transistors * copies
        self.assertEqual(len(rows), expected)
        self.assertEqual(len({path for _, path, *_ in rows}), expected)

    def test_ports_map_to_the_top_and_inner_nodes_to_their_copy(self):
        rows = {path: (drain, gate, source) for _, path, drain, gate, source in stress.devices()}
        self.assertEqual(rows["xboot_p.xmswitch"], ("v(vinp)", "v(xadc.xboot_p.gate)", "v(xadc.sp)"))
        self.assertEqual(rows["xlatch.xmnandp1"][1:], ("v(clk)", "v(vdd)"))

    def test_a_missing_device_line_fails(self):
        log = "device 0 1.5\ndevice 2 1.7\nx_min -0.1\n"
        with self.assertRaises(RuntimeError):
            stress.read_maxima(log, 3)

    def test_missing_x_min_fails(self):
        with self.assertRaises(RuntimeError):
            stress.read_maxima("device 0 1.5\n", 1)

    def test_maxima_in_device_order(self):
        values, x_min = stress.read_maxima("device 1 2.01\ndevice 0 1.5\nx_min -0.12\n", 2)
        self.assertEqual(values, [1.5, 2.01])
        self.assertEqual(x_min, -0.12)


class WakeCount(unittest.TestCase):
    """The controller's wake count sets the benches' run lengths and the testbenches' frame timing."""

    def count(self, path, pattern):
        match = re.search(pattern, (ROOT / path).read_text(), re.M)
        self.assertIsNotNone(match, f"{path} states no wake count")
        return int(match.group(1))

    def test_benches_and_testbenches_follow_the_controller(self):
        rtl = self.count("rtl/sar_ctrl.sv", r"WAKE_CYCLES = 4'd(\d+);")
        self.assertEqual(WAKE_CYCLES, rtl)
        self.assertEqual(self.count("tests/logic/sar_ctrl_cases.py", r"^WAKE_CYCLES = (\d+)$"), rtl)
        self.assertEqual(self.count("tests/ctrl/tb_sar_ctrl.sv", r"^\s+extra = (\d+);"), rtl)

    def test_abort_deck_is_timed_for_the_count(self):
        # en at 0.2 us is taken at the clock's fall 3 (41.75 + k 62.5 ns), busy rises at fall 5 and the first done
        # at fall 5 + 16 + the wake count; the deck reads the first code 20 ns after that done
        text = (ROOT / "benches" / "abort.sp").read_text()
        first_done_ns = 41.75 + (5 + 16 + WAKE_CYCLES) * 62.5
        code_read_ns = 1000 * float(re.search(r"meas tran c1 find v\(code\) at=([\d.]+)u", text).group(1))
        self.assertGreater(code_read_ns, first_done_ns + 10)
        self.assertLess(code_read_ns, first_done_ns + 40)


if __name__ == "__main__":
    unittest.main()
