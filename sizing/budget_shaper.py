# =============================================================================
# budget_shaper.py     device budget of the shaper
# =============================================================================

from size import Device

CELL = "shaper"

DEVICES = [
    # replica transconductor
    Device(CELL, "XRA*", "pfet_01v8_lvt", length=4, width=0.42,
           reason="Krummenacher unit, twelve a side at six times the pair's current, so Gm = 12/RF"),
    Device(CELL, "XRB*", "pfet_01v8_lvt", length=4, width=0.42,
           reason="Krummenacher unit, matched to XRA"),
    Device(CELL, "XRT*", "pfet_01v8_lvt", length=4, width=1,
           reason="copy of the VKRUM diode, six give 6 IKRUM"),
    Device(CELL, "XRD",  "nfet_01v8", length=2, current=0.21e-6, gm_id=22.7,
           reason="mirror diode at 180 nA plus the servo share, low VGS for the servo tail, pole near 9 MHz"),
    Device(CELL, "XRM",  "nfet_01v8", length=2, current=0.21e-6, gm_id=22.7,
           reason="matched to XRD"),

    # offset servo
    Device(CELL, "XOB",  "pfet_01v8_lvt", length=4, width=1,
           reason="servo bias diode, takes the IKRUM copy from the core in both ranges"),
    Device(CELL, "XOT*", "pfet_01v8_lvt", length=4, width=1,
           reason="four units of the bias diode a side, 480 nA against six times 50 nA of leakage"),
    Device(CELL, "XOA1", "pfet_01v8_lvt", length=2, width=2,
           reason="weak inversion at 240 nA, low VSG for XOT's headroom; 3.2 MOhm between the sources sets the gm"),
    Device(CELL, "XOX1", "pfet_01v8_lvt", length=2, width=2,
           reason="matched to XOA1"),

    # amplifier
    Device(CELL, "XSD",  "nfet_01v8", length=2, current=1e-6, gm_id=12,
           reason="IBSH pin diode, 1 uA"),
    Device(CELL, "XST*", "nfet_01v8", length=2, current=1e-6, gm_id=12,
           reason="tail unit, five give 5 uA"),
    Device(CELL, "XSI*", "nfet_01v8", length=1, current=2.5e-6, gm_id=19,
           reason="input pair, its white noise at SUM is the shaper's largest ENC share"),
    Device(CELL, "XSL*", "pfet_01v8_lvt", length=1, current=2.5e-6, gm_id=9,
           reason="mirror pole near 100 MHz; low threshold leaves the pair headroom"),
    Device(CELL, "XSO",  "pfet_01v8_lvt", length=0.5, current=5e-6, gm_id=10.2,
           reason="output stage, VSG large enough that XSL2 stays saturated at ff_hot"),
    Device(CELL, "XSS*", "nfet_01v8", length=2, current=1e-6, gm_id=12,
           reason="output load unit, five give 5 uA so the fall of SHA does not slew"),

    # baseline reference
    Device(CELL, "XBD",  "nfet_01v8", length=8, current=1e-6, gm_id=13.5,
           reason="IBL pin diode, large area so its VGS sets the baseline to a millivolt"),
    Device(CELL, "XCBL", "nfet_01v8", length=10, width=10,
           reason="two in parallel, inverted by the baseline on the gate, 1.48 pF at ff_hot"),
]
