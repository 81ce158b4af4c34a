import tempfile
import unittest
from pathlib import Path

import numpy as np

from camber.converter import CODE_BITS, read_codes
from camber.reference import code_difference
from camber.static import INPUTS, LSB, line_error
from camber.sim import ideal_code


def ideal(vd, gain=1.0, offset=0.0):
    return [int(np.floor(512 + (v * gain + offset) / (2 * 1.2387 / 1024))) for v in vd]


class LineError(unittest.TestCase):
    def test_gain_and_offset_are_removed(self):
        err, _, _ = line_error(INPUTS, ideal(INPUTS, gain=0.97, offset=0.01))
        self.assertLess(err, 0.6)

    def test_one_code_off_by_three_is_seen(self):
        codes = ideal(INPUTS)
        codes[2] += 3
        err, _, _ = line_error(INPUTS, codes)
        self.assertGreater(err, 1.8)
        self.assertLess(err, 3.0)

    def test_unit_is_the_row_lsb(self):
        # one input moved by 10 LSB of 2.34 mV with the codes ideal
        codes = ideal(INPUTS)
        moved = list(INPUTS)
        moved[0] += 10 * LSB
        err, _, _ = line_error(moved, codes)
        # the fit takes up about half of an end point's error
        self.assertGreater(err, 4.0)
        self.assertLess(err, 6.0)

    def test_swapped_codes_fail_the_line(self):
        codes = ideal(INPUTS)
        codes[0], codes[5] = codes[5], codes[0]
        err, _, _ = line_error(INPUTS, codes)
        self.assertGreater(err, 100)

    def test_flat_or_short_input_is_refused(self):
        with self.assertRaises(ValueError):
            line_error(INPUTS, [512] * 6)
        with self.assertRaises(ValueError):
            line_error(INPUTS[:2], [1, 2])


class ReferenceDifference(unittest.TestCase):
    def test_worst_in_either_order(self):
        self.assertEqual(code_difference([500, 512, 524], [500, 515, 524]), 3)
        self.assertEqual(code_difference([500, 515, 524], [500, 512, 524]), 3)
        self.assertEqual(code_difference([498, 512, 524], [500, 512, 523]), 2)

    def test_missing_input_is_refused(self):
        with self.assertRaises(ValueError):
            code_difference([500, 512], [500, 512, 524])
        with self.assertRaises(ValueError):
            code_difference([], [])


class CodeReading(unittest.TestCase):
    def write(self, folder, rows):
        path = Path(folder) / "codes.txt"
        np.savetxt(path, rows)
        return path

    def record(self, codes, vdd=1.8):
        # done rises at 100 ns, 1100 ns, ...; the code changes with it
        t = np.arange(0, 1000 * len(codes) + 200, 1.0) * 1e-9
        columns = [t, np.zeros_like(t)]
        value = np.zeros_like(t, dtype=int)
        for k, code in enumerate(codes):
            start = 100 + 1000 * k
            columns[1][(t * 1e9 >= start) & (t * 1e9 < start + 62)] = vdd
            value[t * 1e9 >= start] = code
        for bit in range(9, -1, -1):
            columns += [t, vdd * ((value >> bit) & 1)]
        return np.column_stack(columns)

    def test_codes_and_times(self):
        with tempfile.TemporaryDirectory() as d:
            codes, times = read_codes(self.write(d, self.record([5, 1023, 512])), 1.8)
        self.assertEqual(codes, [5, 1023, 512])
        self.assertEqual([round(t) for t in times], [100, 1100, 2100])

    def test_bit_order_is_msb_first(self):
        with tempfile.TemporaryDirectory() as d:
            codes, _ = read_codes(self.write(d, self.record([512, 1])), 1.8)
        self.assertEqual(codes, [512, 1])

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(RuntimeError):
                read_codes(Path(d) / "codes.txt", 1.8)
            with self.assertRaises(RuntimeError):
                read_codes(self.write(d, np.zeros((10, 6))), 1.8)


class IdealCode(unittest.TestCase):
    def test_ends_and_middle(self):
        self.assertEqual(ideal_code(0.0), 512)
        self.assertEqual(ideal_code(-5.0), 0)
        self.assertEqual(ideal_code(5.0), 1023)
        self.assertEqual(ideal_code(0.62), 768)
        self.assertEqual(ideal_code(-0.62), 255)


if __name__ == "__main__":
    unittest.main()
