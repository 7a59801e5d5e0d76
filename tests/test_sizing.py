# =============================================================================
# test_sizing.py       cells against the sizing script
# =============================================================================

import fnmatch
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import size  # noqa: E402

TOLERANCE = 0.05
MOS = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|pfet_01v8_lvt)$", re.I)


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    return lines


def instances(path):
    """(cell, instance, model, W, L) of every MOS of the kit in a cell file."""
    found = []
    cell = None
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif words[0][0] in "xX" and cell:
            models = [word for word in words if MOS.match(word)]
            if not models:
                continue
            values = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line.lower()))
            if "w" not in values or "l" not in values:
                raise AssertionError("{}: {} has no W or L".format(path, words[0]))
            model = MOS.match(models[0]).group(1).lower()
            found.append((cell, words[0], model, float(values["w"]), float(values["l"])))
    return found


def entry_for(rows, cell, name):
    matches = [row for row in rows if row["cell"] == cell and fnmatch.fnmatchcase(name.lower(), row["name"].lower())]
    return matches


class Sizing(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = size.sizes(str(ROOT / "build/tables"))
        cls.devices = [device for path in sorted((ROOT / "cells").glob("*.spice")) for device in instances(path)]

    def test_cells_hold_devices(self):
        self.assertGreater(len(self.devices), 20)

    def test_every_device_has_one_entry(self):
        for cell, name, _, _, _ in self.devices:
            self.assertEqual(len(entry_for(self.rows, cell, name)), 1, "{}.{}".format(cell, name))

    def test_sizes_agree(self):
        for cell, name, model, width, length in self.devices:
            matches = entry_for(self.rows, cell, name)
            if len(matches) != 1:
                continue
            row = matches[0]
            label = "{}.{}".format(cell, name)
            self.assertEqual(model, row["model"], label)
            self.assertLessEqual(abs(width / row["w"] - 1), TOLERANCE, "{} W {} against {}".format(label, width, row["w"]))
            self.assertLessEqual(abs(length / row["l"] - 1), TOLERANCE, "{} L {} against {}".format(label, length, row["l"]))

    def test_every_entry_is_used(self):
        for row in self.rows:
            used = [device for device in self.devices
                    if device[0] == row["cell"] and fnmatch.fnmatchcase(device[1].lower(), row["name"].lower())]
            self.assertTrue(used, "{}.{} matches no device".format(row["cell"], row["name"]))


class Cells(unittest.TestCase):
    """Blocks are the kit's transistors, with junction areas, and no ideal element."""

    def test_junction_areas(self):
        for path in sorted((ROOT / "cells").glob("*.spice")):
            for line in logical_lines(path):
                words = line.split()
                if words[0][0] in "xX" and any(MOS.match(word) for word in words):
                    values = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line.lower()))
                    for key in ("ad", "as", "pd", "ps"):
                        self.assertGreater(float(values.get(key, 0)), 0, "{}: {} has no {}".format(path.name, words[0], key))

    def test_no_ideal_elements(self):
        for path in sorted((ROOT / "cells").glob("*.spice")):
            for line in logical_lines(path):
                first = line.split()[0]
                if first.startswith("."):
                    continue
                self.assertIn(first[0].lower(), "xc", "{}: {} is not a kit device or a wire load".format(path.name, first))
                if first[0].lower() == "c":
                    self.assertIn("estimated wire load", Path(path).read_text().split(first, 1)[1].split("\n")[0],
                                  "{}: {} is a plain capacitor that is not a wire load".format(path.name, first))


class Parser(unittest.TestCase):

    def test_continuation_and_comment(self):
        path = ROOT / "build" / "test_parser.spice"
        path.parent.mkdir(exist_ok=True)
        path.write_text(".subckt demo A B\n"
                        "XM1 A B 0 0 sky130_fd_pr__nfet_01v8\n+ W=2 L=0.5   $ comment W=9\n"
                        "XM2 A B 0 0 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4\n.ends demo\n")
        self.assertEqual(instances(path), [("demo", "XM1", "nfet_01v8", 2.0, 0.5),
                                           ("demo", "XM2", "pfet_01v8_lvt", 0.42, 4.0)])


if __name__ == "__main__":
    unittest.main()
