# =============================================================================
# budget_krummenacher.py   device budget of the Krummenacher network
# =============================================================================

from size import Device

CELL = "krummenacher"

DEVICES = [
    # pair and tail
    Device(CELL, "XTAIL",         "pfet_01v8_lvt", length=4, width=1,
           reason="tail copy of the VKRUM diode, IKRUM"),
    Device(CELL, "XREF*",         "pfet_01v8_lvt", length=4, width=0.42,
           reason="Krummenacher unit, two a side for a common centroid, 15 nA each at rest"),
    Device(CELL, "XFB*",          "pfet_01v8_lvt", length=4, width=0.42,
           reason="Krummenacher unit, matched to XREF"),

    # range select
    Device(CELL, "XRANGEN",       "nfet_01v8", length=0.15, width=0.42,
           reason="static inverter for the switches, minimum size"),
    Device(CELL, "XRANGEP",       "pfet_01v8", length=0.15, width=0.84,
           reason="twice the NMOS width for the hole mobility"),

    # leakage path
    Device(CELL, "XDIODESHORT*",  "nfet_01v8", length=1, width=0.5,
           reason="ten short units on top of the stack, node poles above the shaper's band"),
    Device(CELL, "XDIODELONG*",   "nfet_01v8", length=20, width=0.5,
           reason="five long units, low gm for a slow leakage loop, 0.5 wide since 0.42/20 gives NaN at ss"),
    Device(CELL, "XSINKSHORT*",   "nfet_01v8", length=1, width=0.5,
           reason="copy of the diode stack, sink noise 0.57 times shot noise over the band"),
    Device(CELL, "XSINKLONG*",    "nfet_01v8", length=20, width=0.5,
           reason="copy of the diode stack"),
    Device(CELL, "XCKRUM*",       "nfet_01v8", length=20, width=20,
           reason="two gate capacitors in inversion, CKRUM 5.8 pF"),
    Device(CELL, "XCKRANGE*",     "nfet_01v8", length=20, width=20,
           reason="three more CKRUM units on leak_range, 8.7 pF at RANGE = 1 only"),
    Device(CELL, "XLEAKPASS",     "nfet_01v8", length=0.5, width=0.42,
           reason="joins the switched stacks' gates to leak at RANGE = 1, long for low off leakage"),
    Device(CELL, "XLEAKOFF",      "nfet_01v8", length=0.5, width=0.42,
           reason="holds the switched stacks' gates on VSSA at RANGE = 0"),
    Device(CELL, "XDIODERANGE[1-9]", "nfet_01v8", length=1, width=1.5,
           reason="short units of the switched diode stack, three units in one at the same density"),
    Device(CELL, "XDIODERANGE10", "nfet_01v8", length=1, width=1.5,
           reason="short units of the switched diode stack"),
    Device(CELL, "XDIODERANGE1[1-5]", "nfet_01v8", length=20, width=1.5,
           reason="long units of the switched diode stack"),
    Device(CELL, "XSINKRANGE[1-9]", "nfet_01v8", length=1, width=1.5,
           reason="short units of the switched sink, matched to the switched diode stack"),
    Device(CELL, "XSINKRANGE10", "nfet_01v8", length=1, width=1.5,
           reason="short units of the switched sink"),
    Device(CELL, "XSINKRANGE1[1-5]", "nfet_01v8", length=20, width=1.5,
           reason="long units of the switched sink"),

    # tail bias
    Device(CELL, "XPIN*",         "nfet_01v8", length=20, width=1,
           reason="IKRUM pin diode, 60 nA, five long units for low noise below the VKRUM corner"),
    Device(CELL, "XMIRROR[1-5]",   "nfet_01v8", length=20, width=1,
           reason="1:1 copy of the pin diode stack into the VKRUM diode"),
    Device(CELL, "XMIRRORRANGE*", "nfet_01v8", length=20, width=1,
           reason="three unit copies of the mirror stack, switched in at RANGE = 1; unit width, since a 3 um copy carries 3.5 units"),
    Device(CELL, "XMIRRORSWITCH", "nfet_01v8", length=0.15, width=0.42,
           reason="source switch of the three mirror copies, drop under a millivolt"),
    Device(CELL, "XSERVO*",       "nfet_01v8", length=20, width=1,
           reason="unswitched 1:1 copy of the pin diode stack, bias of the shaper's offset servo"),
    Device(CELL, "XKRUM",         "pfet_01v8_lvt", length=4, width=1,
           reason="VKRUM diode, shared by every tail copy"),

    # reference level
    Device(CELL, "XSTACKSINK*",   "nfet_01v8", length=20, width=0.5,
           reason="half-width copy of the pin diode stack, 30 nA through the VREF stack"),
    Device(CELL, "XSTACKRANGE*",  "nfet_01v8", length=20, width=0.5,
           reason="three unit copies of the VREF sink, switched in at RANGE = 1"),
    Device(CELL, "XSTACKSWITCH",  "nfet_01v8", length=0.15, width=0.42,
           reason="source switch of the three VREF sink copies"),
    Device(CELL, "XSHIFT[1-2]",   "pfet_01v8_lvt", length=20, width=0.42,
           reason="two in series, a drop near 0.3 V left to the tail"),
    Device(CELL, "XSHIFTRANGE*",  "pfet_01v8_lvt", length=20, width=0.42,
           reason="three copies of the XSHIFT pair, switched in at RANGE = 1 so the drop keeps its density"),
    Device(CELL, "XSHIFTSWITCH",  "pfet_01v8", length=0.15, width=0.84,
           reason="source switch of the three XSHIFT copies"),
    Device(CELL, "XLEVEL*",       "pfet_01v8_lvt", length=4, width=0.42,
           reason="two Krummenacher units at 15 nA each, copy the pair's VSG"),
    Device(CELL, "XHOLDREF",      "pfet_01v8_lvt", length=14, width=14,
           reason="gate capacitor on VREF, inverted at every corner"),
]
