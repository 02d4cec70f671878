# Pump core layout

import os
import klayout.db as db

target = globals().get("out", "build/gds/pump_core.gds")

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "nbulay": (32, 0), "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
layer = {name: ly.layer(*numbers) for name, numbers in LAYERS.items()}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def array(cell, name, x1, y1, x2, y2, size, space, inset_x, inset_y):
    # Fill the box with centred square cuts
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * inset_x + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * inset_y + space) / pitch + 1e-6))
    x0 = snap((x1 + x2 - nx * pitch + space) / 2)
    y0 = snap((y1 + y2 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(cell, x1, y1, x2, y2, lower, upper):
    # Stack vias over a box, with pads on every metal between
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        if CUTS[level] == "topvia1":
            array(cell, "topvia1", x1, y1, x2, y2, 0.42, 0.42, 0.42, 0.42)
        else:
            array(cell, CUTS[level], x1, y1, x2, y2, 0.19, 0.29, 0.05, 0.05)


def wire(cell, name, points, width):
    # Manhattan path with square ends
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, name, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def tap(cell, x1, y1, x2, y2, kind):
    # Contacted strip of Activ, pSD for a substrate tie
    box(cell, "activ", x1, y1, x2, y2)
    box(cell, "metal1", x1, y1, x2, y2)
    long_x = abs(x2 - x1) > abs(y2 - y1)
    array(cell, "cont", x1, y1, x2, y2, 0.16, 0.2, 0.15 if long_x else 0.07, 0.07 if long_x else 0.15)
    if kind == "p":
        box(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def ring(cell, x1, y1, x2, y2, width, kind):
    # Tap ring whose outer edge is the box
    tap(cell, x1, y1, x2, y1 + width, kind)
    tap(cell, x1, y2 - width, x2, y2, kind)
    tap(cell, x1, y1 + width, x1 + width, y2 - width, kind)
    tap(cell, x2 - width, y1 + width, x2, y2 - width, kind)


PCELLS = {"hvp": "pmosHV", "hvn": "nmosHV", "lvp": "pmos", "lvn": "nmos"}


def bboxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((poly.bbox().to_dtype(ly.dbu) for poly in region.each()), key=lambda b: b.left)


# Kit transistor with sources on a Metal1 bar below the channel, drains on a
# Metal2 bar above it and the gates joined by a contacted poly bar between.
class Mos:
    def __init__(self, cell, kind, w, l, x, y, ng=1, source=0.5, drain=0.5,
                 source_ext=(0.0, 0.0), gate_ext=(0.0, 0.0), drain_ext=(0.0, 0.0)):
        params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
        device = ly.create_cell(PCELLS[kind], "SG13_dev", params)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        strips = [b.moved(x, y) for b in bboxes(device, "metal1")]
        gates = [b.moved(x, y) for b in bboxes(device, "poly")]
        active = db.DBox()
        for b in bboxes(device, "activ"):
            active += b.moved(x, y)
        self.active = active
        gate_top = max(g.top for g in gates)
        top = max(gate_top, max(s.top for s in strips) + 0.16)

        # Sources down to a Metal1 bar
        sources = strips[0::2]
        for s in sources:
            box(cell, "metal1", s.left, active.bottom - 0.25, s.right, s.bottom + 0.1)
        self.source = db.DBox(snap(sources[0].left - source_ext[0]), snap(active.bottom - 0.25 - source),
                              snap(sources[-1].right + source_ext[1]), snap(active.bottom - 0.25))
        box(cell, "metal1", *self.box4(self.source))

        # Gates joined by a poly bar with contacts
        left = min(g.left for g in gates)
        right = max(g.right for g in gates)
        if right - left < 0.3:
            centre = (left + right) / 2
            left, right = centre - 0.15, centre + 0.15
        box(cell, "poly", left, gate_top - 0.02, right, top + 0.3)
        array(cell, "cont", left, top, right, top + 0.3, 0.16, 0.2, 0.07, 0.07)
        self.gate = db.DBox(snap(left - gate_ext[0]), snap(top + 0.02),
                            snap(right + gate_ext[1]), snap(top + 0.28))
        box(cell, "metal1", *self.box4(self.gate))

        # Drains up to a Metal2 bar
        drains = strips[1::2]
        bar = self.gate.top + 0.3
        for d in drains:
            xc = (d.left + d.right) / 2
            box(cell, "metal1", xc - 0.145, d.bottom - 0.06, xc + 0.145, d.top)
            array(cell, "via1", xc - 0.145, d.bottom, xc + 0.145, d.top, 0.19, 0.29, 0.05, 0.05)
            box(cell, "metal2", xc - 0.145, d.bottom, xc + 0.145, bar + 0.1)
        first = (drains[0].left + drains[0].right) / 2
        last = (drains[-1].left + drains[-1].right) / 2
        self.drain = db.DBox(snap(first - 0.145 - drain_ext[0]), snap(bar),
                             snap(last + 0.145 + drain_ext[1]), snap(bar + drain))
        box(cell, "metal2", *self.box4(self.drain))
        self.top = self.drain.top

    @staticmethod
    def box4(b):
        return b.left, b.bottom, b.right, b.top


def cmim(cell, side, x, y):
    # MIM capacitor with its lower left MIM corner at (x, y)
    device = ly.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
    return db.DBox(x, y, x + side, y + side)


nwells = {}
holes = {}


junctions = []


def well(cell, x1, y1, x2, y2, net=None):
    # NWell with a tie ring 0.62 inside its edge
    nwells.setdefault(cell.name, db.Region()).insert(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    junctions.append((cell.name, "nwell", net, db.DBox(x1, y1, x2, y2)))
    ring(cell, x1 + 0.62, y1 + 0.62, x2 - 0.62, y2 - 0.62, 0.36, "n")


def isolated(cell, x1, y1, x2, y2, net=None):
    # Isolated p-well: a hole in the NWell over nBuLay, which reaches 1 um under the NWell
    holes.setdefault(cell.name, db.Region()).insert(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    junctions.append((cell.name, "pwell", net, db.DBox(x1, y1, x2, y2)))
    box(cell, "nbulay", x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)


def finish_wells(cell):
    region = nwells.get(cell.name, db.Region()) - holes.get(cell.name, db.Region())
    cell.shapes(layer["nwell"]).insert(region.merged())


def up(cell, x, bar, lane, width, lower):
    # Metal2 riser from a device bar to a Metal3 lane
    x1, x2 = x - width / 2, x + width / 2
    if lower == "metal1":
        via(cell, x1, bar.bottom, x2, bar.top, "metal1", "metal2")
    top, bottom = max(lane), min(lane)
    if bottom > bar.top:
        box(cell, "metal2", x1, bar.bottom, x2, top)
    else:
        box(cell, "metal2", x1, bottom, x2, bar.top)
    via(cell, x1, bottom, x2, top, "metal2", "metal3")


def lane(cell, span, x1, x2):
    box(cell, "metal3", x1, span[0], x2, span[1])


def label(cell, name, text, x, y):
    # Port text and pin on the given metal
    number = LAYERS[name][0]
    cell.shapes(ly.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))
    cell.shapes(ly.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# Main branch, drawn right of the axis; the left one is its mirror image
ROW = dict(bottom=0.0, well=1.24, base=3.8, well_top=13.48, top=14.72)
NARROW = [(15.4 + 0.9 * i, 15.8 + 0.9 * i) for i in range(7)]
N2, N1, VOUT = (21.8, 25.8), (26.4, 30.4), (31.0, 35.0)


def guard(cell, xs, y1, y2):
    # Substrate tie bars: full rows above and below, posts at xs between
    tap(cell, xs[0], y1, xs[-1] + 0.6, y1 + 0.6, "p")
    tap(cell, xs[0], y2 - 0.6, xs[-1] + 0.6, y2, "p")
    for x in xs:
        tap(cell, x, y1 + 0.6, x + 0.6, y2 - 0.6, "p")


def source_riser(device, width):
    return device.active.left - 0.35 - width / 2


def gate_riser(device):
    return device.active.right + 0.55


def hole_nmos(cell, x, w, body):
    # n-channel device with its body tie left of the source, in an isolated p-well
    # Keep the tie 0.3 um from the source: Magic draws p-well only around diffusion,
    # and a wider gap leaves the body of the device floating in its extraction.
    yb = ROW["base"]
    device = Mos(cell, "hvn", w, 0.45, x + 1.52, yb, source=1.0, source_ext=(0.97, 0.0), gate_ext=(0.0, 0.75))
    tap(cell, x + 0.62, yb, x + 1.22, yb + min(w, 2.0), "p")
    box(cell, "metal1", x + 0.62, device.source.top - 0.1, x + 1.22, yb + 0.1)
    isolated(cell, x, yb - 0.62, device.active.right + 0.62, yb + w + 0.62, body)
    return device


def main_branch():
    cell = ly.create_cell("pump_branch")
    base = ROW["base"]
    L1, L2, L3, L4, L5, L6, L7 = NARROW
    guard(cell, [2.5, 31.14, 44.74, 61.5, 66.26], ROW["bottom"], ROW["top"])
    tap(cell, 0.0, 0.0, 2.5, 0.6, "p")
    box(cell, "tgo", 2.0, -0.5, 67.3, 15.2)

    # Output group in the VWELL well, with the two isolated n-channel devices
    well(cell, 3.74, ROW["well"], 30.5, ROW["well_top"], "vwell")
    mcn = hole_nmos(cell, 5.34, 2, "gx")
    gn = hole_nmos(cell, 10.41, 4, "n1")
    gp = Mos(cell, "hvp", 8, 0.4, 15.08, base, source=1.0, source_ext=(0.8, 0), gate_ext=(0, 0.75))
    mo = Mos(cell, "hvp", 40, 0.4, 18.66, base, ng=8, source=1.0, drain=1.0,
             source_ext=(1.4, 0), gate_ext=(0, 0.75))

    # Stage-2 input group in the AN2 well
    well(cell, 32.38, ROW["well"], 44.1, ROW["well_top"], "w2")
    mcp = Mos(cell, "hvp", 2, 0.4, 34.76, base, source=1.0, source_ext=(0.8, 0), gate_ext=(0, 0.75))
    mi = Mos(cell, "hvp", 20, 0.4, 38.64, base, ng=4, source=1.0, drain=1.0,
             source_ext=(1.4, 0), gate_ext=(0, 0.75))

    # Precharge group in the AN1 well
    well(cell, 45.98, ROW["well"], 60.86, ROW["well_top"], "w1")
    mb = Mos(cell, "hvp", 2, 0.4, 48.36, base, source=1.0, source_ext=(0.8, 0), gate_ext=(0, 0.75))
    mpc = Mos(cell, "hvp", 40, 0.4, 51.94, base, ng=8, source=1.0, drain=1.0,
              source_ext=(1.4, 0), gate_ext=(0, 0.75))

    # Gate pull-down on the substrate, its source on the guard
    mnd = Mos(cell, "hvn", 4, 0.45, 63.5, base, source=1.0, source_ext=(2.07, 0), gate_ext=(0, 0.75))
    finish_wells(cell)

    # Risers of the narrow nets
    up(cell, 6.26, mcn.source, L6, 0.4, "metal1")
    up(cell, gate_riser(gn), gn.gate, L1, 0.4, "metal1")
    up(cell, gate_riser(gp), gp.gate, L1, 0.4, "metal1")
    up(cell, source_riser(gp, 0.4), gp.source, L2, 0.4, "metal1")
    for device in (mcn, mcp):
        up(cell, device.drain.center().x, device.drain, L3, 0.4, "metal2")
    up(cell, gate_riser(mi), mi.gate, L3, 0.4, "metal1")
    for device in (gn, gp):
        up(cell, device.drain.center().x, device.drain, L4, 0.4, "metal2")
    up(cell, gate_riser(mo), mo.gate, L4, 0.4, "metal1")
    up(cell, source_riser(mb, 0.4), mb.source, L7, 0.4, "metal1")
    up(cell, gate_riser(mpc), mpc.gate, L7, 0.4, "metal1")
    up(cell, mnd.drain.center().x, mnd.drain, L7, 0.4, "metal2")
    up(cell, gate_riser(mb), mb.gate, L2, 0.4, "metal1")
    up(cell, gate_riser(mnd), mnd.gate, L2, 0.4, "metal1")
    up(cell, source_riser(mpc, 1.0), mpc.source, L3, 1.0, "metal1")

    # Well ties go down in Metal4 to the auxiliary pump
    for x in (4.6, 43.25, 59.8):
        via(cell, x - 0.2, ROW["well"] + 0.62, x + 0.2, ROW["well"] + 0.98, "metal1", "metal4")

    lane(cell, L1, 0.5, gate_riser(gp) + 0.2)
    lane(cell, L2, 0.5, source_riser(gp, 0.4) + 0.2)
    lane(cell, L3, mcn.drain.center().x - 0.2, gate_riser(mi) + 0.2)
    lane(cell, L4, gn.drain.center().x - 0.2, gate_riser(mo) + 0.2)
    lane(cell, L6, 0.2, 6.46)
    lane(cell, L7, 0.2, mnd.drain.center().x + 0.2)
    lane(cell, L2, gate_riser(mb) - 0.2, 66.86)
    lane(cell, L3, source_riser(mpc, 1.0) - 0.5, 66.86)

    # Risers of the wide nets
    up(cell, gate_riser(mcn), mcn.gate, N1, 0.4, "metal1")
    up(cell, gn.source.left + 0.3, gn.source, N1, 0.4, "metal1")
    up(cell, gate_riser(mcp), mcp.gate, N1, 0.4, "metal1")
    up(cell, source_riser(mi, 1.0), mi.source, N1, 1.0, "metal1")
    up(cell, mb.drain.center().x, mb.drain, N1, 0.4, "metal2")
    for x in (mpc.drain.left + 0.6, mpc.drain.right - 0.6):
        up(cell, x, mpc.drain, N1, 1.0, "metal2")
    up(cell, source_riser(mo, 1.0), mo.source, N2, 1.0, "metal1")
    up(cell, source_riser(mcp, 0.4), mcp.source, N2, 0.4, "metal1")
    up(cell, mi.drain.center().x, mi.drain, N2, 1.0, "metal2")
    for x in (mo.drain.left + 0.6, mo.drain.center().x, mo.drain.right - 0.6):
        up(cell, x, mo.drain, VOUT, 1.0, "metal2")
    lane(cell, N1, 2.3, mpc.drain.right)
    lane(cell, N2, 2.3, mi.drain.center().x + 0.5)
    lane(cell, VOUT, mo.drain.left, 66.86)

    # Flying capacitors, top plates brought down in TopMetal1
    cmim(cell, 40.0, 11.0, 36.6)
    cmim(cell, 63.2, 3.6, 78.6)
    box(cell, "topmetal1", 4.0, N1[0], 9.0, 79.6)
    via(cell, 4.0, N1[0], 9.0, N1[1], "metal3", "topmetal1")
    box(cell, "topmetal1", 26.4, N2[0], 31.4, 37.6)
    via(cell, 26.4, N2[0], 31.4, N2[1], "metal3", "topmetal1")
    box(cell, "metal5", 48.1, 41.8, 66.86, 47.8)
    return cell


def aux_branch():
    cell = ly.create_cell("aux_branch")
    base = ROW["base"]
    Lf, Lg, Lc, Ld, Le, Lb, La = NARROW
    guard(cell, [2.5, 10.94, 24.82, 41.78, 58.74, 63.5], ROW["bottom"], ROW["top"])
    tap(cell, 0.0, 0.0, 2.5, 0.6, "p")
    box(cell, "tgo", 2.0, -0.5, 64.6, 15.2)

    # Isolated n-channel device in its own VWELL ring
    well(cell, 3.74, ROW["well"], 10.3, ROW["well_top"], "vwell")
    mcn = hole_nmos(cell, 5.34, 1, "n1x")

    # Output switch and its well selectors
    well(cell, 12.18, ROW["well"], 24.18, ROW["well_top"], "wo")
    soa, sob, mo = [Mos(cell, "hvp", w, 0.4, x, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))
                    for w, x in ((1, 14.56), (1, 17.64), (2, 20.72))]

    # Stage-2 input switch and its well selectors
    well(cell, 26.06, ROW["well"], 41.14, ROW["well_top"], "w2")
    mcp, s2a, s2b, mi = [Mos(cell, "hvp", w, 0.4, x, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))
                         for w, x in ((1, 28.44), (1, 31.52), (1, 34.6), (4, 37.68))]

    # Precharge switch and its well selectors
    well(cell, 43.02, ROW["well"], 58.1, ROW["well_top"], "w1")
    mb, s1v, s1n, mpc = [Mos(cell, "hvp", w, 0.4, x, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))
                         for w, x in ((1, 45.4), (1, 48.48), (1, 51.56), (6, 54.64))]
    mnd = Mos(cell, "hvn", 2, 0.45, 60.74, base, source_ext=(2.07, 0), gate_ext=(0, 0.75))
    finish_wells(cell)

    # Risers, each to the lane of its net
    ring_bar = db.DBox(0, ROW["well_top"] - 0.98, 0, ROW["well_top"] - 0.62)
    S, G, D = "source", "gate", "drain"
    routes = [(mcn, S, Lf), (mcn, G, La), (mcn, D, Lc),
              (soa, S, Lb), (soa, G, Ld), (soa, D, Le), (sob, S, Ld), (sob, G, Lb), (sob, D, Le),
              (mo, S, Lb), (mo, G, Lg), (mo, D, Ld),
              (mcp, S, Lb), (mcp, G, La), (mcp, D, Lc), (s2a, S, La), (s2a, G, Lb), (s2a, D, Le),
              (s2b, S, Lb), (s2b, G, La), (s2b, D, Le), (mi, S, La), (mi, G, Lc), (mi, D, Lb),
              (mb, S, Ld), (mb, G, Lf), (mb, D, La), (s1v, S, Lg), (s1v, G, La), (s1v, D, Le),
              (s1n, S, La), (s1n, G, Lg), (s1n, D, Le), (mpc, S, Lg), (mpc, G, Ld), (mpc, D, La),
              (mnd, G, Lf), (mnd, D, Ld)]
    for device, terminal, span in routes:
        if device is mcn and terminal == S:
            up(cell, 6.26, mcn.source, span, 0.4, "metal1")
        elif terminal == S:
            up(cell, source_riser(device, 0.4), device.source, span, 0.4, "metal1")
        elif terminal == G:
            up(cell, gate_riser(device), device.gate, span, 0.4, "metal1")
        else:
            up(cell, device.drain.center().x, device.drain, span, 0.4, "metal2")
    up(cell, 9.3, ring_bar, Ld, 0.4, "metal1")
    for x in (23.2, 40.2, 57.15):
        up(cell, x, ring_bar, Le, 0.4, "metal1")

    lane(cell, Lf, 0.2, 6.46)
    lane(cell, Lf, gate_riser(mb) - 0.2, 66.86)
    lane(cell, Lg, 0.2, gate_riser(mo) + 0.2)
    lane(cell, Lg, source_riser(s1v, 0.4) - 0.2, 66.86)
    lane(cell, Lc, mcn.drain.center().x - 0.2, gate_riser(mi) + 0.2)
    lane(cell, Ld, 0.0, 22.0)
    lane(cell, Ld, source_riser(mb, 0.4) - 0.2, mnd.drain.center().x + 0.2)
    lane(cell, Le, soa.drain.center().x - 0.2, 23.4)
    lane(cell, Le, s2a.drain.center().x - 0.2, 40.4)
    lane(cell, Le, s1v.drain.center().x - 0.2, 57.35)
    lane(cell, Lb, 2.3, 43.5)
    lane(cell, La, 2.3, 60.0)

    # Auxiliary capacitors, top plates taken down through Metal4
    cmim(cell, 26, 4.0, 25.4)
    cmim(cell, 18.3, 33.0, 25.4)
    for x, span in ((11.0, La), (41.0, Lb)):
        box(cell, "topmetal1", x - 1.0, 22.0, x + 1.0, 26.4)
        via(cell, x - 1.0, 22.0, x + 1.0, 23.8, "metal4", "topmetal1")
        wire(cell, "metal4", [(x, 22.9), (x, sum(span) / 2)], 0.5)
        via(cell, x - 0.2, span[0], x + 0.2, span[1], "metal3", "metal4")
    box(cell, "metal5", 51.9, 30.0, 66.86, 36.0)
    return cell


def hold_and_clamp():
    cell = ly.create_cell("pump_hold")
    base = ROW["base"]
    well_top = 25.52
    top = well_top + 1.24
    M0, M1, M2, M3, M4, M5 = [(27.4 + 0.9 * i, 27.8 + 0.9 * i) for i in range(6)]
    guard(cell, [0.0, 18.45, 26.36, 34.27, 42.18, 48.3, 58.24], 0.0, top)

    # Thick oxide over every device
    box(cell, "tgo", -0.5, -0.5, 59.2, 27.2)

    # Hold switch, its gate pull-up and cascode, and the first clamp diode in VWELL
    well(cell, 1.24, 1.24, 17.81, well_top, "vwell")
    hc = hole_nmos(cell, 2.84, 0.5, "hm")
    hu = Mos(cell, "hvp", 0.5, 0.4, 7.4, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))
    hold = Mos(cell, "hvp", 1, 1.0, 10.48, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))
    d1 = Mos(cell, "hvp", 20, 0.45, 14.16, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))

    # Clamp diodes, each in the well of its own source
    diodes = [d1]
    for x in (19.69, 27.6, 35.51):
        well(cell, x, 1.24, x + 6.03, well_top)
        diodes.append(Mos(cell, "hvp", 20, 0.45, x + 2.38, base, source_ext=(0.8, 0), gate_ext=(0, 0.75)))

    # Disable pull-down and the enable inverter
    hd = Mos(cell, "hvn", 0.3, 2.0, 44.2, base, source_ext=(2.09, 0), gate_ext=(0, 0.75))
    enn = Mos(cell, "hvn", 0.5, 0.45, 50.2, base, source_ext=(1.97, 0), gate_ext=(0, 0.75))
    well(cell, 52.5, 1.24, 57.6, well_top)
    en = Mos(cell, "hvp", 1.0, 0.4, 54.58, base, source_ext=(0.8, 0), gate_ext=(0, 0.75))
    finish_wells(cell)

    # Risers, each to the lane of its net
    ring_bar = db.DBox(0, well_top - 0.98, 0, well_top - 0.62)
    S, G, D = "source", "gate", "drain"
    routes = [(hc, G, M2), (hc, D, M1), (hu, S, M0), (hu, G, M2), (hu, D, M1),
              (hold, S, M0), (hold, G, M1), (hold, D, M2), (d1, S, M0), (d1, G, M4), (d1, D, M4)]
    for device in diodes[1:]:
        cathode = M5 if device is diodes[-1] else M4
        routes += [(device, S, M4), (device, G, cathode), (device, D, cathode)]
    routes += [(hd, G, M4), (hd, D, M3), (enn, G, M3), (enn, D, M4), (en, S, M2), (en, G, M3), (en, D, M4)]
    for device, terminal, span in routes:
        if terminal == S:
            up(cell, source_riser(device, 0.4), device.source, span, 0.4, "metal1")
        elif terminal == G:
            up(cell, gate_riser(device), device.gate, span, 0.4, "metal1")
        else:
            up(cell, device.drain.center().x, device.drain, span, 0.4, "metal2")
    up(cell, 3.76, hc.source, M3, 0.4, "metal1")
    for x, span in ((16.8, M0), (20.7, M4), (28.6, M4), (36.5, M4), (53.3, M2)):
        up(cell, x, ring_bar, span, 0.4, "metal1")

    lane(cell, M0, source_riser(hu, 0.4) - 0.2, 69.2)
    lane(cell, M1, hc.drain.center().x - 0.2, 95.7)
    lane(cell, M2, -23.0, 110.0)
    lane(cell, M3, 3.56, hd.drain.center().x + 0.2)
    lane(cell, M3, gate_riser(enn) - 0.2, 82.0)
    for first, second in zip(diodes, diodes[1:]):
        lane(cell, M4, first.drain.center().x - 0.2, source_riser(second, 0.4) + 0.2)
    lane(cell, M4, gate_riser(hd) - 0.2, 106.5)
    lane(cell, M5, diodes[-1].drain.center().x - 0.2, gate_riser(diodes[-1]) + 0.2)

    # VWELL reservoir and the enable kick capacitor
    cmim(cell, 18, 60.5, 4.0)
    cmim(cell, 12, 81.0, 4.0)
    box(cell, "topmetal1", 68.0, 21.0, 70.0, 25.3)
    via(cell, 68.0, 23.5, 70.0, 25.3, "metal4", "topmetal1")
    wire(cell, "metal4", [(69.0, 24.4), (69.0, sum(M0) / 2)], 0.5)
    via(cell, 68.8, M0[0], 69.2, M0[1], "metal3", "metal4")
    box(cell, "topmetal1", 87.0, 9.0, 96.5, 13.3)
    via(cell, 94.5, 11.5, 96.5, 13.3, "metal4", "topmetal1")
    wire(cell, "metal4", [(95.5, 12.4), (95.5, sum(M1) / 2)], 0.5)
    via(cell, 95.3, M1[0], 95.7, M1[1], "metal3", "metal4")
    box(cell, "metal5", 81.0, 10.0, 82.0, M3[1])
    via(cell, 81.0, M3[0], 82.0, M3[1], "metal3", "metal5")
    # Enable-bar load capacitor, its top plate on the enb lane and its bottom plate on VDD
    cmim(cell, 6, 98.0, 4.0)
    box(cell, "topmetal1", 99.0, 6.0, 106.5, 8.0)
    via(cell, 105.0, 6.0, 106.5, 8.0, "metal4", "topmetal1")
    wire(cell, "metal4", [(105.75, 7.0), (105.75, sum(M4) / 2)], 0.5)
    via(cell, 105.55, M4[0], 105.95, M4[1], "metal3", "metal4")
    box(cell, "metal5", 102.0, 10.0, 103.5, M2[1])
    via(cell, 102.0, M2[0], 103.5, M2[1], "metal3", "metal5")
    box(cell, "metal5", 58.3, 10.0, 60.5, 12.0)
    via(cell, 58.3, 10.0, 58.8, 12.0, "metal1", "metal5")
    return cell, dict(M0=M0, M1=M1, M2=M2, M3=M3, M5=M5)


def pair(name, branch, crossings):
    # Both branches, mirrored about the axis, and their cross-coupled nodes
    # One node of each pair crosses in Metal4, the other in Metal2.
    cell = ly.create_cell(name)
    cell.insert(db.DCellInstArray(branch.cell_index(), db.DTrans(0, 0)))
    cell.insert(db.DCellInstArray(branch.cell_index(), db.DTrans(db.DTrans.M90)))
    for wide, narrow, x, width in crossings:
        y = (wide[0] + wide[1]) / 2
        yn = (narrow[0] + narrow[1]) / 2
        via(cell, 2.5, wide[0], 3.5, wide[1], "metal3", "metal4")
        wire(cell, "metal4", [(3.0, y), (-x, y), (-x, yn)], width)
        via(cell, -x - 0.2, narrow[0], -x + 0.2, narrow[1], "metal3", "metal4")
        via(cell, -3.5, wide[0], -2.5, wide[1], "metal2", "metal3")
        wire(cell, "metal2", [(-3.0, y), (x, y), (x, yn)], 0.4)
        via(cell, x - 0.2, narrow[0], x + 0.2, narrow[1], "metal2", "metal3")
    return cell


def build_core():
    top = ly.create_cell("pump_core")
    main = pair("pump_main", main_branch(), ((N1, NARROW[0], 2.0, 0.5), (N2, NARROW[1], 1.2, 0.5),
                                              (NARROW[6], NARROW[5], 0.4, 0.4)))
    aux = pair("pump_aux", aux_branch(), ((NARROW[6], NARROW[0], 2.0, 0.4), (NARROW[5], NARROW[1], 1.2, 0.4)))
    top.insert(db.DCellInstArray(main.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(aux.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, -0.7))))

    def flip(y):
        return -y - 0.7

    # Main well ties down to VWELL and to the auxiliary nodes
    for sign in (1, -1):
        for x, span in ((4.6, NARROW[3]), (43.25, NARROW[5]), (59.8, NARROW[6])):
            wire(top, "metal4", [(sign * x, ROW["well"] + 0.8), (sign * x, flip(sum(span) / 2))], 0.4)
            via(top, sign * x - 0.2, flip(span[1]), sign * x + 0.2, flip(span[0]), "metal3", "metal4")
        for x in (2.8, 31.44, 45.04, 61.8, 66.56):
            box(top, "metal1", sign * (x - 0.3), -0.8, sign * (x + 0.3), 0.1)

    # Hold, clamp and enable below the auxiliary capacitors
    hold, lanes = hold_and_clamp()
    hx, hy = -43.5, -85.8
    top.insert(db.DCellInstArray(hold.cell_index(), db.DTrans(db.DVector(hx, hy))))

    # VWELL and VSS drop to it in Metal5 on the axis, VDD along both sides in Metal4
    aux_vwell = flip(sum(NARROW[3]) / 2)
    via(top, -0.5, aux_vwell - 0.2, 0.5, aux_vwell + 0.2, "metal3", "metal5")
    wire(top, "metal5", [(0.0, aux_vwell), (0.0, hy + sum(lanes["M0"]) / 2)], 1.0)
    via(top, -0.5, hy + lanes["M0"][0], 0.5, hy + lanes["M0"][1], "metal3", "metal5")
    via(top, 2.6, -14.0, 3.0, -13.0, "metal1", "metal5")
    wire(top, "metal5", [(2.8, -13.5), (1.5, -13.5), (1.5, hy + 26.46)], 1.0)
    via(top, 1.0, hy + 26.16, 2.0, hy + 26.76, "metal1", "metal5")
    for sign in (1, -1):
        x = sign * 66.5
        main_vdd, aux_vdd = NARROW[2], (flip(NARROW[1][1]), flip(NARROW[1][0]))
        wire(top, "metal4", [(x, sum(main_vdd) / 2), (x, hy + sum(lanes["M2"]) / 2)], 0.4)
        for span in (main_vdd, aux_vdd, (hy + lanes["M2"][0], hy + lanes["M2"][1])):
            via(top, x - 0.2, span[0], x + 0.2, span[1], "metal3", "metal4")

    # Ports of the core
    label(top, "metal3", "vdd", 0.0, hy + sum(lanes["M2"]) / 2)
    label(top, "metal1", "vss", 0.0, 0.3)
    label(top, "metal3", "vwell", 0.0, hy + sum(lanes["M0"]) / 2)
    label(top, "metal3", "en", hx + 70.0, hy + sum(lanes["M3"]) / 2)
    label(top, "metal3", "vout", hx + 39.2, hy + sum(lanes["M5"]) / 2)

    # Ports of the main branches
    for side, sign in (("b", 1), ("a", -1)):
        label(top, "metal5", "pl1" + side, sign * 29.4, 135.4)
        label(top, "metal5", "pl2" + side, sign * 66.4, 44.8)
        label(top, "metal3", "vout" + side, sign * 66.4, sum(VOUT) / 2)
        label(top, "metal3", "prg" + side, sign * 66.4, sum(NARROW[1]) / 2)
        label(top, "metal3", "n1" + side, sign * 20.0, sum(N1) / 2)
        label(top, "metal3", "n2" + side, sign * 20.0, sum(N2) / 2)
        label(top, "metal3", "g" + side, sign * 40.0, sum(NARROW[6]) / 2)

    # Ports of the auxiliary branches, which sit upside down below
    for side, sign in (("b", 1), ("a", -1)):
        label(top, "metal5", "apl1" + side, sign * 17.0, flip(45.0))
        label(top, "metal5", "apl2" + side, sign * 66.4, flip(33.0))
        label(top, "metal3", "aprg" + side, sign * 66.4, flip(sum(NARROW[0]) / 2))
        label(top, "metal3", "an1" + side, sign * 30.0, flip(sum(NARROW[6]) / 2))
        label(top, "metal3", "an2" + side, sign * 30.0, flip(sum(NARROW[5]) / 2))
        label(top, "metal3", "aw1" + side, sign * 50.0, flip(sum(NARROW[4]) / 2))
        label(top, "metal3", "aw2" + side, sign * 35.0, flip(sum(NARROW[4]) / 2))
        label(top, "metal3", "awo" + side, sign * 20.0, flip(sum(NARROW[4]) / 2))
    return top


# Junction capacitance of the kit's isolbox model at 2 V of reverse bias
# n-well (with nBuLay) to substrate: ddnwpsub area, edge and fixed corner terms with no PWell:block
# isolated p-well to nBuLay and NWell: dpwdnw side-and-area term, whose perimeter is taken 3 um short
BIAS = 2.0
NWELL_AREA = 70.13e-18 * (1 + BIAS / 0.3357) ** -0.3874
NWELL_EDGE = 471.3008e-18 * (1 + BIAS / 0.6372219) ** -0.2842892
NWELL_CORNER = 14.4 * 389.8354e-18 * (1 + BIAS / 0.51) ** -0.3029153
PWELL_AREA = 967.2e-18 * (1 + BIAS / 0.7312) ** -0.3436
PWELL_EDGE = 436e-18 * (1 + BIAS / 0.7036) ** -0.3234

LOADS_PORTS = ("vss vwell pl1a pl1b pl2a pl2b apl1a apl1b apl2a apl2b n1a n1b n2a n2b an1a an1b an2a an2b "
               "aw1a aw1b aw2a aw2b awoa awob ga gb")
SIDES = {
    "pump_branch": {"b": {"vwell": "vwell", "w1": "an1b", "w2": "an2b", "gx": "ga", "n1": "n1b"},
                    "a": {"vwell": "vwell", "w1": "an1a", "w2": "an2a", "gx": "gb", "n1": "n1a"}},
    "aux_branch": {"b": {"vwell": "vwell", "w1": "aw1b", "w2": "aw2b", "wo": "awob", "n1x": "an1a"},
                   "a": {"vwell": "vwell", "w1": "aw1a", "w2": "aw2a", "wo": "awoa", "n1x": "an1b"}},
    "pump_hold": {"": {"vwell": "vwell"}},
}


def write_loads(path):
    # One capacitor per drawn junction on a node that the core brings out
    lines = ["* Pump core well junctions, generated by layout/pump_core.py",
             "",
             "* Each n-well, with the nBuLay under it, goes to the substrate with the area, edge and",
             "* corner terms of ddnwpsub in the kit's isolbox model (cj 70.13 aF/um2, cjsw 471.3 aF/um,",
             "* no PWell:block). Each isolated p-well goes to its nBuLay and NWell ring with the",
             "* dincaparea terms of dpwdnw (cj 967.2 aF/um2, cjsw 436 aF/um, perimeter less 3 um).",
             "* Every junction is taken at 2 V of reverse bias. Wiring comes from extraction.",
             ".subckt pump_core_loads " + LOADS_PORTS]
    ports = set(LOADS_PORTS.split())
    count = {}
    for cell_name, kind, role, area in junctions:
        for side, nets in SIDES.get(cell_name, {}).items():
            net = nets.get(role)
            if net not in ports:
                continue
            a = area.width() * area.height()
            p = 2 * (area.width() + area.height())
            if kind == "nwell":
                value = a * NWELL_AREA + p * NWELL_EDGE + NWELL_CORNER
                ends = (net, "vss")
            else:
                value = a * PWELL_AREA + (p - 3) * PWELL_EDGE
                ends = (net, "vwell")
            key = f"{kind[0]}{net}"
            count[key] = count.get(key, 0) + 1
            name = f"cj{key}{count[key]}"
            lines.append(f"{name} {ends[0]} {ends[1]} {value * 1e15:.2f}f")
            lines.append(f"* {kind[1:] if kind == 'nwell' else 'isolated p-well'} {area.width():.2f} um by {area.height():.2f} um in {cell_name}")
    lines.append(".ends pump_core_loads")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("pump_core: wrote", path)


def render(path):
    # Picture of the whole cell with the kit's layer colours
    import klayout.lay as lay
    view = lay.LayoutView()
    view.show_layout(ly, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 620, 900)
    print("pump_core: wrote", path)


top = build_core()
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
ly.write(target)
print("pump_core: wrote", target)
write_loads(globals().get("loads", "circuit/pump_core_loads.sp"))
if globals().get("png"):
    render(png)
