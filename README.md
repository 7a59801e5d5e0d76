# Caepix

Caepix is the analog front end of one pixel of a hybrid photon-counting X-ray
detector on SKY130. It integrates the hole charge of a silicon sensor pixel
(150 fF, 1 nA leakage) on a charge amplifier with Krummenacher feedback,
cancels the feedback pole in a CR-RC shaper, and gives the pixel counter one
CMOS pulse on HIT for each photon above a threshold that a 5-bit DAC trims
pixel by pixel. The reference photon is 8 keV (2210 e-), the supply is 1.7 to
1.9 V and the temperature range is -20 to 70 C. Every block is a hand-written
SPICE subcircuit of the kit's devices, sized from gm/ID tables that the
project sweeps.

```
          TP --| CTEST                 +---------- CF -----------+
                 |                     |                         |
 sensor --> IN --+------ csa ------- AOUT ===== FB ------- krummenacher (IKRUM)
                                       |                   VKRUM |
                                       v                         v
                 TRIM[4:0] -> trim_dac -> SUM -- shaper -- SHA ===== SHFB
                                                   |
                                                   +-- Ro, Co -- SH -- discriminator -- HIT
                                                                          ^
                                                                         VTH
```

## Results

The table below gives the worst figure over the five corners (tt; ss at
1.7 V, -20 and 70 C; ff at 1.9 V, -20 and 70 C) of each row of the
specification that has a testbench. Every figure comes from the schematic
(transistors with estimated wire loads; nothing is drawn yet) and was made by
`signoff sim signoff/caepix.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
on the commit that carries this table.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Miscounts of the photon train | 0 | 0 | every corner | schematic |
| Analog power | at most 110 uW at tt | 96.4 uW | tt | schematic |
| Charge gain at the shaper peak | 20 to 40 uV/e- | 23.7 to 34.3 uV/e- | ss_hot, ff_cold | schematic |
| Time over a half-energy threshold | at most 200 ns | 68.6 ns | ss_hot | schematic |
| ENC | at most 250 e- rms | 204 e- rms | ss_hot | schematic |
| Charge amplifier phase margin | at least 55 deg | 96.2 deg | ss_cold | schematic |
| Shaper phase margin | at least 55 deg | 70.6 deg | ff_cold | schematic |
| Threshold dispersion after trim, 30 samples | at most 40 e- rms | 11.9 e- rms | tt | schematic |
| Threshold dispersion at the middle code | printed | 204 e- rms | tt | schematic |
| Peak INL, 1000 to 8000 e- (stretch) | at most 2% | 0.32% | ff_hot | schematic |
| ENC (stretch) | at most 180 e- rms at tt | 178 e- rms | tt | schematic |
| Model peak against transistors | at most 5% | no model yet | | |
| Rate at 10% count loss | at least 0.5 Mcps | no model yet | | |

The open items, with their best figures, are listed in `signoff/pending`,
which CI prints.

## Use

The project needs the `signoff` command, ngspice, Python 3 with NumPy, and
the sky130A kit under `PDK_ROOT` (default `/opt/pdk`). Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list.

The pixel testbench at the typical corner, printing its figures:

    make pixel

The tests and the whole sign-off, as CI runs them (`.ci/run` installs what
is missing first):

    make check

Other targets: `make tables` sweeps the device tables into `build/tables`,
`make sizes` prints every device's size from the budgets, `make study` runs
the Krummenacher return study, and `make bench BENCH=enc CORNER=ss_hot` runs
one testbench at one corner.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `csa`, `krummenacher`, `csa_core`, `shaper`, `discriminator`, `trim_dac`, `pixel` |
| `benches/` | ngspice testbenches and the Python that measures their output |
| `sizing/` | device sweep, table reader, block budgets and the sizing script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own measurement and sizing code |
| `doc/` | design review and design notes |
