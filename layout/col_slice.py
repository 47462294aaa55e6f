#!/usr/bin/env python3
# Column slice layout

import pathlib
import sys

import klayout.db as db

WIDTH = 6.8
EDGE = 0.125  # psdm and nsdm enclose diffusion and tap by 0.125 (psd.5a, nsd.5a), so both stay in by this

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

        # draw each gate at its own width
        for n, (net, gx1, gx2) in enumerate(self.gates):
            y1, y2 = span(widths[n])
            box("diff", gx1, y1, gx2, y2)
            box("poly", gx1, y1 - 0.13, gx2, y2 + 0.13)
            self.gates[n] += [y1, y2]

        # step a region out 0.1 from a narrower gate, clear of its end cap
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


def link(x, y1, y2):
    """An li strap between two contact columns."""
    box("li", x - 0.085, y1, x + 0.085, y2)


def riser(x, y1, y2):
    vwire("met3", x, y1, y2, 0.33)


# blocks

def write_driver():
    """Write driver and data-line pull-downs at the bottom, NMOS under PMOS, gates joined across the gap."""
    n = Strip(LEFT, WDRV_Y, "n", 0.42, [("DB", 0.39), "D", "VSS", "WEIB", "G0", "D", ("VSS", 0.8), "DB", "G1", "WEIB",
                                        "VSS", "WEI", ("WEIB", 0.39)])
    left = Strip(LEFT, WDRV_Y + 1.015, "p", [0.84, 1.26, 1.26], [("DB", 0.39), "D", "VDDP", "WEIB", (None, 0.53), "D", "G0"])
    right = Strip(n.gates[3][1] - 0.265, WDRV_Y + 1.015, "p", [1.26, 1.26, 0.84],
                  ["G1", "DB", (None, 0.53), "WEIB", "VDDP", "WEI", ("WEIB", 0.39)])
    xnd = Strip(n.x2 + 0.27, n.y2 - 2.1, "n", 2.0, ["DL", "G0", "VSS", "G1", "DLB"])
    pad = n.y2 + 0.275
    for strip, first in ((left, 0), (right, 3)):
        for k in range(3):
            gx1, gx2, y1 = strip.gates[k][1], strip.gates[k][2], strip.gates[k][3]
            box("poly", gx1, n.y2, gx2, y1)
            poly_contact(n.gx(first + k), pad)
    for k in range(2):
        gx1, gx2 = xnd.gates[k][1:3]
        box("poly", gx1, xnd.y2, gx2, pad)
        poly_contact(xnd.gx(k), pad)

    # take DB and WEIB straight across the gap
    link(n.cx(0), n.y2 - 0.1, left.y1 + 0.1)
    link(n.cx(6), n.y2 - 0.1, right.y1 + 0.1)

    # drop gates and outputs to the channel, sources to the rail
    for index, net in ((0, "D"), (1, "WEIB"), (2, "D"), (3, "DB"), (4, "WEIB"), (5, "WEI")):
        mcon(n.gx(index), pad)
        drop(n.gx(index), pad, BOTTOM[net])
    for index, net in ((0, "DB"), (6, "WEIB")):
        mcon(n.cx(index), n.mid(index))
        drop(n.cx(index), n.mid(index), BOTTOM[net])
    for strip, index in ((n, 1), (n, 3), (n, 5), (xnd, 1)):
        mcon(strip.cx(index), strip.mid(index))
        vwire("met1", strip.cx(index), BOTTOM["VSS"], strip.mid(index))
    hwire("met2", n.gx(0), n.gx(2), BOTTOM["D"], TRACK)
    hwire("met2", 0, WIDTH, BOTTOM["WEI"], TRACK)
    hwire("met2", n.gx(1), n.cx(6), BOTTOM["WEIB"], TRACK)
    hwire("met2", n.cx(0), n.gx(3), BOTTOM["DB"], TRACK)
    label("met2", "D", n.gx(0), BOTTOM["D"])
    label("met2", "WEI", 0.3, BOTTOM["WEI"])

    # raise VDDP and the gate drives to the middle channel, then back down to the pull-downs
    for strip, index in ((left, 1), (right, 2)):
        mcon(strip.cx(index), strip.mid(index))
        drop(strip.cx(index), strip.mid(index), MIDDLE["VDDP"])
    for strip, index, net in ((n, 2, "G0"), (left, 3, "G0"), (n, 4, "G1"), (right, 0, "G1")):
        mcon(strip.cx(index), strip.mid(index))
        drop(strip.cx(index), strip.mid(index), MIDDLE[net])
    for k, net in ((0, "G0"), (1, "G1")):
        mcon(xnd.gx(k), pad)
        drop(xnd.gx(k), pad, MIDDLE[net])
    hwire("met2", n.cx(2), xnd.gx(0), MIDDLE["G0"], TRACK)
    hwire("met2", right.cx(0), xnd.gx(1), MIDDLE["G1"], TRACK)
    hwire("met2", 0, WIDTH, MIDDLE["VDDP"], TRACK)
    label("met2", "VDDP", left.cx(1), MIDDLE["VDDP"])

    # bring the data lines from their risers into the pull-downs
    stack(xnd.cx(0), DL_JOG, "met2")
    via2(X_DL, DL_JOG)
    hwire("met2", X_DL, xnd.cx(0), DL_JOG, TRACK)
    stack(xnd.cx(2), xnd.mid(2))
    riser(xnd.cx(2), xnd.mid(2), DLB_JOG)
    via2(X_DLB, DLB_JOG)
    via2(xnd.cx(2), DLB_JOG)
    hwire("met2", X_DLB, xnd.cx(2), DLB_JOG, TRACK)


def sense_core():
    """Latch pull-ups, output NOR gates, enable inverter and foot switch, mirrored about the pair's axis."""
    x = AXIS - 1.485
    latch = Strip(x, LATCH_Y, "p", 1.0, [("DLB", 0.39), "SAE", "XB", "X", "VDDP", "XB", "X", "SAE", ("DL", 0.39)])
    nor_p = Strip(x, NOR_Y, "p", 1.26, [("SO", 0.39), "XB", (None, 0.53), "SAEB", "VDDP", "SAEB", (None, 0.53), "X",
                                         ("SOB", 0.39)])
    gap = nor_p.y2 + 0.32
    nor_n = Strip(x, gap + 0.295, "n", 0.42, [("VSS", 0.39), "XB", "SO", "SAEB", "VSS", "SAEB", "SOB", "X",
                                               ("VSS", 0.39)])
    inv_p = Strip(LEFT, nor_p.y2 - 0.84, "p", 0.84, [("SAEB", 0.39), "SAE", ("VDDP", 0.39)])
    inv_n = Strip(LEFT, nor_n.y1, "n", 0.42, [("SAEB", 0.39), "SAE", ("VSS", 0.39)])
    foot = Strip(XNF_X, nor_n.y2 - 3.0, "n", 3.0, [("FOOT", 0.39), "SAE", ("VSS", 0.39)])

    # contact the latch gates above it
    pads = latch.y2 + 0.32
    for k in range(4):
        gx1, gx2 = latch.gates[k][1:3]
        box("poly", gx1, latch.y2, gx2, pads)
        poly_contact(latch.gx(k), pads)
        mcon(latch.gx(k), pads)

    # contact the NOR gates in the gap, the two SAEB gates on one bar
    for k in range(4):
        gx1, gx2 = nor_n.gates[k][1:3]
        box("poly", gx1, nor_p.y2, gx2, nor_n.y1)
    box("poly", nor_n.gates[1][1], gap - 0.165, nor_n.gates[2][2], gap + 0.165)
    for xg in (nor_n.gx(0), AXIS, nor_n.gx(3)):
        poly_contact(xg, gap)
        mcon(xg, gap)
    gx1, gx2 = inv_n.gates[0][1:3]
    box("poly", gx1, inv_p.y2, gx2, inv_n.y1)
    poly_contact(inv_n.gx(0), gap)
    mcon(inv_n.gx(0), gap)
    link(inv_n.cx(0), inv_p.mid(0), inv_n.mid(0))

    # run X and XB up from the latch through the open NOR regions, across to the NOR gates and on to the ring
    for xs, xg, xpad, track in ((latch.cx(1), nor_n.gx(0), latch.gx(2), CORE["XB"]),
                                (latch.cx(3), nor_n.gx(3), latch.gx(1), CORE["X"])):
        mcon(xs, latch.mid(1))
        vwire("met1", xs, latch.mid(1), gap + 0.07)
        hwire("met1", min(xs, xg) - 0.07, max(xs, xg) + 0.07, gap)
        vwire("met1", xg, gap, RING_Y + 0.885 - 0.275)
        drop(xpad, pads, track)
        via1(xs, track)
        hwire("met2", min(xs, xpad), max(xs, xpad), track, TRACK)

    # Extend the XB gate's riser across the SAE and X tracks. The X gate's riser crosses SAE and XB,
    # and any difference in coupling to SAE shows up as offset.
    vwire("met1", latch.gx(2), CORE["XB"], CORE["X"] + 0.16)

    # route the enable to the latch, the inverter and the foot switch
    drop(latch.gx(0), pads, CORE["SAE"])
    drop(latch.gx(3), pads, CORE["SAE"])
    drop(inv_n.gx(0), gap, CORE["SAE"])
    fpad = foot.y1 - 0.275
    box("poly", foot.gates[0][1], fpad, foot.gates[0][2], foot.y1)
    poly_contact(foot.gx(0), fpad)
    mcon(foot.gx(0), fpad)
    drop(foot.gx(0), fpad, CORE["SAE"])
    hwire("met2", 0, WIDTH, CORE["SAE"], TRACK)
    label("met2", "SAE", inv_n.gx(0), CORE["SAE"])

    # Run SAEB from the inverter to the NOR bar with a mirrored stub, so that X and XB see it alike.
    stack(inv_p.cx(0), inv_p.mid(0), "met2")
    vwire("met2", inv_p.cx(0), inv_p.mid(0), gap, TRACK)
    via1(AXIS, gap)
    hwire("met2", inv_p.cx(0) - TRACK / 2, 2 * AXIS - inv_p.cx(0), gap, TRACK)

    # join the latch and NOR sources on VDDP, the inverter down its own column
    mcon(latch.cx(2), latch.mid(2))
    via1(latch.cx(2), latch.mid(2))
    via2(latch.cx(2), latch.mid(2))
    mcon(nor_p.cx(2), nor_p.mid(2))
    vwire("met1", AXIS, latch.mid(2), nor_p.mid(2))
    mcon(inv_p.cx(1), inv_p.mid(1))
    vwire("met1", inv_p.cx(1), MIDDLE["VDDP"], inv_p.mid(1))
    via1(inv_p.cx(1), MIDDLE["VDDP"])

    # stack the data lines onto the latch ends
    stack(latch.cx(0), latch.mid(0))
    stack(latch.cx(4), latch.mid(4))

    # gather VSS on an li rail over the NMOS, tied to the VSS riser
    rail = nor_n.y2 + 0.27
    box("li", inv_n.cx(1) - 0.085, rail - 0.085, foot.cx(1) + 0.085, rail + 0.085)
    for strip, index in ((nor_n, 0), (nor_n, 2), (nor_n, 4), (inv_n, 1), (foot, 1)):
        link(strip.cx(index), strip.mid(index), rail)
    stack(X_VSS, rail)

    # take the outputs up from the NMOS drains, round the ends and down to the PMOS drains
    for xn, xp, xo, net in ((nor_n.cx(1), nor_p.cx(0), AXIS - SO_OFFSET, "SO"),
                            (nor_n.cx(3), nor_p.cx(4), AXIS + SO_OFFSET, "SOB")):
        mcon(xn, nor_n.mid(1))
        drop(xn, nor_n.mid(1), OUT_TRACK)
        box("li", min(xp, xo) - 0.085, nor_p.mid(0) - 0.085, max(xp, xo) + 0.085, nor_p.mid(0) + 0.085)
        mcon(xo, nor_p.mid(0))
        drop(xo, nor_p.mid(0), OUT_TRACK)
        hwire("met2", min(xn, xo), max(xn, xo), OUT_TRACK, TRACK)
        label("met2", net, xo, OUT_TRACK)
    return foot


def ring(y):
    """Guard ring round the cross-coupled pair; y is the ring's bottom."""
    top = y + RING_HEIGHT

    # draw the p+ ring, contacted all round, 0.125 in from the slice's sides: psdm ends at the sides
    box("tap", EDGE, y, WIDTH - EDGE, y + 0.29)
    box("tap", EDGE, top - 0.29, WIDTH - EDGE, top)
    box("tap", EDGE, y, EDGE + 0.255, top)
    box("tap", WIDTH - EDGE - 0.255, y, WIDTH - EDGE, top)
    licon_row(y + 0.145, EDGE + 0.15, WIDTH - EDGE - 0.15)
    licon_row(top - 0.145, EDGE + 0.15, WIDTH - EDGE - 0.15)
    for x in (EDGE + 0.145, WIDTH - EDGE - 0.145):
        licons(x, y + 0.35, top - 0.35)
        box("li", x - 0.085, y + 0.06, x + 0.085, top - 0.06)
    box("psdm", 0, y - 0.125, WIDTH, y + 0.415)
    box("psdm", 0, top - 0.415, WIDTH, top + 0.125)
    box("psdm", 0, y - 0.125, EDGE + 0.38, top + 0.125)
    box("psdm", WIDTH - EDGE - 0.38, y - 0.125, WIDTH, top + 0.125)

    # Draw the pair on one diffusion, running up the axis. Its own implant is drawn here and kept
    # out of the merged ones, so that it never joins the foot switch's across the ring.
    half, bottom = PAIR_FINGER / 2, y + PAIR_GAP
    box("diff", AXIS - half, bottom, AXIS + half, bottom + PAIR_LENGTH)
    box("nsdm", AXIS - half - 0.125, bottom - 0.125, AXIS + half + 0.125, bottom + PAIR_LENGTH + 0.125)
    gates = [bottom + PAIR_END + k * PAIR_PITCH + PAIR_L / 2 for k in range(len(PAIR_ORDER))]
    regions = [bottom + 0.125] + [g + PAIR_PITCH / 2 for g in gates[:-1]] + [bottom + PAIR_LENGTH - 0.125]

    # Contact the gates of the X-drain fingers (A) on the left, of the XB-drain fingers (B) on the
    # right, and the dummies on the left close in, clear of the XB riser.
    for kind, yg in zip(PAIR_ORDER, gates):
        xg = {"A": X_PAIR_XB, "B": X_PAIR_X, "D": AXIS - half - 0.3}[kind]
        left, right = (AXIS - half - 0.13, xg + 0.135) if kind == "B" else (xg - 0.135, AXIS + half + 0.13)
        box("poly", left, yg - PAIR_L / 2, right, yg + PAIR_L / 2)
        poly_contact(xg, yg)

    # strap each region across the diffusion, drains out to their gate spines
    nets = ["FOOT"] + [pair_region(k) for k in range(len(PAIR_ORDER) - 1)] + ["FOOT"]
    for net, yr in zip(nets, regions):
        licon_row(yr, AXIS - half + 0.06, AXIS + half - 0.06)
        if net == "X":
            box("li", AXIS, yr - 0.085, X_PAIR_X + 0.085, yr + 0.085)
        elif net == "XB":
            box("li", X_PAIR_XB - 0.085, yr - 0.085, AXIS, yr + 0.085)
        else:
            mcon(AXIS, yr)
    active = [k for k, kind in enumerate(PAIR_ORDER) if kind != "D"]
    drains = [yr for net, yr in zip(nets, regions) if net == "X"]
    link(X_PAIR_XB, gates[active[0]], gates[active[-1]])
    link(X_PAIR_X, gates[active[0]], gates[active[-1]])

    # Tie each end's dummy gates to FOOT, the diffusion on both their sides, so that LVS drops
    # them as shorted devices. Gates on VSS would leave them as devices from FOOT to FOOT.
    for first, last in ((0, active[0] - 1), (active[-1] + 1, len(PAIR_ORDER) - 1)):
        link(AXIS - half - 0.3, gates[first], gates[last])
        for k in range(first, last):
            box("li", AXIS - half - 0.3, regions[k + 1] - 0.085, AXIS, regions[k + 1] + 0.085)

    # take X and XB on from the risers below to equal spines
    for x in (X_PAIR_XB, X_PAIR_X):
        vwire("met1", x, RING_Y + 0.5, drains[0])
        mcon(x, drains[0])

    # Load X with a met1 stub out to the right. The sense core puts 0.13 fF more wiring on XB than
    # on X, mostly to VDD and VDDP, and the stub's length zeroes the extracted slice's offset at tt.
    stub = [yg for kind, yg in zip(PAIR_ORDER, gates) if kind == "B"][1]
    mcon(X_PAIR_X, stub)
    hwire("met1", X_PAIR_X, X_PAIR_X + X_TRIM, stub)

    # Run FOOT down its spine and across on met2 to the foot switch. The met2 runs on over XB as
    # far as it does over X, so that FOOT's fall kicks both alike.
    vwire("met1", AXIS, regions[0], regions[-1])
    via1(AXIS, regions[0])
    hwire("met2", 2 * AXIS - XNF_X - 0.125, XNF_X + 0.125, regions[0], TRACK)
    via1(XNF_X + 0.125, regions[0])

    # Tie the ring to VSS here only. It is the slice's one substrate tap, so LVS sees this tie.
    stack(X_VSS, y + 0.145)
    return regions[0]


def pair_region(k):
    """Net of the region above gate k of the pair: the drain between a device's two fingers."""
    below, above = PAIR_ORDER[k], PAIR_ORDER[k + 1]
    if below == above and below != "D" and PAIR_ORDER[:k + 1].count(below) % 2 == 1:
        return "X" if below == "A" else "XB"
    return "FOOT"


def column(ring_top):
    """Column mux and precharge above the ring, bitlines in from the top edge."""
    base = ring_top + 1.0
    n2 = Strip(0.225, base, "n", 0.84, [("BLB0", 1.07), "S0", "DLB", "S1", ("BLB1", 1.07)])
    n1 = Strip(0.905, n2.y2 + 0.27, "n", 0.84, [("BL0", 0.39), "S0", "DL", "S1", ("BL1", 0.39)])
    nwell = n1.y2 + 0.45
    p1 = Strip(0.905, nwell + 0.2, "p", 0.84, [("BL0", 0.39), "S0B", "DL", "S1B", ("BL1", 0.39)])
    p2 = Strip(0.225, p1.y2 + 0.27, "p", 0.84, [("BLB0", 1.07), "S0B", "DLB", "S1B", ("BLB1", 1.07)])
    chain1 = Strip(0.225, p2.y2 + 1.25, "p", [0.42, 0.5, 0.5, 0.42],
                   [("BLB0", 0.39), "PCB", "BL0", "PCB", "VDD", "PCB", "BL1", "PCB", ("BLB1", 0.39)], top=True)
    chain2 = Strip(0.225, chain1.y2 + 0.3, "p", 0.5, [("BLB0", 0.39), "PCB", ("VDD", 1.89), "PCB", ("BLB1", 0.39)])

    # contact S0 and S1 below, S0B and S1B above, each on a full-width met2 line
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

    # join the precharge gates on one poly bar and take PCB off its right end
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

    # strap VDD from the chains up to the tap
    link(chain1.cx(2), chain1.mid(2), chain2.mid(1))
    link(chain2.cx(1), chain2.mid(1), TOP_TAP)

    # run the bitlines on met1, ports at the top edge
    for net, x, contacts in (("BLB0", 0.35, [(chain2, 0), (chain1, 0), (p2, 0), (n2, 0)]),
                             ("BL0", 1.03, [(chain1, 1), (p1, 0), (n1, 0)]),
                             ("BL1", 2.39, [(chain1, 3), (p1, 2), (n1, 2)]),
                             ("BLB1", 3.07, [(chain2, 2), (chain1, 4), (p2, 2), (n2, 2)])):
        for strip, index in contacts:
            mcon(x, strip.mid(index))
        lowest = min(strip.mid(index) for strip, index in contacts)
        vwire("met1", x, lowest, HEIGHT)
        label("met1", net, x, HEIGHT - 0.1)

    # carry DL on li between the inner strips and out to its riser, DLB on met1 between the outer strips
    dl = nwell - 0.2
    link(n1.cx(1), n1.mid(1), p1.mid(1))
    box("li", n1.cx(1) - 0.085, dl - 0.085, X_DL + 0.085, dl + 0.085)
    stack(X_DL, dl)
    for strip in (p2, n2):
        mcon(p2.cx(1), strip.mid(1))
    vwire("met1", p2.cx(1), n2.mid(1), p2.mid(1))
    dlb = n2.y2 + 0.135
    via1(p2.cx(1), dlb)
    via2(X_DLB, dlb)
    hwire("met2", p2.cx(1), X_DLB, dlb, TRACK)
    return nwell, dl, dlb


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/col_slice.gds")
    print("col_slice: write driver")
    write_driver()
    print("col_slice: sense amplifier")
    foot = sense_core()
    print("col_slice: input pair and guard ring")
    foot_y = ring(RING_Y)
    print("col_slice: column mux and precharge")
    nwell, dl, dlb = column(RING_Y + RING_HEIGHT)

    # drop FOOT from the pair to the foot switch
    vwire("met1", foot.cx(0), foot.y2 - 0.3, foot_y)
    mcon(foot.cx(0), foot.y2 - 0.3)

    # met3 risers
    riser(X_VDD, MIDDLE["VDD"], TOP_TAP)
    riser(X_VSS, BOTTOM["VSS"], RING_Y + 0.145)
    riser(X_VDDP, MIDDLE["VDDP"], LATCH_Y + 0.5)
    riser(X_DL, DL_JOG, dl)
    riser(X_DLB, DLB_JOG, dlb)
    for x, y in ((X_VDD, MIDDLE["VDD"]), (X_VDD, TOP_TAP), (X_VDDP, MIDDLE["VDDP"]), (X_VSS, BOTTOM["VSS"])):
        via2(x, y)
    via1(X_VSS, BOTTOM["VSS"])

    # VSS rail along the bottom edge
    hwire("met1", 0, WIDTH, BOTTOM["VSS"], 0.4)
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

    # wells, and the implants that fill each region
    core = AXIS + 1.665
    box("nwell", 0, WDRV_Y + 0.8, WIDTH, MIDDLE["VDD"] + 0.35)
    box("nwell", 0, MIDDLE["VDD"] + 0.35, core, NOR_Y + 1.46)
    box("nwell", 0, nwell, WIDTH, HEIGHT)
    implant("p", 0.125, WDRV_Y + 0.925, WIDTH - 0.125, MIDDLE["VDD"] - 0.4)
    implant("p", 0.125, MIDDLE["VDD"] + 0.4, core - 0.125, NOR_Y + 1.26)
    implant("p", 0.125, nwell + 0.125, WIDTH - 0.125, TOP_TAP - 0.4)
    box("boundary", 0, 0, WIDTH, HEIGHT)
    write(out)


# floorplan (um): met3 riser columns, the sense amplifier's axis, block origins and channel tracks
AXIS = 3.4
X_VDD, X_VSS, X_DLB, X_VDDP, X_DL = 0.35, 0.98, AXIS - 1.36, AXIS, AXIS + 1.36
LEFT = 0.2
TRACK = 0.28
BOTTOM = {"VSS": 0.3, "D": 0.9, "WEI": 1.35, "WEIB": 1.8, "DB": 2.25}
WDRV_Y = 2.6
DL_JOG, DLB_JOG = 2.35, 4.45
MIDDLE = {"VDDP": 5.2, "G0": 5.65, "G1": 6.1, "VDD": 6.55}
LATCH_Y = 6.965
CORE = {"XB": LATCH_Y + 1.77, "SAE": LATCH_Y + 2.22, "X": LATCH_Y + 2.67}
NOR_Y = LATCH_Y + 2.95
XNF_X = AXIS + 2.005
SO_OFFSET = 1.75
OUT_TRACK = NOR_Y + 2.8
X_PAIR_XB, X_PAIR_X = AXIS - 1.02, AXIS + 1.02
X_TRIM = 1.4
RING_Y = NOR_Y + 3.0

# Input pair, bottom to top: D a dummy gate, A a finger with its drain on X, B one with its drain
# on XB. Two dummies at each end halve the mean offset that the diffusion's length leaves.
PAIR_ORDER = "DDAABBBBAADD"
PAIR_FINGER, PAIR_L, PAIR_REGION, PAIR_END = 0.6, 0.5, 0.28, 0.265
PAIR_PITCH = PAIR_L + PAIR_REGION
PAIR_LENGTH = round(2 * PAIR_END + len(PAIR_ORDER) * PAIR_L + (len(PAIR_ORDER) - 1) * PAIR_REGION, 3)
PAIR_GAP = 0.6
RING_HEIGHT = round(PAIR_LENGTH + 2 * PAIR_GAP, 3)
TOP_TAP = RING_Y + RING_HEIGHT + 9.58
HEIGHT = round(TOP_TAP + 0.45, 3)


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
