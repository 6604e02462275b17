#!/usr/bin/env python3
"""Draw gouri_iarray, GOURI's 64 cascoded current cells, into a GDS file.

Usage: $PYTHON_EXE layout/gouri_iarray.py [OUT]   (default: build/layout/gouri_iarray.gds)
"""
import math
import os
import re
import sys

import numpy as np
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
from gen_iarray import NCELL, NUNIT, SRC_W, SRC_L, CAS_W, CAS_L  # noqa: E402

# placement, top row first: a number is a source unit of that cell with its gate on
# VB_SRC, "N/VSS" one with its gate on VSS, "--" a dummy (gate, drain and source on VSS)
PLACEMENT = """
-- -- -- -- -- -- -- -- -- --
--  0 12 40 48 49 41 13  1 --
--  2 18 44 56 57 45 19  3 --
--  4 24 52 60 59 53 25  5 --
--  6 33 59 48 47 60 34  7 --
--  8 42 61 39 38 58 43  9 --
-- 10 46 51 35 34 50 47 11 --
-- 14 50 41 29 28 40 51 15 --
-- 16 54 37 25 24 36 55 17 --
-- 20 58 33 18 17 32 61 21 --
-- 22 62 31 11 10 30 62 23 --
-- 26 57 27  9  8 26 56 27 --
-- 28 55 23  7  6 22 54 29 --
-- 30 53 21  5  4 20 52 31 --
-- 32 49 19  3  2 16 46 35 --
-- 36 45 15  1  0 14 44 37 --
-- 38 43 13 63 63 12 42 39 --
-- 39 42 12 63 63 13 43 38 --
-- 37 44 14  0  1 15 45 36 --
-- 35 46 16  2  3 19 49 32 --
-- 31 52 20  4  5 21 53 30 --
-- 29 54 22  6  7 23 55 28 --
-- 27 56 26  8  9 27 57 26 --
-- 23 62 30 10 11 31 62 22 --
-- 21 61 32 17 18 33 58 20 --
-- 17 55 36 24 25 37 54 16 --
-- 15 51 40 28 29 41 50 14 --
-- 11 47 50 34 35 51 46 10 --
--  9 43 58 38 39 61 42  8 --
--  7 34 60 47 48 59 33  6 --
--  5 25 53 59 60 52 24  4 --
--  3 19 45 57 56 44 18  2 --
--  1 13 41 49 48 40 12  0 --
-- -- -- -- -- -- -- -- -- --
"""

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# operating point for the rail estimate: 2 uA a cell, gm/Id at the cold corners
CELL_CURRENT = 2e-6
GM_ID = 12.8

# source unit: each end holds one licon column 0.06 from the gate
END = 0.29
UNIT_LENGTH = 2 * END + SRC_L
# 0.42 between units keeps a drain's met1 jog clear of the next unit's source
PITCH_X = round(UNIT_LENGTH + 0.42, 3)
# a row is the tap stripe, the diffusion, and the gate contact 0.19 above it
DIFF_Y0 = 0.70
DIFF_Y1 = DIFF_Y0 + SRC_W
PITCH_Y = round(DIFF_Y1 + 0.70, 3)
GATE_LICON = DIFF_Y1 + 0.19
SOURCE_VIA1, SOURCE_VIA2 = (1.00, 2.40), (1.50, 2.90)

# met2 drain tracks over the gates and met1 cell buses below the array, both at via pitch
TRACK_W, TRACK_PITCH = 0.26, 0.40
BUS_W, BUS_PITCH, BUS_TOP = 0.26, 0.40, -1.0
# cascodes spread over the array's width, so that each bus meets its cascode straight below
CAS_PITCH = 3.2


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gouri_iarray")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*ld) for name, ld in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, size, x0, x1, y0, y1, space):
        """Cuts of one size filling a box, centred, at least space apart."""
        nx = max(1, int((x1 - x0 + space) // (size + space) + 1e-9))
        ny = max(1, int((y1 - y0 + space) // (size + space) + 1e-9))
        sx = x0 + snap(((x1 - x0) - (nx * size + (nx - 1) * space)) / 2)
        sy = y0 + snap(((y1 - y0) - (ny * size + (ny - 1) * space)) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer]))


def contact_column(draw, x, y0, y1, via1=(), via2=()):
    """Licon, li1, mcon and met1 on one drain or source column (x: its diffusion's left edge).
    Returns the y spans of the met1 strip and of the li1 strip."""
    draw.cuts("licon", 0.17, x + 0.06, x + 0.23, y0 + 0.04, y1 - 0.04, 0.17)
    licons = int((y1 - y0 - 0.08 + 0.17) // 0.34)
    first = y0 + snap(((y1 - y0) - (licons * 0.34 - 0.17)) / 2)
    li0, li1 = first - 0.08, first + licons * 0.34 - 0.17 + 0.08
    draw.box("li1", x + 0.06, li0, x + 0.23, li1)
    mcons = int((li1 - li0 - 0.2 + 0.19) // 0.36)
    m0 = li0 + snap(((li1 - li0) - (mcons * 0.36 - 0.19)) / 2)
    for k in range(mcons):
        draw.box("mcon", x + 0.06, m0 + k * 0.36, x + 0.23, m0 + k * 0.36 + 0.17)
    strip = (m0 - 0.06, m0 + mcons * 0.36 - 0.19 + 0.06)
    draw.box("met1", x + 0.015, strip[0], x + 0.275, strip[1])
    for y in via1:
        draw.box("via", x + 0.07, y, x + 0.22, y + 0.15)
    for y in via2:
        draw.box("via2", x + 0.045, y, x + 0.245, y + 0.2)
    return strip, (li0, li1)


def parse_placement():
    rows = [line.split() for line in PLACEMENT.strip().splitlines()][::-1]
    sites = []
    for r, row in enumerate(rows):
        for c, token in enumerate(row):
            if token == "--":
                sites.append((c, r, None, "VSS"))
                continue
            cell, _, gate = token.partition("/")
            sites.append((c, r, int(cell), gate or "VB_SRC"))
    return len(rows[0]), len(rows), sites


def draw_source_unit(draw, x, y, gate, dummy):
    draw.box("diff", x, y + DIFF_Y0, x + UNIT_LENGTH, y + DIFF_Y1)
    draw.box("poly", x + END, y + DIFF_Y0 - 0.13, x + END + SRC_L, GATE_LICON + y + 0.25)
    source, source_li = contact_column(draw, x, y + DIFF_Y0, y + DIFF_Y1,
                                       via1=[y + v for v in SOURCE_VIA1], via2=[y + v for v in SOURCE_VIA2])
    draw.box("met2", x + 0.005, source[0], x + 0.285, source[1])
    _, drain_li = contact_column(draw, x + UNIT_LENGTH - END, y + DIFF_Y0, y + DIFF_Y1)

    # source li1 down to the row's tap
    draw.box("li1", x + 0.06, y + 0.04, x + 0.23, source_li[1])

    # gate contact along the top of the gate
    g0, g1 = x + END + 0.21, x + END + SRC_L - 0.21
    draw.cuts("licon", 0.17, g0, g1, y + GATE_LICON, y + GATE_LICON + 0.17, 0.83)
    if gate == "VSS":
        # gate tied to drain and source in li1, so LVS drops a dummy as a shorted device
        right = x + UNIT_LENGTH - 0.06 if dummy else g1
        draw.box("li1", x + 0.06, y + GATE_LICON - 0.08, right, y + GATE_LICON + 0.25)
        draw.box("li1", x + 0.06, source_li[1] - 0.1, x + 0.23, y + GATE_LICON)
        if dummy:
            draw.box("li1", x + UNIT_LENGTH - 0.23, drain_li[1] - 0.1, x + UNIT_LENGTH - 0.06,
                     y + GATE_LICON)
    else:
        draw.box("li1", g0, y + GATE_LICON - 0.08, g1, y + GATE_LICON + 0.25)
        draw.cuts("mcon", 0.17, g0, g1, y + GATE_LICON, y + GATE_LICON + 0.17, 1.83)


def build():
    draw = Drawing()
    columns, rows, sites = parse_placement()
    width = (columns - 1) * PITCH_X + UNIT_LENGTH
    height = rows * PITCH_Y

    # cascode row and the connection of each cell's bus to its cascode
    cas_x0 = snap((width - (NCELL - 1) * CAS_PITCH - (2 * END + CAS_L)) / 2)
    cascode_x = [snap(cas_x0 + i * CAS_PITCH) for i in range(NCELL)]
    connectors = [(x + 0.015, x + 0.275) for x in cascode_x]

    # drain track slots over each column's gates, clear of the connectors
    def slots(x):
        free, t = [], x + 0.45
        while t + TRACK_W <= x + UNIT_LENGTH - END + 0.01:
            if all(t + TRACK_W + 0.14 <= a or t >= b + 0.14 for a, b in connectors):
                free.append(snap(t))
            t += TRACK_PITCH
        return free

    units = {i: [] for i in range(NCELL)}
    tracks = {i: [] for i in range(NCELL)}
    active_rows = sorted({r for c, r, cell, _ in sites if cell is not None})
    column_slots = {}
    for c, r, cell, gate in sites:
        x, y = c * PITCH_X, r * PITCH_Y
        draw_source_unit(draw, x, y, gate, cell is None)
        if cell is None:
            continue
        units[cell].append((x + UNIT_LENGTH / 2, y + (DIFF_Y0 + DIFF_Y1) / 2, x + 0.145, y))
        if c not in column_slots:
            column_slots[c] = slots(x)
            if len(column_slots[c]) < len(active_rows):
                raise SystemExit(f"column {c}: {len(column_slots[c])} track slots for {len(active_rows)} rows")
        t = column_slots[c][active_rows.index(r)]
        jog = y + (DIFF_Y0 + DIFF_Y1) / 2
        draw.box("met1", t - 0.03, jog - 0.13, x + UNIT_LENGTH - 0.015, jog + 0.13)
        draw.box("via", t + 0.055, jog - 0.075, t + 0.205, jog + 0.075)
        tracks[cell].append((t, jog + 0.16))

    wrong = [i for i in range(NCELL) if len(units[i]) != NUNIT]
    if wrong:
        raise SystemExit(f"cells without {NUNIT} source units in the placement: {wrong}")

    # rows: tap, n implant, gate npc, and a VB_SRC rail fed from straps in both side columns
    strap = [snap(c * PITCH_X + UNIT_LENGTH / 2 - 0.3) for c in (0, columns - 1)]
    for r in range(rows):
        y = r * PITCH_Y
        draw.box("tap", -0.3, y, width + 0.3, y + 0.41)
        draw.box("psdm", -0.425, y - 0.125, width + 0.425, y + 0.535)
        draw.cuts("licon", 0.17, -0.3, width + 0.3, y + 0.12, y + 0.29, 0.83)
        draw.box("li1", -0.3, y + 0.04, width + 0.3, y + 0.37)
        draw.box("nsdm", -0.125, y + DIFF_Y0 - 0.125, width + 0.125, y + DIFF_Y1 + 0.125)
        draw.box("npc", 0, y + GATE_LICON - 0.1, width, y + GATE_LICON + 0.27)
        if r in active_rows:
            draw.box("met1", strap[0] - 0.1, y + GATE_LICON - 0.06, strap[1] + 0.7, y + GATE_LICON + 0.23)
            for s in strap:
                draw.cuts("via", 0.15, s + 0.1, s + 0.5, y + GATE_LICON + 0.01, y + GATE_LICON + 0.16, 0.17)
    for s in strap:
        draw.box("met2", s, active_rows[0] * PITCH_Y + GATE_LICON - 0.2, s + 0.6, height + 1.0)
    draw.label("met2", "VB_SRC", strap[0] + 0.3, height + 0.8)

    # cell buses and drain tracks
    cas_top = BUS_TOP - NCELL * BUS_PITCH - 1.5
    for i in range(NCELL):
        b1 = BUS_TOP - i * BUS_PITCH
        b0 = b1 - BUS_W
        xs = [t for t, _ in tracks[i]] + [connectors[i][0]]
        draw.box("met1", min(xs) - 0.03, b0, max(xs) + 0.29, b1)
        for t, top in tracks[i]:
            draw.box("met2", t, b0 - 0.03, t + TRACK_W, top)
            draw.box("via", t + 0.055, b0 + 0.055, t + 0.205, b0 + 0.205)
        a = connectors[i][0]
        draw.box("via", a + 0.055, b0 + 0.055, a + 0.205, b0 + 0.205)
        draw.box("met2", a, cas_top - 0.635, a + 0.26, b0 + 0.29)

    # cascodes: source up to the bus, drain down to the C pin, gate on the VB_CAS rail
    cas_y = cas_top - CAS_W
    cas_len = 2 * END + CAS_L
    for i, x in enumerate(cascode_x):
        draw.box("diff", x, cas_y, x + cas_len, cas_top)
        draw.box("poly", x + END, cas_y - 0.44, x + END + CAS_L, cas_top + 0.13)
        contact_column(draw, x, cas_y, cas_top, via1=(cas_top - 0.55,))
        contact_column(draw, x + cas_len - END, cas_y, cas_top, via1=(cas_y + 0.4,))
        gx = x + END + (CAS_L - 0.17) / 2
        draw.box("licon", gx, cas_y - 0.36, gx + 0.17, cas_y - 0.19)
        draw.box("li1", gx, cas_y - 0.46, gx + 0.17, cas_y - 0.09)
        draw.box("mcon", gx, cas_y - 0.36, gx + 0.17, cas_y - 0.19)
        d = x + cas_len - 0.275
        draw.box("met2", d, cas_y - 2.4, d + 0.26, cas_y + 0.4 + 0.235)
        draw.label("met2", f"C{i}", d + 0.13, cas_y - 2.3)
    x0, x1 = cascode_x[0] - 1.0, cascode_x[-1] + cas_len + 1.0
    draw.box("nsdm", x0, cas_y - 0.125, x1, cas_top + 0.125)
    draw.box("npc", x0, cas_y - 0.46, x1, cas_y - 0.09)
    draw.box("met1", x0, cas_y - 0.42, x1, cas_y - 0.13)
    draw.label("met1", "VB_CAS", x0 + 0.2, cas_y - 0.275)

    # cascode tap, tied up to the VSS plane between the cascodes
    ty = cas_y - 1.40
    draw.box("tap", x0, ty, x1, ty + 0.41)
    draw.box("psdm", x0 - 0.125, ty - 0.125, x1 + 0.125, ty + 0.535)
    draw.cuts("licon", 0.17, x0, x1, ty + 0.12, ty + 0.29, 0.83)
    draw.box("li1", x0, ty + 0.04, x1, ty + 0.37)
    for x in cascode_x:
        p = x + cas_len + 0.55
        draw.box("mcon", p + 0.06, ty + 0.12, p + 0.23, ty + 0.29)
        draw.box("met1", p, ty + 0.07, p + 1.0, ty + 0.34)
        draw.box("via", p + 0.40, ty + 0.13, p + 0.55, ty + 0.28)
        draw.box("met2", p + 0.33, ty + 0.03, p + 1.0, ty + 0.38)
        draw.box("via2", p + 0.715, ty + 0.105, p + 0.915, ty + 0.305)

    # VSS plane over everything, fed at the array's centroid
    draw.box("met3", -0.5, ty - 0.2, width + 0.5, height + 0.2)
    cx = np.mean([u[0] for cell in units.values() for u in cell])
    cy = np.mean([u[1] for cell in units.values() for u in cell])
    draw.box("met4", cx - 2, cy - 2, cx + 2, cy + 2)
    draw.cuts("via3", 0.2, cx - 1.9, cx + 1.9, cy - 1.9, cy + 1.9, 0.2)
    draw.label("met4", "VSS", cx, cy)

    return draw, units, (cx, cy)


def sheet_resistance(layer):
    """Highest sheet resistance (ohm/sq) of a metal in the kit's Magic extraction styles."""
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")
    with open(tech) as f:
        values = re.findall(rf"^\s*resist\s+\(all{layer}\)/\S+\s+(\d+)", f.read(), re.M)
    return max(int(v) for v in values) / 1000.0


def rail(draw, units, centre):
    """Source potentials of every cell from the drawn met3 plane.

    The plane is cut into squares of h a side, each a node joined to its neighbours by one
    sheet resistance; every source unit sinks its current at its via2 squares, and the
    squares under the via3 feed are held at 0 V. The stack under each source (via2, met2,
    via1, met1, contacts) is the same for every unit, so it moves no cell against another,
    and the li1 taps and the substrate, far higher in resistance, are left out."""
    rs = sheet_resistance("m3")
    # h divides both unit pitches, so every unit meets the grid alike
    h = 0.84
    plane = draw.region("met3").merged()
    box = plane.bbox()
    x0, y0 = math.floor(box.left * 0.001 / h) * h, math.floor(box.bottom * 0.001 / h) * h
    nx, ny = int((box.right * 0.001 - x0) / h) + 1, int((box.top * 0.001 - y0) / h) + 1
    inside = np.zeros((ny, nx), bool)
    xc, yc = x0 + (np.arange(nx) + 0.5) * h, y0 + (np.arange(ny) + 0.5) * h
    for piece in plane.decompose_trapezoids_to_region().each():
        b = piece.bbox()
        inside |= np.outer((yc > b.bottom * 0.001) & (yc < b.top * 0.001),
                           (xc > b.left * 0.001) & (xc < b.right * 0.001))
    sink = np.zeros((ny, nx))
    node = {}
    for cell, sites in units.items():
        for _, _, sx, sy in sites:
            for vy in SOURCE_VIA2:
                key = (int((sy + vy + 0.1 - y0) / h), int((sx - x0) / h))
                node.setdefault(cell, []).append(key)
                sink[key] += CELL_CURRENT / NUNIT / len(SOURCE_VIA2)
    fixed = np.zeros((ny, nx), bool)
    cj, ci = int((centre[1] - y0) / h), int((centre[0] - x0) / h)
    fixed[cj - 2:cj + 3, ci - 2:ci + 3] = True
    free = inside & ~fixed
    gx = (inside[:, 1:] & inside[:, :-1]) / rs
    gy = (inside[1:, :] & inside[:-1, :]) / rs

    def apply(v):
        out = np.zeros_like(v)
        d = gx * (v[:, 1:] - v[:, :-1])
        out[:, 1:] += d
        out[:, :-1] -= d
        d = gy * (v[1:, :] - v[:-1, :])
        out[1:, :] += d
        out[:-1, :] -= d
        return out * free

    # conjugate gradients over the free squares
    b = -sink * free
    v = np.zeros((ny, nx))
    r = b - apply(v)
    p = r.copy()
    rr = np.sum(r * r)
    stop = 1e-10 * math.sqrt(rr)
    for _ in range(20000):
        ap = apply(p)
        alpha = rr / np.sum(p * ap)
        v += alpha * p
        r -= alpha * ap
        new = np.sum(r * r)
        if math.sqrt(new) < stop:
            break
        p = r + (new / rr) * p
        rr = new
    cells = {cell: np.mean([v[k] for k in keys]) for cell, keys in node.items()}
    unit = [v[k] for keys in node.values() for k in keys]
    return rs, cells, max(unit) - min(unit)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/gouri_iarray.gds")
    draw, units, centre = build()
    size = draw.top.dbbox()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    draw.layout.write(out)
    print(f"gouri_iarray: {size.width():.2f} x {size.height():.2f} um, written to {out}")

    print("centroid error of each cell's four source units about the array centre (nm):")
    errors = []
    for cell in range(NCELL):
        dx = np.mean([u[0] for u in units[cell]]) - centre[0]
        dy = np.mean([u[1] for u in units[cell]]) - centre[1]
        errors.append(math.hypot(dx, dy) * 1000)
    for k in range(0, NCELL, 16):
        print("  " + " ".join(f"{k + j:2d}:{errors[k + j]:.0f}" for j in range(16)))

    rs, cells, unit_span = rail(draw, units, centre)
    total = NCELL * CELL_CURRENT
    span = max(cells.values()) - min(cells.values())
    print(f"VSS plane (met3, {rs * 1000:.0f} mohm/sq), {total * 1e6:.0f} uA fed at the centroid:")
    print(f"  largest source difference between two cells {span * 1e6:.2f} uV, "
          f"{span / total * 1000:.3f} mohm at {total * 1e6:.0f} uA "
          f"(between two single units {unit_span * 1e6:.2f} uV)")
    print(f"  systematic cell current spread {span * GM_ID * 100:.4f} % at gm/Id {GM_ID} /V")


if __name__ == "__main__":
    main()
