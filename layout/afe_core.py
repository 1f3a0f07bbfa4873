"""afe_core layout."""

import math
import sys

import klayout.db as db

GRID = 0.005
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Unit resistor: res_high_po 2.2/134.29 um
UNIT_W, UNIT_L = 2.2, 134.29
HEAD = 2.08
UNIT_PITCH = 3.4

# Transistor drawing
SD = 0.55        # source/drain strip: one licon column, 0.19 to the gate
YD = 3.0         # diffusion starts this far from the channel edge
GAP = 1.0        # between elements
TRACK = 0.7      # channel track pitch (met2 0.4 wide)
QUIET = "VG"

# OTA1 compensation, as in its schematic
CC_SIDE = 17.0
RZ_L = 42.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("afe_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
label_index = {name: layout.layer(*pair) for name, pair in LABELS.items()}


def snap(value):
    return round(value / GRID) * GRID


class Frame:
    """Element coordinates: x along the row, y away from the channel edge at y0."""

    def __init__(self, y0, sense):
        self.y0, self.sense = y0, sense

    def y(self, y):
        return self.y0 + self.sense * y

    def box(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.y(y1), x2, self.y(y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        cuts(layer, x1, min(self.y(y1), self.y(y2)), x2, max(self.y(y1), self.y(y2)), size, space)


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a region with square cuts, centred."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def label(layer, x, y, text):
    top.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


class Row:
    """Elements on one side of a channel, with pins leaving toward the channel."""

    def __init__(self, y0, sense):
        self.frame = Frame(y0, sense)
        self.pins = []

    def pin(self, x, net, kind="m1"):
        if net is not None:
            self.pins.append((snap(x), net, kind))


def strip_contacts(f, cx, y1, y2):
    """Licon, li, mcon and met1 up a contacted strip from y1 to y2."""
    f.cuts("licon", cx - 0.085, y1 + 0.1, cx + 0.085, y2 - 0.1, 0.17, 0.17)
    f.box("li", cx - 0.085, y1 + 0.02, cx + 0.085, y2 - 0.02)
    f.cuts("mcon", cx - 0.085, y1 + 0.1, cx + 0.085, y2 - 0.1, 0.17, 0.19)


def mos(row, x, kind, w, l, strips, gates, lvt=False, guard=None):
    """Fingers side by side, gated from the near bar, or from the far bar where marked '^'."""
    f = row.frame
    if guard:
        x += 2.1
    nf = len(gates)
    assert len(strips) == nf + 1
    far = [g[1:] for g in gates if g and g.startswith("^")]
    far_net = far[0] if far else None
    near_nets = {g for g in gates if g and not g.startswith("^")}
    assert len(near_nets) <= 1
    near_net = next(iter(near_nets)) if near_nets else None
    left = x - 0.9 if far_net else x
    x0 = x
    xr = x0 + nf * l + (nf + 1) * SD
    f.box("diff", x0, YD, xr, YD + w)
    f.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, YD - 0.125, xr + 0.125, YD + w + 0.125)
    if lvt:
        f.box("lvtn", x0 - 0.18, YD - 0.18, xr + 0.18, YD + w + 0.18)
    for i, net in enumerate(strips):
        cx = x0 + i * (SD + l) + SD / 2
        if net is None:
            continue
        strip_contacts(f, cx, YD, YD + w)
        f.box("met1", cx - 0.145, 0, cx + 0.145, YD + w)
        row.pin(cx, net)
    near_x = []
    far_x = []
    for j, g in enumerate(gates):
        gx = x0 + SD + j * (SD + l)
        if g.startswith("^"):
            f.box("poly", gx, YD - 0.13, gx + l, YD + w + 0.68)
            far_x.append(gx)
        else:
            f.box("poly", gx, YD - 0.68, gx + l, YD + w + 0.13)
            near_x.append(gx)
    if near_x:
        xa, xb = near_x[0] - 0.15, xr + 0.9
        f.box("poly", xa, YD - 0.68, xb, YD - 0.35)
        f.box("npc", xa - 0.1, YD - 0.70, xb + 0.1, YD - 0.33)
        f.box("li", xa, YD - 0.60, xb, YD - 0.43)
        for gx in near_x:
            c = gx + l / 2
            f.box("licon", c - 0.085, YD - 0.60, c + 0.085, YD - 0.43)
        f.box("licon", xr + 0.565, YD - 0.60, xr + 0.735, YD - 0.43)
        f.box("mcon", xr + 0.565, YD - 0.60, xr + 0.735, YD - 0.43)
        f.box("met1", xr + 0.505, 0, xr + 0.795, YD - 0.40)
        row.pin(xr + 0.65, near_net)
    if far_x:
        xa, xb = x0 - 0.9, far_x[-1] + l + 0.15
        f.box("poly", xa, YD + w + 0.35, xb, YD + w + 0.68)
        f.box("npc", xa - 0.1, YD + w + 0.33, xb + 0.1, YD + w + 0.70)
        f.box("li", xa, YD + w + 0.43, xb, YD + w + 0.60)
        for gx in far_x:
            c = gx + l / 2
            f.box("licon", c - 0.085, YD + w + 0.43, c + 0.085, YD + w + 0.60)
        f.box("licon", x0 - 0.735, YD + w + 0.43, x0 - 0.565, YD + w + 0.60)
        f.box("mcon", x0 - 0.735, YD + w + 0.43, x0 - 0.565, YD + w + 0.60)
        f.box("met1", x0 - 0.795, 0, x0 - 0.505, YD + w + 0.63)
        row.pin(x0 - 0.65, far_net)
    if guard:
        ring(row, x0 - 1.9, xr + 1.3, YD + w + 1.1, "p" if kind == "n" else "n", guard)
        return x0 - 2.1, xr + 1.85
    return left, xr + 0.9


def ring(row, x1, x2, y_top, kind, net):
    """Tap on both sides and across the far side of a device."""
    f = row.frame
    implant = "psdm" if kind == "p" else "nsdm"
    for x in (x1, x2):
        f.box("tap", x, YD, x + 0.55, y_top + 0.55)
        f.box(implant, x - 0.125, YD - 0.125, x + 0.675, y_top + 0.675)
        strip_contacts(f, x + 0.275, YD, y_top)
        f.box("met1", x + 0.13, 0, x + 0.42, y_top + 0.55)
        row.pin(x + 0.275, net)
    f.box("tap", x1, y_top, x2 + 0.55, y_top + 0.55)
    f.box(implant, x1 - 0.125, y_top - 0.125, x2 + 0.675, y_top + 0.675)
    f.cuts("licon", x1 + 0.1, y_top + 0.19, x2 + 0.45, y_top + 0.36, 0.17, 0.17)
    f.box("li", x1 + 0.02, y_top + 0.19, x2 + 0.53, y_top + 0.36)
    f.cuts("mcon", x1 + 0.2, y_top + 0.19, x2 + 0.35, y_top + 0.36, 0.17, 0.19)
    f.box("met1", x1 + 0.13, y_top + 0.13, x2 + 0.42, y_top + 0.42)


def tap(row, x, kind, h, net):
    """Contacted tap strip: kind 'p' (p+ in p-well) or 'n' (n+ in n-well)."""
    f = row.frame
    f.box("tap", x, YD, x + 0.55, YD + h)
    f.box("psdm" if kind == "p" else "nsdm", x - 0.125, YD - 0.125, x + 0.675, YD + h + 0.125)
    strip_contacts(f, x + 0.275, YD, YD + h)
    f.box("met1", x + 0.13, 0, x + 0.42, YD + h)
    row.pin(x + 0.275, net)
    return x + 0.55


def fingers(width, most=6.0):
    """Finger count and finger width for a total width."""
    count = max(1, math.ceil(width / most - 1e-9))
    return count, snap(width / count)


def alternate(first, second, count):
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def gain_switch(row, x, tap_net, gate, gate_bar, wn, wp):
    """afe_tgb: nfet in a p-well island in deep n-well, pfet in its own n-well."""
    f = row.frame
    nn, wfn = fingers(wn)
    np_, wfp = fingers(wp)
    body_n, body_p = "nb_" + gate, "nw_" + gate

    # p-well island
    hole_x1 = x + 2.0
    tap(row, x + 0.6, "n", 1.0, "VDDA")
    cursor = hole_x1 + 0.6
    cursor = tap(row, cursor, "p", 1.0, body_n) + GAP
    _, cursor = mos(row, cursor, "n", wfn, 0.15, alternate(tap_net, "VG", nn), [gate] * nn, lvt=True)
    _, cursor = mos(row, cursor + GAP, "n", 0.42, 0.5, [body_n, "VCM"], [gate], lvt=True)
    hole_x2 = cursor + 0.6
    hole_y1, hole_y2 = 1.6, YD + max(wfn, 1.0) + 0.13 + 0.6
    f.box("dnwell", hole_x1 - 1.5, hole_y1 - 1.5, hole_x2 + 1.5, hole_y2 + 1.5)
    f.box("nwell", hole_x1 - 2.0, hole_y1 - 2.0, hole_x2 + 2.0, hole_y1)
    f.box("nwell", hole_x1 - 2.0, hole_y2, hole_x2 + 2.0, hole_y2 + 2.0)
    f.box("nwell", hole_x1 - 2.0, hole_y1, hole_x1, hole_y2)
    f.box("nwell", hole_x2, hole_y1, hole_x2 + 2.0, hole_y2)
    frame_right = hole_x2 + 2.0

    # off tie of the body, in the substrate
    cursor = frame_right + 0.8
    cursor = tap(row, cursor, "p", 1.0, "VSSA") + GAP
    _, cursor = mos(row, cursor, "n", 0.42, 0.5, [body_n, "VSSA"], [gate_bar])

    # pfet well
    well_x1 = max(frame_right + 4.2, cursor + 1.0)
    cursor = tap(row, well_x1 + 0.4, "n", 1.0, body_p) + GAP
    _, cursor = mos(row, cursor, "p", wfp, 0.35, alternate(tap_net, "VG", np_), [gate_bar] * np_, lvt=True)
    cursor = tap(row, cursor + GAP, "n", 1.0, body_p) + GAP
    _, cursor = mos(row, cursor, "p", 0.42, 0.5, [body_p, None, "VCM"], [gate_bar, gate_bar], lvt=True)
    cursor = tap(row, cursor + GAP, "n", 1.0, body_p)
    well_x2 = cursor + 0.4
    f.box("nwell", well_x1, YD - 0.4, well_x2, YD + max(wfp, 1.0) + 0.4)

    # off tie of the well, in a VDDA well
    well2_x1 = well_x2 + 1.4
    cursor = tap(row, well2_x1 + 0.4, "n", 1.0, "VDDA") + GAP
    _, cursor = mos(row, cursor, "p", 0.42, 0.5, [body_p, "VDDA"], [gate])
    well2_x2 = cursor + 0.4
    f.box("nwell", well2_x1, YD - 0.4, well2_x2, YD + 1.4)
    return well2_x2


def resistor(row, x, w, l, bottom, top_net, top_kind="m1"):
    """Vertical res_high_po with slotted heads, returning the y of its top end."""
    f = row.frame
    ya = 1.0
    yb = ya + HEAD
    yt = yb + l
    f.box("poly", x - w / 2, ya, x + w / 2, yt + HEAD)
    f.box("polyres", x - w / 2, yb, x + w / 2, yt)
    slots = max(1, int((w - 0.5) / 0.7) + 1)
    for y1, y2 in ((yb - 2.0, yb), (yt, yt + 2.0)):
        for k in range(slots):
            sx = x + (k - (slots - 1) / 2) * 0.7
            f.box("licon", sx - 0.095, y1, sx + 0.095, y2)
    for y1, y2 in ((ya, yb + 0.08), (yt - 0.08, yt + HEAD)):
        f.box("li", x - w / 2, y1, x + w / 2, y2)
        f.cuts("mcon", x - w / 2 + 0.08, y1 + 0.1, x + w / 2 - 0.08, y2 - 0.1, 0.17, 0.19)
        f.box("met1", x - w / 2 + 0.02, y1 + 0.05, x + w / 2 - 0.02, y2 - 0.05)
    f.box("met1", x - 0.145, 0, x + 0.145, ya + 0.1)
    row.pin(x, bottom)
    if top_kind == "m3":
        # top head down to the channel on met3, beside the body
        ym = yt + HEAD / 2
        xs = x + w / 2 + 0.8
        f.box("via1", x - 0.075, ym - 0.075, x + 0.075, ym + 0.075)
        f.box("met2", x - 0.2, ym - 0.2, xs + 0.2, ym + 0.2)
        f.box("via2", xs - 0.1, ym - 0.1, xs + 0.1, ym + 0.1)
        f.box("met3", xs - 0.18, 0, xs + 0.18, ym + 0.2)
        row.pin(xs, top_net, "m3")
    return f.y(yt + HEAD)


def implants(f, x1, x2, y1, y2):
    """Sheet implant, npc and rpm over poly resistor bodies."""
    f.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    f.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    f.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


class Channel:
    """Horizontal met2 tracks between a row below and a row above."""

    def __init__(self, y_low, lower, upper, trunks, quiet_side="low"):
        self.y_low = y_low
        self.lower, self.upper = lower, upper
        self.trunks = trunks
        self.quiet_side = quiet_side

    def tracks(self):
        spans = {}
        for x, net, _ in self.lower.pins + self.upper.pins:
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))
        for net, x in self.trunks:
            if net in spans:
                a, b = spans[net]
                spans[net] = (min(a, x), max(b, x))
        ends = []
        assigned = {}
        for net, (a, b) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net == QUIET:
                continue
            for k, end in enumerate(ends):
                if end + 1.2 < a:
                    ends[k] = b
                    assigned[net] = k
                    break
            else:
                assigned[net] = len(ends)
                ends.append(b)
        count = len(ends)
        if QUIET in spans:
            # the virtual ground gets its own track at the side of most of its pins, a track clear of
            # its neighbour, to keep its wiring capacitance down
            if self.quiet_side == "low":
                assigned = {net: k + 2 for net, k in assigned.items()}
                assigned[QUIET] = 0
            else:
                assigned[QUIET] = count + 1
            count += 2
        return spans, assigned, count

    def height(self):
        return 1.5 + self.tracks()[2] * TRACK + 1.5

    def draw(self, names):
        spans, assigned, count = self.tracks()
        y_high = self.y_low + 1.5 + count * TRACK + 1.5
        yc = {net: self.y_low + 1.5 + (k + 0.5) * TRACK for net, k in assigned.items()}
        for net, (a, b) in spans.items():
            half = 0.15 if net == QUIET else 0.2
            rect("met2", a - 0.3, yc[net] - half, b + 0.3, yc[net] + half)
            if net in names:
                label("met2", (a + b) / 2, yc[net], net)
        for x, net, _ in self.lower.pins:
            rect("met1", x - 0.145, self.y_low, x + 0.145, yc[net] + 0.2)
            rect("via1", x - 0.075, yc[net] - 0.075, x + 0.075, yc[net] + 0.075)
        for x, net, kind in self.upper.pins:
            if kind == "m1":
                rect("met1", x - 0.145, y_high - 0.9, x + 0.145, y_high)
                rect("via1", x - 0.075, y_high - 0.375, x + 0.075, y_high - 0.225)
                rect("met2", x - 0.2, y_high - 1.0, x + 0.2, y_high - 0.1)
                rect("via2", x - 0.1, y_high - 0.85, x + 0.1, y_high - 0.65)
                rect("met3", x - 0.18, yc[net] - 0.165, x + 0.18, y_high - 0.55)
            else:
                rect("met3", x - 0.18, yc[net] - 0.165, x + 0.18, y_high)
            rect("via2", x - 0.1, yc[net] - 0.1, x + 0.1, yc[net] + 0.1)
        for net, x in self.trunks:
            if net in yc:
                rect("via2", x - 0.1, yc[net] - 0.1, x + 0.1, yc[net] + 0.1)
        return yc


def mim(row, x, side, top_net, bottom_net):
    """Square cap_mim_m3_1 with both plates brought to the channel on met3."""
    f = row.frame
    yc = 4.0
    f.box("met3", x - 0.2, yc - 0.2, x + side + 0.2, yc + side + 0.2)
    f.box("capm", x, yc, x + side, yc + side)
    f.box("met4", x + 0.195, yc + 0.195, x + side - 0.195, yc + side - 0.195)
    f.cuts("via3", x + 0.5, yc + 0.5, x + side - 0.5, yc + side - 0.5, 0.2, 0.2)
    f.box("met3", x + 0.82, 0, x + 1.18, yc)
    row.pin(x + 1.0, bottom_net, "m3")
    # top plate out through met4 to a met3 island below the bottom plate
    xt = x + side - 3.0
    f.box("met4", xt - 0.3, 0.6, xt + 0.3, yc + 1.0)
    f.box("via3", xt - 0.1, 0.9, xt + 0.1, 1.1)
    f.box("met3", xt - 0.18, 0, xt + 0.18, 1.5)
    row.pin(xt, top_net, "m3")
    return x + side + 0.2


def ota_pfets(row, x):
    """OTA1's pfets in one VDDA n-well, then Rcas, Rz and Cc."""
    f = row.frame
    cursor = tap(row, x + 0.4, "n", 2.0, "VDDA") + GAP
    _, cursor = mos(row, cursor, "p", 4, 1, ["VDDA", "vcp"], ["vcp"], lvt=True)
    _, cursor = mos(row, cursor + GAP, "p", 4, 1, ["VDDA", "vcn"], ["vcp"], lvt=True)
    # mirror: ABBA pairs on one gate
    strips = ["VDDA"]
    for p in "ABBA":
        strips += ["p3" if p == "A" else "p4", "VDDA"]
    _, cursor = mos(row, cursor + GAP, "p", 6, 3, strips, ["g"] * 8, lvt=True, guard="VDDA")
    _, cursor = mos(row, cursor + GAP, "p", 8, 2, alternate("p3", "g", 8), ["n1a"] * 8, lvt=True, guard="VDDA")
    _, cursor = mos(row, cursor + GAP, "p", 8, 2, alternate("p4", "n1", 8), ["n1a"] * 8, lvt=True, guard="VDDA")
    _, cursor = mos(row, cursor + GAP, "p", 8, 1, alternate("VDDA", "V1", 2), ["n1"] * 2, lvt=True)
    cursor = tap(row, cursor + GAP, "n", 2.0, "VDDA")
    f.box("nwell", x, YD - 0.4, cursor + 0.4, YD + 8 + 1.65 + 0.4)
    cursor += 3.0
    resistor(row, cursor, 1.0, 45.0, "g", "n1a", "m3")
    cursor += 4.0
    resistor(row, cursor, 1.0, RZ_L, "nz", "V1", "m3")
    implants(f, cursor - 4.5, cursor + 0.5, 1.0, 1.0 + 2 * HEAD + 45.0)
    return mim(row, cursor + 3.5, CC_SIDE, "n1", "nz")


def ota_nfets(row, x):
    """OTA1's nfets in the substrate, between VSSA taps."""
    cursor = tap(row, x, "p", 2.0, "VSSA") + GAP
    _, cursor = mos(row, cursor, "n", 4, 2, ["VSSA", "IB1"], ["IB1"])
    _, cursor = mos(row, cursor + GAP, "n", 4.5, 2, alternate("VSSA", "tail", 2), ["IB1"] * 2)
    _, cursor = mos(row, cursor + GAP, "n", 0.5, 2, ["VSSA", "vcp"], ["IB1"])
    cursor = tap(row, cursor + GAP, "p", 2.0, "VSSA") + GAP
    _, cursor = mos(row, cursor, "n", 4, 2, alternate("VSSA", "V1", 4), ["IB1"] * 4, guard="VSSA")
    _, cursor = mos(row, cursor + GAP, "n", 4, 2, alternate("VSSA", "cn", 2), ["cn"] * 2, guard="VSSA")
    _, cursor = mos(row, cursor + GAP, "n", 1, 1, ["cn", "vcn"], ["vcn"], lvt=True)
    # input pair: ABBA pairs, XM1 (gate VG) on the far bar, XM2 (gate VCM) on the near bar
    strips, gates = ["tail"], []
    for p in "ABBAABBA":
        drain, gate = ("c1", "^VG") if p == "A" else ("c2", "VCM")
        strips += [drain, "tail"]
        gates += [gate, gate]
    _, cursor = mos(row, cursor + GAP, "n", 6, 1.5, strips, gates, lvt=True, guard="VSSA")
    _, cursor = mos(row, cursor + GAP, "n", 5, 0.5, ["c1", "n1a", "c1"], ["vcn"] * 2, lvt=True)
    _, cursor = mos(row, cursor + GAP, "n", 5, 0.5, ["c2", "n1", "c2"], ["vcn"] * 2, lvt=True)
    return tap(row, cursor + GAP, "p", 2.0, "VSSA")


SIZES = {0: (6, 12), 1: (6.86, 13.71), 2: (8, 16), 3: (9.6, 19.2), 4: (12, 24), 5: (16, 32),
         6: (24, 48), 7: (48, 96)}
PORTS = {"VDDA", "VSSA", "LT", "VCM", "VG", "V1", "DN", "IB1"}
PORTS |= {"G%d" % g for g in range(8)} | {"GB%d" % g for g in range(8)} | {"t%d" % k for k in range(1, 9)}

# Common-centroid array: ladder L1..L8 about the centre, R2 between, a dummy at each end
ORDER = ["D", "R7", "L7", "R5", "L5", "R3", "L3", "R1", "L1", "L2", "R2", "L4", "R4", "L6", "R6",
         "L8", "R8", "D"]


def unit_ends():
    """(bottom, top) nets of every unit, the strings zigzagging between the channels."""
    ends = {"D": ("VSSA", "VSSA")}
    for k in range(1, 9):
        a, b = ("LT" if k == 1 else "t%d" % (k - 1)), "t%d" % k
        ends["L%d" % k] = (a, b) if k % 2 else (b, a)
        a, b = ("VG" if k == 1 else "r%d" % (k - 1)), ("DN" if k == 8 else "r%d" % k)
        ends["R%d" % k] = (a, b) if k % 2 else (b, a)
    return ends


def draw(y_mid, y_high, y_ota, heights):
    left = [("VCM", -0.5), ("VSSA", 0.5), ("VDDA", 1.5), ("VG", 3.5)]
    x_start = 5.0

    # even-tap gain switches below the bottom channel
    bottom = Row(0.0, -1)
    cursor = x_start
    for g in (6, 4, 2, 0):
        cursor = gain_switch(bottom, cursor, "t%d" % (8 - g), "G%d" % g, "GB%d" % g, *SIZES[g]) + 5.0

    # array above it
    middle = Row(y_mid, 1)
    ends = unit_ends()
    xs = x_start + 2.0
    heads = []
    for k, name in enumerate(ORDER):
        heads.append(resistor(middle, xs + k * UNIT_PITCH, UNIT_W, UNIT_L, ends[name][0], ends[name][1]))
    array_right = xs + (len(ORDER) - 1) * UNIT_PITCH + UNIT_W / 2
    implants(middle.frame, xs - UNIT_W / 2, array_right, 1.0, 1.0 + 2 * HEAD + UNIT_L)

    # OTA1 beside the array: nfets below its own channel, pfets, Rcas, Rz and Cc above
    ota_low = Row(y_ota, -1)
    ota_right = ota_nfets(ota_low, array_right + 4.0)
    ota_up = Row(y_ota + heights[2], 1)
    ota_right = max(ota_right, ota_pfets(ota_up, array_right + 4.0))
    # VG rises beside the input pair's gate pin, so its track in OTA1's channel stays a stub
    vg_pin = min(x for x, net, _ in ota_low.pins if net == "VG")
    right = [("VSSA", ota_right + 3.0), ("VDDA", ota_right + 4.0), ("VG", vg_pin + 1.0),
             ("VCM", ota_right + 6.0)]
    channel_ota = Channel(y_ota, ota_low, ota_up, right)
    mid = channel_ota.draw(PORTS)

    channel_bottom = Channel(0.0, bottom, middle, left + right)
    low = channel_bottom.draw(PORTS)

    # odd-tap gain switches above the top channel
    y_top_low = y_mid + 1.0 + 2 * HEAD + UNIT_L + 0.5
    array_top = Row(y_top_low, 1)
    for k, name in enumerate(ORDER):
        x = xs + k * UNIT_PITCH
        rect("met1", x - 0.145, heads[k] - 1.0, x + 0.145, y_top_low)
        array_top.pin(x, ends[name][1])
    upper = Row(y_high, 1)
    cursor = x_start
    for g in (7, 5, 3, 1):
        cursor = gain_switch(upper, cursor, "t%d" % (8 - g), "G%d" % g, "GB%d" % g, *SIZES[g]) + 5.0
    channel_top = Channel(y_top_low, array_top, upper, left, "high")
    high = channel_top.draw(PORTS)

    # supply and VG trunks on met3 between the channels
    for net, x in left:
        rect("met3", x - 0.2, low[net] - 0.2, x + 0.2, high[net] + 0.2)
    for net, x in right:
        rect("met3", x - 0.2, low[net] - 0.2, x + 0.2, mid[net] + 0.2)
    return channel_bottom.height(), channel_top.height(), channel_ota.height()


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/afe_core.gds"
    # first pass sizes the channels, the second draws at the final heights
    heights = draw(100.0, 400.0, 200.0, (20.0, 20.0, 20.0))
    top.clear()
    y_mid = snap(heights[0])
    y_top_low = y_mid + 1.0 + 2 * HEAD + UNIT_L + 0.5
    draw(y_mid, snap(y_top_low + heights[1]), y_mid + 14.0, heights)
    for layer in index.values():
        region = db.Region(top.shapes(layer)).merged()
        top.shapes(layer).clear()
        top.shapes(layer).insert(region)
    layout.write(out)
    box = top.dbbox()
    print("afe_core: %.1f x %.1f um -> %s" % (box.width(), box.height(), out))


if __name__ == "__main__":
    main()
