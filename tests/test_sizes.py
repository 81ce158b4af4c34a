import re
import unittest

from camber import cdac_netlist
from camber.corners import ROOT
from camber.size import (BENCH_COPIES, IBIAS, PREAMP_BIAS_UNITS, PREAMP_BRANCH, PREAMP_SPLIT, cell_params, copy_block,
                         narrowest_under)


class GeneratedFiles(unittest.TestCase):
    def test_committed_files_match_their_generators(self):
        # make cdac writes it; an edit to the generator needs a rerun
        self.assertEqual((ROOT / "spice" / "cdac.spice").read_text(), cdac_netlist.netlist(), "run make cdac")


class BenchCopies(unittest.TestCase):
    def test_bench_copies_match_their_cells(self):
        # a bench's copy of a cell's sizes is written by make size; a cell edited outside make size must be copied again
        for bench, (cell, names) in BENCH_COPIES.items():
            cell_values = cell_params((ROOT / "spice" / f"{cell}.spice").read_text())
            bench_text = (ROOT / bench).read_text()
            expected = copy_block(bench_text, cell, {n: cell_values[n] for n in names})
            self.assertEqual(bench_text, expected, f"{bench} holds stale {cell} sizes: run make size")


class NarrowestUnder(unittest.TestCase):
    def test_one_lucky_row_does_not_choose(self):
        table = [(2, 8.9), (3, 6.5), (4, 7.4), (5, 6.0), (8, 5.1)]
        self.assertEqual(narrowest_under(table, 7.0), (5.0, 6.0))

    def test_no_row_under_the_limit_is_refused(self):
        with self.assertRaises(RuntimeError):
            narrowest_under([(2, 9.0), (4, 8.0)], 7.0)


class PreampCell(unittest.TestCase):
    SWITCHES = {"XMenp", "XMenn", "XMoffn", "XMoffp", "XMsleepp", "XMsleepn"}
    # the start-up is off once the host's bias has lifted ibias, so it has no headroom to keep
    START_UP = {"XMstartsense1", "XMstartsense2", "XMstartload", "XMstartsw", "XMstartoff", "XMstartcap", "XMstartup",
                "XMstarttail", "XMstartref", "XMstartlimit"}

    def setUp(self):
        text = (ROOT / "spice" / "preamp.spice").read_text()
        self.models = dict(re.findall(r"^(XM\w+)(?: \S+){4} sky130_fd_pr__(\w+) ", text, re.M))

    def count(self, group):
        return sum(1 for name in self.models if re.fullmatch(rf"XM{group}\d+", name))

    def test_units_follow_the_split(self):
        # make size sizes the load for one unit of PREAMP_SPLIT; the cell must hold the sources and bias to match
        self.assertEqual(self.count("sourcep"), PREAMP_SPLIT - 1)
        self.assertEqual(self.count("sourcen"), PREAMP_SPLIT - 1)
        self.assertEqual(self.count("bias"), PREAMP_BIAS_UNITS)
        tail = IBIAS * self.count("sink") / self.count("bias") * self.count("tail") / self.count("reference")
        self.assertAlmostEqual(tail / (2 * PREAMP_BRANCH), 1.0)

    def test_headroom_bench_probes_every_device(self):
        # the headroom row's margin covers every transistor of the cell but the enable switches, each by its model
        bench = (ROOT / "benches" / "headroom.sp").read_text()
        probed = {}
        for devices, model in re.findall(r"foreach device ([\w ]+)\n.*?msky130_fd_pr__(\w+)\[vds\]", bench):
            probed.update({device: model for device in devices.split()})
        expected = {name.lower(): model for name, model in self.models.items() if name not in self.SWITCHES | self.START_UP}
        self.assertEqual(probed, expected)


if __name__ == "__main__":
    unittest.main()
