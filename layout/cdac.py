import argparse
import sys
from pathlib import Path

import gdstk

# LAYERS
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4, VIA4 = (71, 20), (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5), MET5: (72, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET4: (71, 16), MET5: (72, 16)}

# ARRAY
ROWS, COLS = 48, 42  # interior units, both sides; the dummy ring adds one all round
PITCH_X = 3.5  # capm.11: 1.34 from a capm to the next plate's metal3, plus the 0.14 enclosure
PITCH_Y = 3.75  # as across, plus the 0.405 apron under the capm that holds the via2
UNIT = 2.0  # cap_mim_m3_1, 2 x 2 um

# UNIT CELL, relative to the capm's lower left corner
PLATE = (-0.14, -0.405, 2.14, 2.14)  # metal3 bottom plate
VIA3_AT = [(0.6, 0.6), (1.2, 0.6), (0.6, 1.2), (1.2, 1.2)]  # 0.2 um cuts on the capm
STRAP_Y = (0.4, 1.6)  # metal4 top-plate strap, 1.2 um so that a via4 fits on it
# metal4 vss line between rows: each strap then faces vss on both sides, as the edge rows face the ring
GUARD_Y = (2.375, 3.375)
VIA2_BOX = (0.9, -0.34, 1.1, -0.14)  # Magic grows the cut by 0.04 and wants 0.1 to the capm
STUB = (0.0, -0.38, 2.0, 0.34)  # metal2 across every track of the column
VIA1_Y = (0.1, 0.25)  # under the capm, clear of the via2
# metal2 vss over the tracks between rows, and down every gap between columns, so that neither
# an x strap nor a capm edge sees a track; 0.3 um from the stubs, which would gain 0.3 fF each at 0.14
SHIELD_Y = (1.9, PITCH_Y - 0.68)
STRIP_X = (2.3, PITCH_X - 0.3)

# TRACKS, metal1 down each column under the plates, one slot a net
SLOTS = 5  # vss, two nets of each side
TRACK_W = 0.14  # widened to a 0.26 x 0.32 pad at each via1
SLOT_PITCH = 0.4

# SPINES, metal2 along the top and bottom edges; BARS, metal1 up the sides
SPINE_W = {"sp": 1.0, "sn": 1.0, "p8": 1.0, "n8": 1.0, "p7": 0.6, "n7": 0.6}  # the widest where the most charge flows
WIRE_W = 0.3
WIRE_SPACE = 0.2
STRAP_GAP = 0.3  # metal4 spacing where an x strap meets a ring strap
VIA4_SIZE, VIA4_M4, VIA4_M5 = 0.8, 0.19, 0.31
MET5_W = 1.6
VSS_PLANE_IN = 0.6  # metal4 vss plane's inner edge, outside the ring's capm

UNITS = {"s": 496, "8": 256, "7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "d": 1}

# Half-column pairs that mix classes, per side and half-column, smallest first (nearest the centre row).
# Each pair is a half-column and its image under a half turn about the array's centre.
MIXED = {
    18: [("5", 4), ("6", 8)],
    19: [("2", 2), ("s", 10)],
    20: [("0", 1), ("7", 11)],  # bit 0 here, the side's dummy at its image
    21: [("1", 1), ("8", 11)],
    22: [("3", 4), ("4", 8)],
    23: [("8", 2), ("s", 10)],
    24: [("7", 5), ("8", 7)],
}
FULL = {"s": 19, "8": 9, "7": 4, "6": 2, "5": 1}  # half-column pairs of one class


def net_of(side, cls):
    if cls == "d":
        return "vss"
    if cls == "s":
        return "s" + side
    return side + cls


def side_of_row(r):
    # rows p n n p: each side is symmetric about the centre, and a half turn keeps a row's side
    return "p" if r % 4 in (0, 3) else "n"


def full_columns():
    columns = sorted((c for c in range(COLS) if c not in MIXED), key=lambda c: (abs(c - (COLS - 1) / 2), c))
    total = sum(FULL.values())
    given = {cls: 0 for cls in FULL}
    out = {}
    for i, c in enumerate(columns):
        cls = max(FULL, key=lambda k: (FULL[k] * (i + 1) / total - given[k], FULL[k]))
        given[cls] += 1
        out[c] = [(cls, ROWS // 4)]
    return out


def placement():
    """(r, c) -> (side, class) for every interior unit."""
    pairs = dict(full_columns())
    pairs.update(MIXED)
    half = ROWS // 2
    centre = (ROWS - 1) / 2
    place = {}
    for c, content in pairs.items():
        for side in "pn":
            rows = sorted((r for r in range(half) if side_of_row(r) == side), key=lambda r: abs(r - centre))
            order = [cls for cls, count in content for _ in range(count)]
            assert len(order) == len(rows), (c, side)
            for r, cls in zip(rows, order):
                place[(r, c)] = (side, cls)
                place[(ROWS - 1 - r, COLS - 1 - c)] = (side, "d" if cls == "0" else cls)
    return place


def check(place):
    count = {}
    moment = {}
    for (r, c), (side, cls) in place.items():
        key = (side, cls)
        count[key] = count.get(key, 0) + 1
        m = moment.setdefault(key, [0.0, 0.0])
        m[0] += r - (ROWS - 1) / 2
        m[1] += c - (COLS - 1) / 2
    for side in "pn":
        for cls, units in UNITS.items():
            assert count[(side, cls)] == units, (side, cls, count[(side, cls)])
            if cls not in ("0", "d"):
                assert moment[(side, cls)] == [0.0, 0.0], (side, cls, moment[(side, cls)])


def slots(place):
    """(c, half) -> {net: slot}; slot 0 is vss in every column."""
    table = {}
    for (r, c), (side, cls) in place.items():
        half = 0 if r < ROWS // 2 else 1
        nets = table.setdefault((c, half), {"vss": 0})
        net = net_of(side, cls)
        if net not in nets:
            # sides swap slots from column to column, so that neither sits always by the vss track
            first = 1 if (side == "p") == (c % 2 == 0) else 3
            taken = set(nets.values())
            nets[net] = first if first not in taken else first + 1
    for nets in table.values():
        assert max(nets.values()) < SLOTS
    return table


# DRAWING
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x, y, x + size, y + size)


def tap(cell, x, y):
    """via1 with its metal1 pad"""
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def port(cell, layer, name, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    lay, text = LABEL[layer]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=lay, texttype=text))


def origin(row, col):
    """Capm corner of a unit on the full grid (ring included)."""
    return col * PITCH_X, row * PITCH_Y


def track_x(col, slot):
    x, _ = origin(0, col)
    return x + 0.2 + slot * SLOT_PITCH


def draw_unit(cell, row, col, slot):
    x, y = origin(row, col)
    box(cell, CAPM, x, y, x + UNIT, y + UNIT)
    box(cell, MET3, x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])
    for dx, dy in VIA3_AT:
        square(cell, VIA3, x + dx, y + dy, 0.2)
    box(cell, VIA2, x + VIA2_BOX[0], y + VIA2_BOX[1], x + VIA2_BOX[2], y + VIA2_BOX[3])
    box(cell, MET2, x + STUB[0], y + STUB[1], x + STUB[2], y + STUB[3])
    tap(cell, track_x(col, slot), y + (VIA1_Y[0] + VIA1_Y[1]) / 2)


def build(gds_path):
    place = placement()
    check(place)
    table = slots(place)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell("cdac")

    full_rows, full_cols = ROWS + 2, COLS + 2
    left_strap = origin(0, 1)[0] - (PITCH_X - UNIT) + STRAP_GAP  # x strap reaches into the gap by the ring
    right_strap = origin(0, full_cols - 1)[0] - STRAP_GAP

    # UNITS AND TRACK TAPS
    # taps[(column, half, slot, net)] = y of each unit on that track
    taps = {}
    for row in range(full_rows):
        for col in range(full_cols):
            r, c = row - 1, col - 1
            if 0 <= r < ROWS and 0 <= c < COLS:
                side, cls = place[(r, c)]
                net = net_of(side, cls)
                half = 0 if r < ROWS // 2 else 1
                slot = table[(c, half)][net]
            else:
                net, half, slot = "vss", None, 0
            draw_unit(cell, row, col, slot)
            if net != "vss":
                _, y = origin(row, col)
                taps.setdefault((col, half, slot, net), []).append(y)

    # TOP-PLATE STRAPS
    ring_left_end = origin(0, 0)[0] + UNIT
    ring_right_start = origin(0, full_cols - 1)[0]
    left_plane = origin(0, 0)[0] - VSS_PLANE_IN
    right_plane = origin(0, full_cols - 1)[0] + UNIT + VSS_PLANE_IN
    for row in range(full_rows):
        _, y = origin(row, 0)
        if row in (0, full_rows - 1):
            box(cell, MET4, left_plane, y + STRAP_Y[0], right_plane, y + STRAP_Y[1])
            continue
        box(cell, MET4, left_plane, y + STRAP_Y[0], ring_left_end, y + STRAP_Y[1])
        box(cell, MET4, ring_right_start, y + STRAP_Y[0], right_plane, y + STRAP_Y[1])
        box(cell, MET4, left_strap, y + STRAP_Y[0], right_strap, y + STRAP_Y[1])
    for row in range(full_rows - 1):
        _, y = origin(row, 0)
        box(cell, MET4, left_plane, y + GUARD_Y[0], right_plane, y + GUARD_Y[1])

    # X EXITS: via4 in the gap beside the ring, metal5 over the ring to each side's spine
    array_bottom = origin(0, 0)[1] + PLATE[1]
    array_top = origin(full_rows - 1, 0)[1] + PLATE[3]
    x_spine = {}
    for row in range(1, full_rows - 1):
        side = side_of_row(row - 1)
        _, y = origin(row, 0)
        ymid = y + (STRAP_Y[0] + STRAP_Y[1]) / 2
        if side == "p":
            vx = left_strap + VIA4_M4
        else:
            vx = right_strap - VIA4_M4 - VIA4_SIZE
        square(cell, VIA4, vx, ymid - VIA4_SIZE / 2, VIA4_SIZE)
        x_spine.setdefault(side, []).append((vx, ymid))

    # BOTTOM-PLATE TRACKS
    # nets that leave each half through its edge's spines, in spine order from the array out
    spine_nets = {}
    for (col, half, slot, net) in taps:
        spine_nets.setdefault(half, set()).add(net)
    # sides alternate so that p and n nets reach equally far
    order = lambda net: (-9, net[1]) if net[0] == "s" else (-int(net[1]), net[0])

    def spine_rows(half):
        nets = ["vss"] + sorted(spine_nets[half], key=order)
        out = {}
        if half == 0:
            edge = array_bottom - 0.6
            for net in nets:
                w = SPINE_W.get(net, WIRE_W)
                out[net] = (edge - w, edge)
                edge -= w + WIRE_SPACE
        else:
            edge = array_top + 0.6
            for net in nets:
                w = SPINE_W.get(net, WIRE_W)
                out[net] = (edge, edge + w)
                edge += w + WIRE_SPACE
        return out

    spines = {0: spine_rows(0), 1: spine_rows(1)}
    reach = {}  # (half, net) -> x span of the tracks that land on its spine

    def track(col, slot, half, net, far):
        tx = track_x(col, slot)
        y0, y1 = spines[half][net]
        yc = (y0 + y1) / 2
        if half == 0:
            box(cell, MET1, tx - TRACK_W / 2, yc, tx + TRACK_W / 2, far)
        else:
            box(cell, MET1, tx - TRACK_W / 2, far, tx + TRACK_W / 2, yc)
        tap(cell, tx, yc)
        span = reach.setdefault((half, net), [tx, tx])
        span[0], span[1] = min(span[0], tx), max(span[1], tx)

    for (col, half, slot, net), ys in sorted(taps.items()):
        if half == 0:
            track(col, slot, half, net, max(ys) + VIA1_Y[1])
        else:
            track(col, slot, half, net, min(ys) + VIA1_Y[0])

    # vss tracks: every column, edge to edge, tapped by the shield between every two rows
    for col in range(full_cols):
        middle = origin(full_rows // 2, col)[1]
        track(col, 0, 0, "vss", middle)
        track(col, 0, 1, "vss", middle)
        x, _ = origin(0, col)
        for row in range(full_rows - 1):
            _, y = origin(row, col)
            box(cell, MET2, x + STRIP_X[1] - PITCH_X, y + SHIELD_Y[0], x + STRIP_X[0], y + SHIELD_Y[1])
            tap(cell, track_x(col, 0), y + (SHIELD_Y[0] + SHIELD_Y[1]) / 2)
        # strips end in the vss spines, which lie next to the array at both edges
        strips = [STRIP_X] + ([(STRIP_X[0] - PITCH_X, STRIP_X[1] - PITCH_X)] if col == 0 else [])
        for x0, x1 in strips:
            box(cell, MET2, x + x0, spines[0]["vss"][0], x + x1, spines[1]["vss"][1])

    # SIDE BARS: p nets on the left, n nets on the right, vss on both
    bar_nets = {"p": ["vss", "sp"] + [f"p{b}" for b in range(8, -1, -1)], "n": ["vss", "sn"] + [f"n{b}" for b in range(8, -1, -1)]}
    lowest = min(y0 for y0, _ in spines[0].values())
    highest = max(y1 for _, y1 in spines[1].values())
    foot = lowest - 1.6  # port labels and the vss strip below the spines
    bars = {}
    for side, nets in bar_nets.items():
        edge = left_plane - 0.4 if side == "p" else right_plane + 0.4
        for net in nets:
            w = SPINE_W.get(net, WIRE_W)
            if side == "p":
                bars[(side, net)] = (edge - w, edge)
                edge -= w + WIRE_SPACE
            else:
                bars[(side, net)] = (edge, edge + w)
                edge += w + WIRE_SPACE
    for (side, net), (x0, x1) in bars.items():
        box(cell, MET1, x0, foot, x1, highest + 0.1)
        cx = (x0 + x1) / 2
        for half in (0, 1):
            if (half, net) not in reach:
                continue
            y0, y1 = spines[half][net]
            xs = reach[(half, net)]
            if side == "p":
                box(cell, MET2, x0 - 0.1, y0, xs[1] + 0.16, y1)
            else:
                box(cell, MET2, xs[0] - 0.16, y0, x1 + 0.1, y1)
            tap(cell, cx, (y0 + y1) / 2)
        if net != "vss":
            port(cell, MET1, net, x0, foot, x1, foot + 0.5)

    # VSS PLANES ON METAL4, over the bars so that the metal5 x exits see only vss
    outer_left = min(x0 for x0, _ in bars.values()) - 0.6
    outer_right = max(x1 for _, x1 in bars.values()) + 0.6
    box(cell, MET4, outer_left, foot, left_plane, highest + 0.1)
    box(cell, MET4, right_plane, foot, outer_right, highest + 0.1)
    port(cell, MET4, "vss", outer_left, foot, left_plane, foot + 1.0)

    # vss strip on metal2 under the spines, to metal4 at both lower corners, far from every capm
    strip = (foot + 0.4, lowest - 0.3)
    box(cell, MET2, outer_left + 0.2, strip[0], outer_right - 0.2, strip[1])
    for (side, net), (x0, x1) in bars.items():
        if net == "vss":
            cx = (x0 + x1) / 2
            ym = (strip[0] + strip[1]) / 2
            tap(cell, cx, ym)
    for x0 in (outer_left + 0.2, outer_right - 1.0):
        y0 = strip[0]
        box(cell, MET3, x0, y0, x0 + 0.8, y0 + 0.8)
        for dx, dy in ((0.1, 0.1), (0.5, 0.1), (0.1, 0.5), (0.5, 0.5)):
            square(cell, VIA2, x0 + dx, y0 + dy, 0.2)
            square(cell, VIA3, x0 + dx, y0 + dy, 0.2)

    # METAL5 X SPINES over the vss planes, with a stub to each row's via4
    top = max(ym for vias in x_spine.values() for _, ym in vias) + MET5_W / 2
    for side, vias in x_spine.items():
        if side == "p":
            sx0, sx1 = outer_left, outer_left + 3.0
        else:
            sx0, sx1 = outer_right - 3.0, outer_right
        for vx, ym in vias:
            if side == "p":
                box(cell, MET5, sx0, ym - MET5_W / 2, vx + VIA4_SIZE + VIA4_M5, ym + MET5_W / 2)
            else:
                box(cell, MET5, vx - VIA4_M5, ym - MET5_W / 2, sx1, ym + MET5_W / 2)
        box(cell, MET5, sx0, foot, sx1, top)
        port(cell, MET5, "x" + side, sx0, foot, sx1, foot + 2.0)

    lib.write_gds(str(gds_path))
    return place


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the unit-capacitor array of the DAC core.")
    parser.add_argument("--out", default="build/layout/cdac.gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
