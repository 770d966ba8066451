# SKY130 device cells

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
DIFF_RES = (65, 13)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
URPM = (79, 20)
LVTN = (125, 44)

PIN_PURPOSE = {MET1: 16, MET2: 16, MET3: 16, MET4: 16}
LABEL_PURPOSE = {MET1: 5, MET2: 5, MET3: 5, MET4: 5}

# Source and drain column between gates: licon plus 0.06 to the gate each side
SD = 0.29


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def spread(start, stop, size, pitch):
    """Centres of as many cuts as fit in [start, stop], centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def cuts(cell, layer, size, pitch, x0, y0, x1, y1):
    for x in spread(x0, x1, size, pitch):
        for y in spread(y0, y1, size, pitch):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def li_to_met1(cell, x0, y0, x1, y1):
    """Mcons along an li strip and the met1 over them."""
    cuts(cell, MCON, 0.17, 0.36, x0, y0, x1, y1)
    xs = spread(x0, x1, 0.17, 0.36)
    ys = spread(y0, y1, 0.17, 0.36)
    return rect(cell, MET1, xs[0] - 0.115, ys[0] - 0.145, xs[-1] + 0.115, ys[-1] + 0.145)


def via_stack(cell, x, y, bottom, top):
    """A single cut stack from bottom metal to top metal centred at (x, y)."""
    order = [MET1, MET2, MET3, MET4]
    pads = {MET1: 0.16, MET2: 0.25, MET3: 0.25, MET4: 0.25}
    low, high = order.index(bottom), order.index(top)
    for layer in order[low:high + 1]:
        half = pads[layer]
        rect(cell, layer, x - half, y - half, x + half, y + half)
    for layer, size in ((VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2))[low:high]:
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def tap_strip(cell, x0, x1, y0, kind, y1=None, metal=True):
    """Substrate (p) or well (n) tap, 0.41 high from y0 unless y1 is given, with a met1 rail if metal."""
    y1 = y0 + 0.41 if y1 is None else y1
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, LICON, 0.17, 0.34, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, LI, x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
    if not metal:
        return None
    rail = li_to_met1(cell, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    return rect(cell, MET1, rail[0], y0, rail[2], y1)


def mos(name, kind, w, l, fingers=1, lvt=False, tap=True):
    """A MOS transistor with its gate head on the left, drains up and sources down.

    Returns the cell and its met1 pins d, g, s, b (the body tap rail) and the source strips."""
    cell = gdstk.Cell(name)
    finger_width = snap(w / fingers)
    pitch = l + SD
    width = fingers * l + (fingers + 1) * SD
    rect(cell, DIFF, 0, 0, width, finger_width)
    rect(cell, NSDM if kind == "n" else PSDM, -0.125, -0.125, width + 0.125, finger_width + 0.125)

    # Source and drain columns
    drain_top = finger_width + 0.8
    source_bottom = -0.6
    columns = []
    for i in range(fingers + 1):
        cx = i * pitch + SD / 2
        ys = spread(0.06, finger_width - 0.06, 0.17, 0.34)
        for y in ys:
            rect(cell, LICON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
        li = rect(cell, LI, cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        strip = li_to_met1(cell, li[0], li[1], li[2], li[3])
        if i % 2:
            rect(cell, MET1, strip[0], strip[1], strip[2], drain_top)
        else:
            rect(cell, MET1, strip[0], source_bottom, strip[2], strip[3])
        columns.append(strip)
    drains = columns[1::2]
    sources = columns[0::2]
    pins = {"sources": sources}
    pins["d"] = rect(cell, MET1, drains[0][0], drain_top - 0.3, drains[-1][2], drain_top)
    pins["s"] = rect(cell, MET1, sources[0][0], source_bottom, sources[-1][2], source_bottom + 0.3)

    # Gate fingers, bar and head
    bar = (finger_width + 0.25, finger_width + 0.58)
    for i in range(fingers):
        x = SD + i * pitch
        rect(cell, POLY, x, -0.13, x + l, bar[1])
    rect(cell, POLY, -0.7, bar[0], SD + (fingers - 1) * pitch + l, bar[1])
    rect(cell, LICON, -0.62, bar[0] + 0.08, -0.45, bar[1] - 0.08)
    rect(cell, NPC, -0.72, bar[0] - 0.02, -0.35, bar[1] + 0.02)
    rect(cell, LI, -0.62, bar[0], -0.45, bar[1])
    rect(cell, MCON, -0.62, bar[0] + 0.08, -0.45, bar[1] - 0.08)
    pins["g"] = rect(cell, MET1, -0.65, bar[0] - 0.02, -0.42, bar[1] + 0.05)

    # Body tap
    if tap:
        pins["b"] = tap_strip(cell, 0, width, -1.41, "p" if kind == "n" else "n")
    if kind == "p":
        rect(cell, NWELL, -0.9, -1.6 if tap else -0.8, width + 0.3, finger_width + 1.2)
    if lvt:
        rect(cell, LVTN, -0.18, -0.31, width + 0.18, finger_width + 0.18)
    return cell, pins


def poly_resistor(name, l, xhigh):
    """A 0.35 um p+ poly resistor along y with its 2 um contact heads."""
    cell = gdstk.Cell(name)
    rect(cell, POLY, -0.175, -2.08, 0.175, l + 2.08)
    rect(cell, POLY_RES, -0.175, 0, 0.175, l)
    rect(cell, URPM if xhigh else RPM, -0.635, -2.28, 0.635, l + 2.28)
    rect(cell, PSDM, -0.285, -2.19, 0.285, l + 2.19)
    rect(cell, NPC, -0.27, -2.175, 0.27, l + 2.175)
    pins = {}
    for key, (y0, y1) in (("a", (l, l + 2.0)), ("b", (-2.0, 0))):
        rect(cell, LICON, -0.095, y0, 0.095, y1)
        rect(cell, LI, -0.175, y0 - 0.08, 0.175, y1 + 0.08)
        pins[key] = li_to_met1(cell, -0.085, y0, 0.085, y1)
    return cell, pins


def diffusion_resistor(name, w, l):
    """An N+ diffusion resistor along y."""
    cell = gdstk.Cell(name)
    rect(cell, DIFF, 0, -0.515, w, l + 0.515)
    rect(cell, DIFF_RES, 0, 0, w, l)
    rect(cell, NSDM, -0.125, -0.64, w + 0.125, l + 0.64)
    # Keep the tap off met1 so that series segments can be joined across it.
    tap_strip(cell, w + 0.6, w + 1.01, -0.515, "p", l + 0.515, metal=False)
    pins = {}
    for key, y in (("a", l + 0.37), ("b", -0.37)):
        xs = spread(0.06, w - 0.06, 0.17, 0.34)
        for x in xs:
            rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, LI, xs[0] - 0.085, y - 0.175, xs[-1] + 0.085, y + 0.175)
        rect(cell, MCON, xs[0] - 0.085, y - 0.085, xs[0] + 0.085, y + 0.085)
        pins[key] = rect(cell, MET1, min(0, xs[0] - 0.115), y - 0.2, max(w, xs[-1] + 0.115), y + 0.2)
    return cell, pins


def mim(name, w, l):
    """An M3 MIM cap: top plate pin on met4 (t), bottom plate pin on met1 (b) to the right."""
    cell = gdstk.Cell(name)
    rect(cell, CAPM, 0, 0, w, l)
    x = w + 1.2
    y = min(l / 2, 1.0)

    # Bottom plate with a tab to its via
    # The tab reaches out only beside the via, because a strip along the whole side couples to the
    # top plate's edge, which cost each ring node about 1 fF.
    rect(cell, MET3, -0.2, -0.2, w + 0.2, l + 0.2)
    rect(cell, MET3, w, y - 0.45, w + 1.6, y + 0.45)
    cuts(cell, VIA3, 0.2, 0.4, 0.3, 0.3, w - 0.3, l - 0.3)
    pins = {"t": rect(cell, MET4, 0.195, 0.195, w - 0.195, l - 0.195)}
    via_stack(cell, x, y, MET1, MET3)
    pins["b"] = (x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return cell, pins


def band(outline, half):
    """Rectangles along a closed rectilinear outline, each edge grown by half on every side."""
    corners = list(outline) + [outline[0]]
    return [gdstk.rectangle((snap(min(a[0], b[0]) - half), snap(min(a[1], b[1]) - half)),
                            (snap(max(a[0], b[0]) + half), snap(max(a[1], b[1]) + half)))
            for a, b in zip(corners, corners[1:])]


def edge_cuts(outline, size, pitch, margin):
    """Cut centres along each edge of a closed outline, kept margin clear of the corners."""
    corners = list(outline) + [outline[0]]
    centres = []
    for a, b in zip(corners, corners[1:]):
        along = 1 if a[0] == b[0] else 0
        low, high = sorted((a[along], b[along]))
        places = spread(low + margin, high - margin, size, pitch)
        first = snap(places[0])
        for i in range(len(places)):
            place = [a[0], a[1]]
            place[along] = first + i * pitch
            centres.append(tuple(place))
    return centres


def guard_ring(cell, outline, kind, avoid=(), ties=()):
    """A tap ring along a closed rectilinear outline, p+ to the substrate or n+ in an n-well of its own.

    Met1 runs along the ring except within 0.3 um of the polygons in avoid, and across the boxes in ties,
    which are metal of the ring's own net. The tap and li run unbroken under any gap."""
    def layer(shapes, target):
        for polygon in gdstk.boolean(shapes, [], "or", layer=target[0], datatype=target[1]):
            cell.add(polygon)

    layer(band(outline, 0.205), TAP)
    layer(band(outline, 0.33), PSDM if kind == "p" else NSDM)
    if kind == "n":
        layer(band(outline, 0.5), NWELL)
    for x, y in edge_cuts(outline, 0.17, 0.34, 0.3):
        rect(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    layer(band(outline, 0.165), LI)

    # Keep met1 off foreign metal, then drop slivers and scraps
    foreign = gdstk.boolean(list(avoid), [gdstk.rectangle(b[:2], b[2:]) for b in ties], "not")
    metal = gdstk.boolean(band(outline, 0.165), gdstk.offset(foreign, 0.3, use_union=True), "not")
    metal = gdstk.offset(gdstk.offset(metal, -0.08, use_union=True), 0.08, use_union=True)
    metal = [polygon for polygon in metal if polygon.area() > 0.2]
    layer(metal, MET1)
    for x, y in edge_cuts(outline, 0.17, 0.36, 0.3):
        corners = [(x + dx, y + dy) for dx in (-0.145, 0.145) for dy in (-0.145, 0.145)]
        if all(gdstk.inside(corners, metal)):
            rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return metal
