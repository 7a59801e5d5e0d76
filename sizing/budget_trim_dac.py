# =============================================================================
# budget_trim_dac.py   device budget of the trim DAC
# =============================================================================

from size import Device

CELL = "trim_dac"

DEVICES = [
    # current units
    Device(CELL, "XMR*", "nfet_01v8", length=8, width=1,
           reason="reference unit; 1/8 um in weak inversion gives 3.6% current sigma"),
    Device(CELL, "XMU*", "nfet_01v8", length=8, width=1,
           reason="output unit, same as the reference unit"),

    # steering
    Device(CELL, "XMS*", "nfet_01v8", length=0.35, width=0.42,
           reason="switch to IOUT, minimum, bit 4 carries about 28 nA"),
    Device(CELL, "XMD*", "nfet_01v8", length=0.35, width=0.42,
           reason="switch to the VDDA dump, minimum"),

    # bit inverters
    Device(CELL, "XMN*", "nfet_01v8", length=0.35, width=0.42,
           reason="minimum, static inverter"),
    Device(CELL, "XMP*", "pfet_01v8", length=0.35, width=0.42,
           reason="minimum, static inverter"),
]
