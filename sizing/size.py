#!/usr/bin/env python3
# =============================================================================
# size.py              device sizes from the budgets and gm/ID tables
# =============================================================================
"""Print the W and L of every MOS device in cells/, from each block's budget."""

import argparse
import importlib
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tables import Tables, TableError  # noqa: E402

BLOCKS = ("csa", "krummenacher", "csa_core", "shaper", "discriminator", "trim_dac")
SWEPT = {
    "nfet_01v8":     (0.15, 0.25, 0.5, 1, 2, 4, 8, 20),
    "pfet_01v8":     (0.15, 0.25, 0.5, 1, 2, 4, 8, 20),
    "pfet_01v8_lvt": (0.35, 0.5, 1, 2, 4, 8, 20),
}


# -----------------------------------------------------------------------------
# Device budget
# -----------------------------------------------------------------------------

@dataclass
class Device:
    """One instance, or every instance whose name starts with a prefix ending in '*'.

    Either width is given, with its reason, or current and gm_id are, and the
    width follows from ID/W of the table at that length.
    """

    cell: str
    name: str
    model: str
    length: float
    width: float = None
    current: float = None
    gm_id: float = None
    reason: str = ""

    def size(self, tables, corner="tt"):
        if self.width is not None:
            return self.width
        if self.current is None or self.gm_id is None:
            raise ValueError("{}.{}: give width, or current and gm_id".format(self.cell, self.name))
        return self.current / id_per_width(tables, self.model, self.length, self.gm_id, corner)


def id_per_width(tables, model, length, gm_id, corner="tt"):
    """ID/W at gm/ID, interpolated in log L between swept lengths."""
    lengths = SWEPT[model]
    if length in lengths:
        return tables.at_gm_id(model, length, gm_id, corner)["id_w"]
    below = max((value for value in lengths if value < length), default=None)
    above = min((value for value in lengths if value > length), default=None)
    if below is None or above is None:
        raise TableError("{} L={} lies outside the swept lengths".format(model, length))
    low = math.log(tables.at_gm_id(model, below, gm_id, corner)["id_w"])
    high = math.log(tables.at_gm_id(model, above, gm_id, corner)["id_w"])
    share = (math.log(length) - math.log(below)) / (math.log(above) - math.log(below))
    return math.exp(low + share * (high - low))


def budget(blocks=BLOCKS):
    devices = []
    for block in blocks:
        module = importlib.import_module("budget_" + block)
        devices.extend(module.DEVICES)
    return devices


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def sizes(tables_root="build/tables", blocks=BLOCKS):
    tables = Tables(tables_root)
    rows = []
    for device in budget(blocks):
        rows.append({
            "cell": device.cell,
            "name": device.name,
            "model": device.model,
            "w": round(device.size(tables), 3),
            "l": device.length,
            "reason": device.reason,
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--json", action="store_true", help="print JSON for the sizing test")
    parser.add_argument("--block", action="append", choices=BLOCKS, help="only these blocks")
    arguments = parser.parse_args()

    try:
        rows = sizes(arguments.tables, tuple(arguments.block or BLOCKS))
    except TableError as error:
        sys.exit("size.py: {}".format(error))

    if arguments.json:
        print(json.dumps(rows, indent=1))
        return
    print("{:<14} {:<10} {:<14} {:>9} {:>7}  {}".format("cell", "device", "model", "W (um)", "L (um)", "reason"))
    for row in rows:
        print("{cell:<14} {name:<10} {model:<14} {w:>9.3f} {l:>7.2f}  {reason}".format(**row))


if __name__ == "__main__":
    main()
