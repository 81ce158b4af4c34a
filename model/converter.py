"""Charge redistribution on the two sampled arrays under switchback switching."""

from dataclasses import dataclass, field

import numpy as np

from .array import BITS, DRIVEN, SAMPLING_UNITS, UNIT, Array, bit_index
from .comparator import Comparator
from .frame import DECISIONS, Settling, Tracking, sampled_noise

PRECHARGE = 0b0_1111_1111  # driver inputs while tracking: only the MSB's bottom plate at Vrefp
VREFP = 1.2

__all__ = ["BITS", "PRECHARGE", "SAMPLING_UNITS", "UNIT", "Array", "Converter"]


@dataclass
class Converter:
    """Both arrays, the reference, the comparator, tracking and settling; cmp = 1 when xp - xn exceeds the threshold."""

    array: Array = field(default_factory=Array.ideal)
    comparator: Comparator = field(default_factory=Comparator)
    tracking: Tracking = None  # None: the plates hold the input exactly
    settling: Settling = field(default_factory=Settling)
    vrefp: float = VREFP
    kelvin: float = 300.15  # for kT/C, drawn only with a noise generator

    @classmethod
    def nominal(cls):
        return cls()

    # CHARGE ON X

    def nets(self, pdrv, ndrv, plates):
        """Voltages of the driven nets (rows of DRIVEN) for driver words and plate voltages; a driver input of 1 pulls its plate to vss."""
        plates = np.asarray(plates, dtype=float).reshape(2, -1)
        count = max(plates.shape[1], np.size(pdrv), np.size(ndrv))
        volts = np.empty((len(DRIVEN), count))
        volts[:2] = plates
        for side, drive in enumerate((pdrv, ndrv)):
            drive = np.asarray(drive, dtype=int)
            for bit in range(BITS):
                volts[bit_index(side, bit)] = self.vrefp * (1 - ((drive >> bit) & 1))
        return volts

    def x(self, sampled_x, sampled_nets, nets):
        """Tops after the sampling instant, charge kept:  x = x_sampled + Ct^-1 C (V - V_sampled)."""
        return sampled_x + self.array.gain @ (nets - sampled_nets)

    # DECISIONS ON A HELD INPUT

    def x_diff(self, vinp, vinn, pdrv, ndrv):
        """xp - xn, settled, after vinp and vinn were sampled exactly, with Cs at Vrefp and the DAC at pdrv and ndrv."""
        sampled = self.nets(PRECHARGE, PRECHARGE, [vinp, vinn])
        x = self.x(np.zeros((2, 1)), sampled, self.nets(pdrv, ndrv, [self.vrefp, self.vrefp]))
        return float(x[0, 0] - x[1, 0])

    def decide(self, vinp, vinn, pdrv, ndrv):
        sampled = self.nets(PRECHARGE, PRECHARGE, [vinp, vinn])
        x = self.x(np.zeros((2, 1)), sampled, self.nets(pdrv, ndrv, [self.vrefp, self.vrefp]))
        return int(self.comparator.decide(x[0] - x[1], x.mean(axis=0))[0])

    def convert(self, vinp, vinn):
        """Code of one frame, as the controller registers it from decisions 1 to 10, for a DC input; noise-free."""
        vin = np.array([[vinp], [vinn]], dtype=float)
        return int(self.frame(self.held(vin, np.zeros_like(vin), vin))[0])

    # FRAMES

    def held(self, vin, slope, start):
        """Plate voltages that hold each sample's charge: 2 x N inputs at the sampling edge, their slopes, and the inputs at track start."""
        if self.tracking is None:
            return np.asarray(vin, dtype=float)
        return np.array([self.tracking.held(vin[side], slope[side], start[side], side) for side in range(2)])

    def frame(self, plates, rng=None):
        """Codes of one frame for each column of held plate voltages (2 x N).

        x is inverted against the input, so each code bit is the complement of cmp. Decision 1 moves the
        higher side's MSB to vss; each later one, but the last, raises the lower side's next bit to Vrefp.
        Each decision sees the last step short of its share left, and the droop of Vrefp on every net tied
        to it. Noise (kT/C and the comparator's) is drawn only with a generator.
        """
        count = plates.shape[1]
        pdrv = np.full(count, PRECHARGE)
        ndrv = np.full(count, PRECHARGE)
        sampled_nets = self.nets(pdrv, ndrv, plates)
        sampled_x = np.zeros((2, count))
        if rng is not None:
            sampled_x += sampled_noise(self.array.total, self.kelvin, count, rng)

        previous = sampled_nets
        present = self.nets(pdrv, ndrv, np.full((2, count), self.vrefp))
        code = np.zeros(count, dtype=int)
        for decision in range(DECISIONS):
            left, droop = self.settling.step(decision)
            seen = present - left * (present - previous) - droop * (present > 0)
            x = self.x(sampled_x, sampled_nets, seen)
            cmp = self.comparator.decide(x[0] - x[1], x.mean(axis=0), rng)
            code |= (1 - cmp) << (DECISIONS - 1 - decision)
            if decision == 0:
                pdrv = np.where(cmp == 1, pdrv | 1 << 8, pdrv)
                ndrv = np.where(cmp == 0, ndrv | 1 << 8, ndrv)
            elif decision < DECISIONS - 1:
                bit = 8 - decision
                ndrv = np.where(cmp == 1, ndrv & ~(1 << bit), ndrv)
                pdrv = np.where(cmp == 0, pdrv & ~(1 << bit), pdrv)
            previous, present = present, self.nets(pdrv, ndrv, np.full((2, count), self.vrefp))
        return code

    def record(self, vinp, vinn, slope_p, slope_n, start_p, start_n, rng=None):
        """Codes of a record: each sample's inputs at its sampling edge, their slopes in V/s and the inputs at track start."""
        held = self.held(np.array([vinp, vinn]), np.array([slope_p, slope_n]), np.array([start_p, start_n]))
        return self.frame(held, rng)
