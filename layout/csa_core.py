# =============================================================================
# csa_core.py          gdstk layout of the charge amplifier core
# =============================================================================

import argparse
import pathlib

import gdstk

# -----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

LAYER = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
}

PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# -----------------------------------------------------------------------------
# Rules and pitches, nm
# -----------------------------------------------------------------------------

CUT_LICON   = 170
CUT_MCON    = 170
PITCH_LICON = 340
PITCH_MCON  = 360
SD_CONTACT  = 360     # contacted source or drain between gates
SD_BARE     = 250     # uncontacted node of a series stack
GATE_EXT    = 180     # poly past diffusion on the side without a head
HEAD        = 330     # poly head holding one row of licons
WIRE        = 260     # met1 and met2 routing width, holds a via1 pad
WIRE3       = 400     # met3 and met4 routing width
IMPLANT     = 125     # nsdm and psdm past diffusion and tap
LVT         = 180     # lvtn past the gate
CLOSED      = {"lvtn": 190}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------


class Drawing:
    """Rectangles by layer in nm, written to a gdstk cell at the end.

    Shapes are placed at origin, and mirrored about it in y when mirror is set.
    """

    def __init__(self, name):
        self.name = name
        self.shapes = {layer: [] for layer in LAYER}
        self.labels = []
        self.origin = (0, 0)
        self.mirror = False

    def place(self, x0, y0, x1, y1):
        ox, oy = self.origin
        if self.mirror:
            y0, y1 = -y1, -y0
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes[layer].append(self.place(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, net, x0, y0, x1, y1):
        self.labels.append((layer, net) + self.place(x0, y0, x1, y1))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """Centred array of square cuts inside a box; at least one."""
        nx = max(1, (x1 - x0 - size) // pitch + 1)
        ny = max(1, (y1 - y0 - size) // pitch + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) // 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) // 2)
        placed = []
        for i in range(nx):
            for j in range(ny):
                placed.append(self.box(layer, sx + i * pitch, sy + j * pitch,
                                       sx + i * pitch + size, sy + j * pitch + size))
        return placed

    def cell(self):
        cell = gdstk.Cell(self.name)
        for layer, boxes in self.shapes.items():
            if not boxes:
                continue
            number, datatype = LAYER[layer]
            polygons = [gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000))
                        for a, b, c, d in boxes]
            merged = gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype)
            if layer in CLOSED:
                # lvtn pieces closer than their spacing rule are joined
                grown = gdstk.offset(merged, CLOSED[layer] / 1000, join="miter")
                merged = gdstk.offset(grown, -CLOSED[layer] / 1000, join="miter",
                                      layer=number, datatype=datatype)
            cell.add(*merged)
        for layer, net, x0, y0, x1, y1 in self.labels:
            number, datatype = PIN[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
            number, datatype = LABEL[layer]
            cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                 layer=number, texttype=datatype))
        return cell


def snap(value, grid=5):
    return int(round(value / grid)) * grid


# -----------------------------------------------------------------------------
# Contacts and vias
# -----------------------------------------------------------------------------


def mcon_pad(d, x, y):
    """li to met1 at one point, met1 pad sized for a via1 as well."""
    d.box("li", x - 85, y - 85, x + 85, y + 85)
    d.box("mcon", x - 85, y - 85, x + 85, y + 85)
    d.box("met1", x - WIRE // 2, y - 160, x + WIRE // 2, y + 160)


def via1(d, x, y):
    d.box("via1", x - 75, y - 75, x + 75, y + 75)
    d.box("met1", x - WIRE // 2, y - 160, x + WIRE // 2, y + 160)
    d.box("met2", x - 160, y - WIRE // 2, x + 160, y + WIRE // 2)


def via2(d, x, y):
    d.box("via2", x - 100, y - 100, x + 100, y + 100)
    d.box("met2", x - 185, y - 140, x + 185, y + 140)
    d.box("met3", x - 250, y - 250, x + 250, y + 250)


def via3(d, x, y):
    d.box("via3", x - 100, y - 100, x + 100, y + 100)
    d.box("met3", x - 250, y - 250, x + 250, y + 250)
    d.box("met4", x - 250, y - 250, x + 250, y + 250)


def stack(d, x, y, top="met3"):
    """met1 pad up to met3 or met4 at one point."""
    via1(d, x, y)
    via2(d, x, y)
    if top == "met4":
        via3(d, x, y)


def m1(d, x, y0, y1, width=WIRE):
    d.box("met1", x - width // 2, y0, x + width // 2, y1)


def m2(d, y, x0, x1, width=WIRE):
    d.box("met2", x0, y - width // 2, x1, y + width // 2)


def m3(d, x, y0, y1, width=WIRE3):
    d.box("met3", x - width // 2, y0, x + width // 2, y1)


# -----------------------------------------------------------------------------
# MOS strip
# -----------------------------------------------------------------------------


class Strip:
    """Pins of one diffusion strip: contacted columns and gate heads."""

    def __init__(self):
        self.columns = []     # (net, x, y0, y1) of each contacted column's met1
        self.heads = []       # (x0, x1, y) of each gate head's li centre line
        self.gates = []       # (x0, x1) of each gate


def strip(d, x, y, kind, width, gates, nets, head="top", dummy=None):
    """Diffusion strip at (x, y), gates along x, poly heads above or below.

    gates are lengths; nets has one entry a diffusion region, None for an
    uncontacted node of a series stack. A dummy net adds a shorted gate at
    each end, headed on the other side and tied to that net in li.
    """
    if dummy:
        gates = [gates[0]] + list(gates) + [gates[-1]]
        nets = [dummy] + list(nets) + [dummy]

    result = Strip()
    top = y + width
    cursor = x
    regions = []
    for index, net in enumerate(nets):
        length = SD_CONTACT if net is not None else SD_BARE
        regions.append((net, cursor, cursor + length))
        cursor += length
        if index < len(gates):
            result.gates.append((cursor, cursor + gates[index]))
            cursor += gates[index]
    d.box("diff", x, y, cursor, top)
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, x - IMPLANT, y - IMPLANT, cursor + IMPLANT, top + IMPLANT)
    if kind == "plvt":
        d.box("lvtn", x - LVT, y - LVT, cursor + LVT, top + LVT)

    # source and drain columns
    for net, x0, x1 in regions:
        if net is None:
            continue
        xc = (x0 + x1) // 2
        licons = d.cuts("licon", CUT_LICON, PITCH_LICON, xc - 85, y + 40, xc + 85, top - 40)
        low = min(c[1] for c in licons)
        high = max(c[3] for c in licons)
        d.box("li", xc - 85, low - 80, xc + 85, high + 80)
        mcons = d.cuts("mcon", CUT_MCON, PITCH_MCON, xc - 85, low, xc + 85, high)
        m_low = min(c[1] for c in mcons) - 60
        m_high = max(c[3] for c in mcons) + 60
        d.box("met1", xc - WIRE // 2, m_low, xc + WIRE // 2, m_high)
        result.columns.append((net, xc, m_low, m_high))

    # gates and heads
    flip = {"top": "bottom", "bottom": "top"}
    count = len(gates) - (2 if dummy else 0)
    sides = [head] * count if isinstance(head, str) else list(head)
    if dummy:
        sides = [flip[head]] + sides + [flip[head]]
    spans = {"top": (top + GATE_EXT, top + GATE_EXT + HEAD),
             "bottom": (y - GATE_EXT - HEAD, y - GATE_EXT)}
    for (g0, g1), side in zip(result.gates, sides):
        if side == "top":
            d.box("poly", g0, y - GATE_EXT, g1, spans["top"][1])
        else:
            d.box("poly", g0, spans["bottom"][0], g1, top + GATE_EXT)

    real = list(range(1, len(gates) - 1)) if dummy else list(range(len(gates)))
    groups = []
    for index in real:
        if groups and sides[groups[-1][-1]] == sides[index]:
            groups[-1].append(index)
        else:
            groups.append([index])
    for group in groups:
        h0, h1 = spans[sides[group[0]]]
        if len(groups) > 1:
            bar0, bar1 = result.gates[group[0]][0], result.gates[group[-1]][1]
        elif dummy:
            # the bar runs over the end regions too, clear of the dummy gates
            bar0, bar1 = result.gates[0][1] + 210, result.gates[-1][0] - 210
        else:
            bar0, bar1 = x, cursor
        d.box("poly", bar0, h0, bar1, h1)
        _head_contacts(d, bar0, bar1, h0, h1)
        result.heads.append((bar0, bar1, (h0 + h1) // 2))

    # dummy ends, headed on the far side and tied to their outer columns
    if dummy:
        pad_y0, pad_y1 = spans[flip[head]]
        for (g0, g1), pair in ((result.gates[0], (0, 1)), (result.gates[-1], (-1, -2))):
            xc = (g0 + g1) // 2
            p0, p1 = min(g0, xc - HEAD // 2), max(g1, xc + HEAD // 2)
            d.box("poly", p0, pad_y0, p1, pad_y1)
            _head_contacts(d, p0, p1, pad_y0, pad_y1)
            xs = [result.columns[i][1] for i in pair]
            d.box("li", min(xs) - 85, pad_y0 + 80, max(xs) + 85, pad_y1 - 80)
            for cx in xs:
                if head == "top":
                    d.box("li", cx - 85, pad_y0 + 80, cx + 85, y + 120)
                else:
                    d.box("li", cx - 85, top - 120, cx + 85, pad_y1 - 80)

    return result


def _head_contacts(d, x0, x1, y0, y1):
    licons = d.cuts("licon", CUT_LICON, PITCH_LICON, x0 + 50, y0 + 80, x1 - 50, y1 - 80)
    lx0 = min(c[0] for c in licons)
    lx1 = max(c[2] for c in licons)
    d.box("li", lx0 - 80, y0 + 80, lx1 + 80, y1 - 80)
    d.box("npc", lx0 - 100, y0 - 20, lx1 + 100, y1 + 20)


def gate_pin(d, strip_pins, x, index=0):
    """Brings a gate head up to met1 at x."""
    _, _, y = strip_pins.heads[index]
    mcon_pad(d, x, y)
    return (x, y)


# -----------------------------------------------------------------------------
# Taps
# -----------------------------------------------------------------------------


def tap(d, kind, x0, y0, x1, y1, metal=True):
    """Tap rectangle with licons, li and met1 along its long side.

    metal may also be a list of x spans, for a horizontal tap whose met1 must
    leave room for wires crossing it.
    """
    d.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    d.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    licons = d.cuts("licon", CUT_LICON, PITCH_LICON, x0 + 120, y0 + 120, x1 - 120, y1 - 120)
    lx0 = min(c[0] for c in licons)
    lx1 = max(c[2] for c in licons)
    ly0 = min(c[1] for c in licons)
    ly1 = max(c[3] for c in licons)
    if x1 - x0 >= y1 - y0:
        d.box("li", lx0 - 80, ly0, lx1 + 80, ly1)
    else:
        d.box("li", lx0, ly0 - 80, lx1, ly1 + 80)
    if metal is True:
        metal = [(lx0, lx1)]
    for sx0, sx1 in metal or []:
        mcons = d.cuts("mcon", CUT_MCON, PITCH_MCON, max(sx0, lx0), ly0, min(sx1, lx1), ly1)
        mx0 = min(c[0] for c in mcons)
        mx1 = max(c[2] for c in mcons)
        my0 = min(c[1] for c in mcons)
        my1 = max(c[3] for c in mcons)
        d.box("met1", mx0 - 60, my0 - 60, mx1 + 60, my1 + 60)


def ring(d, kind, x0, y0, x1, y1, side=410, bottom=True):
    """Tap ring whose outer edge is the given box, open in met1 on top.

    Without its bottom side the ring stands on a rail drawn elsewhere.
    """
    if bottom:
        tap(d, kind, x0, y0, x1, y0 + side)
    tap(d, kind, x0, y1 - side, x1, y1, metal=False)
    tap(d, kind, x0, y0 + side, x0 + side, y1 - side)
    tap(d, kind, x1 - side, y0 + side, x1, y1 - side)
    for left in (x0, x1 - side):
        d.box("li", left + 120, y0 + 120, left + side - 120, y1 - 120)
        d.box("met1", left + 60, y0 + 60, left + side - 60, y1 - 60)


# -----------------------------------------------------------------------------
# Folded series stacks
# -----------------------------------------------------------------------------


class Serpentine:
    """Pins of a folded series stack: its two contacted ends and its head."""

    def __init__(self):
        self.ends = {}        # (x, y) of each contacted end, by net
        self.head = None      # (y0, y1) of the poly head


TURN_GAP = 250        # diffusion past the gate before a turn
TURN_BAR = 260        # width of the diffusion turn
ROW_GAP  = 270        # diffusion spacing between rows


def serpentine(d, x, y, kind, width, length, count, nets, head="top"):
    """count units of one length in series, one row each under a common gate.

    Rows turn in diffusion at alternate ends, so only the two ends of the
    stack are contacted: nets[0] at the left of the bottom row, nets[1] at
    the free end of the top row. The head carries no contacts until a pad
    is placed on it with head_pad().
    """
    margin = TURN_GAP + TURN_BAR
    pitch = width + ROW_GAP
    poly0 = x + margin
    poly1 = poly0 + length
    top = y + (count - 1) * pitch + width
    result = Serpentine()

    for row in range(count):
        low = y + row * pitch
        # a row turns right after an even row and left after an odd one
        left_free = row == 0 or (row % 2 == 1 and row == count - 1)
        right_free = row % 2 == 0 and row == count - 1
        x0 = poly0 - (SD_CONTACT if left_free else margin)
        x1 = poly1 + (SD_CONTACT if right_free else margin)
        d.box("diff", x0, low, x1, low + width)
        if row + 1 < count:
            bar = (poly1 + TURN_GAP, poly1 + margin) if row % 2 == 0 else (x, x + TURN_BAR)
            d.box("diff", bar[0], low, bar[1], low + pitch + width)
        for free, xc in ((left_free, poly0 - SD_CONTACT // 2),
                         (right_free, poly1 + SD_CONTACT // 2)):
            if free:
                net = nets[len(result.ends)]
                yc = low + width // 2
                d.box("licon", xc - 85, yc - 85, xc + 85, yc + 85)
                d.box("li", xc - 85, yc - 165, xc + 85, yc + 165)
                mcon_pad(d, xc, yc)
                result.ends[net] = (xc, yc)

    if head == "top":
        result.head = (top + GATE_EXT, top + GATE_EXT + HEAD)
        d.box("poly", poly0, y - GATE_EXT, poly1, result.head[1])
    else:
        result.head = (y - GATE_EXT - HEAD, y - GATE_EXT)
        d.box("poly", poly0, result.head[0], poly1, top + GATE_EXT)

    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, x - IMPLANT, y - IMPLANT, poly1 + margin + IMPLANT, top + IMPLANT)
    if kind == "plvt":
        d.box("lvtn", x - LVT, y - LVT, poly1 + margin + LVT, top + LVT)
    return result


def head_pad(d, head, x):
    """Poly contact and met1 pad at x on a head spanning head = (y0, y1)."""
    y0, y1 = head
    _head_contacts(d, x - 200, x + 200, y0, y1)
    mcon_pad(d, x, (y0 + y1) // 2)
    return (x, (y0 + y1) // 2)


# -----------------------------------------------------------------------------
# Charge amplifier
# -----------------------------------------------------------------------------


def column(pins, net, index=0):
    """The index-th contacted column on a net, as (x, y0, y1)."""
    found = [(x, y0, y1) for n, x, y0, y1 in pins.columns if n == net]
    return found[index]


def rise(d, pin, y):
    """Column or gate pad up or down to a met2 track at y, with its via."""
    x, y0, y1 = pin
    m1(d, x, min(y0, y - 160), max(y1, y + 160))
    via1(d, x, y)
    return x


def track(d, y, xs):
    m2(d, y, min(xs) - 160, max(xs) + 160)


def draw_csa(d):
    # -------------------------------------------------------------------------
    # Left column: input in its ring, cascode, pin diode and mirror, replica
    # -------------------------------------------------------------------------

    xinput = strip(d, 810, 1320, "n", 4035, [500] * 8,
                   ["VSSA", "cascode"] * 4 + ["VSSA"], dummy="VSSA")
    ring(d, "p", 0, 0, 10580, 6675, bottom=False)
    xcascode = strip(d, 810, 7900, "n", 3135, [500] * 4,
                     ["cascode", "AOUT", "cascode", "AOUT", "cascode"], head="bottom")
    mirror = strip(d, 5900, 7900, "n", 2060, [2000, 2000],
                   ["IBCSA", "VSSA", "bias_load"], head="bottom")
    replica = strip(d, 300, 11605, "n", 420, [10000, 500],
                    ["VSSA", None, "bias_cascode"])

    # load, two rows of five units on shared gates
    # The rows stay 1.74 um wide, because the threshold of the load follows
    # the width of its diffusion and must match the bias diode.
    load_nets = ["VDDA", "AOUT"] * 3
    load_low = strip(d, 400, 13255, "p", 1740, [2000] * 5, load_nets, head="bottom")
    load_high = strip(d, 400, 15265, "p", 1740, [2000] * 5, load_nets, head="top")
    for low, high in zip(load_low.columns, load_high.columns):
        m1(d, low[1], low[3], high[2])
    xbias = strip(d, 400, 17905, "p", 1740, [2000], ["VDDA", "bias_load"])
    casbias = strip(d, 5120, 17905, "p", 1740, [2000] * 3,
                    ["VDDA", None, None, "bias_cascode"])

    # -------------------------------------------------------------------------
    # Right column: hold capacitors and the two gate filters
    # -------------------------------------------------------------------------

    cashold = strip(d, 13300, 800, "n", 5000, [10000, 10000], ["VSSA"] * 3)
    filters = serpentine(d, 13300, 6700, "n", 500, 20000, 4,
                         ["gate_load", "bias_load"], head="top")
    casfilters = serpentine(d, 13300, 10740, "plvt", 420, 20000, 5,
                            ["bias_cascode", "cascode_gate"], head="bottom")
    xhold = strip(d, 13300, 14490, "plvt", 5000, [10000, 10000], ["VDDA"] * 3)

    # rails and well
    tap(d, "p", 0, 0, 34380, 410)
    tap(d, "n", 300, 20300, 34380, 20710)
    d.box("nwell", 120, 12365, 34560, 20890)
    d.box("nwell", 13120, 9850, 34560, 12365)

    # implant and NPC between neighbours closer than their spacing rules
    d.box("nsdm", 685, 11035, 4735, 11605)
    d.box("psdm", 275, 14995, 12685, 15265)
    d.box("psdm", 13175, 13920, 34505, 14490)
    d.box("npc", 515, 12535, 11660, 12745)

    # -------------------------------------------------------------------------
    # Supplies
    # -------------------------------------------------------------------------

    for pins in (xinput, cashold):
        for net, x, y0, y1 in pins.columns:
            if net == "VSSA":
                m1(d, x, 60, y1)
    for pins in (mirror, replica):
        x, y0, y1 = column(pins, "VSSA")
        m1(d, x, 6325, y1)
        d.box("mcon", x - 85, 6385, x + 85, 6555)
    for pins in (load_high, xbias, casbias, xhold):
        for net, x, y0, y1 in pins.columns:
            if net == "VDDA":
                m1(d, x, y0, 20650)

    # filter gates on VDDA, cascode filter gates on VSSA
    x, y0, y1 = column(xhold, "VDDA", 1)
    d.box("met1", x - WIRE // 2, 14170, 25000 + WIRE // 2, 14430)
    m1(d, x, 14170, y0)
    head_pad(d, filters.head, 25000)
    m1(d, 25000, sum(filters.head) // 2, 14430)
    x, y0, y1 = column(cashold, "VSSA", 1)
    head_pad(d, casfilters.head, x)
    m1(d, x, y1, casfilters.head[1])

    # -------------------------------------------------------------------------
    # Signal path
    # -------------------------------------------------------------------------

    # input gate, strapped in met2 out to the left edge
    pads = [gate_pin(d, xinput, x) for x in (2180, 3570, 5290, 7010, 8400)]
    input_y = pads[0][1]
    for x, y in pads:
        via1(d, x, y)
    m2(d, input_y, 0, 8560)
    d.label("met2", "IN", 0, input_y - 130, 260, input_y + 130)

    # cascode node
    cascode = 7000
    xs = [rise(d, pin[1:], cascode) for pin in xinput.columns if pin[0] == "cascode"]
    xs += [rise(d, pin[1:], cascode) for pin in xcascode.columns if pin[0] == "cascode"]
    track(d, cascode, xs)

    # output, out to the left edge
    aout = 12600
    xs = [rise(d, pin[1:], aout) for pin in xcascode.columns if pin[0] == "AOUT"]
    xs += [rise(d, pin[1:], aout) for pin in load_low.columns if pin[0] == "AOUT"]
    m2(d, aout, 0, max(xs) + 160)
    d.label("met2", "AOUT", 0, aout - 130, 260, aout + 130)

    # -------------------------------------------------------------------------
    # Bias
    # -------------------------------------------------------------------------

    # IBCSA, out to the right edge
    ibcsa = 8400
    x, y0, y1 = column(mirror, "IBCSA")
    _, y = gate_pin(d, mirror, x)
    m1(d, x, y, y1)
    via1(d, x, ibcsa)
    m2(d, ibcsa, x - 160, 34380)
    d.label("met2", "IBCSA", 34120, ibcsa - 130, 34380, ibcsa + 130)

    # bias_load: mirror drain, filter input and the bias diode
    x, y0, y1 = column(mirror, "bias_load")
    filter_x, filter_y = filters.ends["bias_load"]
    m1(d, x, y0, 18935)
    via1(d, x, filter_y)
    via1(d, filter_x, filter_y)
    m2(d, filter_y, x - 160, filter_x + 160)
    via1(d, x, 18775)
    diode_x, y0, y1 = column(xbias, "bias_load")
    _, y = gate_pin(d, xbias, diode_x)
    m1(d, diode_x, y0, y)
    via1(d, diode_x, 18775)
    m2(d, 18775, diode_x - 160, x + 160)

    # gate_load: filter output, load and cascode bias gates, hold capacitor
    # The cascode bias head is joined to the hold head in poly.
    lane = 12930
    x, y = filters.ends["gate_load"]
    d.box("met1", lane - WIRE // 2, y - WIRE // 2, x, y + WIRE // 2)
    d.box("poly", 12340, 19825, 13300, 20155)
    head_pad(d, (19825, 20155), lane)
    d.box("npc", 12200, 19805, 13600, 20175)
    m1(d, lane, y - WIRE // 2, 20150)
    _, low = gate_pin(d, load_high, 11600)
    _, high = gate_pin(d, casbias, 11600)
    m1(d, 11600, low, high)

    # bias_cascode: replica, cascode bias stack and the cascode gate filter
    x, y0, y1 = column(replica, "bias_cascode")
    _, head_y = gate_pin(d, replica, x)
    start_x, start_y = casfilters.ends["bias_cascode"]
    m1(d, x, start_y - 160, head_y)
    via1(d, x, start_y)
    via1(d, start_x, start_y)
    m2(d, start_y, x - 160, start_x + 160)
    x, y0, y1 = column(casbias, "bias_cascode")
    via2(d, x, start_y)
    stack(d, x, 18775)
    m3(d, x, start_y - 250, 18775 + 250)

    # cascode_gate: cascode gates, hold capacitor and the filter output
    _, y = gate_pin(d, xcascode, 1850)
    via1(d, 1850, y)
    via1(d, 11200, y)
    m2(d, y, 1850 - 160, 11200 + 160)
    _, hold_y = gate_pin(d, cashold, 14000)
    m1(d, 11200, hold_y - WIRE // 2, y)
    d.box("met1", 11200 - WIRE // 2, hold_y - WIRE // 2, 14000, hold_y + WIRE // 2)
    end_x, end_y = casfilters.ends["cascode_gate"]
    gate_pin(d, cashold, end_x)
    m1(d, end_x, hold_y, end_y)

    d.label("met1", "VSSA", 20000, 80, 21000, 330)
    d.label("met1", "VDDA", 20000, 20380, 21000, 20630)
    return pads[0][0], input_y


# -----------------------------------------------------------------------------
# Krummenacher network
# -----------------------------------------------------------------------------

HOLD     = 13000      # cap_mim_m3_1 hold plate side
HOLD_GAP = 840        # CAPM spacing between hold plates


def contact(d, x, y0, y1, metal=True):
    """Contacted column across a diffusion, as (x, y0, y1) of its top layer."""
    licons = d.cuts("licon", CUT_LICON, PITCH_LICON, x - 85, y0 + 40, x + 85, y1 - 40)
    low = min(c[1] for c in licons)
    high = max(c[3] for c in licons)
    d.box("li", x - 85, low - 80, x + 85, high + 80)
    if not metal:
        return (x, low - 80, high + 80)
    mcons = d.cuts("mcon", CUT_MCON, PITCH_MCON, x - 85, low, x + 85, high)
    m_low = min(c[1] for c in mcons) - 60
    m_high = max(c[3] for c in mcons) + 60
    d.box("met1", x - WIRE // 2, m_low, x + WIRE // 2, m_high)
    return (x, m_low, m_high)


def li_tie(d, x, y0, y1):
    d.box("li", x - 85, y0, x + 85, y1)


def m2_up(d, x, y0, y1):
    d.box("met2", x - WIRE // 2, y0, x + WIRE // 2, y1)


PAIR_DUMMY = 1000     # dummy gate length
PAIR_BREAK = 270      # diffusion spacing at either end of the pair
PAIR_FOOT  = 130      # poly past diffusion on the side without heads
PAIR_STRAP = 30       # gap from the poly ends to the common strap
PAIR_WELL  = 360      # well below the diffusion, strap included


def substrate_row(d, x0, x1, y, columns):
    """p-tap row from x0 to x1 at y, its centre padded at each (x, y0, y1) and wired down from y0 where given."""
    centre = y + 205
    tap(d, "p", x0, y, x1, y + 410, metal=False)
    for x, y0, _ in columns:
        if y0 is not None:
            m1(d, x, y0, centre + 160)
        mcon_pad(d, x, centre)
    return centre


def pair_row(d, x, y):
    """Krummenacher pair as BAAB in the well of its common source, heads above.

    IN is the one drain column in the middle. A shorted dummy on common stands
    on its own diffusion at each end, with an n-tap beyond it, and a li strap
    under the row joins the pair's common columns to the dummies and the taps.
    The well covers only the diffusions and the strap, so the gate heads stand
    outside it. Returns the pins and the right tap as (x0, y0, x1, y1).
    """
    width, length = 420, 4000
    nets = ["leak", "common", "IN", "common", "leak"]
    gate_nets = ["FB", "VREF", "VREF", "FB"]
    pitch = SD_CONTACT + length
    top = y + width
    end = x + len(nets) * SD_CONTACT + len(gate_nets) * length
    h0, h1 = top + GATE_EXT, top + GATE_EXT + HEAD
    strap0, strap1 = y - PAIR_FOOT - PAIR_STRAP - 170, y - PAIR_FOOT - PAIR_STRAP
    d.box("diff", x, y, end, top)

    pins = Strip()
    for index, net in enumerate(nets):
        xc = x + SD_CONTACT // 2 + index * pitch
        pins.columns.append((net,) + contact(d, xc, y, top, metal=net != "common"))
        if net == "common":
            li_tie(d, xc, strap0, y + 45)

    # gates, one head bar for each run of a gate net
    for index in range(len(gate_nets)):
        g0 = x + SD_CONTACT + index * pitch
        pins.gates.append((g0, g0 + length))
        d.box("poly", g0, y - PAIR_FOOT, g0 + length, h1)
    start = 0
    for index in range(1, len(gate_nets) + 1):
        if index < len(gate_nets) and gate_nets[index] == gate_nets[start]:
            continue
        bar0, bar1 = pins.gates[start][0], pins.gates[index - 1][1]
        d.box("poly", bar0, h0, bar1, h1)
        _head_contacts(d, bar0, bar1, h0, h1)
        pins.heads.append((bar0, bar1, (h0 + h1) // 2))
        start = index

    # dummies and taps, every terminal on common
    # The dummies only give the outer gates a poly neighbour, since the break
    # already ends the pair's diffusion at the leak columns, and a short gate
    # keeps the well short.
    span = 2 * SD_CONTACT + PAIR_DUMMY
    left = x - PAIR_BREAK - span
    right = end + PAIR_BREAK
    taps = []
    for x0 in (left, right):
        d.box("diff", x0, y, x0 + span, top)
        xs = [x0 + SD_CONTACT // 2, x0 + span - SD_CONTACT // 2]
        for xc in xs:
            contact(d, xc, y, top, metal=False)
            li_tie(d, xc, strap0, h1 - 80)
        g0 = x0 + SD_CONTACT
        d.box("poly", g0, y - PAIR_FOOT, g0 + PAIR_DUMMY, h1)
        _head_contacts(d, g0, g0 + PAIR_DUMMY, h0, h1)
        d.box("li", xs[0] - 85, h0 + 80, xs[1] + 85, h1 - 80)
    for x0 in (left - PAIR_BREAK - 410, right + span + PAIR_BREAK):
        tap(d, "n", x0, y - 180, x0 + 410, top, metal=False)
        li_tie(d, x0 + 205, strap0, y)
        taps.append((x0, y - 180, x0 + 410, top))

    # strap, implants and well
    d.box("li", taps[0][0] + 120, strap0, taps[1][2] - 120, strap1)
    d.box("psdm", left - IMPLANT, y - IMPLANT, right + span + IMPLANT, top + IMPLANT)
    d.box("lvtn", left - LVT, y - LVT, right + span + LVT, top + LVT)
    d.box("nwell", taps[0][0] - 180, y - PAIR_WELL, taps[1][2] + 180, top + 180)
    return pins, taps[1]


def stack_rows(d, x, y, pitch, kind, width, length, chain, flip=False):
    """Series units one to a row, upwards, linked at alternate ends, heads above."""
    rows = []
    for k in range(len(chain) - 1):
        nets = [chain[k], chain[k + 1]]
        if (k % 2 == 1) != flip:
            nets.reverse()
        rows.append(strip(d, x, y + k * pitch, kind, width, [length], nets))
    for k in range(len(rows) - 1):
        lower, upper = column(rows[k], chain[k + 1]), column(rows[k + 1], chain[k + 1])
        m1(d, lower[0], lower[1], upper[2])
    return rows


def implant(d, kind, x0, y0, x1, y1):
    """One implant over diffusions that stand closer than its spacing rule."""
    layer = "nsdm" if kind == "n" else "psdm"
    d.box(layer, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)


def join_heads(d, left, right):
    """Poly and NPC across the gap between the head bars of rows side by side."""
    for a, b in zip(left, right):
        _, x0, y = a.heads[0]
        x1 = b.heads[0][0]
        d.box("poly", x0, y - HEAD // 2, x1, y + HEAD // 2)
        d.box("npc", x0 - 300, y - HEAD // 2 - 20, x1 + 300, y + HEAD // 2 + 20)


def gate_pads(d, rows, x):
    """Gate pads of stacked rows at x, joined in met1."""
    pads = [gate_pin(d, pins, x) for pins in rows]
    m1(d, x, pads[0][1] - 160, pads[-1][1] + 160)
    return pads


def hold_plate(d, x, y):
    """One VKRUM hold unit: CAPM over the VDDA plate, met4 top through a via3 grid."""
    d.box("met3", x - 140, y - 140, x + HOLD + 140, y + HOLD + 140)
    d.box("capm", x, y, x + HOLD, y + HOLD)
    d.box("met4", x, y, x + HOLD, y + HOLD)
    d.cuts("via3", 200, 1600, x + 300, y + 300, x + HOLD - 300, y + HOLD - 300)


def draw_krummenacher(d):
    # columns of the floorplan
    rows_x = 805                      # left end of the stacks
    rows_half = rows_x + 20990
    rows_end = rows_x + 41710
    centre = rows_x + 13920           # IN column of the pair and the sink
    pair_x = centre - 8900            # left end of the pair's diffusion
    vssa_x, fb_x = rows_x - 475, rows_x - 680
    leak_x = rows_x + 1195
    vref_x, ikrum_x = rows_x + 15420, rows_x + 28500
    vdda_x, vkrum_x = rows_x + 40700, rows_x + 41200

    # rows of the floorplan
    # The short units stand as low as the amplifier's rail allows, because
    # the fringe of their leak heads reaches the pair's well above them.
    short_y, pair_y = -230, 1650
    tap1_y, long_y = 3420, 4130
    tap2_y, ckrum_y = 9780, 10860
    tap3_y, mirror_y = 31130, 31840
    tap4_y, hold_y, stacksink_y = 39990, 41070, 40700
    level_tap_y, level_y, shift_y = 46320, 47000, 49050
    top_tap_y = 55340

    # short units of the sink and diode stacks, at the IN edge
    diode_short = strip(d, rows_x, short_y, "n", 500, [1000] * 10,
                        ["diode10"] + [None] * 9 + ["leak"])
    sink_short = strip(d, centre - 180, short_y, "n", 500, [1000] * 10,
                       ["IN"] + [None] * 9 + ["sink10"])
    join_heads(d, [diode_short], [sink_short])
    x, y0, y1 = column(diode_short, "leak")
    li_tie(d, x, short_y + 400, diode_short.heads[0][2])
    m1(d, x, y0 - 20, y1 + 20)

    # The pair's well blocks the reach of the taps above it, so the short
    # units have their own taps at both ends.
    tap(d, "p", rows_x - 680, short_y, rows_x - 270, short_y + 500)
    tap(d, "p", centre + 13060, short_y, centre + 13470, short_y + 500)

    # Krummenacher pair in the well of its common source
    pair, pair_tap = pair_row(d, pair_x, pair_y)

    # IN, straight from the pair to the sink and on to the edge
    x, y0, y1 = column(pair, "IN")
    m1(d, x, 0, y1)
    d.label("met1", "IN", x - 130, 0, x + 130, 260)

    # FB heads joined in met2 and out at the left edge
    fb_y = pair.heads[0][2]
    for index in (0, 2):
        x, y = gate_pin(d, pair, (pair.heads[index][0] + pair.heads[index][1]) // 2, index)
        via1(d, x, y)
    m2(d, fb_y, fb_x, x + 160)
    d.label("met2", "FB", fb_x, fb_y - 130, fb_x + 260, fb_y + 130)

    # tail and VKRUM diode, sharing VDDA in their own well
    tail = strip(d, centre + 14890, pair_y, "plvt", 1000, [4000, 4000],
                 ["common", "VDDA", "VKRUM"], head="bottom")
    x, y0, y1 = column(tail, "VKRUM")
    li_tie(d, x, tail.heads[0][2] - 85, pair_y + 100)
    tap(d, "n", centre + 24240, pair_y, centre + 24650, pair_y + 1000)
    d.box("nwell", centre + 14710, pair_y - 180, centre + 24830, pair_y + 1180)

    # common from the pair's right tap to the tail
    common_y = pair_y + 120
    tap_x = (pair_tap[0] + pair_tap[2]) // 2
    mcon_pad(d, tap_x, common_y)
    via1(d, tap_x, common_y)
    x, y0, y1 = column(tail, "common")
    via1(d, x, common_y)
    m2(d, common_y, tap_x - 160, x + 160)

    # VDDA and VKRUM of the tail out to the channel
    supply_y = pair_y + 1255
    x, y0, y1 = column(tail, "VDDA")
    m1(d, x, y0, supply_y + 160)
    via1(d, x, supply_y)
    m1(d, centre + 24445, pair_y + 500, supply_y + 160)
    via1(d, centre + 24445, supply_y)
    m2(d, supply_y, x - 160, vdda_x + 160)
    x, y = gate_pin(d, tail, centre + 21600)
    via1(d, x, y)
    m2(d, y, x - 160, vkrum_x + 160)
    vkrum_low = y

    # substrate tap above the pair
    tap(d, "p", rows_x - 680, tap1_y, rows_end, tap1_y + 410, metal=False)
    tap1 = tap1_y + 205
    for x in (vssa_x, centre + 13265):
        mcon_pad(d, x, tap1)
    m1(d, centre + 13265, short_y + 100, tap1)

    # long units of the diode and sink stacks, side by side
    diode_long = stack_rows(d, rows_x, long_y, 1120, "n", 500, 20000,
                            ["diode10", "diode11", "diode12", "diode13", "diode14", "VSSA"])
    sink_long = stack_rows(d, rows_half, long_y, 1120, "n", 500, 20000,
                           ["sink10", "sink11", "sink12", "sink13", "sink14", "VSSA"])
    join_heads(d, diode_long, sink_long)
    implant(d, "n", rows_x, long_y, rows_end, long_y + 4 * 1120 + 500)
    x, y0, y1 = column(diode_short, "diode10")
    m1(d, x, y0, column(diode_long[0], "diode10")[2])

    # sink10 around the pair's right end
    x, y0, y1 = column(sink_short, "sink10")
    m1(d, x, y0, tap1 + 160)
    via1(d, x, tap1)
    target = column(sink_long[0], "sink10")
    via1(d, target[0], tap1)
    m2(d, tap1, target[0] - 160, x + 160)
    m1(d, target[0], tap1 - 160, target[2])

    # substrate tap over the long units
    vssa = [column(rows[-1], "VSSA") for rows in (diode_long, sink_long)]
    substrate_row(d, rows_x - 680, rows_end, tap2_y, vssa + [(vssa_x, None, None)])

    # CKRUM, two 20/20 units headed below
    ckrum = strip(d, rows_x, ckrum_y, "n", 20000, [20000, 20000], ["VSSA"] * 3, head="bottom")

    # leak from the pair's leak columns through every head bar
    for net, x, y0, y1 in pair.columns:
        if net != "leak":
            continue
        gate_pads(d, diode_long if x < rows_half else sink_long, x)
        _, y = gate_pin(d, ckrum, x)
        m1(d, x, y0, y)

    # leak down to the short units' heads, left of the pair's well
    _, y0 = gate_pin(d, diode_short, leak_x)
    _, y1 = gate_pin(d, diode_long[0], leak_x)
    m1(d, leak_x, y0, y1)

    # substrate tap over CKRUM
    vssa = [(x, y0, y1) for _, x, y0, y1 in ckrum.columns]
    substrate_row(d, rows_x - 680, rows_end, tap3_y, vssa + [(vssa_x, None, None)])

    # IKRUM pin diode and its VKRUM copy, side by side
    pin = stack_rows(d, rows_x, mirror_y, 1620, "n", 1000, 20000,
                     ["IKRUM", "pin1", "pin2", "pin3", "pin4", "VSSA"])
    mirror = stack_rows(d, rows_half, mirror_y, 1620, "n", 1000, 20000,
                        ["VKRUM", "mirror1", "mirror2", "mirror3", "mirror4", "VSSA"], flip=True)
    join_heads(d, pin, mirror)
    implant(d, "n", rows_x, mirror_y, rows_end, mirror_y + 4 * 1620 + 1000)
    x, y0, y1 = column(pin[0], "IKRUM")
    li_tie(d, x, y1, pin[0].heads[0][2])

    # substrate tap over the mirror
    vssa = [column(rows[-1], "VSSA") for rows in (pin, mirror)]
    tap4 = substrate_row(d, rows_x - 680, rows_end, tap4_y, vssa + [(vssa_x, None, None)])
    m1(d, vssa_x, 0, tap4 + 160)
    d.label("met1", "VSSA", vssa_x - 130, 0, vssa_x + 130, 260)

    # VREF stack sink, VSSA end down at the tap
    stacksink = stack_rows(d, rows_x + 15800, stacksink_y, 1120, "n", 500, 20000,
                           ["VSSA", "stack4", "stack3", "stack2", "stack1", "VREF"], flip=True)
    implant(d, "n", rows_x + 15800, stacksink_y, rows_x + 36520, stacksink_y + 4 * 1120 + 500)
    x, y0, y1 = column(stacksink[0], "VSSA")
    m1(d, x, tap4 - 160, y1)
    mcon_pad(d, x, tap4)

    # IKRUM gates of the mirror and the stack sink, out at the right edge
    pads = gate_pads(d, mirror + stacksink, ikrum_x)
    _, y = pads[2]
    d.box("met1", ikrum_x, y - 130, rows_end + 180, y + 130)
    d.label("met1", "IKRUM", rows_end - 80, y - 130, rows_end + 180, y + 130)

    # VKRUM from the mirror out to the channel
    x, y0, y1 = column(mirror[0], "VKRUM")
    y = (y0 + y1) // 2
    d.box("met1", vkrum_x - WIRE // 2, y - 160, x + WIRE // 2, y + 160)
    via1(d, vkrum_x, y)
    vkrum_high = y

    # VREF hold, inverted, headed below
    hold = strip(d, rows_x, hold_y, "plvt", 14000, [14000], ["VDDA", "VDDA"], head="bottom")

    # level units in the shift well, its tap below
    tap(d, "n", rows_x + 16350, level_tap_y, rows_x + 25430, level_tap_y + 410)
    level = strip(d, rows_x + 16350, level_y, "plvt", 420, [4000, 4000],
                  ["shift", "VREF", "shift"])
    x, y0, y1 = column(level, "VREF")
    li_tie(d, x, y1, level.heads[0][2])
    m1(d, x, y0 - 20, y1 + 20)
    for net, x, y0, y1 in level.columns:
        if net == "shift":
            m1(d, x, level_tap_y + 200, y1)
    d.box("nwell", rows_x + 16170, level_tap_y - 180, rows_x + 25610, level_y + 600)

    # VREF drop, two 0.42/20 units over the level shift
    shift = stack_rows(d, rows_x + 16350, shift_y, 1100, "plvt", 420, 20000,
                       ["shift", "shift1", "VDDA"])
    lower = column(level, "shift")
    upper = column(shift[0], "shift")
    m1(d, lower[0], lower[1], upper[2])

    # VREF from the pair up to its stack
    x, y = gate_pin(d, pair, vref_x, 1)
    m1(d, vref_x, y - 160, top_tap_y + 700)
    d.label("met1", "VREF", vref_x - 130, top_tap_y + 440, vref_x + 130, top_tap_y + 700)
    _, y = gate_pin(d, hold, rows_x + 14200)
    d.box("met1", rows_x + 14070, y - 130, vref_x, y + 130)
    x, y0, y1 = column(stacksink[-1], "VREF")
    d.box("met1", vref_x, y0, x, y0 + 260)
    pads = gate_pads(d, [level] + shift, rows_x + 18000)
    _, y = pads[0]
    via1(d, rows_x + 18000, y)
    via1(d, vref_x, y)
    m2(d, y, vref_x - 160, rows_x + 18160)

    # VDDA wells and the top rail
    d.box("nwell", rows_x - 180, hold_y - 180, rows_x + 14900, top_tap_y + 590)
    d.box("nwell", rows_x - 180, shift_y - 180, rows_end + 180, top_tap_y + 590)
    tap(d, "n", rows_x, top_tap_y, rows_end, top_tap_y + 410,
        metal=[(rows_x, vref_x - 500), (vref_x + 500, rows_end)])
    top_rail = top_tap_y + 205
    for pins in (hold, shift[-1]):
        for net, x, y0, y1 in pins.columns:
            if net == "VDDA":
                m1(d, x, y0, top_rail)
    d.box("met1", rows_end - 500, top_rail - 130, vdda_x + 130, top_rail + 130)
    via1(d, vdda_x, top_rail)
    m2_up(d, vdda_x, supply_y - 130, top_rail + 130)
    d.label("met1", "VDDA", rows_x + 2000, top_rail - 130, rows_x + 3000, top_rail + 130)

    # VKRUM hold plates over CKRUM and over the VREF hold
    # The three over CKRUM share one bottom plate and one top, which only
    # adds to the hold.
    plate_y = ckrum_y + 3500
    plates_end = rows_x + 140 + 3 * HOLD + 2 * HOLD_GAP
    for k in range(3):
        hold_plate(d, rows_x + 140 + k * (HOLD + HOLD_GAP), plate_y)
    hold_plate(d, rows_x + 860, hold_y + 500)
    d.box("met3", rows_x, plate_y - 140, plates_end + 140, plate_y + HOLD + 140)
    d.box("met4", rows_x + 140, plate_y, plates_end, plate_y + HOLD)
    d.box("met4", rows_x + 4000, plate_y + HOLD, rows_x + 6000, hold_y + 600)

    # VDDA to the bottom plates
    via2(d, vdda_x, plate_y - 340)
    d.box("met3", rows_x + 720, hold_y + 1000, rows_x + 14790, hold_y + 1500)
    x, y0, y1 = column(hold, "VDDA", 1)
    stack(d, x, hold_y + 1250)

    # VKRUM down from the plates to the channel
    drop_y = plate_y + HOLD + 2360
    d.box("met4", vkrum_x - 1700, plate_y + HOLD - 200, vkrum_x + 250, drop_y + 250)
    via3(d, vkrum_x, drop_y)
    via2(d, vkrum_x, drop_y)
    m2_up(d, vkrum_x, vkrum_low - 130, vkrum_high + 130)
    d.label("met2", "VKRUM", vkrum_x - 130, vkrum_high - 130, vkrum_x + 130, vkrum_high + 130)

    return (fb_x, fb_y), pair_y


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

MIM         = 1430                    # cap_mim_m3_1 unit, 5 fF
MIM_PITCH   = 2960                    # plates 1.25 um apart, each CAPM 1.39 um from the next
FEEDBACK    = (-7285, -500)           # Krummenacher network, mirrored under the amplifier
CORE        = (-7285, 35410, 20890)   # left, right and top edges

# plate columns and rows beside the amplifier's input, FB spines either side
PLATE_X     = (-5520, -5520 + MIM_PITCH)
PLATE_Y     = tuple(row * MIM_PITCH for row in range(4))
SPINE_X     = (-6950, 300)

# AOUT and FB leave the left edge side by side, well above the plates
AOUT_PORT_Y = 16000
FB_PORT_Y   = 16700


def mim(d, x, y, contact):
    """One unit on its own plate, its top contacted at one edge.

    contact names the edge (left, right or top); returns the contact's centre.
    """
    d.box("met3", x - 140, y - 140, x + MIM + 140, y + MIM + 140)
    d.box("capm", x, y, x + MIM, y + MIM)
    cx = {"left": x + 240, "right": x + MIM - 240}.get(contact, x + MIM // 2)
    cy = y + MIM - 240 if contact == "top" else y + MIM // 2
    d.box("via3", cx - 100, cy - 100, cx + 100, cy + 100)
    d.box("met4", cx - 165, cy - 165, cx + 165, cy + 165)
    return cx, cy


def draw_capacitors(d, in_y):
    """CF and CTEST left of the amplifier's input, each unit on its own CAPM.

    Every top is reached from the outside by a short met4 stub, so that no
    met4 lies over the IN plates beyond the contacts, because Magic counts
    every met4 edge over met3 as FB to IN.
    """
    left, right = PLATE_X

    # CF, two a row in the three lower rows, stubs out to the FB spines
    for y in PLATE_Y[:3]:
        cx, cy = mim(d, left, y, "left")
        d.box("met4", SPINE_X[0], cy - 165, cx, cy + 165)
        cx, cy = mim(d, right, y, "right")
        d.box("met4", cx, cy - 165, SPINE_X[1], cy + 165)

    # CTEST alone in the top row, TP up to the top edge
    cx, cy = mim(d, right, PLATE_Y[3], "top")
    d.box("met4", cx - 165, cy, cx + 165, CORE[2])
    d.label("met4", "TP", cx - 165, CORE[2] - 330, cx + 165, CORE[2])

    # IN plates joined by met3 filling the gap between the columns
    # A narrower strap would leave met3 edges facing the CAPMs, which
    # Magic takes for unrelated metal under 1.34 um (capm.11).
    d.box("met3", left + MIM + 140, PLATE_Y[0] - 140, right - 140, PLATE_Y[3] + MIM + 140)
    via_x = (left + MIM + right) // 2
    d.box("via2", via_x - 100, in_y - 100, via_x + 100, in_y + 100)
    d.box("met2", via_x - 185, in_y - 140, via_x + 185, in_y + 140)
    m2(d, in_y, via_x, 100)


def draw_core(d):
    _, input_y = draw_csa(d)
    d.origin, d.mirror = FEEDBACK, True
    (_, fb_y), _ = draw_krummenacher(d)
    d.origin, d.mirror = (0, 0), False
    draw_capacitors(d, input_y)
    left, right, _ = CORE
    fb_y = FEEDBACK[1] - fb_y

    # IN from the amplifier's strap straight down to the pair's column
    # The vias land on the network's side of the seam, clear of the VSSA
    # rail. The riser is met3 to keep it away from the cascode columns that
    # it passes over.
    column_x = FEEDBACK[0] + 14725
    stack(d, column_x, FEEDBACK[1] - 200)
    via2(d, column_x, input_y)
    m3(d, column_x, FEEDBACK[1] - 450, input_y + 250, width=300)

    # FB up both sides of the plates and on to its port
    # The spines leave the pair's strap without a via1, because the
    # network's VSSA riser runs under the strap's end.
    tops = (FB_PORT_Y, PLATE_Y[2] + MIM // 2)
    for x, y in zip(SPINE_X, tops):
        via2(d, x, fb_y)
        via3(d, x, fb_y)
        d.box("met4", x - 200, fb_y - 250, x + 200, y + 165)
    via3(d, SPINE_X[0], FB_PORT_Y)
    via2(d, SPINE_X[0], FB_PORT_Y)
    m2(d, FB_PORT_Y, left, SPINE_X[0])
    d.label("met2", "FB", left, FB_PORT_Y - 130, left + 260, FB_PORT_Y + 130)

    # AOUT and IBCSA out to the edges of the core
    m2(d, 12600, -530, 100)
    d.box("met2", -530, 12470, -270, AOUT_PORT_Y + 130)
    m2(d, AOUT_PORT_Y, left, -270)
    d.label("met2", "AOUT", left, AOUT_PORT_Y - 130, left + 260, AOUT_PORT_Y + 130)
    m2(d, 8400, 34200, right)
    d.label("met2", "IBCSA", right - 260, 8270, right, 8530)

    # VSSA, the amplifier's rail onto the tap at the right end of the short units
    # The implants of the two taps stand 20 nm apart and are joined.
    d.box("met1", 20560, FEEDBACK[1] - 120, 20850, 350)
    d.box("psdm", 20375, -150, 21035, -120)

    # VDDA, the network's riser up the right edge to the amplifier's rail
    vdda_y = FEEDBACK[1] - 2905
    via1(d, 34220, vdda_y)
    d.box("met1", 34090, vdda_y - 130, 35350, vdda_y + 130)
    d.box("met1", 34850, vdda_y - 130, 35350, 20650)
    d.box("met1", 34000, 20360, 35350, 20650)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description="GDS of the core and its two halves")
    parser.add_argument("--out", default="build/gds", type=pathlib.Path)
    args = parser.parse_args()

    amplifier = Drawing("csa")
    draw_csa(amplifier)
    write(amplifier, args.out / "csa.gds")

    feedback = Drawing("krummenacher")
    draw_krummenacher(feedback)
    write(feedback, args.out / "krummenacher.gds")

    core = Drawing("csa_core")
    draw_core(core)
    write(core, args.out / "csa_core.gds")


if __name__ == "__main__":
    main()
