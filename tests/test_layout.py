import importlib.util
import re
import tempfile
import unittest

import numpy as np

from camber.corners import ROOT, run_ngspice

spec = importlib.util.spec_from_file_location("cdac_layout", ROOT / "layout" / "cdac.py")
cdac_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdac_layout)

BITS = [2**b for b in range(9)]
PORTS = "xp xn sp sn " + " ".join(f"p{b}" for b in range(8, -1, -1)) + " " + " ".join(f"n{b}" for b in range(8, -1, -1)) + " vss"


class Placement(unittest.TestCase):
    def setUp(self):
        self.place = cdac_layout.placement()

    def centroid(self, side, cls):
        cells = [(r, c) for (r, c), key in self.place.items() if key == (side, cls)]
        centre = np.array([(cdac_layout.ROWS - 1) / 2, (cdac_layout.COLS - 1) / 2])
        return np.mean(cells, axis=0) - centre, len(cells)

    def test_every_class_has_its_units(self):
        for side in "pn":
            for cls, units in cdac_layout.UNITS.items():
                self.assertEqual(self.centroid(side, cls)[1], units, (side, cls))

    def test_common_centroid(self):
        # bit 0 and the dummy share one pair of places by the centre: the n side's nearest rows are 1.5 rows off
        for side in "pn":
            for cls in cdac_layout.UNITS:
                offset, _ = self.centroid(side, cls)
                limit = 1.5 if cls in ("0", "d") else 1e-9
                self.assertLessEqual(np.max(np.abs(offset)), limit, (side, cls, offset))

    def test_sides_share_every_column(self):
        # each column holds the same classes on both sides, so a gradient across columns is common
        for c in range(cdac_layout.COLS):
            classes = {s: sorted(cls for (r, cc), (side, cls) in self.place.items() if cc == c and side == s) for s in "pn"}
            self.assertEqual(classes["p"], classes["n"], c)

    def test_slots_fit_under_the_plates(self):
        table = cdac_layout.slots(self.place)
        for (c, half), nets in table.items():
            self.assertLess(max(nets.values()), cdac_layout.SLOTS)
            self.assertEqual(len(set(nets.values())), len(nets), (c, half, nets))


def ideal_array(units_p, units_n, unit_ff=10.0):
    """Ideal-capacitor cdac with the given units on each bit, Cs 496 and one dummy a side."""
    lines = [f".subckt cdac {PORTS}"]
    for side, units in (("p", units_p), ("n", units_n)):
        lines.append(f"C{side}s x{side} s{side} {496 * unit_ff}f")
        lines.append(f"C{side}d x{side} vss {unit_ff}f")
        for b, count in enumerate(units):
            lines.append(f"C{side}{b} x{side} {side}{b} {count * unit_ff}f")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def expected_error(units_p, units_n):
    """The deck's figure worked out in the test itself: bits over their own side's total, one LSB from all eighteen."""
    total_p = 496 + 1 + sum(units_p)
    total_n = 496 + 1 + sum(units_n)
    weight_p = np.array(units_p) / total_p
    weight_n = np.array(units_n) / total_n
    unit = (weight_p.sum() + weight_n.sum()) / (2 * 511)
    return max(np.max(np.abs(weight_p / unit - BITS)), np.max(np.abs(weight_n / unit - BITS)))


def run_weights(array_text):
    deck = (ROOT / "benches" / "cdac_weights.sp").read_text().splitlines(keepends=True)
    with tempfile.TemporaryDirectory() as folder:
        text = deck[0] + array_text + "".join(deck[1:])
        log = run_ngspice(text, folder, timeout=120)
    found = re.findall(r"^err_lsb = (\S+)$", log, re.M)
    if len(found) != 1:
        raise RuntimeError("the deck printed no single err_lsb")
    return float(found[0])


class WeightsDeck(unittest.TestCase):
    def test_binary_array_reads_zero(self):
        self.assertLess(run_weights(ideal_array(BITS, BITS)), 1e-6)

    def test_one_unit_moved_between_bits(self):
        # one unit of bit 6 drawn on bit 7 of the n side: about one LSB on each of them
        moved = list(BITS)
        moved[6] -= 1
        moved[7] += 1
        expected = expected_error(BITS, moved)
        self.assertGreater(expected, 0.9)
        self.assertAlmostEqual(run_weights(ideal_array(BITS, moved)), expected, delta=1e-4)

    def test_half_sized_msb(self):
        halved = list(BITS)
        halved[8] = 128
        expected = expected_error(halved, BITS)
        self.assertGreater(expected, 60)
        self.assertAlmostEqual(run_weights(ideal_array(halved, BITS)), expected, delta=1e-3 * expected)

    def test_sides_scaled_by_their_own_totals(self):
        # one extra unit on xp lowers every p weight by 1/1009, which the common LSB splits: 0.13 LSB at each MSB
        lines = ideal_array(BITS, BITS).splitlines()
        lines.insert(-1, "Cextra xp vss 10f")
        error = run_weights("\n".join(lines) + "\n")
        self.assertGreater(error, 0.1)
        self.assertLess(error, 0.2)

    def test_missing_array_fails(self):
        with self.assertRaises(RuntimeError):
            run_weights("")


if __name__ == "__main__":
    unittest.main()
