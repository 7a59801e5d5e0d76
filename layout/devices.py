# =============================================================================
# devices.py           gdstk device helpers shared by the drawn blocks
# =============================================================================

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
        head_contacts(d, bar0, bar1, h0, h1)
        result.heads.append((bar0, bar1, (h0 + h1) // 2))

    # dummy ends, headed on the far side and tied to their outer columns
    if dummy:
        pad_y0, pad_y1 = spans[flip[head]]
        for (g0, g1), pair in ((result.gates[0], (0, 1)), (result.gates[-1], (-1, -2))):
            xc = (g0 + g1) // 2
            p0, p1 = min(g0, xc - HEAD // 2), max(g1, xc + HEAD // 2)
            d.box("poly", p0, pad_y0, p1, pad_y1)
            head_contacts(d, p0, p1, pad_y0, pad_y1)
            xs = [result.columns[i][1] for i in pair]
            d.box("li", min(xs) - 85, pad_y0 + 80, max(xs) + 85, pad_y1 - 80)
            for cx in xs:
                if head == "top":
                    d.box("li", cx - 85, pad_y0 + 80, cx + 85, y + 120)
                else:
                    d.box("li", cx - 85, top - 120, cx + 85, pad_y1 - 80)

    return result


def head_contacts(d, x0, x1, y0, y1):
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
    head_contacts(d, x - 200, x + 200, y0, y1)
    mcon_pad(d, x, (y0 + y1) // 2)
    return (x, (y0 + y1) // 2)


# -----------------------------------------------------------------------------
# Rows and columns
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


def substrate_row(d, x0, x1, y, columns):
    """p-tap row from x0 to x1 at y, its centre padded at each (x, y0, y1) and wired down from y0 where given."""
    centre = y + 205
    tap(d, "p", x0, y, x1, y + 410, metal=False)
    for x, y0, _ in columns:
        if y0 is not None:
            m1(d, x, y0, centre + 160)
        mcon_pad(d, x, centre)
    return centre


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


# -----------------------------------------------------------------------------
# Capacitor plates
# -----------------------------------------------------------------------------


MIM  = 1430         # cap_mim_m3_1 unit, 5 fF
HOLD = 13000        # cap_mim_m3_1 hold plate side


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


def hold_plate(d, x, y):
    """One VKRUM hold unit: CAPM over the VDDA plate, met4 top through a via3 grid."""
    d.box("met3", x - 140, y - 140, x + HOLD + 140, y + HOLD + 140)
    d.box("capm", x, y, x + HOLD, y + HOLD)
    d.box("met4", x, y, x + HOLD, y + HOLD)
    d.cuts("via3", 200, 1600, x + 300, y + 300, x + HOLD - 300, y + HOLD - 300)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
