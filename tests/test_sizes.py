import unittest

from camber import cdac_netlist, stress_deck
from camber.corners import ROOT
from camber.size import BENCH_COPIES, cell_params, copy_block, narrowest_under


class GeneratedFiles(unittest.TestCase):
    def test_committed_files_match_their_generators(self):
        # make cdac and make stress-deck write these; an edit to a generator or its sources needs a rerun
        self.assertEqual((ROOT / "spice" / "cdac.spice").read_text(), cdac_netlist.netlist(), "run make cdac")
        self.assertEqual((ROOT / "benches" / "stress.sp").read_text(), stress_deck.build(), "run make stress-deck")


class BenchCopies(unittest.TestCase):
    def test_bench_copies_match_their_cells(self):
        # a bench's copy of a cell's sizes is written by make size; a cell edited by hand must be copied again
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


if __name__ == "__main__":
    unittest.main()
