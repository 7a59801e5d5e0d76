# =============================================================================
# tables.py            gm/ID table lookup for the sizing script
# =============================================================================

import csv
from pathlib import Path

import numpy as np

QUANTITIES = ("vgs", "id", "gm", "gds", "cgg")


class TableError(RuntimeError):
    pass


class Tables:
    """Sweeps of one width, read back per corner, device and length."""

    def __init__(self, root="build/tables", width_um=2.0):
        self.root = Path(root)
        self.width_um = width_um
        self.cache = {}

    def load(self, device, length, corner="tt"):
        key = (device, float(length), corner)
        if key in self.cache:
            return self.cache[key]
        path = self.root / corner / "{}_L{}.csv".format(device, _length_name(length))
        if not path.exists():
            raise TableError("no table {} (run make tables)".format(path))
        with open(path) as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or tuple(reader.fieldnames) != QUANTITIES:
                raise TableError("{}: unexpected columns {}".format(path, reader.fieldnames))
            rows = [[float(row[name]) for name in QUANTITIES] for row in reader]
        if len(rows) < 10:
            raise TableError("{}: only {} rows".format(path, len(rows)))
        data = {name: np.array([row[i] for row in rows]) for i, name in enumerate(QUANTITIES)}
        data["gm_id"] = data["gm"] / data["id"]
        data["id_w"] = data["id"] / self.width_um
        data["gm_gds"] = data["gm"] / data["gds"]
        data["ft"] = data["gm"] / (2 * np.pi * data["cgg"])
        data["cgg_w"] = data["cgg"] / self.width_um
        self.cache[key] = data
        return data

    def at_gm_id(self, device, length, gm_id, corner="tt"):
        """Every quantity at one gm/ID, on the strong side of the weak-inversion plateau."""
        data = self.load(device, length, corner)
        peak = int(np.argmax(data["gm_id"]))
        falling = data["gm_id"][peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError("{} L={} {}: gm/ID {} outside {:.1f} to {:.1f}".format(
                device, length, corner, gm_id, falling[-1], falling[0]))
        order = np.argsort(falling)
        result = {}
        for name, values in data.items():
            result[name] = float(np.interp(gm_id, falling[order], values[peak:][order]))
        return result

    def at_vgs(self, device, length, vgs, corner="tt"):
        data = self.load(device, length, corner)
        return {name: float(np.interp(vgs, data["vgs"], values)) for name, values in data.items()}


def _length_name(length):
    value = float(length)
    return str(int(value)) if value.is_integer() else str(value)
