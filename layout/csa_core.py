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
    """Rectangles by layer in nm, written to a gdstk cell at the end."""

    def __init__(self, name):
        self.name = name
        self.shapes = {layer: [] for layer in LAYER}
        self.labels = []
        self.origin = (0, 0)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        ox, oy = self.origin
        self.shapes[layer].append((x0 + ox, y0 + oy, x1 + ox, y1 + oy))
        return (x0, y0, x1, y1)

    def label(self, layer, net, x0, y0, x1, y1):
        ox, oy = self.origin
        self.labels.append((layer, net, x0 + ox, y0 + oy, x1 + ox, y1 + oy))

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


def drop(d, x, y_top, y_track):
    """met3 from a stack down to a met2 track, with its via."""
    m3(d, x, y_track - 200, y_top + 200)
    via2(d, x, y_track)
    return x


def draw_krummenacher(d):
    ikrum, vkrum, vref, leak, common, shift = (22500 + 500 * i for i in range(6))
    row = 26000

    # diode and sink stacks, interleaved rows of 0.5/20 units
    # The sink rows are offset by 0.8 um, so that each stack's links between
    # rows pass beside the other stack's columns.
    diode_nets = [["leak", "diode1"], ["diode2", "diode1"], ["diode2", "diode3"],
                  ["diode4", "diode3"], ["diode4", "VSSA"]]
    sink_nets = [["IN", "sink1"], ["sink2", "sink1"], ["sink2", "sink3"],
                 ["sink4", "sink3"], ["sink4", "VSSA"]]
    diodes, sinks = [], []
    for k in range(5):
        diodes.append(strip(d, 0, 14300 - 3000 * k, "n", 500, [20000], diode_nets[k]))
        sinks.append(strip(d, 800, 12800 - 3000 * k, "n", 500, [20000], sink_nets[k]))
    for chain, prefix in ((diodes, "diode"), (sinks, "sink")):
        for k in range(4):
            net = f"{prefix}{k + 1}"
            upper, lower = column(chain[k], net), column(chain[k + 1], net)
            m1(d, upper[0], lower[1], upper[2])
        x, y0, y1 = column(chain[4], "VSSA")
        m1(d, x, 60, y1)

    # stack gates, tied to the first diode's drain
    pads = [gate_pin(d, pins, 10500) for pins in diodes + sinks]
    m1(d, 10500, min(y for _, y in pads) - 160, max(y for _, y in pads) + 160)
    x, y0, y1 = column(diodes[0], "leak")
    _, head_y = gate_pin(d, diodes[0], x)
    m1(d, x, y0, head_y)
    stack(d, x, head_y)
    drop(d, x, head_y, leak)
    leak_xs = [x]

    # sink output up to the input node
    x, y0, y1 = column(sinks[0], "IN")
    stack(d, x, (y0 + y1) // 2)
    m3(d, x, (y0 + y1) // 2 - 200, row + 2900)

    # substrate rails
    tap(d, "p", 0, 0, 64500, 410)
    tap(d, "p", 0, 15800, 22630, 16210)
    m1(d, 22500, 60, 16150)

    # IKRUM pin diode, VKRUM mirror and VREF stack sink
    # The rows are staggered by 0.7 um, so that each drain column rises past
    # the rows above it.
    stacksink = strip(d, 1400, 16800, "n", 500, [20000], ["VREF", "VSSA"])
    pin = strip(d, 700, 18400, "n", 1000, [20000], ["IKRUM", "VSSA"])
    mirror = strip(d, 0, 20500, "n", 1000, [20000], ["VKRUM", "VSSA"])
    for pins in (stacksink, pin, mirror):
        x, y0, y1 = column(pins, "VSSA")
        m1(d, x, 16150, y1)
    pads = [gate_pin(d, pins, 12000) for pins in (stacksink, pin, mirror)]
    m1(d, 12000, pads[0][1] - 160, pads[-1][1])
    ikrum_xs = [rise(d, (12000, pads[-1][1], pads[-1][1]), ikrum),
                rise(d, column(pin, "IKRUM"), ikrum)]
    vkrum_xs = [rise(d, column(mirror, "VKRUM"), vkrum)]
    vref_xs = [rise(d, column(stacksink, "VREF"), vref)]

    # CKRUM, two 20/20 units
    ckrum = strip(d, 23200, 1000, "n", 20000, [20000, 20000], ["VSSA"] * 3)
    tap(d, "p", 23000, 21800, 64500, 22210,
        metal=[(23000, 34600), (35400, 54600), (55400, 64500)])
    for _, x, y0, y1 in ckrum.columns:
        m1(d, x, 60, 22150)
    for x in (35000, 55000):
        _, y = gate_pin(d, ckrum, x)
        leak_xs.append(rise(d, (x, y, y), leak))

    # Krummenacher pair between dummies, in the well of its common source
    # One 0.42/4 unit a side can't be split, so the pair is mirrored about
    # its shared source rather than cross-coupled.
    dummies = [strip(d, 1000, row, "plvt", 420, [4000], ["common", "common"]),
               strip(d, 16160, row, "plvt", 420, [4000], ["common", "common"])]
    pair = strip(d, 6400, row, "plvt", 420, [4000, 4000], ["IN", "common", "leak"],
                 head=["bottom", "top"])
    tap(d, "n", 600, row + 1400, 21280, row + 1810)
    d.box("nwell", 420, row - 180, 21460, row + 1990)
    for pins in dummies:
        for _, x, y0, y1 in pins.columns:
            m1(d, x, y0, row + 1500)
        gate_pin(d, pins, pins.columns[0][1])
    x, y0, y1 = column(pair, "common")
    m1(d, x, y0, row + 1500)
    common_xs = [rise(d, (x, y0, y1), common)]
    leak_xs.append(rise(d, column(pair, "leak"), leak))
    x, y = gate_pin(d, pair, 8760, 0)
    vref_xs.append(rise(d, (x, y, y), vref))
    x, y = gate_pin(d, pair, 13120, 1)
    stack(d, x, y, "met4")
    fb = (x, y)
    x, y0, y1 = column(pair, "IN")
    stack(d, x, (y0 + y1) // 2)
    m3(d, x, (y0 + y1) // 2 - 200, row + 2900)
    d.box("met3", 780, row + 2500, x + 200, row + 2900)

    # tail and VKRUM diode, sharing VDDA
    tail = strip(d, 23100, row, "plvt", 1000, [4000, 4000], ["common", "VDDA", "VKRUM"],
                 head="bottom")
    common_xs.append(rise(d, column(tail, "common"), common))
    vkrum_xs.append(rise(d, column(tail, "VKRUM"), vkrum))
    x, y = gate_pin(d, tail, column(tail, "VDDA")[0])
    vkrum_xs.append(rise(d, (x, y, y), vkrum))

    # VREF level shift, two 0.42/20 units folded
    shift_upper = strip(d, 33100, row + 1500, "plvt", 420, [20000], ["VDDA", "shift1"],
                        head="bottom")
    shift_lower = strip(d, 33100, row, "plvt", 420, [20000], ["shift", "shift1"],
                        head="bottom")
    upper, lower = column(shift_upper, "shift1"), column(shift_lower, "shift1")
    m1(d, upper[0], lower[1], upper[2])
    pads = [gate_pin(d, pins, 43000) for pins in (shift_upper, shift_lower)]
    vref_xs.append(rise(d, (43000, pads[0][1], pads[0][1]), vref))
    shift_xs = [rise(d, column(shift_lower, "shift"), shift)]

    # VREF diode in the well of its own source
    level = strip(d, 55900, row, "plvt", 420, [4000], ["VREF", "shift"], head="bottom")
    x, y0, y1 = column(level, "VREF")
    gate_pin(d, level, x)
    vref_xs.append(rise(d, (x, y0, y1), vref))
    x, y0, y1 = column(level, "shift")
    m1(d, x, y0, row + 1500)
    shift_xs.append(rise(d, (x, y0, y1), shift))
    tap(d, "n", 55700, row + 1400, 60900, row + 1810)
    d.box("nwell", 55520, row - 180, 61080, row + 1990)

    # supply rail and the bias hold capacitors above it
    tap(d, "n", 23000, row + 2400, 54000, row + 2810)
    for pins in (tail, shift_upper):
        x, y0, y1 = column(pins, "VDDA")
        m1(d, x, y0, row + 2750)
    holds = [strip(d, 23100, row + 3400, "plvt", 14000, [14000], ["VDDA", "VDDA"]),
             strip(d, 38820, row + 3400, "plvt", 14000, [14000], ["VDDA", "VDDA"])]
    for pins in holds:
        for _, x, y0, y1 in pins.columns:
            m1(d, x, row + 2460, y1)
    for pins, x, net_xs, y_track in ((holds[0], 30000, vkrum_xs, vkrum),
                                     (holds[1], 46000, vref_xs, vref)):
        _, y = gate_pin(d, pins, x)
        stack(d, x, y)
        net_xs.append(drop(d, x, y, y_track))
    d.box("nwell", 22820, row - 180, 54180, row + 17580)

    # channel
    for y, xs in ((ikrum, ikrum_xs), (vkrum, vkrum_xs), (vref, vref_xs), (leak, leak_xs),
                  (common, common_xs), (shift, shift_xs)):
        track(d, y, xs)

    d.label("met2", "IKRUM", ikrum_xs[1] - 130, ikrum - 130, ikrum_xs[1] + 130, ikrum + 130)
    d.label("met2", "VKRUM", vkrum_xs[0] - 130, vkrum - 130, vkrum_xs[0] + 130, vkrum + 130)
    d.label("met2", "VREF", vref_xs[0] - 130, vref - 130, vref_xs[0] + 130, vref + 130)
    d.label("met3", "IN", 3000, row + 2500, 3400, row + 2900)
    d.label("met4", "FB", fb[0] - 200, fb[1] - 200, fb[0] + 200, fb[1] + 200)
    d.label("met1", "VSSA", 1000, 80, 2000, 330)
    d.label("met1", "VDDA", 24000, row + 2480, 25000, row + 2730)
    return fb, row


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

MIM       = 1430      # cap_mim_m3_1 unit, 5 fF
MIM_PITCH = 2960      # unit, plate margins and the bottom plate spacing
FEEDBACK  = 20800     # Krummenacher network above the amplifier


def mim(d, x, y):
    """One unit on its own IN plate, contacted by a small met4 top plate."""
    d.box("met3", x - 140, y - 140, x + MIM + 140, y + MIM + 140)
    d.box("capm", x, y, x + MIM, y + MIM)
    centre = MIM // 2
    d.box("via3", x + centre - 100, y + centre - 100, x + centre + 100, y + centre + 100)
    d.box("met4", x + centre - 250, y + centre - 250, x + centre + 250, y + centre + 250)


def draw_capacitors(d, fb, row):
    """CF and CTEST next to the Krummenacher pair, on separate IN plates.

    The plates stand apart and the top plates are small, because Magic
    counts every met4 edge over met3 as extra CF.
    """
    x0, y0 = 920, row + 2640
    cf = [(i, 0) for i in range(4)] + [(0, 1), (1, 1)]
    for i, j in cf + [(2, 1)]:
        mim(d, x0 + i * MIM_PITCH, y0 + j * MIM_PITCH)

    # IN plates joined along their lower edges
    for j, count in ((0, 4), (1, 3)):
        y = y0 + j * MIM_PITCH - 140
        d.box("met3", x0, y, x0 + (count - 1) * MIM_PITCH + MIM, y + 300)
    d.box("met3", x0 - 140, y0, x0 + 160, y0 + MIM_PITCH)

    # CF tops to FB, across the gaps between plates
    centre = MIM // 2
    d.box("met4", x0 + centre - 150, y0 + centre - 150, fb[0] + 150, y0 + centre + 150)
    d.box("met4", x0 + centre - 150, y0 + MIM_PITCH + centre - 150,
          x0 + MIM_PITCH + centre + 150, y0 + MIM_PITCH + centre + 150)
    d.box("met4", x0 + centre - 150, y0 + centre, x0 + centre + 150, y0 + MIM_PITCH + centre)
    d.box("met4", fb[0] - 250, fb[1] - 250, fb[0] + 250, y0 + centre + 150)

    tp = (x0 + 2 * MIM_PITCH + centre, y0 + MIM_PITCH + centre)
    d.label("met4", "TP", tp[0] - 200, tp[1] - 200, tp[0] + 200, tp[1] + 200)


def draw_core(d):
    input_x, input_y = draw_csa(d)
    d.origin = (0, FEEDBACK)
    fb, row = draw_krummenacher(d)
    draw_capacitors(d, fb, row)
    d.origin = (0, 0)

    # IN from the input gate up to the sink stack and the plate
    m2(d, input_y, 980 - 160, input_x)
    via2(d, 980, input_y)
    m3(d, 980, input_y - 250, FEEDBACK + 13300)

    # supplies of the two halves, VSSA rail to rail and VDDA rail to rail
    m1(d, 50300, 60, FEEDBACK + 350)
    stack(d, 40000, 14105)
    stack(d, 40000, FEEDBACK + row + 2605)
    m3(d, 40000, 14105, FEEDBACK + row + 2605)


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
