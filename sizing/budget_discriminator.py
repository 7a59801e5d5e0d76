# =============================================================================
# budget_discriminator.py  device budget of the discriminator
# =============================================================================

from size import Device

CELL = "discriminator"

DEVICES = [
    # bias and first tail
    Device(CELL, "XM1", "nfet_01v8", length=2, current=1e-6, gm_id=13.9,
           reason="IBDISC reference diode, 1 uA"),
    Device(CELL, "XM2", "nfet_01v8", length=2, width=1,
           reason="first tail, mult=2 units of XM1 for 2 uA"),

    # input pair
    Device(CELL, "XM3", "nfet_01v8", length=1, current=1e-6, gm_id=20.8,
           reason="WL 4 um2 keeps the pair offset near 2.6 mV and the input under 20 fF"),
    Device(CELL, "XM4", "nfet_01v8", length=1, current=1e-6, gm_id=20.8,
           reason="matched to XM3"),

    # first-stage load
    Device(CELL, "XM5", "pfet_01v8_lvt", length=1, current=2e-6, gm_id=11.2,
           reason="shared load diode; VSG leaves 0.15 V on the pair at ss_cold"),

    # second stage
    Device(CELL, "XM6", "pfet_01v8_lvt", length=1, width=4,
           reason="second tail, copy of XM5 for 2 uA"),
    Device(CELL, "XM7", "pfet_01v8_lvt", length=0.5, current=1e-6, gm_id=14.6,
           reason="short for a fast first-stage pole; offset divided by the first-stage gain"),
    Device(CELL, "XM8", "pfet_01v8_lvt", length=0.5, current=1e-6, gm_id=14.6,
           reason="matched to XM7"),
    Device(CELL, "XM9", "nfet_01v8", length=2, current=1e-6, gm_id=13.9,
           reason="mirror diode of the second stage"),
    Device(CELL, "XM10", "nfet_01v8", length=2, current=1e-6, gm_id=13.9,
           reason="matched to XM9"),

    # output inverter
    Device(CELL, "XM11", "nfet_01v8", length=0.35, width=0.42,
           reason="minimum inverter, light load on the second stage"),
    Device(CELL, "XM12", "pfet_01v8", length=0.35, width=0.42,
           reason="minimum inverter, off at the second-stage high level"),
]
