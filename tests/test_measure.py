import tempfile
import unittest
from pathlib import Path

import numpy as np

from camber import convert, msb_step, wake
from camber.converter import CODE_BITS, read_codes, read_probes
from camber.reference import code_difference
from camber.static import INPUTS, LSB, STEP, TransferError, input_name, line_error, mid_code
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
        # the two end codes swapped leave a falling line, which the fit refuses
        codes = ideal(INPUTS)
        codes[0], codes[5] = codes[5], codes[0]
        with self.assertRaises(TransferError):
            line_error(INPUTS, codes)

    def test_swapped_middle_codes_fail_the_line(self):
        codes = ideal(INPUTS)
        codes[2], codes[3] = codes[3], codes[2]
        err, _, _ = line_error(INPUTS, codes)
        self.assertGreater(err, 30)

    def test_inverted_transfer_is_refused(self):
        with self.assertRaises(TransferError):
            line_error(INPUTS, ideal(INPUTS, gain=-1.0))

    def test_halved_or_doubled_transfer_is_refused(self):
        with self.assertRaises(TransferError):
            line_error(INPUTS, ideal(INPUTS, gain=0.5))
        with self.assertRaises(TransferError):
            line_error(INPUTS, ideal(INPUTS, gain=2.0))

    def test_gain_of_a_few_percent_is_kept(self):
        for gain in (0.95, 1.05):
            err, slope, _ = line_error(INPUTS, ideal(INPUTS, gain=gain))
            self.assertLess(err, 0.6)
            self.assertAlmostEqual(slope / STEP, 1 / gain, delta=0.01)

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

    def test_mid_code_inputs(self):
        # full scale 1.2 V x 512/496 over 1024 codes: 2.4194 mV a code
        self.assertAlmostEqual(STEP * 1e3, 2.4194, places=4)
        self.assertAlmostEqual(mid_code(512) * 1e3, 1.2097, places=4)
        for code in (0, 57, 511, 512, 966, 1023):
            self.assertEqual(ideal_code(mid_code(code)), code)

    def test_input_names(self):
        self.assertEqual(input_name(-1.1), "m1100mv")
        self.assertEqual(input_name(0.22), "p0220mv")
        self.assertEqual(input_name(mid_code(512)), "p0001p21mv")


class MsbStepInputs(unittest.TestCase):
    def test_ends_and_codes_inside_the_quarter_carries(self):
        self.assertEqual([ideal_code(v) for v in msb_step.INPUTS], [57, 257, 766, 966])
        self.assertEqual(len(set(input_name(v) for v in msb_step.INPUTS)), 4)

    def test_residue_after_the_msb_step_is_one_and_a_half_codes(self):
        # the code's centre lies 1.5 codes inside the quarter-scale carry on its own side
        self.assertAlmostEqual(msb_step.INPUTS[1] / STEP + 512 - 256, 1.5)
        self.assertAlmostEqual(768 - (msb_step.INPUTS[2] / STEP + 512), 1.5)

    def test_half_code_residue_inputs(self):
        self.assertEqual([ideal_code(v) for v in msb_step.inputs((256, 767))], [57, 256, 767, 966])
        self.assertAlmostEqual(768 - (msb_step.inputs((256, 767))[2] / STEP + 512), 0.5)

    def test_codes_outside_the_carries_refused(self):
        with self.assertRaises(SystemExit):
            msb_step.main(["--codes", "255", "766"])
        with self.assertRaises(SystemExit):
            msb_step.main(["--codes", "257", "768"])


class ConvertInputs(unittest.TestCase):
    def test_sixteen_with_the_static_six(self):
        self.assertEqual(len(convert.INPUTS), 16)
        self.assertEqual(len(set(input_name(v) for v in convert.INPUTS)), 16)
        for vd in INPUTS:
            self.assertIn(vd, convert.INPUTS)

    def test_each_side_of_every_carry(self):
        codes = [ideal_code(v) for v in convert.INPUTS]
        for carry in (512, 256, 768):
            self.assertIn(carry - 1, codes)
            self.assertIn(carry, codes)


class FirstCorrect(unittest.TestCase):
    def test_tolerance_is_offset_budget_and_one_step(self):
        # 12 mV x 2.1 + 2.42 mV = 27.6 mV, 11.4 steps
        self.assertEqual(wake.TOLERANCE_CODES, 11)

    def test_first_code_within_one_of_the_later_code(self):
        self.assertEqual(wake.first_correct([513, 512], [1875.0, 2875.0], 512), 1875.0)
        self.assertEqual(wake.first_correct([522, 523], [1875.0, 2875.0], 512), 1875.0)

    def test_first_code_two_from_the_later_code_is_wrong(self):
        # the case of the mismatch sample: 511 in the first frame, 513 in every later one
        self.assertEqual(wake.first_correct([511, 513], [1875.0, 2875.0], 514), 2875.0)
        self.assertEqual(wake.first_correct([512, 510], [1875.0, 2875.0], 512), 2875.0)

    def test_later_code_beyond_the_offset_budget_has_no_correct_conversion(self):
        # a converter wrong in every frame (design review, F4)
        self.assertIsNone(wake.first_correct([512, 512], [1875.0, 2875.0], 57))
        self.assertIsNone(wake.first_correct([524, 524], [1875.0, 2875.0], 512))
        self.assertEqual(wake.first_correct([523, 523], [1875.0, 2875.0], 512), 1875.0)

    def test_one_code_is_not_enough_to_judge(self):
        self.assertIsNone(wake.first_correct([512], [1875.0], 512))
        self.assertIsNone(wake.first_correct([], [], 57))

    def test_unequal_record_is_refused(self):
        with self.assertRaises(ValueError):
            wake.first_correct([512, 512], [1688.0], 512)

    def test_worst_phase_of_en(self):
        # en rises 1 ns after the clock's falling edge
        self.assertAlmostEqual((wake.WORST_PHASE_NS + 0.5 - 41.75) % 62.5, 1.0)

    def test_best_phase_of_en(self):
        # en is through mid-supply 4 ns before the clock's falling edge
        self.assertAlmostEqual((wake.BEST_PHASE_NS + 0.5 - 41.75) % 62.5, 62.5 - 4.0)

    def test_missing_conversion_lies_a_frame_after_the_run(self):
        # a run whose codes cannot be judged has its first correct code no sooner than the next done
        self.assertEqual(wake.earliest_after([1887.5], 2007.5), 2887.5)
        self.assertEqual(wake.earliest_after([], 2007.5), 3007.5)

    def test_bias_at_the_port_limits(self):
        conditions = wake.CONDITIONS.values()
        scales = sorted(scale for _, scale, _ in conditions)
        self.assertEqual(sorted({duty for *_, duty in conditions}), [0.45, 0.55])
        self.assertEqual((scales[0], scales[-1]), (0.8, 1.2))
        self.assertEqual(wake.BIAS_ARRIVAL_NS, 800.0)

    def test_two_frames_a_run(self):
        self.assertEqual(wake.FRAMES, 2)


def clock_and_release(frames, release_ns, high=0.55, first_release_ns=None):
    """A clock of 62.5 ns high for `high` of it with its falls at 41.75 + k 62.5 ns, done after the edge 15 of each
    frame (frames of 16 falls from fall 20), and hold high from each fall until the release, `release_ns` after it
    (`first_release_ns` in the first frame)."""
    t = np.arange(0.0, 41.75 + (20 + 16 * frames + 2) * 62.5, 0.1)
    phase = (t - 41.75) % 62.5
    clk = np.where(phase >= 62.5 * (1 - high), 1.8, 0.0)
    frame = np.floor((t - 41.75) / 62.5).astype(int)
    delay = np.full_like(t, release_ns)
    if first_release_ns is not None:
        delay[frame < 20 + 16] = first_release_ns
    hold = np.where(phase < delay, 1.8, 0.0)
    done = np.zeros_like(t)
    for f in range(frames):
        k15 = 20 + 16 * f + 15
        done[(frame == k15) & (phase > 1.0) & (phase < 60.0)] = 1.8
    return t, clk, hold, done


class ReleaseMargin(unittest.TestCase):
    def test_margin_is_release_to_rise(self):
        # the low half of 28.125 ns less a release 22.8 ns after the fall
        t, clk, hold, done = clock_and_release(2, 22.8)
        frames = wake.release_margins(t, clk, hold, done, 1.8)
        self.assertEqual([len(f) for f in frames], [10, 10])
        for margins in frames:
            for m in margins:
                self.assertAlmostEqual(m, 62.5 * 0.45 - 22.8, delta=0.15)

    def test_late_release_in_the_first_frame_only(self):
        t, clk, hold, done = clock_and_release(2, 22.8, first_release_ns=26.4)
        frames = wake.release_margins(t, clk, hold, done, 1.8)
        self.assertAlmostEqual(min(frames[0]), 62.5 * 0.45 - 26.4, delta=0.15)
        self.assertAlmostEqual(min(frames[1]), 62.5 * 0.45 - 22.8, delta=0.15)
        self.assertLess(min(frames[0]) / min(frames[1]), 0.9)

    def test_missing_release_fails(self):
        t, clk, hold, done = clock_and_release(1, 22.8)
        with self.assertRaises(RuntimeError):
            wake.release_margins(t, clk, np.zeros_like(t), done, 1.8)

    def test_crossings_are_interpolated(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        wave = np.array([0.0, 0.0, 1.8, 1.8])
        self.assertAlmostEqual(wake.crossings(t, wave, 0.9, True)[0], 1.5)
        self.assertEqual(len(wake.crossings(t, wave, 0.9, False)), 0)


class EnToBusy(unittest.TestCase):
    def test_delay_between_rises(self):
        t = np.arange(0, 600, 0.5)
        en = np.where(t >= 230.0, 1.8, 0.0)
        busy = np.where(t >= 417.0, 1.8, 0.0)
        self.assertAlmostEqual(wake.en_to_busy(t, en, busy, 1.8), 187.0)

    def test_missing_rise_fails(self):
        t = np.arange(0, 600, 0.5)
        with self.assertRaises(RuntimeError):
            wake.en_to_busy(t, np.where(t >= 230.0, 1.8, 0.0), np.zeros_like(t), 1.8)

    def test_missing_or_garbled_probes_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(RuntimeError):
                read_probes(Path(d) / "probes.txt", ("en", "busy"))
            np.savetxt(Path(d) / "probes.txt", np.zeros((10, 3)))
            with self.assertRaises(RuntimeError):
                read_probes(Path(d) / "probes.txt", ("en", "busy"))


if __name__ == "__main__":
    unittest.main()
