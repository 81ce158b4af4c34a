"""The synchronous 16-cycle frame: tracking through the switches, the sampled charge and the settling before each decision."""

from dataclasses import dataclass, field

import numpy as np

from .array import BITS

CLOCK = 62.5e-9  # s, 16 MHz
CYCLES = 16
FRAME = CYCLES * CLOCK  # 1 MS/s
LOW_HALF = CLOCK / 2  # the array settles from the falling edge that moved it to the next rising edge
TRACK_EDGE = 0  # bootstrap on
SAMPLE_EDGE = 2  # top_reset off: the sampling instant
DECISIONS = 10  # at edges 5 to 14
TRACK_WINDOW = (SAMPLE_EDGE - TRACK_EDGE) * CLOCK  # 125 ns
SOURCE = 50.0  # ohm, the bench's input resistance a side
BOLTZMANN = 1.380649e-23


def sampling_instants(count):
    """Sampling edge of each frame of a record, from the first frame's edge 0."""
    return np.arange(count) * FRAME + SAMPLE_EDGE * CLOCK


@dataclass
class Tracking:
    """Two poles while tracking: the source and bootstrap into Cs's plate, Cs into x, top_reset from x to vss.

    With R1 = 50 ohm + Ron(vin), R2 = Ron(reset) and Ca the plate's own capacitance:
        v_held / v_in = 1 / (1 + s (R1 (Ca + Cs) + R2 Ct) + s^2 R1 R2 ((Ca + Cs) Ct - Cs^2))
                      = 1 / ((1 + s tau1) (1 + s tau2))
    where v_held = sp - (Ct / Cs) x is the plate voltage that holds the sampled charge. The bootstrap's
    Ron follows the input, slowly against the poles, so each sample takes the poles of its own input.
    """

    levels: np.ndarray  # V, inputs of the bootstrap's on-resistance table
    bootstrap: np.ndarray  # ohm
    reset: float  # ohm
    turn_on: float  # s, from the track edge until the boosted gate is up
    sampling: np.ndarray  # F, Cs of each side
    plate: np.ndarray  # F, the rest on sp, sn
    total: np.ndarray  # F, Ct of each side
    vrefp: float

    def poles(self, vin, side):
        r1 = SOURCE + np.interp(vin, self.levels, self.bootstrap)
        r2 = self.reset
        upper = self.plate[side] + self.sampling[side]
        first = r1 * upper + r2 * self.total[side]
        second = r1 * r2 * (upper * self.total[side] - self.sampling[side] ** 2)
        spread = np.sqrt(np.maximum(first**2 - 4 * second, 0.0))
        return (first + spread) / 2, (first - spread) / 2

    def held(self, vin, slope, start, side):
        """Held plate voltage of each sample of one side: the input at the sampling edge, late by tau1 + tau2 on
        its slope, and what is left of the plate's step from Vrefp, where it waited, to the input at track start."""
        tau1, tau2 = self.poles(vin, side)
        window = TRACK_WINDOW - self.turn_on
        apart = np.maximum(tau1 - tau2, 1e-6 * tau1)
        left = (tau1 * np.exp(-window / tau1) - tau2 * np.exp(-window / tau2)) / apart
        return vin - (tau1 + tau2) * slope + (self.vrefp - start) * left


@dataclass
class Settling:
    """What is left of each step of the array when the comparator decides, a low half after the step.

    hold: share of the hold step (sp from the held input to Vrefp); bits: share of each bit's own step
    (MSB falling, the others rising), index = bit; droop: Vrefp's deviation at that decision, on every
    net tied to Vrefp.
    """

    hold: float = 0.0
    bits: np.ndarray = field(default_factory=lambda: np.zeros(BITS))
    droop: np.ndarray = field(default_factory=lambda: np.zeros(BITS))  # V

    def step(self, decision):
        """Share left of the last step, and the droop, at a decision: the hold before decision 1,
        the MSB before decision 2, then bits 7 down to 0."""
        if decision == 0:
            return self.hold, 0.0
        bit = BITS - decision
        return float(self.bits[bit]), float(self.droop[bit])


def sampled_noise(total, kelvin, count, rng):
    """kT/C on Ct, frozen on each top when top_reset opens: 2 x count volts."""
    sigma = np.sqrt(BOLTZMANN * kelvin / np.asarray(total, dtype=float))
    return sigma[:, None] * rng.standard_normal((2, count))
