# =============================================================================
# test_plots.py        datasheet readers, table and plots on a known run
# =============================================================================

import math
import shutil
import struct
import sys
import tempfile
import unittest
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

RUN = ROOT / "tests/cases/plots_run"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class Scratch(unittest.TestCase):
    """A copy of the known run that a test may spoil."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.run = self.folder / "run"
        shutil.copytree(RUN, self.run)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def spoil(self, name, old, new):
        path = self.run / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))


# -----------------------------------------------------------------------------
# Pulse shape
# -----------------------------------------------------------------------------

class Pulse(Scratch):

    def test_peak_height_and_time(self):
        time, volts = plots.read_pulse(RUN / "pixel/tt")
        top = max(range(len(volts)), key=lambda index: volts[index])
        self.assertAlmostEqual(volts[top] * 1e3, 60.0, places=6)
        self.assertAlmostEqual(time[top] * 1e9, 50.0, places=6)

    def test_baseline_is_taken_off(self):
        time, volts = plots.read_pulse(RUN / "pixel/ss_cold")
        self.assertAlmostEqual(volts[0], 0.0, places=9)
        self.assertAlmostEqual(time[0] * 1e9, -10.0, places=6)
        self.assertAlmostEqual(max(volts) * 1e3, 50.0, places=6)

    def test_first_reference_photon_not_first_photon(self):
        # the 500 e- photon comes first and peaks at 13.6 mV
        _, volts = plots.read_pulse(RUN / "pixel/tt")
        self.assertGreater(max(volts) * 1e3, 59.0)

    def test_window_stops_before_the_next_photon(self):
        time, _ = plots.read_pulse(RUN / "pixel/tt")
        self.assertLessEqual(time[-1], plots.PULSE_AFTER)

    def test_missing_train(self):
        (self.run / "pixel/tt/train.dat").unlink()
        with self.assertRaises(PlotError):
            plots.read_pulse(self.run / "pixel/tt")

    def test_garbled_train(self):
        self.spoil("pixel/tt/train.dat", "1.0393600e+00", "1.03936OOe+00")
        with self.assertRaises(PlotError):
            plots.read_pulse(self.run / "pixel/tt")

    def test_missing_shaper_column(self):
        self.spoil("pixel/tt/train.dat", "v(xpix.sh)", "v(xpix.sha)")
        with self.assertRaises(PlotError):
            plots.read_pulse(self.run / "pixel/tt")

    def test_no_reference_photon(self):
        self.spoil("pixel/tt/photons.txt", "1E-06 2210", "1E-06 2200")
        with self.assertRaises(PlotError):
            plots.read_pulse(self.run / "pixel/tt")

    def test_next_photon_inside_the_window(self):
        self.spoil("pixel/tt/photons.txt", "2E-06 8000", "1.3E-06 8000")
        with self.assertRaises(PlotError):
            plots.read_pulse(self.run / "pixel/tt")

    def test_run_too_short(self):
        path = self.run / "pixel/tt/train.dat"
        path.write_text("\n".join(path.read_text().splitlines()[:10]) + "\n")
        with self.assertRaises(PlotError):
            plots.read_pulse(self.run / "pixel/tt")


# -----------------------------------------------------------------------------
# Noise contributions
# -----------------------------------------------------------------------------

class Noise(Scratch):

    def test_known_table(self):
        noise = plots.read_noise(RUN / "enc/tt/post.log")
        self.assertEqual(noise.corner, "tt")
        self.assertAlmostEqual(noise.total, 120.0)
        self.assertEqual(len(noise.devices), 6)
        self.assertEqual(noise.devices[0], ("xpix.xcore.xamplifier.xinput*", 8, 80.0, 64.0, 48.0))
        self.assertEqual(noise.devices[5][0], "xpix.xcore.xfeedback.xtail")

    def test_largest_devices_from_every_corner(self):
        # the tail is sixth at tt and fifth at ss_hot, so it is shown
        tt = plots.read_noise(RUN / "enc/tt/post.log")
        hot = plots.read_noise(RUN / "enc/ss_hot/post.log")
        for order in ([tt, hot], [hot, tt]):
            names = plots.largest_devices(order)
            self.assertEqual(len(names), 6)
            self.assertEqual(names[0], "xpix.xcore.xamplifier.xinput*")
            self.assertEqual(names.index("xpix.xcore.xfeedback.xtail"), 4)
            self.assertEqual(names[-1], "xpix.xshaper.xsi2")

    def test_largest_devices_of_one_corner(self):
        names = plots.largest_devices([plots.read_noise(RUN / "enc/tt/post.log")])
        self.assertNotIn("xpix.xcore.xfeedback.xtail", names)
        self.assertEqual(len(names), plots.ENC_DEVICES)

    def test_device_share_missing(self):
        noise = plots.read_noise(RUN / "enc/tt/post.log")
        with self.assertRaises(PlotError):
            plots.device_share(noise, "xpix.xshaper.xrm")

    def test_missing_log(self):
        with self.assertRaises(PlotError):
            plots.read_noise(self.run / "enc/tt/missing.log")

    def test_no_total(self):
        self.spoil("enc/tt/post.log", "      all devices", "      some devices")
        with self.assertRaises(PlotError):
            plots.read_noise(self.run / "enc/tt/post.log")

    def test_garbled_row(self):
        self.spoil("enc/tt/post.log", "80.0", "8O.0")
        with self.assertRaises(PlotError):
            plots.read_noise(self.run / "enc/tt/post.log")

    def test_rows_out_of_order(self):
        self.spoil("enc/tt/post.log", "   2  xpix.xcore.xfeedback.xsink*", "   3  xpix.xcore.xfeedback.xsink*")
        with self.assertRaises(PlotError):
            plots.read_noise(self.run / "enc/tt/post.log")

    def test_white_and_flicker_disagree(self):
        self.spoil("enc/tt/post.log", "64.0     48.0", "32.0     48.0")
        with self.assertRaises(PlotError):
            plots.read_noise(self.run / "enc/tt/post.log")

    def test_devices_above_the_total(self):
        self.spoil("enc/tt/post.log", "  120.0", "   60.0")
        with self.assertRaises(PlotError):
            plots.read_noise(self.run / "enc/tt/post.log")

    def test_other_corner_in_folder(self):
        self.spoil("enc/tt/post.log", "corner tt", "corner ss_hot")
        with self.assertRaises(PlotError):
            plots.make(self.run, "case", self.folder / "out", only=("enc",))


# -----------------------------------------------------------------------------
# Threshold trim
# -----------------------------------------------------------------------------

class Trim(Scratch):

    def test_known_samples(self):
        trim = plots.read_trim(RUN / "trim")
        self.assertEqual(trim.corner, "tt")
        self.assertEqual(trim.untrimmed, [900.0, 1100.0, 1300.0])
        self.assertEqual(trim.trimmed, [1100.0, 1110.0, 1120.0])

    def test_spread_is_the_sample_sigma(self):
        # 200 and 10 e- with n - 1; the population sigma would give 163 and 8.2
        trim = plots.read_trim(RUN / "trim")
        values = plots.read_values(RUN / "values.csv", CORNERS)
        plots.check_trim(trim, values, plots.read_config())

    def test_spread_against_another_run(self):
        self.spoil("values.csv", "sigma of 3 samples\",10.0", "sigma of 3 samples\",12.0")
        trim = plots.read_trim(self.run / "trim")
        values = plots.read_values(self.run / "values.csv", CORNERS)
        with self.assertRaises(PlotError):
            plots.check_trim(trim, values, plots.read_config())

    def test_sample_count_against_the_run(self):
        shutil.rmtree(self.run / "trim/tt_sample_3")
        trim = plots.read_trim(self.run / "trim")
        values = plots.read_values(self.run / "values.csv", CORNERS)
        with self.assertRaises(PlotError):
            plots.check_trim(trim, values, plots.read_config())

    def test_missing_figure(self):
        self.spoil("trim/tt_sample_2/command.log", "trimmed_e = 1110.0", "trim_done")
        with self.assertRaises(PlotError):
            plots.read_trim(self.run / "trim")

    def test_figure_twice(self):
        path = self.run / "trim/tt_sample_2/command.log"
        path.write_text(path.read_text() + "trimmed_e = 1111.0\n")
        with self.assertRaises(PlotError):
            plots.read_trim(self.run / "trim")

    def test_garbled_figure(self):
        self.spoil("trim/tt_sample_1/command.log", "untrimmed_e = 900.0", "untrimmed_e = nine")
        with self.assertRaises(PlotError):
            plots.read_trim(self.run / "trim")

    def test_missing_log(self):
        (self.run / "trim/tt_sample_1/command.log").unlink()
        with self.assertRaises(PlotError):
            plots.read_trim(self.run / "trim")

    def test_no_samples(self):
        shutil.rmtree(self.run / "trim")
        with self.assertRaises(PlotError):
            plots.read_trim(self.run / "trim")


# -----------------------------------------------------------------------------
# Count rate
# -----------------------------------------------------------------------------

class Rate(Scratch):

    def test_known_curve(self):
        rate = plots.read_rate(RUN / "rate/tt")
        self.assertEqual(rate.tau_ns, 100.0)
        self.assertEqual([nin for nin, _ in rate.points], [0.5, 1.0, 2.0, 4.0, 8.0])
        self.assertAlmostEqual(rate.points[1][1], math.exp(-0.1), places=6)

    def test_rate_at_ten_percent_loss(self):
        # -ln(0.9) / 100 ns
        self.assertAlmostEqual(plots.rate_at_loss(100.0), 1.053605, places=5)
        self.assertAlmostEqual(plots.rate_at_loss(200.0), 0.526803, places=5)

    def test_points_sorted_by_input_rate(self):
        path = self.run / "rate/tt/rate_curve.csv"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + list(reversed(lines[1:]))) + "\n")
        self.assertEqual(plots.read_rate(self.run / "rate/tt").points, plots.read_rate(RUN / "rate/tt").points)

    def test_missing_curve(self):
        (self.run / "rate/tt/rate_curve.csv").unlink()
        with self.assertRaises(PlotError):
            plots.read_rate(self.run / "rate/tt")

    def test_wrong_header(self):
        self.spoil("rate/tt/rate_curve.csv", "nin_mcps,nout_mcps", "nout_mcps,nin_mcps")
        with self.assertRaises(PlotError):
            plots.read_rate(self.run / "rate/tt")

    def test_garbled_rate(self):
        self.spoil("rate/tt/rate_curve.csv", "0.904837", "0.9O4837")
        with self.assertRaises(PlotError):
            plots.read_rate(self.run / "rate/tt")

    def test_no_tau(self):
        self.spoil("rate/tt/command.log", "tau_ns = 100.0", "tau = 100.0")
        with self.assertRaises(PlotError):
            plots.read_rate(self.run / "rate/tt")

    def test_two_taus(self):
        (self.run / "rate/tt/post.log").write_text("tau_ns = 120.0\n")
        with self.assertRaises(PlotError):
            plots.read_rate(self.run / "rate/tt")

    def test_negative_tau(self):
        self.spoil("rate/tt/command.log", "tau_ns = 100.0", "tau_ns = -100.0")
        with self.assertRaises(PlotError):
            plots.read_rate(self.run / "rate/tt")


# -----------------------------------------------------------------------------
# Results table
# -----------------------------------------------------------------------------

class Table(Scratch):

    def rows(self, run=RUN):
        config = plots.read_config()
        return {line["row"]: line for line in plots.table_rows(plots.read_values(run / "values.csv", config.corners),
                                                               config)}

    def test_least_greatest_and_corners(self):
        gain = self.rows()["gain"]
        self.assertEqual((gain["least"], gain["greatest"]), ("22", "34"))
        self.assertEqual([gain["cells"][corner] for corner in CORNERS], ["28", "23.5", "22", "34", "31"])
        self.assertEqual(gain["limit"], "20 to 40")
        self.assertEqual(gain["unit"], "uV/e-")

    def test_order_of_lines_does_not_matter(self):
        path = self.run / "values.csv"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + list(reversed(lines[1:]))) + "\n")
        for name in ("gain", "enc", "tail_residual_mismatch"):
            self.assertEqual(self.rows(self.run)[name], self.rows()[name])

    def test_samples_and_statistics(self):
        rows = self.rows()
        mismatch = rows["tail_residual_mismatch"]
        self.assertEqual((mismatch["least"], mismatch["greatest"]), ("-0.75", "0.25"))
        self.assertEqual(mismatch["cells"]["tt"], "3 samples")
        self.assertEqual(mismatch["cells"]["ss_hot"], "")
        spread = rows["threshold_dispersion"]
        self.assertEqual(spread["note"], "sigma of 3 samples")
        self.assertEqual(spread["cells"]["tt"], "10")
        self.assertEqual(rows["threshold_dispersion_untrimmed"]["limit"], "printed, stretch")

    def test_sources(self):
        rows = self.rows()
        for name in ("function_tt", "gain", "enc", "tail_residual_mismatch", "threshold_dispersion"):
            self.assertEqual(rows[name]["source"], plots.EXTRACTED)
        for name in ("model_agreement", "count_rate"):
            self.assertEqual(rows[name]["source"], plots.MODEL)

    def test_range_rows_have_their_own_lines(self):
        path = self.run / "values.csv"
        path.write_text(path.read_text() + "gain_range1,tt range=1.0,30.5,uV/e-,schematic\n"
                        "gain_range1,ss_hot range=1.0,24.0,uV/e-,schematic\n")
        rows = self.rows(self.run)
        high = rows["gain_range1"]
        self.assertEqual(high["settings"], (("range", "1.0"),))
        self.assertEqual((high["least"], high["greatest"]), ("24", "30.5"))
        self.assertEqual([high["cells"][corner] for corner in CORNERS], ["30.5", "", "24", "", ""])
        self.assertEqual(high["limit"], "20 to 40")
        self.assertEqual((rows["gain"]["least"], rows["gain"]["greatest"]), ("22", "34"))

        config = plots.read_config()
        lines = plots.table_rows(plots.read_values(path, config.corners), config)
        text = plots.table_text(lines, config.corners, "case run").splitlines()
        self.assertIn("   * - ``gain_range1`` at RANGE = 1", text)
        self.assertIn("   * - ``gain``", text)

    def test_one_row_at_two_settings(self):
        # signoff sim --at range=0,1 prints every row at both
        path = self.run / "values.csv"
        path.write_text(path.read_text() + "gain,tt range=0.0,28.0,uV/e-,schematic\n"
                        "gain,tt range=1.0,31.0,uV/e-,schematic\n")
        config = plots.read_config()
        lines = [line for line in plots.table_rows(plots.read_values(path, config.corners), config)
                 if line["row"] == "gain"]
        self.assertEqual([(line["settings"], line["cells"]["tt"]) for line in lines],
                         [((), "28"), ((("range", "0.0"),), "28"), ((("range", "1.0"),), "31")])

    def test_samples_at_a_setting(self):
        path = self.run / "values.csv"
        path.write_text(path.read_text() + "".join(
            "tail_residual_mismatch_range1,tt range=1.0 sample {},{},%,schematic\n".format(index, residual)
            for index, residual in ((1, -0.6), (2, -0.7), (3, -0.65))))
        line = self.rows(self.run)["tail_residual_mismatch_range1"]
        self.assertEqual(line["cells"]["tt"], "3 samples")
        self.assertEqual((line["least"], line["greatest"]), ("-0.7", "-0.6"))

    def test_setting_text(self):
        self.assertEqual(plots.setting_text((("range", "1.0"),)), "RANGE = 1")
        self.assertEqual(plots.setting_text((("temp", "-40"), ("cload", "1p"))), "temp = -40, cload = 1p")

    def test_source_map(self):
        self.assertEqual(plots.source_of("rate.tau_ns"), plots.MODEL)
        self.assertEqual(plots.source_of("model.peak_error_pct"), plots.MODEL)
        self.assertEqual(plots.source_of("shaper_loop.phase_margin_deg"), plots.EXTRACTED)
        self.assertEqual(plots.source_of("trim_dac.lsb_na"), plots.SCHEMATIC)
        self.assertEqual(plots.source_of("range_change.baseline_error_up_e"), plots.EXTRACTED)
        for figure in ("rate.miscounts", "counter.errors", "csa_core.area_um2"):
            with self.assertRaises(PlotError):
                plots.source_of(figure)

    def test_every_configured_figure_has_a_source(self):
        for spec in plots.read_config().specs.values():
            plots.source_of(spec["figure"])

    def test_generated_header_names_the_run(self):
        config = plots.read_config()
        lines = plots.table_rows(plots.read_values(RUN / "values.csv", config.corners), config)
        text = plots.table_text(lines, config.corners, "case run 7").splitlines()
        self.assertIn("doc/plots.py", text[0])
        self.assertIn("case run 7", text[0])
        self.assertIn("Do not edit", text[1])
        self.assertIn("   * - ``threshold_dispersion`` (sigma of 3 samples)", text)

    def test_missing_values(self):
        with self.assertRaises(PlotError):
            plots.read_values(self.run / "missing.csv", CORNERS)

    def test_empty_values(self):
        (self.run / "values.csv").write_text("row,where,value,unit,netlist\n")
        with self.assertRaises(PlotError):
            plots.read_values(self.run / "values.csv", CORNERS)

    def test_garbled_value(self):
        self.spoil("values.csv", "gain,tt,28.0", "gain,tt,28.O")
        with self.assertRaises(PlotError):
            plots.read_values(self.run / "values.csv", CORNERS)

    def test_short_line(self):
        self.spoil("values.csv", "gain,tt,28.0,uV/e-,schematic", "gain,tt,28.0,uV/e-")
        with self.assertRaises(PlotError):
            plots.read_values(self.run / "values.csv", CORNERS)

    def test_unknown_corner(self):
        self.spoil("values.csv", "gain,tt,", "gain,nokit_tt,")
        with self.assertRaises(PlotError):
            plots.read_values(self.run / "values.csv", CORNERS)

    def test_places_with_settings(self):
        path = self.run / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        "gain_range1,ss_cold range=1.0,25.0,uV/e-,schematic\n"
                        "tail_residual_mismatch_range1,tt range=1.0 sample 3,-0.6,%,schematic\n"
                        "threshold_dispersion,\"tt range=1.0, sigma of 30 samples\",9.5,e- rms,schematic\n"
                        "gain,ff_hot temp=-40 cload=1p,31.0,uV/e-,schematic\n")
        found = plots.read_values(path, CORNERS)
        self.assertEqual([(value.corner, value.settings, value.sample, value.statistic, value.count)
                          for value in found],
                         [("ss_cold", (("range", "1.0"),), None, None, None),
                          ("tt", (("range", "1.0"),), 3, None, None),
                          ("tt", (("range", "1.0"),), None, "sigma", 30),
                          ("ff_hot", (("temp", "-40"), ("cload", "1p")), None, None, None)])
        self.assertEqual(found[0].value, 25.0)

    def test_place_without_settings_keeps_none(self):
        gain = plots.read_values(RUN / "values.csv", CORNERS)[1]
        self.assertEqual((gain.row, gain.corner, gain.settings), ("gain", "tt", ()))

    def test_garbled_setting(self):
        for where in ("tt range=one", "tt range=", "tt range 1.0", "tt =1.0", "tt range=1.0.0",
                      "tt range=1.0 range=0.0", "tt range=1.0 sample", "tt sample 3 range=1.0"):
            path = self.run / "values.csv"
            path.write_text("row,where,value,unit,netlist\ngain_range1,{},25.0,uV/e-,schematic\n".format(where))
            with self.assertRaises(PlotError, msg=where):
                plots.read_values(path, CORNERS)

    def test_value_twice(self):
        path = self.run / "values.csv"
        path.write_text(path.read_text() + "gain,tt,29.0,uV/e-,schematic\n")
        with self.assertRaises(PlotError):
            plots.read_values(path, CORNERS)

    def test_unknown_row(self):
        path = self.run / "values.csv"
        path.write_text(path.read_text() + "bandwidth,tt,29.0,MHz,schematic\n")
        with self.assertRaises(PlotError):
            self.rows(self.run)

    def test_wrong_header(self):
        self.spoil("values.csv", "row,where,value,unit,netlist", "row,where,value,unit")
        with self.assertRaises(PlotError):
            plots.read_values(self.run / "values.csv", CORNERS)

    def test_garbled_configuration(self):
        path = self.folder / "broken.toml"
        path.write_text("[[spec]\nname = \"gain\"\n")
        with self.assertRaises(PlotError):
            plots.read_config(path)


# -----------------------------------------------------------------------------
# Written outputs
# -----------------------------------------------------------------------------

def png_chunks(path):
    data = path.read_bytes()
    chunks, offset = [], 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        crc = struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])[0]
        if zlib.crc32(kind + body) & 0xFFFFFFFF != crc:
            raise ValueError("bad crc")
        chunks.append((kind.decode("latin-1"), body))
        offset += 12 + length
    return chunks


class Outputs(Scratch):

    def test_every_output_written_and_reproducible(self):
        first = plots.make(self.run, "case run", self.folder / "first")
        second = plots.make(self.run, "case run", self.folder / "second")
        self.assertEqual([path.name for path in first], list(plots.OUTPUTS.values()))
        for one, other in zip(first, second):
            self.assertEqual(one.read_bytes(), other.read_bytes(), one.name)

        for path in first[:-1]:
            chunks = png_chunks(path)
            width, height = struct.unpack(">II", chunks[0][1][:8])
            self.assertTrue(600 <= width <= 900, (path.name, width))
            self.assertLess(path.stat().st_size, 100_000, path.name)
            kinds = [kind for kind, _ in chunks]
            self.assertNotIn("tIME", kinds)
            texts = [body for kind, body in chunks if kind == "tEXt"]
            self.assertFalse(any(body.startswith(b"Software") for body in texts))
            self.assertTrue(any(b"case run" in body for body in texts))

    def test_nothing_written_when_an_input_is_missing(self):
        (self.run / "rate/tt/rate_curve.csv").unlink()
        out = self.folder / "out"
        with self.assertRaises(PlotError):
            plots.make(self.run, "case run", out)
        self.assertFalse(out.exists() and any(out.iterdir()))

    def test_noise_against_the_run(self):
        self.spoil("values.csv", "enc,ss_hot,140.03", "enc,ss_hot,150.03")
        with self.assertRaises(PlotError):
            plots.make(self.run, "case run", self.folder / "out", only=("enc",))

    def test_noise_check_leaves_out_other_settings(self):
        path = self.run / "values.csv"
        path.write_text(path.read_text() + "enc_range1,tt range=1.0,245.6,e- rms,schematic\n")
        plots.make(self.run, "case run", self.folder / "out", only=("enc",))

    def test_label_needed(self):
        with self.assertRaises(PlotError):
            plots.make(self.run, " ", self.folder / "out", only=("table",))


if __name__ == "__main__":
    unittest.main()
