"""make size: device sizes from the gm/ID and on-resistance tables and the plan's budgets, written into the cells."""

import math
import re
import sys

import numpy as np

from .corners import ROOT, CORNERS
from .tables import LATCH_MISMATCH_LENGTH, MISMATCH_LENGTH, at_gm_id, load, load_mismatch, ron_w

VDD_MIN = CORNERS["ss_cold"]["vdd"]
VREFP = 1.2
UNIT_FF_HIGH = 11.24  # cap_mim_m3_1 2 x 2 um at cap high
CS_UNITS, SIDE_UNITS = 496, 1008


def ceil_to(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 3)


def interp_at(table, column, key, value):
    order = np.argsort(table[key])
    return float(np.interp(value, table[key][order], table[column][order]))


def narrowest_under(table, sigma_max):
    """Narrowest width from which every wider pair of a seeded mismatch table is under sigma_max.

    Each sigma comes from 48 seeds and so carries about 10 % of sampling error; requiring every wider
    width to pass keeps one lucky row from choosing the pair."""
    rows = sorted((float(w), float(s)) for w, s in table)
    for i, (w, sigma) in enumerate(rows):
        if all(s <= sigma_max for _, s in rows[i:]):
            return w, sigma
    raise RuntimeError(f"no pair in the mismatch table stays under {sigma_max:.2f} mV")


def top_reset():
    r = 400 / 2  # half the 400 ohm budget, for x rising while tracking
    w = ceil_to(ron_w("nfet_01v8", 0.15, VREFP, "ss_cold") / r, 0.5)
    return {"w_reset": (w, f"reset: {r:.0f} ohm at ss_cold with its gate at vrefp, from the on-resistance table, half the 400 ohm budget")}


def hold_sw():
    cs = CS_UNITS * UNIT_FF_HIGH * 1e-15
    r = 3e-9 / cs / 2  # half of Ron*Cs <= 3 ns
    w = ceil_to(ron_w("pfet_01v8_lvt", 0.35, VREFP, "ss_cold") / r, 1.0)
    return {"w_hold": (w, f"hold: lvt at 1.2 V of Vsg, {r:.0f} ohm at ss_cold, half of Ron*Cs = 3 ns with Cs 5.6 pF")}


def bootstrap():
    r = 500 / 2
    body = 1.5  # Ron rises with the source at 1.2 V in, against the table's source at vss
    w = ceil_to(ron_w("nfet_01v8_lvt", 0.15, VDD_MIN, "ss_cold") * body / r, 0.5)
    return {"w_switch": (w, f"switch: lvt, {r:.0f} ohm at ss_cold with 1.5x for body effect at 1.2 V in, half the 500 ohm budget")}


def wiring_ff(net):
    """Capacitance of a net's drawn wiring, from the extracted core's netlist."""
    path = ROOT / "build" / "extracted" / "cdac.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make core")
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C") and net in fields[1:3]:
            total += float(fields[3].rstrip("Ff"))
    return total * 1e15


def driver():
    # the MSB in series with the rest of its side, plus its drawn bottom-plate wiring
    wiring = wiring_ff("p8") * 1e-15
    bit = 256 * UNIT_FF_HIGH * 1e-15 * (1 - 256 / SIDE_UNITS) + wiring
    tau = 25e-9 / math.log(1024) / 2  # 1/4 LSB in 25 ns, half of it for the input edge and the wire
    r = tau / bit
    # both gates swing between vss and vrefp
    wn = ceil_to(ron_w("nfet_01v8", 0.15, VREFP, "ss_cold") / r, 0.5)
    wp = ceil_to(ron_w("pfet_01v8", 0.15, VREFP, "ss_cold") / r, 0.5)
    reason = (f"{r:.0f} ohm into the 256-unit bit ({bit * 1e12:.2f} pF with {wiring * 1e12:.2f} pF of drawn wiring) "
              f"at ss_cold, gate at vrefp: 1/4 LSB in 25 ns with half the time spare")
    return {"wn_msb": (wn, f"MSB pull-down: {reason}"), "wp_msb": (wp, f"MSB pull-up from vrefp: {reason}")}


# PREAMPLIFIER
# The cell is typed in equal NMOS units: the host's 10 uA into PREAMP_BIAS_UNITS of them sets the unit
# current, a branch is PREAMP_SPLIT units' worth, its load carries one and PREAMP_SPLIT - 1 sources the rest.
IBIAS = 10e-6
PREAMP_BIAS_UNITS = 9
PREAMP_SPLIT = 16
PREAMP_BRANCH = IBIAS / PREAMP_BIAS_UNITS * PREAMP_SPLIT
PREAMP_GAIN = 7.0  # before the output conductances, which take about a sixth at fs_hot (headroom bench)
LOAD_LENGTH = 1.0
X_MIN = 0.14  # low end of the conversion common mode
# The pair at fs_hot and x = 0.14 V, from the headroom bench. The output level binds there; the tables' 4 um,
# body-at-source pair reads its Vsg 0.2 V low, so the pair's own figures are used.
PAIR_VSG_FS, PAIR_VDSAT_FS = 0.539, 0.161
PAIR_MARGIN = 0.1


def preamp():
    # the plan's 2 mV preamplifier sigma, with 1 mV rss left for the long-channel loads and sources
    sigma_pair = math.sqrt(2.0 ** 2 - 1.0 ** 2)
    length = MISMATCH_LENGTH
    w_pair, sigma_found = narrowest_under(load_mismatch(length, "tt"), sigma_pair)

    # the load's Vgs at fs_hot may reach the pair's drain limit less the margin
    out_max = X_MIN + PAIR_VSG_FS - PAIR_VDSAT_FS - PAIR_MARGIN
    diode = load("nfet_01v8_lvt", LOAD_LENGTH, "fs_hot")
    gm_id_load = interp_at(diode, "gm_id", "vgs", out_max)
    pair = load("pfet_01v8_lvt", length, "fs_hot")
    gm_id_pair = interp_at(pair, "gm_id", "id_per_w", PREAMP_BRANCH / w_pair)

    # gain = split x (gm/ID of the pair) / (gm/ID of the load), both near weak inversion
    split = 2 * math.ceil(PREAMP_GAIN * gm_id_load / gm_id_pair / 2)
    if split != PREAMP_SPLIT:
        raise RuntimeError(f"the preamplifier needs a split of {split} for gain {PREAMP_GAIN:g} at fs_hot, "
                           f"and the cell is typed for {PREAMP_SPLIT}: retype its units and PREAMP_SPLIT")
    i_load = PREAMP_BRANCH / split
    w_load = ceil_to(i_load / interp_at(diode, "id_per_w", "vgs", out_max), 2.0)
    return {
        "pair_w": (w_pair, f"pair: lvt at l={length:g}, narrowest in the mismatch table under {sigma_pair:.2f} mV: {sigma_found:.2f} mV threshold sigma"),
        "load_w": (w_load, f"loads: lvt diodes at {i_load * 1e6:.2f} uA, 1/{split} of the branch, gm/ID {gm_id_load:.1f} against the pair's "
                           f"{gm_id_pair:.1f} at fs_hot: gain {split * gm_id_pair / gm_id_load:.1f}; Vgs there under {out_max:.3f} V leaves the pair "
                           f"{PAIR_MARGIN * 1000:.0f} mV at x = {X_MIN} V"),
        "load_l": (LOAD_LENGTH, "load length: that of the table the loads are sized from"),
    }


# LATCH
# The tail is the pair's current source while it integrates. As a switch it left the pair at gm/ID near 2 at
# ff_hot, inputs at 0.37 V: the current-factor mismatch over that overdrive, and the cross-coupled pairs over an
# integration gain of 3, took the latch's sigma to 9.9 mV. Over 21 paired samples at ff_hot, tails for gm/ID 3,
# 7 and 9 at tt gave 9.6, 6.9 and 6.5 mV, and 2.8, 5.8 and 8.0 ns for 3 mV at ss_cold.
LATCH_GM_ID = 7.0
LATCH_TAIL_LENGTH = 1.0
VDD_TT = CORNERS["tt"]["vdd"]


def latch():
    # the plan's 9 mV latch sigma: 7 mV for the input pair leaves 5.7 mV rss for the cross-coupled pairs
    sigma_pair = 7.0
    length = LATCH_MISMATCH_LENGTH
    w_pair, sigma_found = narrowest_under(load_mismatch(length, "tt"), sigma_pair)
    # the tail's current at tt, gate at vss, puts each side of the pair at LATCH_GM_ID
    density = at_gm_id("pfet_01v8_lvt", length, LATCH_GM_ID, "tt")["id_per_w"]
    current = 2 * w_pair * density
    tail = load("pfet_01v8", LATCH_TAIL_LENGTH, "tt")
    w_tail = max(ceil_to(current / interp_at(tail, "id_per_w", "vgs", VDD_TT), 0.01), 0.42)
    return {
        "input_w": (w_pair, f"input pair: lvt, as the inputs sit near 0.4 V; narrowest at l={length:g} in the mismatch table under {sigma_pair:.0f} mV: {sigma_found:.2f} mV threshold sigma"),
        "input_l": (length, "input pair length: that of the latch's mismatch table"),
        "tail_w": (w_tail, f"tail: the pair's current source, {current * 1e6:.1f} uA at tt with its gate at vss, gm/ID {LATCH_GM_ID:g} on each side"),
        "tail_l": (LATCH_TAIL_LENGTH, "tail length: that of the table the tail is sized from"),
    }


RULES = {"top_reset": top_reset, "hold_sw": hold_sw, "bootstrap": bootstrap, "driver": driver, "preamp": preamp, "latch": latch}

# Benches that need a cell's sizes outside the cell keep a copy between markers, written here from the cell.
BENCH_COPIES = {"benches/noise.sp": ("latch", ("input_w", "input_l", "tail_w", "tail_l"))}


def cell_params(text):
    """The .param values of a cell's size block."""
    start, end = text.index("* BEGIN SIZES\n"), text.index("* END SIZES")
    return dict(re.findall(r"^\.param (\w+)=(\S+)$", text[start:end], re.M))


def copy_block(text, cell, params):
    """A bench's copy of a cell's sizes, as .param lines prefixed with the cell's name."""
    start_mark, end_mark = f"* BEGIN {cell.upper()} SIZES\n", f"* END {cell.upper()} SIZES"
    start, end = text.index(start_mark) + len(start_mark), text.index(end_mark)
    lines = [f"* copied by make size from the {cell} cell; do not edit here\n"]
    lines += [f".param {cell}_{name}={params[name]}\n" for name in params]
    return text[:start] + "".join(lines) + text[end:]


def rewrite(text, sizes):
    """Replace ruled parameters and their reason lines inside the cell's size block."""
    start, end = text.index("* BEGIN SIZES\n"), text.index("* END SIZES")
    block = text[start:end].splitlines(keepends=True)
    for name, (value, reason) in sizes.items():
        pattern = re.compile(rf"^\.param {name}=")
        hits = [i for i, line in enumerate(block) if pattern.match(line)]
        if len(hits) != 1:
            raise RuntimeError(f"size block has {len(hits)} lines for {name}")
        i = hits[0]
        block[i] = f".param {name}={value:g}\n"
        if block[i - 1].startswith("* ") and not block[i - 1].startswith("* BEGIN"):
            block[i - 1] = f"* {reason}\n"
        else:
            block.insert(i, f"* {reason}\n")
    return text[:start] + "".join(block) + text[end:]


def main():
    # every rule reads its tables before any cell is written
    try:
        all_sizes = {cell: rule() for cell, rule in RULES.items()}
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, sizes in all_sizes.items():
        path = ROOT / "spice" / f"{cell}.spice"
        text = path.read_text()
        path.write_text(rewrite(text, sizes))
        for name, (value, reason) in sizes.items():
            print(f"{cell:10s} {name:10s} = {value:g}   ({reason})")
    for bench, (cell, names) in BENCH_COPIES.items():
        params = cell_params((ROOT / "spice" / f"{cell}.spice").read_text())
        path = ROOT / bench
        path.write_text(copy_block(path.read_text(), cell, {n: params[n] for n in names}))
        print(f"{bench}: {cell} sizes {', '.join(names)} copied")
    return 0


if __name__ == "__main__":
    sys.exit(main())
