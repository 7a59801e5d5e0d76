# =============================================================================
# csa_core.py          gdstk layout of the charge amplifier core
# =============================================================================

import argparse
import pathlib

from devices import (GATE_EXT, HEAD, HOLD, IMPLANT, LVT, MIM, SD_CONTACT, WIRE, Drawing,
                     column, contact, gate_pads, gate_pin, head_contacts, head_pad,
                     hold_plate, implant, join_heads, li_tie, m1, m2, m2_up, m3,
                     mcon_pad, mim, rise, ring, serpentine, stack, stack_rows, Strip,
                     strip, substrate_row, tap, track, via1, via2, via3, write)


# -----------------------------------------------------------------------------
# Charge amplifier
# -----------------------------------------------------------------------------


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

HOLD_GAP = 840        # CAPM spacing between hold plates


PAIR_DUMMY = 1000     # dummy gate length
PAIR_BREAK = 270      # diffusion to tap at either end of the pair
PAIR_FOOT  = 130      # poly past diffusion on the side without heads
PAIR_STRAP = 30       # gap from the poly ends to the common strap
PAIR_WELL  = 360      # well below the diffusion, strap included


def pair_row(d, x, y):
    """Krummenacher pair as BAAB in the well of its common source, heads above.

    IN is the one drain column in the middle. The diffusion runs on through a
    shorted dummy on leak at each end, with an n-tap beyond it, and a li strap
    under the row joins the pair's common columns to the taps. The well covers
    only the diffusion and the strap, so the gate heads stand outside it.
    Returns the pins and the right tap as (x0, y0, x1, y1).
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
        head_contacts(d, bar0, bar1, h0, h1)
        pins.heads.append((bar0, bar1, (h0 + h1) // 2))
        start = index

    # dummies on the pair's diffusion, every terminal on leak
    # Without them the outer FB units would end their diffusion at the leak
    # columns while the VREF units' diffusion runs on. They sit on leak, as a
    # dummy on common would be a device between common and leak.
    reach = PAIR_DUMMY + SD_CONTACT
    left, right = x - reach, end + reach
    d.box("diff", left, y, x, top)
    d.box("diff", end, y, right, top)
    for g0, outer, inner in ((x - PAIR_DUMMY, left + SD_CONTACT // 2, pins.columns[0][1]),
                             (end, right - SD_CONTACT // 2, pins.columns[-1][1])):
        contact(d, outer, y, top, metal=False)
        for xc in (outer, inner):
            li_tie(d, xc, y + 45, h1 - 80)
        d.box("poly", g0, y - PAIR_FOOT, g0 + PAIR_DUMMY, h1)
        head_contacts(d, g0, g0 + PAIR_DUMMY, h0, h1)
        d.box("li", min(outer, inner) - 85, h0 + 80, max(outer, inner) + 85, h1 - 80)

    # n-taps beyond the dummies
    taps = []
    for x0 in (left - PAIR_BREAK - 410, right + PAIR_BREAK):
        tap(d, "n", x0, y - 180, x0 + 410, top, metal=False)
        li_tie(d, x0 + 205, strap0, y)
        taps.append((x0, y - 180, x0 + 410, top))

    # strap, implants and well
    d.box("li", taps[0][0] + 120, strap0, taps[1][2] - 120, strap1)
    d.box("psdm", left - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)
    d.box("lvtn", left - LVT, y - LVT, right + LVT, top + LVT)
    d.box("nwell", taps[0][0] - 180, y - PAIR_WELL, taps[1][2] + 180, top + 180)
    return pins, taps[1]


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
    leak_range_x, switch_x = rows_x + 24695, rows_x + 27595
    range_x, ikrum_left_x = rows_x + 40200, rows_x + 9195
    range_b_x, shift_x = rows_x + 39700, rows_x + 38295

    # rows of the floorplan
    # The short units stand as low as the amplifier's rail allows, because
    # the fringe of their leak heads reaches the pair's well above them.
    short_y, pair_y = -230, 1650
    tap1_y, range_short_y, long_y = 3420, 4130, 6550
    tap2_y, range_long_y = 12200, 12910
    range_tap_y, ckrange_y = 23560, 24640
    range_cap_tap_y, ckrange_high_y = 44910, 45990
    ckrange_tap_y, ckrum_y = 66260, 67340
    tap3_y, mirror_y = 87610, 88320
    tap4_y, range_mirror_y = 96470, 97180
    tap5_y, hold_y, stacksink_y = 122870, 126450, 123580
    level_tap_y, level_y, shift_y = 129200, 129880, 131930
    top_tap_y = 140720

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

    # short units of the switched stacks, the sink's IN end beside the pair's
    diode_range_short = strip(d, rows_x + 500, range_short_y, "n", 1500, [1000] * 10,
                              ["leak"] + [None] * 9 + ["diode_range10"])
    sink_range_short = strip(d, centre - 180, range_short_y, "n", 1500, [1000] * 10,
                             ["IN"] + [None] * 9 + ["sink_range10"])
    join_heads(d, [diode_range_short], [sink_range_short])
    implant(d, "n", rows_x + 500, range_short_y, centre + 12790, range_short_y + 1500)
    x, y0, y1 = column(diode_range_short, "leak")
    y = range_short_y + 750
    d.box("met1", x - WIRE // 2, y - WIRE // 2, leak_x + WIRE // 2, y + WIRE // 2)

    # IN from the pair's drain up to the switched sink
    # It passes under the FB strap of the pair's heads, one crossing of
    # two minimum wires.
    x, y0, y1 = column(pair, "IN")
    m1(d, x, y1, column(sink_range_short, "IN")[2])

    # leak switch and its pull-down, sharing the leak_range column
    # XLEAKPASS is headed below on RANGE, XLEAKOFF above on range_b.
    switch_y = range_short_y + 700
    switches = strip(d, switch_x, switch_y, "n", 420, [500, 500],
                     ["leak", "leak_range", "VSSA"], head=["bottom", "top"])
    x, y0, y1 = column(switches, "VSSA")
    m1(d, x, tap1 - 160, y1)
    mcon_pad(d, x, tap1)
    leak_y = range_short_y + 170
    x, y0, y1 = column(switches, "leak")
    m1(d, x, leak_y - 160, y1)
    via1(d, x, leak_y)
    via1(d, pair.columns[-1][1], leak_y)
    m2(d, leak_y, pair.columns[-1][1] - 160, x + 160)

    # RANGE inverter, the PMOS in its own well on VDDA
    inverter_n = strip(d, switch_x + 2600, switch_y, "n", 420, [150],
                       ["range_b", "VSSA"], head="bottom")
    inverter_p = strip(d, switch_x + 4600, switch_y, "p", 840, [150],
                       ["range_b", "VDDA"], head="bottom")
    implant(d, "n", switch_x, switch_y, switch_x + 3470, switch_y + 420)
    x, y0, y1 = column(inverter_n, "VSSA")
    m1(d, x, tap1 - 160, y1)
    mcon_pad(d, x, tap1)
    well_x = switch_x + 5800
    tap(d, "n", well_x, switch_y, well_x + 410, switch_y + 840)
    d.box("nwell", switch_x + 4420, switch_y - 180, well_x + 590, switch_y + 1020)
    vdda_y = switch_y + 420
    x, y0, y1 = column(inverter_p, "VDDA")
    d.box("met1", x - WIRE // 2, vdda_y - WIRE // 2, vdda_x, vdda_y + WIRE // 2)
    via1(d, vdda_x, vdda_y)

    # range_b from the inverter to the pull-down's head
    range_b_y = switch_y + 1170
    _, off_y = gate_pin(d, switches, switch_x + 1470, 1)
    m1(d, switch_x + 1470, off_y, range_b_y + WIRE // 2)
    for pins in (inverter_n, inverter_p):
        x, y0, y1 = column(pins, "range_b")
        m1(d, x, y0, range_b_y + WIRE // 2)
    d.box("met1", switch_x + 1340, range_b_y - WIRE // 2, range_b_x, range_b_y + WIRE // 2)
    via1(d, range_b_x, range_b_y)

    # RANGE in met2 from its riser at the right to the three heads
    # The riser stands left of the VDDA and VKRUM channel and runs on to the
    # far edge, clear of IN and FB.
    _, range_y = gate_pin(d, switches, switch_x + 610, 0)
    d.box("met1", switch_x + 480, range_y - WIRE // 2, switch_x + 1230, range_y + WIRE // 2)
    via1(d, switch_x + 1100, range_y)
    for pins in (inverter_n, inverter_p):
        x, y0, y1 = column(pins, "range_b")
        gate_pin(d, pins, x)
        via1(d, x, range_y)
    m2(d, range_y, switch_x + 940, range_x + 130)
    range_low = range_y - 130

    # leak_range from the switch to the short units' heads
    x, y0, y1 = column(switches, "leak_range")
    _, head_y = gate_pin(d, sink_range_short, leak_range_x)
    m1(d, x, y1, head_y)
    d.box("met1", leak_range_x, head_y - WIRE // 2, x + WIRE // 2, head_y + WIRE // 2)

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

    # long units of the switched stacks, three units in one a row
    sink_range_long = stack_rows(d, rows_x, range_long_y, 2120, "n", 1500, 20000,
                                 ["sink_range10", "sink_range11", "sink_range12",
                                  "sink_range13", "sink_range14", "VSSA"], flip=True)
    diode_range_long = stack_rows(d, rows_half, range_long_y, 2120, "n", 1500, 20000,
                                  ["diode_range10", "diode_range11", "diode_range12",
                                   "diode_range13", "diode_range14", "VSSA"])
    join_heads(d, sink_range_long, diode_range_long)
    implant(d, "n", rows_x, range_long_y, rows_end, range_long_y + 4 * 2120 + 1500)

    # short to long units in met2, over the fixed stacks
    for short, net, rows, rise_y, land_y in (
            (sink_range_short, "sink_range10", sink_range_long, 1150, 400),
            (diode_range_short, "diode_range10", diode_range_long, 1150, 1100)):
        x, y0, y1 = column(short, net)
        target = column(rows[0], net)[0]
        via1(d, x, range_short_y + rise_y)
        via1(d, target, range_long_y + land_y)
        m2_up(d, x, range_short_y + rise_y - 130, range_long_y + land_y + 130)
        m2(d, range_long_y + land_y, min(x, target) - 160, max(x, target) + 160)

    # leak_range from the short units' heads up every long head
    pads = gate_pads(d, diode_range_long, leak_range_x)
    m1(d, leak_range_x, head_y, pads[0][1])

    # substrate tap over the switched stacks
    vssa = [column(rows[-1], "VSSA") for rows in (sink_range_long, diode_range_long)]
    substrate_row(d, rows_x - 680, rows_end, range_tap_y, vssa + [(vssa_x, None, None)])

    # CKRUM at RANGE = 1, three 20/20 units headed below, two a row
    # The single unit lines up with the right unit of the first row, so the
    # leak_range riser meets both heads.
    ckrange = strip(d, rows_x, ckrange_y, "n", 20000, [20000, 20000], ["VSSA"] * 3,
                    head="bottom")
    ckrange_high = strip(d, rows_x + 20360, ckrange_high_y, "n", 20000, [20000], ["VSSA"] * 2,
                         head="bottom")
    gate_pin(d, ckrange, leak_range_x)
    _, y = gate_pin(d, ckrange_high, leak_range_x)
    m1(d, leak_range_x, pads[-1][1], y)

    # substrate taps over the two rows
    for pins, tap_y in ((ckrange, range_cap_tap_y), (ckrange_high, ckrange_tap_y)):
        vssa = [(x, y0, y1) for _, x, y0, y1 in pins.columns]
        substrate_row(d, rows_x - 680, rows_end, tap_y, vssa + [(vssa_x, None, None)])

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

    # switched VKRUM copies over the mirror, the servo copy beside them
    copies = []
    for k in range(3):
        chain = (["VKRUM"] + [f"mirror_range{k + 1}_{n}" for n in range(1, 5)]
                 + ["mirror_switch"])
        copies += [stack_rows(d, rows_half, range_mirror_y + k * 5 * 1620, 1620, "n",
                              1000, 20000, chain, flip=True)]
    servo = stack_rows(d, rows_x, range_mirror_y, 1620, "n", 1000, 20000,
                       ["VSSA", "servo4", "servo3", "servo2", "servo1", "SERVO"], flip=True)
    join_heads(d, servo, copies[0])

    # switched VREF sink copies over the servo copy
    stack_y = range_mirror_y + 5 * 1620
    stacks = []
    for k in range(3):
        chain = (["VREF"] + [f"stack_range{k + 1}_{n}" for n in range(1, 5)]
                 + ["stack_switch"])
        stacks += [stack_rows(d, rows_x, stack_y + k * 5 * 1120, 1120, "n", 500, 20000,
                              chain, flip=True)]
    gate_pads(d, servo + sum(stacks, []), ikrum_left_x)

    # The heads of the two columns stand at different pitches, so their NPC
    # is merged down the gap between the columns, clear of the end contacts.
    d.box("npc", rows_x + 20720, range_mirror_y, rows_half, stack_y + 14 * 1120 + 1010)

    # servo copy, VSSA down at the tap and SERVO out at the left edge
    x, y0, y1 = column(servo[0], "VSSA")
    m1(d, x, tap4 - 160, y1)
    mcon_pad(d, x, tap4)
    x, y0, y1 = column(servo[-1], "SERVO")
    y = (y0 + y1) // 2
    via1(d, x, y)
    m2(d, y, 0, x + 160)
    d.label("met2", "SERVO", 0, y - 130, 260, y + 130)

    # VKRUM into each copy, VREF into each sink copy
    for rows in copies:
        x, y0, y1 = column(rows[0], "VKRUM")
        y = (y0 + y1) // 2
        d.box("met1", vkrum_x - WIRE // 2, y - 160, x + WIRE // 2, y + 160)
        via1(d, vkrum_x, y)
    vkrum_top = y
    for rows in stacks:
        x, y0, y1 = column(rows[0], "VREF")
        y = (y0 + y1) // 2
        d.box("met1", vref_x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)

    # source switches of the copies, one strip on RANGE over the mirror copies
    switch_y = range_mirror_y + 24600
    sources = strip(d, rows_half + 605, switch_y, "n", 420, [150, 150],
                    ["stack_switch", "VSSA", "mirror_switch"])
    source_y = switch_y + 210
    implant(d, "n", rows_x, range_mirror_y, rows_end, switch_y + 420)
    _, head_y = gate_pin(d, sources, column(sources, "mirror_switch")[0])

    # mirror_switch up the column gap in met2
    ends = [column(rows[-1], "mirror_switch") for rows in copies]
    for x, y0, y1 in ends:
        via1(d, x, (y0 + y1) // 2)
    x = ends[0][0]
    m2_up(d, x, (ends[0][1] + ends[0][2]) // 2 - 130, source_y + 130)
    target = column(sources, "mirror_switch")[0]
    m2(d, source_y, x - 160, target + 160)
    via1(d, target, source_y)

    # stack_switch up the left edge in met2, over to the strip at its head
    ends = [column(rows[-1], "stack_switch") for rows in stacks]
    for x, y0, y1 in ends:
        via1(d, x, (y0 + y1) // 2)
    x = ends[0][0]
    m2_up(d, x, (ends[0][1] + ends[0][2]) // 2 - 130, head_y + 130)
    target, y0, y1 = column(sources, "stack_switch")
    m2(d, head_y, x - 160, target + 160)
    via1(d, target, head_y)
    m1(d, target, y0, head_y)

    # RANGE to the strip's head in met3, over the range_b riser
    x = column(sources, "mirror_switch")[0]
    via1(d, x, head_y)
    for end in (x, range_x):
        via2(d, end, head_y)
    d.box("met3", x - 250, head_y - 200, range_x + 250, head_y + 200)

    # substrate tap over the copies
    sources_vssa = column(sources, "VSSA")
    tap5 = substrate_row(d, rows_x - 680, rows_end, tap5_y,
                         [sources_vssa, (vssa_x, None, None)])
    m1(d, vssa_x, 0, tap5 + 160)
    d.label("met1", "VSSA", vssa_x - 130, 0, vssa_x + 130, 260)

    # VREF stack sink, VSSA end down at the tap
    stacksink = stack_rows(d, rows_x + 15800, stacksink_y, 1120, "n", 500, 20000,
                           ["VSSA", "stack4", "stack3", "stack2", "stack1", "VREF"], flip=True)
    implant(d, "n", rows_x + 15800, stacksink_y, rows_x + 36520, stacksink_y + 4 * 1120 + 500)
    x, y0, y1 = column(stacksink[0], "VSSA")
    m1(d, x, tap5 - 160, y1)
    mcon_pad(d, x, tap5)

    # IKRUM gates of the mirror, its copies and the stack sink, out at the right edge
    pads = gate_pads(d, mirror + sum(copies, []) + stacksink, ikrum_x)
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

    # switched copies of the drop, three pairs over it
    # They start right of the drop's VDDA riser to the top rail.
    shift_copies = []
    for k in range(3):
        shift_copies += stack_rows(d, rows_x + 16950, shift_y + 2200 + k * 2200, 1100, "plvt",
                                   420, 20000, ["shift", f"shift_range{k + 1}", "shift_switch"],
                                   flip=True)
    shift_switch = strip(d, rows_x + 38595, shift_y, "p", 840, [150],
                         ["shift_switch", "VDDA"], head="bottom")

    # shift to each pair in met2, from the level units' right column
    x, y0, y1 = column(level, "shift", 1)
    y = level_y + 210
    via1(d, x, y)
    m2(d, y, x - 160, shift_x + 160)
    ends = [column(rows, "shift") for rows in shift_copies[0::2]]
    for end_x, y0, y1 in ends:
        mid = (y0 + y1) // 2
        d.box("met1", end_x - WIRE // 2, mid - WIRE // 2, shift_x + WIRE // 2, mid + WIRE // 2)
        via1(d, shift_x, mid)
    m2_up(d, shift_x, y - 130, mid + 130)

    # shift_switch from each pair down to the PMOS switch
    switch_x, y0, y1 = column(shift_switch, "shift_switch")
    for rows in shift_copies[1::2]:
        end_x, top0, top1 = column(rows, "shift_switch")
        mid = (top0 + top1) // 2
        d.box("met1", end_x - WIRE // 2, mid - WIRE // 2, switch_x + WIRE // 2, mid + WIRE // 2)
    m1(d, switch_x, y0, mid + WIRE // 2)

    # switch source up to the rail, range_b riser onto its head
    x, y0, y1 = column(shift_switch, "VDDA")
    m1(d, x, y0, top_tap_y + 205)
    gate_x = rows_x + 39030
    _, y = gate_pin(d, shift_switch, gate_x)
    via1(d, gate_x, y)
    m2(d, y, gate_x - 160, range_b_x + 130)
    m2_up(d, range_b_x, range_b_y - 130, y + 130)

    # VREF from the pair up to its stack
    x, y = gate_pin(d, pair, vref_x, 1)
    m1(d, vref_x, y - 160, top_tap_y + 700)
    d.label("met1", "VREF", vref_x - 130, top_tap_y + 440, vref_x + 130, top_tap_y + 700)
    _, y = gate_pin(d, hold, rows_x + 14200)
    d.box("met1", rows_x + 14070, y - 130, vref_x, y + 130)
    x, y0, y1 = column(stacksink[-1], "VREF")
    d.box("met1", vref_x, y0, x, y0 + 260)
    pads = gate_pads(d, [level] + shift + shift_copies, rows_x + 18000)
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
    m2_up(d, vkrum_x, vkrum_low - 130, vkrum_top + 130)
    m2_up(d, range_x, range_low, top_tap_y + 700)
    d.label("met2", "RANGE", range_x - 130, top_tap_y + 440, range_x + 130, top_tap_y + 700)
    d.label("met2", "VKRUM", vkrum_x - 130, vkrum_high - 130, vkrum_x + 130, vkrum_high + 130)

    return (fb_x, fb_y), pair_y


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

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
