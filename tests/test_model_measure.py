import unittest

import numpy as np

from model import measure, records
from model.array import Array, ArrayError, DRIVEN, PORTS, from_netlist, spice_number
from model.comparator import Comparator
from model.converter import PRECHARGE, Converter
from model.frame import BOLTZMANN, TRACK_WINDOW, Settling, Tracking, sampled_noise
from camber.static import INPUTS, ideal_code

IDEAL_SNDR = 6.02 * 10 + 1.76


def quantized_sine(bits=10, tone_bin=measure.TONE_BIN, length=measure.RECORD):
    """A full-scale coherent sine quantized to the given bits, as 10-bit codes."""
    levels = 2**bits
    phase = 2 * np.pi * tone_bin * np.arange(length) / length + 0.1
    codes = np.clip(np.floor(levels / 2 + levels / 2 * np.sin(phase)), 0, levels - 1).astype(int)
    return codes << (10 - bits)


def ramp_codes(hits=16, widths=None):
    """Codes of an ideal ramp, hits per code, with the given code widths in LSB (1 each by default)."""
    widths = np.ones(1024) if widths is None else np.asarray(widths, dtype=float)
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    levels = (np.arange(int(edges[-1] * hits)) + 0.5) / hits
    return np.searchsorted(edges, levels, side="right") - 1


def swapped(codes, first, second):
    a, b = (codes >> first) & 1, (codes >> second) & 1
    return codes & ~((1 << first) | (1 << second)) | (a << second) | (b << first)


class Sine(unittest.TestCase):
    def test_ideal_quantized_sine_meets_six_dB_a_bit(self):
        figures = measure.dynamic(quantized_sine())
        self.assertAlmostEqual(figures["sndr_db"], IDEAL_SNDR, delta=0.3)
        self.assertAlmostEqual(figures["enob"], 10.0, delta=0.05)
        self.assertGreater(figures["sfdr_db"], figures["sndr_db"])

    def test_a_lost_bit_is_seen(self):
        figures = measure.dynamic(quantized_sine(bits=9))
        self.assertAlmostEqual(figures["sndr_db"], IDEAL_SNDR - 6.02, delta=0.3)

    def test_two_swapped_bits_fail_the_bound(self):
        codes = quantized_sine()
        for first, second in ((0, 1), (4, 5), (8, 9)):
            figures = measure.dynamic(swapped(codes, first, second))
            self.assertLess(figures["sndr_db"], 55.0, f"bits {first} and {second}")

    def test_truncated_or_long_record_raises(self):
        codes = quantized_sine()
        for record in (codes[:-1], codes[: measure.RECORD // 2], np.concatenate([codes, codes[:1]])):
            with self.assertRaises(measure.RecordError):
                measure.dynamic(record)

    def test_tone_bin_must_hold_the_tone(self):
        with self.assertRaises(measure.RecordError):
            measure.dynamic(quantized_sine(tone_bin=4011))

    def test_codes_out_of_range_raise(self):
        for bad in (1024, -1):
            codes = quantized_sine()
            codes[100] = bad
            with self.assertRaises(measure.RecordError):
                measure.dynamic(codes)

    def test_garbled_records_raise(self):
        codes = quantized_sine()
        for record in (
            [str(c) for c in codes],
            list(codes[:-1]) + [None],
            np.where(np.arange(len(codes)) == 7, np.nan, codes.astype(float)),
            codes + 0.5,
            codes.reshape(2, -1),
            np.array([], dtype=int),
            None,
        ):
            with self.assertRaises(measure.RecordError):
                measure.dynamic(record)

    def test_whole_floats_are_codes(self):
        figures = measure.dynamic(quantized_sine().astype(float))
        self.assertAlmostEqual(figures["sndr_db"], IDEAL_SNDR, delta=0.3)


class Tone(unittest.TestCase):
    def test_record_tone_is_coherent_and_near_490_khz(self):
        self.assertEqual(measure.TONE_BIN % 2, 1)
        frequency = measure.tone_frequency()
        self.assertLess(abs(frequency / 490e3 - 1), 0.01)
        self.assertAlmostEqual(frequency, 489.868e3, delta=1)

    def test_even_bin_raises(self):
        with self.assertRaises(measure.RecordError):
            measure.tone_frequency(4014)

    def test_tone_far_from_490_khz_raises(self):
        for tone_bin in (2007, 4095, 3973):
            with self.assertRaises(measure.RecordError):
                measure.tone_frequency(tone_bin)


class Linearity(unittest.TestCase):
    def test_ideal_ramp(self):
        figures = measure.linearity(ramp_codes())
        self.assertLess(figures["dnl_lsb"], 1e-9)
        self.assertLess(figures["inl_lsb"], 1e-9)

    def test_code_twice_as_wide(self):
        widths = np.ones(1024)
        widths[300] = 2.0
        figures = measure.linearity(ramp_codes(widths=widths))
        mean = 1023 / 1022  # inner codes' mean width, the wide one included
        self.assertAlmostEqual(figures["dnl"][299], 2 / mean - 1, delta=1e-9)
        self.assertAlmostEqual(figures["dnl_lsb"], 2 / mean - 1, delta=1e-9)
        self.assertAlmostEqual(figures["inl"][300] - figures["inl"][299], 2 / mean - 1, delta=1e-9)

    def test_missing_code(self):
        widths = np.ones(1024)
        widths[700] = 0.0
        figures = measure.linearity(ramp_codes(widths=widths))
        self.assertAlmostEqual(figures["dnl"][699], -1.0)

    def test_ramp_short_of_an_end_raises(self):
        codes = ramp_codes()
        with self.assertRaises(measure.RecordError):
            measure.linearity(codes[codes > 0])
        with self.assertRaises(measure.RecordError):
            measure.linearity(codes[codes < 1023])

    def test_sparse_ramp_raises(self):
        with self.assertRaises(measure.RecordError):
            measure.linearity(ramp_codes(hits=4))


class WorstCorner(unittest.TestCase):
    def test_lowest_sndr_in_either_order(self):
        for order in ((("tt", 61.0), ("ss_hot", 57.5)), (("ss_hot", 57.5), ("tt", 61.0))):
            results = {corner: {"sndr_db": value} for corner, value in order}
            self.assertEqual(measure.worst(results, "sndr_db", higher_is_better=True), ("ss_hot", 57.5))

    def test_highest_inl_in_either_order(self):
        for order in ((("tt", 0.2), ("ff_hot", 0.7)), (("ff_hot", 0.7), ("tt", 0.2))):
            results = {corner: {"inl_lsb": value} for corner, value in order}
            self.assertEqual(measure.worst(results, "inl_lsb", higher_is_better=False), ("ff_hot", 0.7))

    def test_missing_or_garbled_corner_raises(self):
        for results in ({}, {"tt": {"sndr_db": 60.0}, "ss_hot": {}}, {"tt": {"sndr_db": "60"}}, {"tt": {"sndr_db": float("nan")}}):
            with self.assertRaises(measure.RecordError):
                measure.worst(results, "sndr_db", higher_is_better=True)


class ArrayEquations(unittest.TestCase):
    def test_full_scale_is_the_capacitor_ratio(self):
        array = Array.ideal()
        self.assertAlmostEqual(array.full_scale(1.2), 1.2 * 512 / 496, places=9)
        self.assertAlmostEqual(Array.ideal(parasitic=2e-12).full_scale(1.2), 1.2 * 512 / 496, places=9)

    def test_each_bit_moves_x_twice_the_next(self):
        array = Array.ideal()
        for side in range(2):
            for bit in range(1, 9):
                self.assertAlmostEqual(array.bit(side, bit), 2 * array.bit(side, bit - 1))
                column = DRIVEN.index(f"{'pn'[side]}{bit}")
                self.assertAlmostEqual(array.gain[side, column], 2 * array.gain[side, column + 1])

    def test_input_is_inverted_at_x(self):
        converter = Converter.nominal()
        ratio = converter.array.sampling[0] / converter.array.total[0]
        step = converter.x_diff(0.61, 0.6, PRECHARGE, PRECHARGE) - converter.x_diff(0.6, 0.6, PRECHARGE, PRECHARGE)
        self.assertAlmostEqual(step, -ratio * 0.01, places=9)
        self.assertEqual(converter.decide(0.61, 0.6, PRECHARGE, PRECHARGE), 0)
        self.assertEqual(converter.decide(0.59, 0.6, PRECHARGE, PRECHARGE), 1)

    def test_nominal_codes_are_the_ideal_transfer(self):
        converter = Converter.nominal()
        for vd in INPUTS + (0.0, 1.2, -1.2):
            self.assertEqual(converter.convert(0.6 + vd / 2, 0.6 - vd / 2), ideal_code(vd))
        self.assertEqual(converter.convert(1.25, -0.05), 1023)
        self.assertEqual(converter.convert(-0.05, 1.25), 0)

    def test_schematic_netlist_is_the_ideal_array(self):
        with open("spice/cdac.spice") as f:
            array = from_netlist(f.read(), 9.2e-15)
        ideal = Array.ideal()
        np.testing.assert_allclose(array.driven, ideal.driven, rtol=1e-12, atol=1e-21)
        np.testing.assert_allclose(array.tops, ideal.tops, rtol=1e-12)


def small_netlist(extra="", value="2"):
    """An array of one unit a net, n side w = value."""
    lines = [f".subckt cdac {' '.join(PORTS)}"]
    lines += [f"XCp{n} xp {n} sky130_fd_pr__cap_mim_m3_1 w=2 l=2" for n in DRIVEN if n[0] in "sp" and n != "sn"]
    lines += [f"XCn{n} xn {n} sky130_fd_pr__cap_mim_m3_1 w={value} l=2" for n in DRIVEN if n[0] in "n" or n == "sn"]
    lines += [extra, ".ends cdac"]
    return "\n".join(lines)


class ArrayNetlist(unittest.TestCase):
    def test_spice_numbers(self):
        self.assertAlmostEqual(spice_number("9.2f"), 9.2e-15)
        self.assertAlmostEqual(spice_number("2.54448e-14"), 2.54448e-14)
        self.assertAlmostEqual(spice_number("1.5meg"), 1.5e6)
        self.assertAlmostEqual(spice_number("3p"), 3e-12)
        for bad in ("", "f9", "1.2.3", "abc"):
            with self.assertRaises(ArrayError):
                spice_number(bad)

    def test_floating_net_is_eliminated(self):
        # x couples through 2 fF and 2 fF in series to vss: 1 fF more on x, and the series pair to sp
        text = small_netlist("Cw1 xp inner 2f\nCw2 inner vss 2f\nCw3 inner sp 0")
        plain = from_netlist(small_netlist(), 9e-15)
        array = from_netlist(text, 9e-15)
        self.assertAlmostEqual(array.total[0] - plain.total[0], 1e-15, delta=1e-21)

    def test_short_joins_a_net_to_vss(self):
        text = small_netlist("Cw1 xp substrate 3f\nRsubstrate substrate 0 1m\nRfloat substrate 0 1e15")
        array = from_netlist(text, 9e-15)
        self.assertAlmostEqual(array.total[0] - from_netlist(small_netlist(), 9e-15).total[0], 3e-15, delta=1e-21)

    def test_garbled_or_missing_netlist_raises(self):
        for text in (
            "",
            small_netlist().replace(".ends cdac", ""),
            small_netlist().replace(".subckt cdac", ".subckt other"),
            small_netlist("Cw1 xp sp 2q"),
            small_netlist("Rmid xp sp 5k"),
            small_netlist("M1 xp sp vss vss nfet"),
            small_netlist(value="3"),
            small_netlist().replace("xp xn sp sn", "xn xp sp sn", 1),
        ):
            with self.assertRaises(ArrayError):
                from_netlist(text, 9e-15)

    def test_unit_mismatch_follows_the_matching_coefficient(self):
        rng = np.random.default_rng(5)
        text = small_netlist()
        draws = np.array([from_netlist(text, 1.0, rng=rng).sampling[0] for _ in range(3000)])
        # 0.47 % um over the square root of 4 um^2
        self.assertAlmostEqual(np.std(draws) / np.mean(draws), 0.0047 / 2, delta=0.0047 / 2 * 0.06)


class FrameEquations(unittest.TestCase):
    def tracking(self):
        return Tracking(
            levels=np.array([0.0, 1.2]),
            bootstrap=np.array([150.0, 250.0]),
            reset=200.0,
            turn_on=25e-9,
            sampling=np.array([5e-12, 5e-12]),
            plate=np.array([1e-12, 1e-12]),
            total=np.array([10e-12, 10e-12]),
            vrefp=1.2,
        )

    def test_dc_input_is_held_exactly(self):
        held = self.tracking().held(np.array([0.3, 0.9]), np.zeros(2), np.array([0.3, 0.9]), 0)
        np.testing.assert_allclose(held, [0.3, 0.9], atol=1e-12)

    def test_poles_add_up_to_the_first_order_term(self):
        tracking = self.tracking()
        tau1, tau2 = tracking.poles(0.6, 0)
        r1 = 50 + 200.0
        self.assertAlmostEqual(tau1 + tau2, r1 * 6e-12 + 200 * 10e-12, delta=1e-18)
        self.assertAlmostEqual(tau1 * tau2, r1 * 200 * (6e-12 * 10e-12 - 25e-24), delta=1e-30)

    def test_slope_lags_by_both_poles(self):
        tracking = self.tracking()
        slope = 1e6  # V/s
        held = tracking.held(np.array([0.6]), np.array([slope]), np.array([0.6 - slope * TRACK_WINDOW]), 0)
        self.assertAlmostEqual(0.6 - held[0], sum(tracking.poles(0.6, 0)) * slope, delta=1e-9)

    def test_settling_order_follows_the_switches(self):
        settling = Settling(hold=0.5, bits=np.arange(9) / 10, droop=np.arange(9) / 1000)
        self.assertEqual(settling.step(0), (0.5, 0.0))
        self.assertEqual(settling.step(1), (0.8, 0.008))
        self.assertEqual(settling.step(9), (0.0, 0.0))

    def test_settling_short_of_the_msb_moves_the_next_decision(self):
        # after the MSB step xp - xn is +59 mV, under half the step's 305 mV
        converter = Converter.nominal()
        slow = Converter(settling=Settling(bits=np.array([0, 0, 0, 0, 0, 0, 0, 0, 0.5])))
        vd = 0.5
        self.assertEqual(converter.convert(0.6 + vd / 2, 0.6 - vd / 2), ideal_code(vd))
        self.assertNotEqual(slow.convert(0.6 + vd / 2, 0.6 - vd / 2), ideal_code(vd))

    def test_ktc_sigma(self):
        noise = sampled_noise(np.array([1e-12, 4e-12]), 300.0, 20000, np.random.default_rng(1))
        expected = np.sqrt(BOLTZMANN * 300.0 / np.array([1e-12, 4e-12]))
        np.testing.assert_allclose(noise.std(axis=1), expected, rtol=0.03)
        self.assertAlmostEqual(expected[0] / expected[1], 2.0)


class ComparatorEquations(unittest.TestCase):
    def test_threshold_sign(self):
        comparator = Comparator(common=np.array([0.14, 0.44]), trip=np.array([1e-3, 3e-3]))
        self.assertEqual(list(comparator.decide(np.array([0.5e-3, 1.5e-3]), np.array([0.14, 0.14]))), [0, 1])
        self.assertAlmostEqual(float(comparator.threshold(0.29)), 2e-3)

    def test_noise_sigma(self):
        comparator = Comparator(noise_common=np.array([0.14, 0.3]), noise=np.array([1e-3, 1e-3]))
        decisions = comparator.decide(np.full(40000, 1e-3), np.full(40000, 0.2), np.random.default_rng(2))
        self.assertAlmostEqual(decisions.mean(), 0.8413, delta=0.01)

    def test_garbled_tables_raise(self):
        for table in (
            dict(common=np.array([0.14, 0.44]), trip=np.array([0.0])),
            dict(common=np.array([0.44, 0.14]), trip=np.array([0.0, 0.0])),
            dict(noise_common=np.array([0.3]), noise=np.array([-1e-3])),
            dict(common=np.array([0.3]), trip=np.array([np.nan])),
        ):
            with self.assertRaises(ValueError):
                Comparator(**table)


class Records(unittest.TestCase):
    def test_nominal_sine_record(self):
        figures = measure.dynamic(records.sine(Converter.nominal()))
        full_scale = Converter.nominal().array.full_scale(1.2)
        self.assertAlmostEqual(figures["sndr_db"], IDEAL_SNDR + 20 * np.log10(records.AMPLITUDE / full_scale), delta=0.3)

    def test_nominal_ramp_record(self):
        figures = measure.linearity(records.ramp(Converter.nominal()))
        self.assertLess(figures["inl_lsb"], 0.1)
        self.assertLess(figures["dnl_lsb"], 0.1)


if __name__ == "__main__":
    unittest.main()
