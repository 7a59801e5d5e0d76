#!/usr/bin/env python3
# =============================================================================
# return_study.py      Krummenacher return against pair length and CF
# =============================================================================
"""Return of an ideal integrator discharged by a Krummenacher pair, 8000 e-.

The pair is cut into series segments so that the channel's distributed
delay shows. The amplifier is an ideal gain of 3000: this is a sizing
study of the feedback pair alone, not a model of the charge amplifier.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CASES = [
    # CF (fF), total pair length (um), segments
    (15, 40, 2),
    (15, 40, 8),
    (30, 4, 1),
    (30, 4, 4),
]
CHARGE_E = 8000
REFERENCE = 0.9
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


def deck(capacitance, length, segments):
    unit = length / segments
    area, perimeter = 0.29 * 0.42, 2 * (0.42 + 0.29)
    current = CHARGE_E * 1.602e-19 / 2e-9
    lines = [
        "Krummenacher return study",
        ".lib {} tt".format(KIT_LIB),
        ".temp 27",
        "Vdd  vdd  0 1.8",
        "Vref vref 0 {}".format(REFERENCE),
        "Itail vdd cs 60n",
        "Eamp aout 0 vref in 3000",
        "Cf in aout {}f".format(capacitance),
        "Isink in 0 30n",
        "Iin 0 in pwl(0 0 100n 0 101n {0} 102n {0} 103n 0)".format(current),
        "Vleak drain 0 0.3",
    ]
    for side, drain, gate in (("a", "drain", "aout"), ("b", "in", "vref")):
        nodes = ["cs"] + ["{}{}".format(side, index) for index in range(1, segments)] + [drain]
        for index in range(segments):
            lines.append("X{}{} {} {} {} cs sky130_fd_pr__pfet_01v8_lvt W=0.42 L={} ad={} as={} pd={} ps={}".format(
                side, index, nodes[index + 1], gate, nodes[index], unit, area, area, perimeter, perimeter))
    lines += [
        ".control",
        "set num_threads=1",
        "tran 0.5n 1.5u 0 1n",
        "let step = v(aout) - v(aout)[0]",
        "wrdata return.dat step",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(case, root):
    folder = root / "cf{}_l{}_n{}".format(*case)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.sp").write_text(deck(*case))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not (folder / "return.dat").exists():
        raise RuntimeError("ngspice failed in {}".format(folder))
    data = np.loadtxt(folder / "return.dat")
    time, step = data[:, 0], data[:, 1]
    lowest = int(np.argmin(step))
    after = step[lowest:]
    overshoot = 100 * after.max() / -step[lowest]
    recovered = time[lowest:][after > step[lowest] / np.e][0] - 100e-9
    return case, step[lowest], overshoot, recovered


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/return_study")
    print("{:>7} {:>9} {:>9} {:>10} {:>13} {:>11}".format("CF fF", "pair L um", "segments", "step mV", "overshoot %", "1/e time ns"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        for (capacitance, length, segments), step, overshoot, recovered in pool.map(lambda c: run(c, root), CASES):
            print("{:>7} {:>9} {:>9} {:>10.1f} {:>13.1f} {:>11.0f}".format(
                capacitance, length, segments, step * 1e3, overshoot, recovered * 1e9))


if __name__ == "__main__":
    main()
