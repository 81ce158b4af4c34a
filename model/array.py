"""Capacitor array of both sides: the top plates xp, xn against the driven nets."""

import re
from dataclasses import dataclass

import numpy as np

BITS = 9  # DAC bits a side, 256 units down to 1
SAMPLING_UNITS = 496  # Cs a side
UNIT = 9.2e-15  # F, cap_mim_m3_1 2 x 2 um at the typical corner
MATCHING = 0.47e-2  # um, sigma of a MIM capacitor over its value, times the square root of its area

TOPS = ("xp", "xn")
PLATES = ("sp", "sn")
BIT_NETS = tuple(f"{side}{bit}" for side in "pn" for bit in range(BITS - 1, -1, -1))
DRIVEN = PLATES + BIT_NETS  # sp sn p8 .. p0 n8 .. n0
PORTS = TOPS + DRIVEN + ("vss",)
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ArrayError(ValueError):
    pass


def spice_number(text):
    """A SPICE value such as 2.5e-14, 9.2f or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:f|ohm)?", text.strip().lower())
    if not match:
        raise ArrayError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bit_index(side, bit):
    """Column of a side's bit in DRIVEN."""
    return DRIVEN.index(f"{'pn'[side]}{bit}")


@dataclass
class Array:
    """Maxwell capacitances of the floating tops against the driven nets; vss is the reference.

    While the tops float their charge is kept, so for any change of the driven voltages V
        tops . dx = driven . dV
    """

    tops: np.ndarray  # F, 2 x 2: each top's total on the diagonal, less the coupling between them off it
    driven: np.ndarray  # F, 2 x len(DRIVEN): coupling of each top to each driven net
    plates: np.ndarray  # F, sp and sn to everything but their own top

    @classmethod
    def ideal(cls, unit=UNIT, parasitic=0.0):
        driven = np.zeros((2, len(DRIVEN)))
        for side in range(2):
            driven[side, side] = SAMPLING_UNITS * unit
            for bit in range(BITS):
                driven[side, bit_index(side, bit)] = 2**bit * unit
        total = driven.sum(axis=1) + unit + parasitic  # dummy unit to vss
        return cls(np.diag(total), driven, np.zeros(2))

    @property
    def gain(self):
        """dx / dV: the move of xp and xn for a volt on each driven net."""
        return np.linalg.solve(self.tops, self.driven)

    @property
    def total(self):
        """Ct of each side."""
        return np.diag(self.tops).copy()

    @property
    def sampling(self):
        """Cs of each side."""
        return self.driven[[0, 1], [0, 1]].copy()

    def bit(self, side, bit):
        return self.driven[side, bit_index(side, bit)]

    def full_scale(self, vrefp):
        """Differential full scale, the MSB's swing on both sides against Cs: FS = Vrefp 2 C8 / Cs."""
        msb = np.array([self.bit(side, BITS - 1) for side in range(2)])
        return vrefp * float(np.mean(2 * msb / self.sampling))

    def with_loads(self, tops=0.0, plates=0.0):
        """The same array with capacitance to vss added on x and on sp, sn."""
        return Array(self.tops + np.eye(2) * tops, self.driven.copy(), self.plates + plates)


# NETLIST OF THE DRAWN CORE


def subcircuit(text, name="cdac"):
    """Ports and element lines of one subcircuit, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    start = [i for i, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ArrayError(f"{len(start)} definitions of subcircuit {name}, not one")
    ports = lines[start[0]].split()[2:]
    body = []
    for line in lines[start[0] + 1 :]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise ArrayError(f"subcircuit {name} has no .ends")


SHORT = 1.0  # ohm: a resistor this small joins its nets, as the extraction ties its substrate to ground
OPEN = 1e9  # ohm: one this large is left out


def elements(text):
    """Units (top net, bottom net, w, l) and plain capacitors (net, net, farad) of the array's subcircuit, with the
    nets that resistors under SHORT join into one."""
    ports, body = subcircuit(text)
    if tuple(ports) != PORTS:
        raise ArrayError(f"cdac ports {' '.join(ports)} are not {' '.join(PORTS)}")
    units, capacitors, same = [], [], {"0": "vss"}
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            if len(tokens) < 4 or tokens[3] != UNIT_MODEL:
                raise ArrayError(f"unknown element in the array: {line}")
            params = dict(t.lower().split("=", 1) for t in tokens[4:] if "=" in t)
            if set(params) - {"w", "l"}:
                raise ArrayError(f"unit with parameters other than w and l: {line}")
            units.append((tokens[1].lower(), tokens[2].lower(), spice_number(params["w"]), spice_number(params["l"])))
        elif kind == "c" and len(tokens) == 4:
            capacitors.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3])))
        elif kind == "r" and len(tokens) == 4 and not SHORT < spice_number(tokens[3]) < OPEN:
            if spice_number(tokens[3]) <= SHORT:
                a, b = sorted((tokens[1].lower(), tokens[2].lower()), key=lambda n: (n not in PORTS and n != "0", n))
                same[b] = a
        else:
            raise ArrayError(f"unknown element in the array: {line}")
    if not units:
        raise ArrayError("the array holds no unit capacitor")

    def net(name):
        seen = set()
        while name in same and name not in seen:
            seen.add(name)
            name = same[name]
        return name

    units = [(net(a), net(b), w, l) for a, b, w, l in units]
    capacitors = [(net(a), net(b), value) for a, b, value in capacitors]
    return units, capacitors


def from_netlist(text, unit, unit_size=(2.0, 2.0), rng=None):
    """Array of the netlist's units at the corner's unit capacitance, each unit with its own mismatch draw.

    Nets inside the cell (the extraction's substrate) float, so they are eliminated with no charge of their own:
        C_ports = C_pp - C_pi C_ii^-1 C_ip
    """
    units, capacitors = elements(text)
    named = {n for u in units for n in u[:2]} | {n for c in capacitors for n in c[:2]}
    nets = list(PORTS) + sorted(named - set(PORTS))
    index = {net: i for i, net in enumerate(nets)}
    maxwell = np.zeros((len(nets), len(nets)))

    def couple(a, b, value):
        i, j = index[a], index[b]
        if i != j:
            maxwell[[i, j], [i, j]] += value
            maxwell[i, j] -= value
            maxwell[j, i] -= value

    for top, bottom, w, l in units:
        if (w, l) != unit_size:
            raise ArrayError(f"unit of {w} x {l} um: the corner's unit was measured at {unit_size[0]} x {unit_size[1]} um")
        sigma = MATCHING / np.sqrt(w * l)
        couple(top, bottom, unit * (1.0 + sigma * rng.standard_normal()) if rng is not None else unit)
    for a, b, value in capacitors:
        couple(a, b, value)

    ports = np.arange(len(PORTS))
    inner = np.arange(len(PORTS), len(nets))
    reduced = maxwell[np.ix_(ports, ports)]
    if len(inner):
        coupling = maxwell[np.ix_(ports, inner)]
        reduced = reduced - coupling @ np.linalg.solve(maxwell[np.ix_(inner, inner)], coupling.T)

    tops = reduced[:2, :2]
    driven = -reduced[:2, 2 : 2 + len(DRIVEN)]
    plates = np.array([reduced[2 + side, 2 + side] - driven[side, side] for side in range(2)])
    if np.any(driven[[0, 1], [0, 1]] <= 0) or np.any(np.diag(tops) <= 0):
        raise ArrayError("a top plate has no sampling capacitor")
    return Array(tops, driven, plates)
