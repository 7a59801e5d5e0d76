# =============================================================================
# budget_shaper.py     device budget of the shaper
# =============================================================================

from size import Device

CELL = "shaper"

DEVICES = [
    # replica transconductor
    Device(CELL, "XRA*", "pfet_01v8_lvt", length=4, width=0.42,
           reason="Krummenacher unit, six a side, so Gm = 12/RF from the same bin"),
    Device(CELL, "XRB*", "pfet_01v8_lvt", length=4, width=0.42,
           reason="Krummenacher unit, matched to XRA"),
    Device(CELL, "XRT*", "pfet_01v8_lvt", length=4, width=1,
           reason="copy of the VKRUM diode, six give 6 IKRUM"),
    Device(CELL, "XRD",  "nfet_01v8", length=2, current=0.21e-6, gm_id=20,
           reason="mirror diode at 180 nA plus the servo share, pole near 30 MHz"),
    Device(CELL, "XRM",  "nfet_01v8", length=2, current=0.21e-6, gm_id=20,
           reason="matched to XRD"),

    # offset servo
    Device(CELL, "XOA*", "pfet_01v8_lvt", length=20, width=0.42,
           reason="three in series at the longest bin for a low gm, servo time near 40 us on CC"),
    Device(CELL, "XOX*", "pfet_01v8_lvt", length=20, width=0.42,
           reason="matched to XOA"),
    Device(CELL, "XOT",  "pfet_01v8_lvt", length=4, width=1,
           reason="copy of the VKRUM diode, servo range of IKRUM"),

    # amplifier
    Device(CELL, "XSD",  "nfet_01v8", length=2, current=1e-6, gm_id=12,
           reason="IBSH pin diode, 1 uA"),
    Device(CELL, "XST*", "nfet_01v8", length=2, current=1e-6, gm_id=12,
           reason="tail unit, three give 3 uA"),
    Device(CELL, "XSI*", "nfet_01v8", length=1, current=1.5e-6, gm_id=19,
           reason="input pair, gm sets the crossover with the Miller capacitor"),
    Device(CELL, "XSL*", "pfet_01v8_lvt", length=1, current=1.5e-6, gm_id=8,
           reason="mirror pole above 100 MHz; low threshold leaves the pair headroom"),
    Device(CELL, "XSO",  "pfet_01v8_lvt", length=0.5, current=4e-6, gm_id=12,
           reason="output stage, short for a small gate load on the first stage"),
    Device(CELL, "XSS*", "nfet_01v8", length=2, current=1e-6, gm_id=12,
           reason="output load unit, four give 4 uA"),

    # baseline reference
    Device(CELL, "XBD",  "nfet_01v8", length=8, current=1e-6, gm_id=13.5,
           reason="IBL pin diode, large area so its VGS sets the baseline to a millivolt"),
    Device(CELL, "XCBL", "nfet_01v8", length=10, width=10,
           reason="two in parallel, filter capacitor near 1.7 pF on the baseline"),
]
