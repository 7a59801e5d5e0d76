#!/usr/bin/env python3
# =============================================================================
# sweep.py             gm/ID device tables from ngspice DC sweeps
# =============================================================================
"""Write one DC sweep deck for each corner, run them in parallel, keep CSV tables."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# -----------------------------------------------------------------------------
# Sweep plan
# -----------------------------------------------------------------------------

DEVICES = {
    "nfet_01v8":     {"polarity": "n", "lengths": [0.15, 0.25, 0.5, 1, 2, 4, 8, 20]},
    "pfet_01v8":     {"polarity": "p", "lengths": [0.15, 0.25, 0.5, 1, 2, 4, 8, 20]},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": [0.35, 0.5, 1, 2, 4, 8, 20]},
}

CORNERS = {
    "tt":      ("tt", 27),
    "ss_cold": ("ss", -20),
    "ff_hot":  ("ff", 70),
}

WIDTH_UM = 2.0
VDS      = 0.6
VGS_STEP = 0.005
QUANTITIES = ("id", "gm", "gds", "cgg")


def instance(device, length):
    return "x{}_{}".format(device.replace("_", ""), str(length).replace(".", "p"))


def deck(corner, kit_lib):
    process, temp = CORNERS[corner]
    lines = [
        "gm/ID sweep at {}".format(corner),
        ".lib {} {}".format(kit_lib, process),
        ".temp {}".format(temp),
        "",
        "* rails and sweep source",
        "Vg  g   0  0",
        "Vd  dn  0  {}".format(VDS),
        "Vs  sp  0  1.8",
        "Vdp dp  0  {}".format(1.8 - VDS),
        "Ep  gp  sp g 0 -1",
        "",
    ]
    junction = "ad={a:.3f} as={a:.3f} pd={p:.3f} ps={p:.3f}".format(a=0.29 * WIDTH_UM, p=2 * WIDTH_UM + 0.58)
    saves = []
    for device, plan in DEVICES.items():
        for length in plan["lengths"]:
            name = instance(device, length)
            if plan["polarity"] == "n":
                pins = "dn g 0 0"
            else:
                pins = "dp gp sp sp"
            lines.append("{} {} sky130_fd_pr__{} W={} L={} {}".format(name, pins, device, WIDTH_UM, length, junction))
            for quantity in QUANTITIES:
                saves.append("@m.{}.msky130_fd_pr__{}[{}]".format(name, device, quantity))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        "dc Vg 0 1.8 {}".format(VGS_STEP),
        "wrdata sweep.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def split(corner, folder):
    """Cut wrdata's paired columns into one CSV a device and length."""
    rows = []
    with open(folder / "sweep.dat") as data:
        for line in data:
            fields = line.split()
            if not fields:
                continue
            rows.append([float(value) for value in fields])
    if not rows:
        raise RuntimeError("{}: empty sweep output".format(corner))

    vector = 0
    for device, plan in DEVICES.items():
        for length in plan["lengths"]:
            path = folder / "{}_L{}.csv".format(device, length)
            with open(path, "w") as table:
                table.write("vgs,id,gm,gds,cgg\n")
                for row in rows:
                    # wrdata writes a (sweep, value) pair for every vector
                    values = [abs(row[2 * (vector + k) + 1]) for k in range(len(QUANTITIES))]
                    table.write("{:.4f},{}\n".format(row[0], ",".join("{:.6e}".format(v) for v in values)))
            vector += len(QUANTITIES)
    return len(rows)


def run(corner, root, kit_lib):
    folder = root / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(corner, kit_lib))
    spinit = Path(kit_lib).parent / "spinit"
    (folder / ".spiceinit").write_text(spinit.read_text())
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.dat").exists():
        raise RuntimeError("{}: ngspice failed, see {}".format(corner, folder / "sweep.log"))
    return corner, split(corner, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    arguments = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("sweep.py: PDK_ROOT is not set")
    kit_lib = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit_lib.exists():
        sys.exit("sweep.py: no kit library at {}".format(kit_lib))

    root = Path(arguments.out)
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        for corner, count in pool.map(lambda c: run(c, root, kit_lib), CORNERS):
            print("{}: {} points a device".format(corner, count))


if __name__ == "__main__":
    main()
