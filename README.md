# Caepix

Caepix is the analog front end of one pixel of a hybrid photon-counting X-ray
detector on SKY130. It integrates the hole charge of a silicon sensor pixel
(150 fF, 1 nA leakage) on a charge amplifier with Krummenacher feedback,
cancels the feedback pole in a CR-RC shaper, and gives the pixel counter one
CMOS pulse on HIT for each photon above a threshold that a 5-bit DAC trims
pixel by pixel. The pin RANGE runs the Krummenacher network at four times the
IKRUM pin current, so the pixel absorbs up to 50 nA of sensor leakage instead
of 1 nA. The reference photon is 8 keV (2210 e-), the supply is 1.7 to 1.9 V
and the temperature range is -20 to 70 C.

```
          TP --| CTEST                 +---------- CF -----------+
                 |                     |                         |
 sensor --> IN --+------ csa ------- AOUT ===== FB ------- krummenacher (IKRUM, RANGE)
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
specification, and of the main rows that the project adds. Every figure was
made by `signoff run signoff/caepix.toml` in the CI run of commit 6174e29,
with the charge amplifier core (`csa_core`) drawn and extracted
(capacitance only) and the shaper, discriminator and trim DAC as schematics
with estimated wire loads. signoff labels such mixed runs "on the schematic";
the figures below are extracted where the core is concerned. The model rows
come from the Verilog-A model, whose parameters come from runs of the pixel
on transistors, with the extracted core, at the same corner. Every photon
carries exactly its stated charge. A row at RANGE = 1 follows its twin at
RANGE = 0, with 1 nA of sensor leakage unless it names 50 nA.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Miscounts of the photon train | 0 | 0 | every corner | extracted core |
| Same, RANGE = 1 | 0 | 0 | every corner | extracted core |
| Analog power | at most 110 uW at tt | 97.3 uW | tt | extracted core |
| Same, RANGE = 1 | printed | 100.0 uW | tt | extracted core |
| Charge gain at the shaper peak | 20 to 40 uV/e- | 22.2 to 31.7 uV/e- | ss_hot, ff_cold | extracted core |
| Same, RANGE = 1 | 20 to 40 uV/e- | 23.0 to 33.2 uV/e- | ss_hot, ff_cold | extracted core |
| Time over a half-energy threshold | at most 200 ns | 70.3 ns | ss_hot | extracted core |
| Same, RANGE = 1 | at most 200 ns | 71.3 ns | ss_hot | extracted core |
| ENC | at most 250 e- rms | 170 e- rms | ss_hot | extracted core |
| Same, RANGE = 1 | at most 250 e- rms | 246 e- rms | ss_hot | extracted core |
| Charge amplifier phase margin | at least 55 deg | 99.6 deg | ss_cold | extracted core |
| Same, RANGE = 1 | at least 55 deg | 95.1 deg | ff_cold | extracted core |
| Shaper phase margin | at least 55 deg | 66.6 deg | ff_cold | extracted core |
| Threshold dispersion after trim, 30 samples | at most 40 e- rms | 15.1 e- rms | tt | extracted core |
| Threshold dispersion at the middle code | printed | 324 e- rms | tt | extracted core |
| Peak INL, 1000 to 8000 e- (stretch) | at most 2% | 0.065% | tt | extracted core |
| ENC (stretch) | at most 180 e- rms at tt | 151 e- rms | tt | extracted core |
| Model peak against transistors | at most 5% | 0.69% | ff_hot | model |
| Rate at 10% count loss | at least 0.5 Mcps | 2.12 Mcps, tau 49.8 ns | tt | model |
| Residual 300 ns after an 8000 e- peak (project) | within 1% | -0.45% | ss_cold | extracted core |
| Same, 30 mismatch samples (project) | within 1% | +0.83% | tt | extracted core |
| Residual 300 ns after an 8000 e- peak, RANGE = 1 (project) | within 1% | -0.63% | ss_cold | extracted core |
| Same, 30 mismatch samples | within 1% | -0.51% | tt | extracted core |
| Servo tail VDS above VDSAT (project) | at least 50 mV | 180.8 mV | ss_cold | extracted core |
| Same, RANGE = 1 | at least 50 mV | 99.6 mV | ss_cold | extracted core |
| Same, RANGE = 1 with 50 nA | at least 50 mV | 142.6 mV | ss_cold | extracted core |
| Gain at 50 nA against 1 nA, RANGE = 1 (project) | within 1% | +0.69% | ss_cold | extracted core |
| Residual at 50 nA, RANGE = 1 (project) | within 1% | -0.69% | ss_hot | extracted core |
| Leakage sink VDS above VDSAT at 50 nA, RANGE = 1 (project) | at least 50 mV | 272.2 mV | ff_hot | extracted core |
| Baseline 500 us after a change of RANGE (project) | within 40 e- | +0.40 e- | ss_cold, 1 to 0 | extracted core |
| Peak 500 us after a change of RANGE (project) | within 2% | -0.063% | ss_cold, 1 to 0 | extracted core |
| Test pulse through CTEST against the current pulse (project) | within 3% at tt | +2.2% | tt | extracted core |
| Recovery from 50 000 e- (project) | at most 30 us | 17.3 us | ss_hot | extracted core |
| Undershoot after 8000 e- (project, listed) | at most 40 e- | 36 e- | ss_cold | extracted core |
| Baseline under 1 Mcps (project, listed) | within 40 e- | -143 e-, missed | ss_hot | extracted core |
| Loss of a 3 Mcps train, model less transistors (project, listed) | within 5 points | -1.7 points | tt | model and extracted core |

The model's 2210 e- peak stands beside the transistors' at every corner in
the table below, from the same run.

| Corner | Transistors (mV) | Model (mV) | Difference |
|---|---|---|---|
| tt | 58.95 | 58.67 | -0.47% |
| ss_cold | 49.38 | 49.55 | +0.35% |
| ss_hot | 49.05 | 48.97 | -0.17% |
| ff_cold | 70.15 | 69.79 | -0.52% |
| ff_hot | 67.48 | 67.02 | -0.69% |

The datasheet, `doc/datasheet.rst`, gives every row at every corner with its
source, the pulse shapes, the noise contributions, the trim spread, the
count-rate fit, the second IKRUM range with its range change, and the changes
from the 40 nm counting pixels that the design follows.

Every block is a hand-written SPICE subcircuit of the kit's devices, sized
from gm/ID tables that the project sweeps. The charge amplifier core, with its
Krummenacher network, CF and CTEST, is drawn by a gdstk script
(`doc/csa_core_layout.png`), and the pixel is signed off on its extracted
netlist. The drawn core measures 42.7 by 162.8 um (6,951 um2) and is signed
off alone by `signoff run signoff/csa_core.toml`: zero DRC errors in Magic's
full rules and the kit's KLayout deck, an LVS match, and a loop margin of at
least 99.6 deg at RANGE = 0 and 95.1 deg at RANGE = 1 over the five corners
on its extracted netlist with the shaper's input as load, in the same CI run. The open
items, with their best figures, are listed in `signoff/pending`, which CI
prints.

## Use

The project needs the `signoff` command, ngspice, OpenVAF, Magic, Netgen, KLayout,
Python 3 with NumPy, gdstk 1.0.2 and matplotlib 3.9.2, and the sky130A kit
under `PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS`
from `signoff` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list.

The pixel testbench at the typical corner, printing its figures:

    make pixel

The tests, the layout and the whole sign-off of both configurations, as CI
runs them (`.ci/run` installs what is missing first):

    make check

Other targets: `make tables` sweeps the device tables into `build/tables`,
`make sizes` prints every device's size from the budgets, `make layout`
writes the core's GDS into `build/gds`, `make study` runs the Krummenacher
return study, `make crossings` runs each block's shortest bench at the
crossings of the ranges (outside CI), and `make bench BENCH=enc
CORNER=ss_hot` runs one testbench at one corner.

The datasheet's plots and its results table are written into `doc/` from a
finished sign-off run, whose name is printed on each of them:

    make plots RUN=build/signoff/caepix/spec LABEL="signoff run on commit 1234abc"

## Tree

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `csa`, `krummenacher`, `csa_core`, `shaper`, `discriminator`, `trim_dac`, `pixel` |
| `layout/` | gdstk script of the drawn core, the device helpers it draws with, and the script that renders its picture |
| `benches/` | ngspice testbenches and the Python that measures their output |
| `model/` | Verilog-A model, its fit to the transistors, Poisson trains and the dead-time fit |
| `sizing/` | device sweep, table reader, block budgets and the sizing script |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the project's own measurement and sizing code, their cases and the planted faults |
| `doc/` | datasheet, design review, design notes, the layout picture, and the script that writes the plots and results table |
