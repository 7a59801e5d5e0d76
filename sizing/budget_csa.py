# =============================================================================
# budget_csa.py        device budget of the charge amplifier
# =============================================================================

from size import Device

CELL = "csa"

DEVICES = [
    # signal branch
    Device(CELL, "XINPUT*",   "nfet_01v8", length=0.5, current=30e-6 / 8, gm_id=19,
           reason="eight fingers, series noise: gm/ID 19 at 30 uA, Cgg near 80 fF against the 150 fF sensor"),
    Device(CELL, "XCASCODE*", "nfet_01v8", length=0.5, current=30e-6 / 4, gm_id=15.6,
           reason="four fingers, near the density of its bias replica, pole far above the crossover"),
    Device(CELL, "XLOAD",     "pfet_01v8", length=2, width=1.74,
           reason="ten units of the bias diode (mult=10), 30 uA at gm/ID 6"),

    # bias from IBCSA
    Device(CELL, "XPIN",      "nfet_01v8", length=2, current=3e-6, gm_id=12,
           reason="IBCSA pin diode, 3 uA"),
    Device(CELL, "XMIRROR",   "nfet_01v8", length=2, width=2.06,
           reason="1:1 copy of the pin diode"),
    Device(CELL, "XBIAS",     "pfet_01v8", length=2, current=3e-6, gm_id=6,
           reason="load bias unit, low gm/ID keeps the load noise low"),
    Device(CELL, "XCASBIAS*", "pfet_01v8", length=2, width=1.74,
           reason="three bias units in series, near 1 uA into the cascode bias"),
    Device(CELL, "XREPLICA",  "nfet_01v8", length=0.5, width=0.42,
           reason="cascode replica at 1 uA, near the cascode's current density"),
    Device(CELL, "XTRIODE",   "nfet_01v8", length=10, width=0.42,
           reason="triode drop that places the cascode node near 0.3 V"),

    # load gate filter
    Device(CELL, "XFILTER*",  "nfet_01v8", length=20, width=0.5,
           reason="triode resistor, about 1.2 MOhm for four units, 0.5 wide since 0.42/20 gives NaN at ss"),
    Device(CELL, "XHOLD*",    "pfet_01v8_lvt", length=10, width=5,
           reason="gate capacitor, low threshold so that it is inverted at every corner"),

    # cascode gate filter
    Device(CELL, "XCASFILTER*", "pfet_01v8_lvt", length=20, width=0.42,
           reason="five triode units in series, near 10 MOhm"),
    Device(CELL, "XCASHOLD",  "nfet_01v8", length=10, width=10,
           reason="gate capacitor to VSSA, inverted at every corner"),
]
