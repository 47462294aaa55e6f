#!/usr/bin/env python3
# Column slice layout

import pathlib

import klayout.db as db

WIDTH = 6.8
HEIGHT = 25.7

# kit layers (libs.tech/klayout/tech/sky130A.lyp)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

shapes = {name: db.Region() for name in LAYER}
implants = {"n": db.Region(), "p": db.Region()}
labels = []


def um(value):
    return round(value * 1000)


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hwire(layer, x1, x2, y, width=0.14):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.14):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def implant(kind, x1, y1, x2, y2):
    implants[kind].insert(db.Box(um(x1 - 0.125), um(y1 - 0.125), um(x2 + 0.125), um(y2 + 0.125)))


def label(layer, text, x, y):
    labels.append((layer, text, x, y))


# contacts and vias

def licons(x, y1, y2):
    """A column of diffusion contacts between y1 and y2, with its li strap."""
    count = max(1, int((y2 - y1 - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * 0.34 - 0.17
    bottom = (y1 + y2) / 2 - span / 2
    for n in range(count):
        centred("licon", x, bottom + n * 0.34 + 0.085, 0.17, 0.17)
    box("li", x - 0.085, bottom - 0.08, x + 0.085, bottom + span + 0.08)


def licon_row(y, x1, x2):
    """A row of tap contacts between x1 and x2, with its li strap."""
    count = int((x2 - x1 + 0.17) / 0.34 + 1e-6)
    span = count * 0.34 - 0.17
    left = (x1 + x2) / 2 - span / 2
    for n in range(count):
        centred("licon", left + n * 0.34 + 0.085, y, 0.17, 0.17)
    box("li", left - 0.08, y - 0.085, left + span + 0.08, y + 0.085)


def poly_contact(x, y):
    centred("poly", x, y, 0.27, 0.33)
    centred("licon", x, y, 0.17, 0.17)
    centred("npc", x, y, 0.37, 0.37)
    centred("li", x, y, 0.17, 0.33)


def mcon(x, y):
    centred("mcon", x, y, 0.17, 0.17)
    centred("li", x, y, 0.17, 0.17)
    centred("met1", x, y, 0.23, 0.29)


def via1(x, y):
    centred("via", x, y, 0.15, 0.15)
    centred("met1", x, y, 0.26, 0.32)
    centred("met2", x, y, 0.32, 0.26)


def via2(x, y):
    centred("via2", x, y, 0.2, 0.2)
    centred("met2", x, y, 0.37, 0.28)
    centred("met3", x, y, 0.33, 0.33)


def stack(x, y, top="met3"):
    """li up to met2 or met3 in one place."""
    mcon(x, y)
    via1(x, y)
    if top == "met3":
        via2(x, y)


def drop(x, y1, y2, via=True):
    """A met1 riser from a contact at y1 to a via onto met2 at y2."""
    vwire("met1", x, y1, y2)
    if via:
        via1(x, y2)


# transistors

class Strip:
    """A row of transistors on one diffusion: regions and gates alternate.

    A region is a net name (contacted), (net, width) or (None, width) for an uncontacted one.
    A gate is a net name (length 0.15) or (net, length). Gates are vertical, widths run along y.
    """

    def __init__(self, x, y, kind, widths, items, top=False, inner=0.53):
        self.kind, self.sd, self.gates = kind, [], []
        count = len(items) // 2
        widths = widths if isinstance(widths, list) else [widths] * count
        self.y1, self.y2 = y, y + max(widths)
        edges, position = [], x
        for index, item in enumerate(items):
            if index % 2 == 0:
                net, size = item if isinstance(item, tuple) else (item, None)
                end = index in (0, len(items) - 1)
                size = size or (0.265 if end else inner)
                edges.append((position, position + size, net, end))
            else:
                net, length = item if isinstance(item, tuple) else (item, 0.15)
                self.gates.append([net, position, position + length])
                size = length
            position += size
        self.x1, self.x2 = x, position

        def span(w):
            bottom = y + (max(widths) - w if top else 0)
            return bottom, bottom + w

        # each gate at its own width
        for n, (net, gx1, gx2) in enumerate(self.gates):
            y1, y2 = span(widths[n])
            box("diff", gx1, y1, gx2, y2)
            box("poly", gx1, y1 - 0.13, gx2, y2 + 0.13)
            self.gates[n] += [y1, y2]

        # regions step out 0.1 from a narrower gate, clear of its end cap
        for n, (rx1, rx2, net, end) in enumerate(edges):
            sides = [widths[k] if 0 <= k < count else 0 for k in (n - 1, n)]
            wide, narrow = max(sides), min(w for w in sides if w) if any(sides) else 0
            box("diff", rx1, *span(narrow)[:1], rx2, span(narrow)[1])
            inset1 = 0.1 if 0 < sides[0] < wide else 0
            inset2 = 0.1 if 0 < sides[1] < wide else 0
            y1, y2 = span(wide)
            box("diff", rx1 + inset1, y1, rx2 - inset2, y2)
            if end:
                cx = rx1 + 0.125 if n == 0 else rx2 - 0.125
            else:
                cx = (rx1 + rx2) / 2
            if net:
                licons(cx, y1, y2)
            self.sd.append((net, cx, y1, y2))
        implant(kind, self.x1, self.y1, self.x2, self.y2)

    def gx(self, n):
        return (self.gates[n][1] + self.gates[n][2]) / 2

    def cx(self, n):
        return self.sd[n][1]

    def mid(self, n):
        return (self.sd[n][2] + self.sd[n][3]) / 2


def bridge(lower, upper, gates, y):
    """Join aligned gates of a lower and an upper strip, with their contacts at y."""
    for n in gates:
        net, gx1, gx2, _, top = lower.gates[n]
        bottom = upper.gates[n][3]
        box("poly", gx1, top, gx2, bottom)
        poly_contact((gx1 + gx2) / 2, y)


def link(x, y1, y2):
    """An li strap between two contact columns."""
    box("li", x - 0.085, y1, x + 0.085, y2)


# blocks

def write_driver():
    """Write driver at the bottom, NMOS under PMOS, gates joined across the gap."""
    n = Strip(LEFT, WDRV_Y, "n", 0.42, [("DB", 0.39), "D", "VSS", "WEIB", "G0", "D", ("VSS", 0.8), "DB", "G1", "WEIB",
                                     "VSS", "WEI", ("WEIB", 0.39)])
    left = Strip(LEFT, WDRV_Y + 1.015, "p", [0.84, 1.26, 1.26], [("DB", 0.39), "D", "VDDP", "WEIB", (None, 0.53), "D", "G0"])
    right = Strip(n.gates[3][1] - 0.265, WDRV_Y + 1.015, "p", [1.26, 1.26, 0.84],
                  ["G1", "DB", (None, 0.53), "WEIB", "VDDP", "WEI", ("WEIB", 0.39)])
    pad = n.y2 + 0.275
    for strip, gates in ((left, (0, 1, 2)), (right, (0, 1, 2))):
        for k in gates:
            net, gx1, gx2, y1, _ = strip.gates[k]
            index = k if strip is left else k + 3
            box("poly", gx1, n.y2, gx2, y1)
            poly_contact(n.gx(index), pad)

    # outputs DB and WEIB straight across the gap
    link(n.cx(0), n.y2 - 0.1, left.y1 + 0.1)
    link(n.cx(6), n.y2 - 0.1, right.y1 + 0.1)

    # gates and outputs down to the channel
    tracks = BOTTOM
    for index, net in ((0, "D"), (1, "WEIB"), (2, "D"), (3, "DB"), (4, "WEIB"), (5, "WEI")):
        mcon(n.gx(index), pad)
        drop(n.gx(index), pad, tracks[net])
    for index, net in ((0, "DB"), (6, "WEIB")):
        mcon(n.cx(index), n.mid(index))
        drop(n.cx(index), n.mid(index), tracks[net])
    for index in (1, 3, 5):
        mcon(n.cx(index), n.mid(index))
        vwire("met1", n.cx(index), BOTTOM["VSS"], n.mid(index))
    hwire("met2", n.gx(0), n.gx(2), tracks["D"], TRACK)
    hwire("met2", 0, WIDTH, tracks["WEI"], TRACK)
    hwire("met2", n.gx(1), n.cx(6), tracks["WEIB"], TRACK)
    hwire("met2", n.cx(0), n.gx(3), tracks["DB"], TRACK)
    label("met2", "D", n.gx(0), tracks["D"])
    label("met2", "WEI", 0.3, tracks["WEI"])

    # supply, and the gate drives up to the middle channel
    for strip, index in ((left, 1), (right, 2)):
        mcon(strip.cx(index), strip.mid(index))
        drop(strip.cx(index), strip.mid(index), MIDDLE["VDDP_LOW"])
    for strip, index, net in ((n, 2, "G0"), (left, 3, "G0"), (n, 4, "G1"), (right, 0, "G1")):
        mcon(strip.cx(index), strip.mid(index))
        drop(strip.cx(index), strip.mid(index), MIDDLE[net])
    hwire("met2", n.cx(2), X_G0, MIDDLE["G0"], TRACK)
    hwire("met2", right.cx(0), X_G1, MIDDLE["G1"], TRACK)
    hwire("met2", left.cx(1), X_VDDP, MIDDLE["VDDP_LOW"], TRACK)
    return n


def output_stage():
    """Sense amplifier enable inverter and the two output NOR gates, PMOS under NMOS."""
    top = SA_TOP
    p = [Strip(LEFT, top - 0.84, "p", 0.84, [("SAEB", 0.39), "SAE", "VDDP"])]
    n = Strip(LEFT, top + 0.6, "n", 0.42, [("SAEB", 0.39), "SAE", ("VSS", 0.8), "XB", "SO", "SAEB", "VSS", "SAEB",
                                           "SOB", "X", ("VSS", 0.39)])
    p.append(Strip(n.gates[1][1] - 0.265, top - 1.26, "p", 1.26,
                   ["SO", "XB", (None, 0.53), "SAEB", "VDDP", "SAEB", (None, 0.53), "X", "SOB"]))
    pad = top + 0.32
    for index in range(5):
        net, gx1, gx2, y1, _ = n.gates[index]
        box("poly", gx1, top, gx2, y1)
        poly_contact(n.gx(index), pad)
    link(n.cx(0), p[0].y2 - 0.3, n.y1 + 0.1)

    # up to the channel under the ring
    for index, net in ((0, "SAE"), (1, "XB"), (2, "SAEB"), (3, "SAEB"), (4, "X")):
        mcon(n.gx(index), pad)
        drop(n.gx(index), pad, UPPER[net])
    mcon(n.cx(0), n.mid(0))
    drop(n.cx(0), n.mid(0), UPPER["SAEB"])
    for index in (1, 3, 5):
        mcon(n.cx(index), n.mid(index))
        drop(n.cx(index), n.mid(index), UPPER["VSS"])
    hwire("met2", n.cx(0), n.gx(3), UPPER["SAEB"], TRACK)
    hwire("met2", n.gx(1), X_XB, UPPER["X"], TRACK)
    hwire("met2", X_X, n.gx(4), UPPER["X"], TRACK)
    hwire("met2", n.gx(0), XNF_X + 0.465, UPPER["SAE"], TRACK)
    hwire("met2", n.cx(1), XNF_X + 1.25, UPPER["VSS"], TRACK)
    label("met2", "SAE", n.gx(0), UPPER["SAE"])

    # outputs and supply down to the middle channel
    mcon(n.cx(2), n.mid(2))
    drop(n.cx(2), n.mid(2), MIDDLE["SO"])
    mcon(n.cx(4), n.mid(4))
    drop(n.cx(4), n.mid(4), MIDDLE["SOB"])
    for strip, index, net in ((p[1], 0, "SO"), (p[1], 4, "SOB"), (p[0], 1, "VDDP_HIGH"), (p[1], 2, "VDDP_HIGH")):
        mcon(strip.cx(index), strip.mid(index))
        drop(strip.cx(index), strip.mid(index), MIDDLE[net])
    hwire("met2", p[1].cx(0), n.cx(2), MIDDLE["SO"], TRACK)
    hwire("met2", n.cx(4), p[1].cx(4), MIDDLE["SOB"], TRACK)
    hwire("met2", p[0].cx(1), X_VDDP, MIDDLE["VDDP_HIGH"], TRACK)
    label("met2", "SO", n.cx(2), MIDDLE["SO"])
    label("met2", "SOB", n.cx(4), MIDDLE["SOB"])
    return n


def foot_switch():
    """The latch's foot, one 3 um device beside the output stage."""
    strip = Strip(XNF_X, XNF_Y, "n", 3.0, [("FOOT", 0.39), "SAE", ("VSS", 0.39)])
    pad = strip.y2 + 0.275
    box("poly", strip.gates[0][1], strip.y2, strip.gates[0][2], pad)
    poly_contact(strip.gx(0), pad)
    mcon(strip.gx(0), pad)
    drop(strip.gx(0), pad, UPPER["SAE"])
    mcon(strip.cx(1), strip.y2 - 0.3)
    hwire("met1", strip.cx(1), XNF_X + 1.25, strip.y2 - 0.3)
    drop(XNF_X + 1.25, strip.y2 - 0.37, UPPER["VSS"])
    mcon(strip.cx(0), strip.y2 - 0.3)
    return strip


def ring(y):
    """Guard ring with the cross-coupled pair (ABBA) and a dummy at each end; y is the ring's bottom."""
    height, py = RING_HEIGHT, y + 0.885
    top = y + height

    # p+ ring, contacted all round
    box("tap", 0, y, WIDTH, y + 0.29)
    box("tap", 0, top - 0.29, WIDTH, top)
    box("tap", 0, y, 0.255, top)
    box("tap", WIDTH - 0.255, y, WIDTH, top)
    box("tap", 0, py, 0.38, py + 1.0)
    box("tap", WIDTH - 0.38, py, WIDTH, py + 1.0)
    licon_row(y + 0.145, 0.15, WIDTH - 0.15)
    licon_row(top - 0.145, 0.15, WIDTH - 0.15)
    for x in (0.145, WIDTH - 0.145):
        licons(x, y + 0.35, top - 0.35)
        box("li", x - 0.085, y + 0.06, x + 0.085, top - 0.06)
    box("psdm", 0, y - 0.125, WIDTH, py - 0.125)
    box("psdm", 0, py + 1.125, WIDTH, top + 0.125)
    box("psdm", 0, py - 0.125, 0.38, py + 1.125)
    box("psdm", WIDTH - 0.38, py - 0.125, WIDTH, py + 1.125)
    box("nsdm", 0.38, py - 0.125, WIDTH - 0.38, py + 1.125)

    # pair: X | XB | FOOT | X | XB | X | FOOT | XB | X
    items = ["X", ("XB", 0.5), ("FOOT", 0.28), ("X", 0.5), ("XB", 0.28), ("X", 0.5), ("FOOT", 0.28), ("XB", 0.5), "X"]
    pair = Strip(1.715, py, "n", 1.0, items)
    implants["n"] -= db.Region(db.Box(0, um(py - 1), um(WIDTH), um(py + 2)))

    # dummies, source butted against the ring, all terminals on the ring
    for side in (1, -1):
        edge = 0.38 if side == 1 else WIDTH - 0.38
        inner = edge + side * 1.065
        box("diff", edge, py, inner, py + 1.0)
        gate = (edge + side * 0.3, edge + side * 0.8)
        box("poly", min(gate), py - 0.13, max(gate), py + 1.41)
        licons(edge + side * 0.125, py, py + 1.0)
        licons(inner - side * 0.125, py, py + 1.0)
        box("li", min(edge - side * 0.235, edge + side * 0.21), py, max(edge - side * 0.235, edge + side * 0.21), py + 1.0)
        link(inner - side * 0.125, y + 0.06, py + 0.5)
        centred("licon", sum(gate) / 2, py + 1.275, 0.17, 0.17)
        centred("npc", sum(gate) / 2, py + 1.275, 0.37, 0.37)
        link(sum(gate) / 2, py + 1.11, top - 0.06)

    # X gates contacted below, XB gates above
    for index, level in ((0, 1.275), (1, -0.275), (2, -0.275), (3, 1.275)):
        net, gx1, gx2, _, _ = pair.gates[index]
        box("poly", gx1, py - 0.41 if level < 0 else py + 1.0, gx2, py if level < 0 else py + 1.41)
        centred("licon", pair.gx(index), py + level, 0.17, 0.17)
        centred("npc", pair.gx(index), py + level, 0.37, 0.37)
    box("li", pair.cx(0) - 0.085, py - 0.36, pair.cx(4) + 0.085, py - 0.19)
    box("li", 1.9, py + 1.19, 4.9, py + 1.36)
    link(pair.cx(0), py - 0.36, py + 0.5)
    link(pair.cx(4), py - 0.36, py + 0.5)
    link(pair.cx(2), py + 0.5, py + 1.36)

    # FOOT across the middle on met1
    for index in (1, 3):
        mcon(pair.cx(index), py + 0.5)
    hwire("met1", pair.cx(1), pair.cx(3), py + 0.5, 0.23)

    # X and XB up to met3, and the ring's one tie to VSS
    stack(X_X, py - 0.275)
    stack(X_XB, py + 1.275)
    stack(X_VSS, y + 0.145)
    return pair, py


def column(ring_top):
    """Column mux, precharge, data-line pull-downs and latch pull-ups above the ring."""
    base = ring_top + 1.0
    n2 = Strip(0.225, base, "n", 0.84, [("BLB0", 1.07), "S0", "DLB", "S1", ("BLB1", 1.07)])
    n1 = Strip(0.905, n2.y2 + 0.27, "n", 0.84, [("BL0", 0.39), "S0", "DL", "S1", ("BL1", 0.39)])
    p1 = Strip(0.905, NWELL_TOP + 0.2, "p", 0.84, [("BL0", 0.39), "S0B", "DL", "S1B", ("BL1", 0.39)])
    p2 = Strip(0.225, p1.y2 + 0.27, "p", 0.84, [("BLB0", 1.07), "S0B", "DLB", "S1B", ("BLB1", 1.07)])
    chain1 = Strip(0.225, p2.y2 + 1.25, "p", [0.5, 1.0, 1.0, 0.5],
                   [("BLB0", 0.39), "PCB", "BL0", "PCB", "VDD", "PCB", "BL1", "PCB", ("BLB1", 0.39)], top=True)
    chain2 = Strip(0.225, chain1.y2 + 0.3, "p", 1.0, [("BLB0", 0.39), "PCB", ("VDD", 1.89), "PCB", ("BLB1", 0.39)])
    xnd = Strip(3.6, NWELL_TOP - 2.65, "n", 2.0, [("DL", 0.39), "G0", ("VSS", 1.89), "G1", ("DLB", 0.39)])
    latch = Strip(3.6, NWELL_TOP + 0.2, "p", 1.0, [("DL", 0.39), "SAE", "X", "XB", "VDDP", "X", "XB", "SAE",
                                                   ("DLB", 0.39)])

    # mux gates: S0 and S1 below, S0B and S1B above, each on a full-width met2 line
    rows = {"S0": n2.y1 - 0.275, "S1": n2.y1 - 0.675, "S0B": p2.y2 + 0.32, "S1B": p2.y2 + 0.72}
    for k, (low, high) in enumerate((("S0", "S0B"), ("S1", "S1B"))):
        gx1, gx2 = n1.gates[k][1:3]
        box("poly", gx1, rows[low], gx2, n2.y1)
        box("poly", gx1, n2.y2, gx2, n1.y1)
        box("poly", gx1, p1.y2, gx2, p2.y1)
        box("poly", gx1, p2.y2, gx2, rows[high])
        for net in (low, high):
            poly_contact(n1.gx(k), rows[net])
            stack(n1.gx(k), rows[net], "met2")
            hwire("met2", 0, WIDTH, rows[net], 0.14)
            label("met2", net, 0.2, rows[net])

    # precharge gates on one poly bar, PCB taken off its right end
    bar = chain1.y2 + 0.15
    box("poly", chain1.gates[0][1], bar - 0.075, 3.52, bar + 0.075)
    for k in range(4):
        gx1, gx2 = chain1.gates[k][1:3]
        box("poly", gx1, chain1.y2, gx2, bar)
    for k in range(2):
        gx1, gx2 = chain2.gates[k][1:3]
        box("poly", gx1, bar, gx2, chain2.y1)
    poly_contact(3.52, bar)
    stack(3.52, bar, "met2")
    hwire("met2", 0, WIDTH, bar, 0.14)
    label("met2", "PCB", 0.2, bar)

    # VDD from the chains up to the tap
    link(chain1.cx(2), chain1.mid(2), chain2.mid(1))
    link(chain2.cx(1), chain2.mid(1), TOP_TAP)

    # bitlines on met1, ports at the top edge
    for net, x, contacts in (("BLB0", 0.35, [(chain2, 0), (chain1, 0), (p2, 0), (n2, 0)]),
                             ("BL0", 1.03, [(chain1, 1), (p1, 0), (n1, 0)]),
                             ("BL1", 2.39, [(chain1, 3), (p1, 2), (n1, 2)]),
                             ("BLB1", 3.07, [(chain2, 2), (chain1, 4), (p2, 2), (n2, 2)])):
        for strip, index in contacts:
            mcon(x, strip.mid(index))
        lowest = min(strip.mid(index) for strip, index in contacts)
        vwire("met1", x, lowest, HEIGHT)
        label("met1", net, x, HEIGHT - 0.1)

    # DL on li between the inner strips and on to the pull-down and latch; DLB on met1 and met2
    dl = NWELL_TOP - 0.3
    link(n1.cx(1), n1.mid(1), p1.mid(1))
    box("li", n1.cx(1) - 0.085, dl - 0.085, xnd.cx(0) + 0.085, dl + 0.085)
    link(xnd.cx(0), xnd.mid(0), latch.mid(0))
    link(xnd.cx(2), xnd.mid(2), latch.mid(4))
    for strip in (p2, n2):
        mcon(p2.cx(1), strip.mid(1))
    vwire("met1", p2.cx(1), n2.mid(1), p2.mid(1))
    dlb = n2.y2 + 0.135
    via1(p2.cx(1), dlb)
    stack(xnd.cx(2), dlb, "met2")
    hwire("met2", p2.cx(1), xnd.cx(2), dlb, 0.14)

    # pull-down gates from met3 below, its source to VSS
    pads = xnd.y1 - 0.275
    for k, x in ((0, X_G0), (1, X_G1)):
        gx1, gx2 = xnd.gates[k][1:3]
        box("poly", gx1, pads, gx2, xnd.y1)
        poly_contact(xnd.gx(k), pads)
        stack(xnd.gx(k), pads)
    vss = xnd.y1 + 1.3
    stack(xnd.cx(1), vss, "met2")
    via2(X_VSS, vss)
    hwire("met2", X_VSS, xnd.cx(1), vss, TRACK)

    # latch gates in the gap under it
    pads = latch.y1 - 0.32
    for k in range(4):
        gx1, gx2 = latch.gates[k][1:3]
        box("poly", gx1, pads, gx2, latch.y1)
        poly_contact(latch.gx(k), pads)
        mcon(latch.gx(k), pads)
    for k in (0, 3):
        via1(latch.gx(k), pads)
    via2(X_SAE, pads)
    hwire("met2", X_SAE, latch.gx(3), pads, TRACK)

    # latch X, XB and VDDP up to met2 and met3
    tracks = {"X": latch.y2 + 0.2, "XB": latch.y2 + 0.7}
    mcon(latch.cx(1), latch.mid(1))
    drop(latch.cx(1), latch.mid(1), tracks["X"])
    drop(latch.gx(2), pads, tracks["X"])
    mcon(latch.cx(3), latch.mid(3))
    drop(latch.cx(3), latch.mid(3), tracks["XB"])
    drop(latch.gx(1), pads, tracks["XB"])
    hwire("met2", X_X, latch.gx(2), tracks["X"], TRACK)
    hwire("met2", X_XB, latch.cx(3), tracks["XB"], TRACK)
    via2(X_X, tracks["X"])
    via2(X_XB, tracks["XB"])
    stack(latch.cx(2), latch.mid(2))
    return {"VSS": vss, "SAE": pads, "X": tracks["X"], "XB": tracks["XB"], "G": xnd.y1 - 0.275, "VDDP": latch.mid(2)}


def main():
    out = pathlib.Path("build/gds/col_slice.gds")
    wdrv = write_driver()
    sa = output_stage()
    foot = foot_switch()
    pair, py = ring(RING_Y)
    ends = column(RING_Y + RING_HEIGHT)

    # FOOT from the pair's middle down to the foot switch
    vwire("met1", pair.cx(3), FOOT_JOG - 0.07, py + 0.5)
    hwire("met1", pair.cx(3), foot.cx(0), FOOT_JOG)
    vwire("met1", foot.cx(0), foot.y2 - 0.3, FOOT_JOG + 0.07)

    # met3 risers
    for x, y1, y2 in ((X_VDD, MIDDLE["VDD"], TOP_TAP), (X_SAE, UPPER["SAE"], ends["SAE"]), (X_XB, UPPER["X"], ends["XB"]),
                      (X_X, UPPER["X"], ends["X"]), (X_VSS, BOTTOM["VSS"], ends["VSS"]), (X_G0, MIDDLE["G0"], ends["G"]),
                      (X_G1, MIDDLE["G1"], ends["G"]), (X_VDDP, MIDDLE["VDDP_LOW"], ends["VDDP"])):
        vwire("met3", x, y1, y2, 0.33)
    for x, y in ((X_VDD, MIDDLE["VDD"]), (X_SAE, UPPER["SAE"]), (X_XB, UPPER["X"]), (X_X, UPPER["X"]),
                 (X_VSS, UPPER["VSS"]), (X_G0, MIDDLE["G0"]), (X_G1, MIDDLE["G1"]), (X_VDDP, MIDDLE["VDDP_LOW"]),
                 (X_VDDP, MIDDLE["VDDP_HIGH"]), (X_VDD, TOP_TAP)):
        via2(x, y)
    via1(X_VSS, BOTTOM["VSS"])
    via2(X_VSS, BOTTOM["VSS"])

    # VSS rail at the bottom
    hwire("met1", 0.15, WIDTH - 0.15, BOTTOM["VSS"], 0.4)
    label("met1", "VSS", 0.3, BOTTOM["VSS"])

    # n-well taps: one in the lower well, one along the top edge
    for y in (MIDDLE["VDD"], TOP_TAP):
        box("tap", 0.3, y - 0.145, WIDTH - 0.3, y + 0.145)
        implant("n", 0.3, y - 0.145, WIDTH - 0.3, y + 0.145)
        licon_row(y, 0.35, WIDTH - 0.35)
        hwire("met2", 0, WIDTH, y, TRACK)
        for x in (1.71, 4.4, 5.6):
            stack(x, y, "met2")
    label("met2", "VDD", 0.3, TOP_TAP)
    label("met2", "VDDP", X_VDDP, MIDDLE["VDDP_LOW"])

    # wells, and the implants that fill each region
    box("nwell", 0, WDRV_Y + 0.8, WIDTH, MIDDLE["VDD"] + 0.35)
    box("nwell", 0, MIDDLE["VDD"] + 0.35, 4.2, SA_TOP + 0.2)
    box("nwell", 0, NWELL_TOP, WIDTH, HEIGHT)
    implant("p", 0.125, WDRV_Y + 0.925, WIDTH - 0.125, MIDDLE["VDD"] - 0.4)
    implant("p", 0.125, MIDDLE["VDD"] + 0.4, 4.075, SA_TOP - 0.125)
    implant("p", 0.125, NWELL_TOP + 0.125, WIDTH - 0.125, TOP_TAP - 0.4)
    implant("n", 0.125, RING_Y + RING_HEIGHT + 0.875, WIDTH - 0.125, NWELL_TOP - 0.525)
    box("boundary", 0, 0, WIDTH, HEIGHT)
    write(out)


# floorplan: met3 riser columns, block origins and channel tracks (um)
X_VDD, X_SAE, X_XB, X_X, X_VSS, X_G0, X_VDDP, X_G1 = 0.4, 1.05, 2.15, 2.8, 3.43, 4.065, 5.085, 6.105
LEFT = 0.2
TRACK = 0.28
BOTTOM = {"VSS": 0.3, "D": 0.9, "WEI": 1.35, "WEIB": 1.8, "DB": 2.25}
WDRV_Y = 2.6
MIDDLE = {"VDDP_LOW": 5.2, "G0": 5.65, "G1": 6.1, "VDD": 6.55, "SOB": 7.0, "SO": 7.45, "VDDP_HIGH": 7.9}
SA_TOP = 9.25
XNF_X, XNF_Y = 4.55, 7.3
UPPER = {"VSS": 10.65, "XB": 11.1, "X": 11.1, "SAE": 11.55, "SAEB": 12.0}
FOOT_JOG = 11.3
RING_Y, RING_HEIGHT = 12.3, 2.77
NWELL_TOP = 19.1
TOP_TAP = 25.25


def finish():
    """Merge the implants, each kept off the other kind's diffusion."""
    for kind, layer, other in (("n", "nsdm", "p"), ("p", "psdm", "n")):
        merged = implants[kind].merged().sized(190).sized(-190)
        merged -= implants[other].merged().sized(-125)
        shapes[layer] |= merged
    npc = shapes["npc"].merged().sized(135).sized(-135)
    shapes["npc"] = npc


def write(out):
    finish()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("col_slice")
    for name, region in shapes.items():
        if not region.is_empty():
            cell.shapes(layout.layer(*LAYER[name])).insert(region.merged())
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, um(x), um(y)))
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"col_slice: {out}, {WIDTH:g} x {HEIGHT:g} um")


if __name__ == "__main__":
    main()
