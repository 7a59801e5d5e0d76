# =============================================================================
# test_enc_post.py     noise shares by device from a known raw file
# =============================================================================

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import enc_post  # noqa: E402
from enc_post import NoiseError  # noqa: E402

CASES = ROOT / "tests/cases"
RAW = CASES / "enc_noise_totals.txt"
GAIN = CASES / "enc_gain.txt"


def shares(path=RAW, volts_per_e=1e-5):
    table, _ = enc_post.contributions(enc_post.read_ascii_raw(path))
    return {row[0]: row for row in enc_post.ranked(enc_post.merge_units(table), volts_per_e)}


class Shares(unittest.TestCase):

    def test_device_totals(self):
        rows = shares()
        self.assertAlmostEqual(rows["xpix.xcore.xamplifier.xinput"][2], 60.0, places=3)
        self.assertAlmostEqual(rows["xpix.xcore.xfeedback.xtail"][2], 45.0, places=3)
        self.assertAlmostEqual(rows["dleak"][2], 20.0, places=3)
        self.assertAlmostEqual(rows["xpix.xshaper.xsi1"][2], 10.0, places=3)

    def test_white_and_flicker(self):
        _, units, total, white, flicker = shares()["xpix.xcore.xamplifier.xinput"]
        self.assertEqual(units, 1)
        self.assertAlmostEqual(white, 48.0, places=3)
        self.assertAlmostEqual(flicker, 36.0, places=3)

    def test_units_add_in_power(self):
        # 30 and 40 e- give 50, not 70
        _, units, total, white, _ = shares()["xpix.xcore.xfeedback.xsink*"]
        self.assertEqual(units, 2)
        self.assertAlmostEqual(total, 50.0, places=3)
        self.assertAlmostEqual(white, 50.0, places=3)

    def test_resistor_parts_make_one_device(self):
        row = shares()["xpix.xshaper.xrf"]
        self.assertAlmostEqual(row[2], 15.0, places=3)

    def test_gain_scales_electrons(self):
        self.assertAlmostEqual(shares(volts_per_e=2e-5)["dleak"][2], 10.0, places=3)

    def test_order_is_largest_first(self):
        table, _ = enc_post.contributions(enc_post.read_ascii_raw(RAW))
        names = [row[0] for row in enc_post.ranked(enc_post.merge_units(table), 1e-5)]
        self.assertEqual(names[:3], ["xpix.xcore.xamplifier.xinput", "xpix.xcore.xfeedback.xsink*",
                                     "xpix.xcore.xfeedback.xtail"])

    def test_order_does_not_follow_the_file(self):
        # the same shares with the file order reversed rank the same way
        lines = RAW.read_text().splitlines()
        start = lines.index("Variables:") + 1
        count = int([line for line in lines if line.startswith("No. Variables")][0].split(":")[1])
        names = lines[start:start + count]
        values = lines[start + count + 1:]
        order = list(reversed(range(count)))
        renamed = ["\t{}\t{}".format(new, names[old].split("\t", 2)[2]) for new, old in enumerate(order)]
        revalued = [(" 0\t" if new == 0 else "\t") + values[old].split()[-1] for new, old in enumerate(order)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "reversed.raw"
            path.write_text("\n".join(lines[:start] + renamed + ["Values:"] + revalued) + "\n")
            self.assertEqual(list(shares(path)), list(shares()))


class Report(unittest.TestCase):

    def run_report(self, raw=RAW, gain=GAIN):
        with tempfile.TemporaryDirectory() as folder:
            if raw:
                shutil.copy(raw, Path(folder) / "noise_totals.raw")
            if gain:
                shutil.copy(gain, Path(folder) / "gain.txt")
            return enc_post.report(Path(folder), "tt")

    def test_figures(self):
        lines = self.run_report()
        figures = dict(line.split(" = ") for line in lines if " = " in line)
        self.assertEqual(sorted(figures), ["contribution_{}".format(rank) for rank in range(1, 6)])
        self.assertAlmostEqual(float(figures["contribution_1"]), 60.0, places=1)
        self.assertAlmostEqual(float(figures["contribution_5"]), 15.0, places=1)
        self.assertIn("94.1", [line for line in lines if "all devices" in line][0])

    def test_missing_raw_fails(self):
        with self.assertRaises(NoiseError):
            self.run_report(raw=None)

    def test_missing_gain_fails(self):
        with self.assertRaises(NoiseError):
            self.run_report(gain=None)

    def test_garbled_raw_fails(self):
        text = RAW.read_text()
        with tempfile.TemporaryDirectory() as folder:
            short = Path(folder) / "short.raw"
            short.write_text(text.rsplit("\n", 3)[0] + "\n")
            with self.assertRaises(NoiseError):
                enc_post.read_ascii_raw(short)
            word = Path(folder) / "word.raw"
            word.write_text(text.replace("4.800000000e-04", "4.8OO"))
            with self.assertRaises(NoiseError):
                enc_post.read_ascii_raw(word)

    def test_shares_that_miss_the_total_fail(self):
        # a device dropped from the file no longer adds up to onoise_total
        vectors = {name: value for name, value in enc_post.read_ascii_raw(RAW).items() if "xtail" not in name}
        with self.assertRaises(NoiseError):
            enc_post.contributions(vectors)

    def test_no_device_vectors_fail(self):
        with self.assertRaises(NoiseError):
            enc_post.contributions({"onoise_total": 1e-3, "inoise_total": 1e-6})

    def test_negative_gain_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "gain.txt"
            path.write_text("-1e-05\n")
            with self.assertRaises(NoiseError):
                enc_post.read_gain(path)


class Names(unittest.TestCase):

    def extracted(self):
        return enc_post.schematic_names((CASES / "enc_extracted.spice").read_text(),
                                        (CASES / "enc_schematic.spice").read_text())

    def test_extracted_devices_take_schematic_names(self):
        names = self.extracted()
        self.assertEqual(names["x3"], "xamp.xload")
        self.assertEqual(names["x5"], "xamp.xcas")
        self.assertEqual(names["x1"], "xnet.xsink1")
        self.assertEqual(names["x4"], "xnet.xsink2")

    def test_fingers_share_out_their_names(self):
        names = self.extracted()
        self.assertEqual(sorted((names["x0"], names["x2"])), ["xamp.xinput1", "xamp.xinput2"])

    def test_a_dummy_keeps_its_number(self):
        self.assertNotIn("x7", self.extracted())

    def test_schematic_netlist_maps_nothing(self):
        schematic = (CASES / "enc_schematic.spice").read_text()
        self.assertEqual(enc_post.schematic_names(schematic, schematic), {})

    def test_relabelled_units_are_summed(self):
        table = {enc_post.relabel("xpix.xcore." + element, self.extracted()): [1.0, 1.0, 0.0]
                 for element in ("x0", "x2", "x3")}
        merged = enc_post.merge_units(table)
        self.assertEqual(merged["xpix.xcore.xamp.xinput*"][0], 2)
        self.assertEqual(merged["xpix.xcore.xamp.xload"][0], 1)

    def test_multiplied_device_names_every_copy(self):
        schematic = (CASES / "enc_schematic.spice").read_text().replace(
            "W=2 L=2", "W=2 L=2 mult=3 m=3")
        extracted = (CASES / "enc_extracted.spice").read_text().replace(
            "C0 IN VSS 5f", "X8 OUT xamp_bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2\n"
            "X9 VDD xamp_bias OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=2\nC0 IN VSS 5f")
        names = enc_post.schematic_names(extracted, schematic)
        self.assertEqual([names[element] for element in ("x3", "x8", "x9")], ["xamp.xload"] * 3)

    def test_multiplier_that_is_no_count_fails(self):
        schematic = (CASES / "enc_schematic.spice").read_text().replace("W=2 L=2", "W=2 L=2 mult=2.5")
        with self.assertRaises(NoiseError):
            enc_post.schematic_names((CASES / "enc_extracted.spice").read_text(), schematic)

    def test_size_without_a_number_fails(self):
        text = (CASES / "enc_extracted.spice").read_text().replace("w=3 l=0.5", "w=3u5 l=0.5")
        with self.assertRaises(NoiseError):
            enc_post.schematic_names(text, (CASES / "enc_schematic.spice").read_text())

    def test_instances(self):
        self.assertEqual(enc_post.instance_of("m.xpix.xcore.xinput.msky130_fd_pr__nfet_01v8"), "xpix.xcore.xinput")
        self.assertEqual(enc_post.instance_of("r.xpix.xshaper.xrf.rbody"), "xpix.xshaper.xrf")
        self.assertEqual(enc_post.instance_of("dleak"), "dleak")

    def test_numbered_devices_that_are_not_units_stay_apart(self):
        table = {"xpix.xdisc.xm1": [1.0, 1.0, 0.0], "xpix.xdisc.xm2": [4.0, 4.0, 0.0]}
        self.assertEqual(sorted(enc_post.merge_units(table)), ["xpix.xdisc.xm1", "xpix.xdisc.xm2"])


if __name__ == "__main__":
    unittest.main()
