# =============================================================================
# test_model.py        model fit, model card and Verilog-A equations
# =============================================================================

import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import runner

FREQUENCY = np.logspace(3, 9, 121)
KNOWN = dict(cf=29.5e-15, rf=4.7e6, gm=740e-6, cload=237e-15, gleak=0.35e-6, cd=440e-15, krep=8.5,
             rfs=0.553e6, gservo=0.223e-6, gma=65e-6, goa=6.6e-6, ro=115e3)
OPERATING_POINT = dict(op_in=0.65, op_aout=0.970, op_vref=0.974, op_sum=0.963, op_sha=0.985, op_sh=0.985)


class Fit(unittest.TestCase):

    def test_known_parameters_are_recovered(self):
        impedance, shaper = runner.responses(KNOWN, FREQUENCY)
        fitted, misfit = runner.fit(FREQUENCY, impedance, shaper)
        self.assertLess(misfit, 1e-4)
        for name, value in KNOWN.items():
            self.assertAlmostEqual(fitted[name] / value, 1, delta=0.005, msg=name)

    def test_doubled_feedback_capacitor_is_seen(self):
        doubled = dict(KNOWN, cf=2 * KNOWN["cf"], cd=2 * KNOWN["cd"])
        impedance, shaper = runner.responses(doubled, FREQUENCY)
        fitted, _ = runner.fit(FREQUENCY, impedance, shaper)
        self.assertAlmostEqual(fitted["cf"] / KNOWN["cf"], 2, delta=0.01)
        self.assertAlmostEqual(fitted["cd"] / KNOWN["cd"], 2, delta=0.01)

    def test_slow_second_pole_is_seen(self):
        slow = dict(KNOWN, ro=20 * KNOWN["ro"])
        impedance, shaper = runner.responses(slow, FREQUENCY)
        fitted, _ = runner.fit(FREQUENCY, impedance, shaper)
        self.assertAlmostEqual(fitted["ro"] / KNOWN["ro"], 20, delta=0.2)
        self.assertAlmostEqual(fitted["cd"] / KNOWN["cd"], 1, delta=0.01)

    def test_inverted_amplifier_response_is_refused(self):
        impedance, shaper = runner.responses(KNOWN, FREQUENCY)
        with self.assertRaises(runner.ModelError):
            runner.fit(FREQUENCY, -impedance, shaper)

    def test_response_unlike_the_model_is_refused(self):
        generator = np.random.default_rng(5)
        impedance, _ = runner.responses(KNOWN, FREQUENCY)
        noise = generator.normal(size=len(FREQUENCY)) + 1j * generator.normal(size=len(FREQUENCY))
        with self.assertRaises(runner.ModelError):
            runner.fit(FREQUENCY, impedance, noise)

    def test_shaper_gain_moves_with_the_replica(self):
        # the DC gain of the cancelled shaper is -2 krep rfs / rf
        _, shaper = runner.responses(KNOWN, np.array([3e4]))
        expected = 2 * KNOWN["krep"] * KNOWN["rfs"] / KNOWN["rf"]
        self.assertAlmostEqual(abs(shaper[0]) / expected, 1, delta=0.05)
        self.assertGreater(abs(np.angle(shaper[0], deg=True)), 150)


class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_response(self, rows):
        path = self.folder / "response.dat"
        lines = [" frequency z_re z_im h_re h_im"] + [" ".join("{:.6e}".format(value) for value in row)
                                                       for row in rows]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_response_is_read_back(self):
        impedance, shaper = runner.responses(KNOWN, FREQUENCY)
        rows = np.column_stack([FREQUENCY, impedance.real, impedance.imag, shaper.real, shaper.imag])
        frequency, read_impedance, read_shaper = runner.read_response(self.write_response(rows))
        self.assertTrue(np.allclose(read_impedance, impedance, rtol=1e-5))
        self.assertTrue(np.allclose(read_shaper, shaper, rtol=1e-5))

    def test_garbled_response_fails(self):
        impedance, shaper = runner.responses(KNOWN, FREQUENCY)
        rows = np.column_stack([FREQUENCY, impedance.real, impedance.imag, shaper.real, shaper.imag])
        rows[40, 2] = np.nan
        with self.assertRaises(runner.ModelError):
            runner.read_response(self.write_response(rows))
        with self.assertRaises(runner.ModelError):
            runner.read_response(self.write_response(rows[:, :3]))
        with self.assertRaises(runner.ModelError):
            runner.read_response(self.folder / "missing.dat")

    def test_values_are_read_and_missing_ones_fail(self):
        text = "op_in = 0.65\nnoise\nop_in = 0.66\npeak = 0.0615 \n"
        self.assertEqual(runner.read_values(text, ["op_in", "peak"]), {"op_in": 0.66, "peak": 0.0615})
        with self.assertRaises(runner.ModelError):
            runner.read_values(text, ["op_in", "op_sum"])
        with self.assertRaises(runner.ModelError):
            runner.read_values("op_in = nan-ish\n", ["op_in"])


class Card(unittest.TestCase):

    def test_operating_point_and_trim_current(self):
        card = runner.model_card(KNOWN, OPERATING_POINT)
        fields = dict(field.split("=") for field in card[card.index("(") + 1:card.index(")")].split())
        self.assertAlmostEqual(float(fields["imax"]), 30e-9)
        self.assertAlmostEqual(float(fields["vref"]), 0.974)
        self.assertAlmostEqual(float(fields["vbase"]), 0.963)
        # 22 mV from SUM up to SHA through rfs is a current out of SUM
        self.assertAlmostEqual(float(fields["itrim"]), 0.022 / KNOWN["rfs"], delta=1e-12)


class Equations(unittest.TestCase):
    """The compiled Verilog-A model against the fit's linear equations."""

    def test_small_signal_matches_the_fit(self):
        folder = Path(tempfile.mkdtemp())
        try:
            osdi = runner.compile_model(folder)
            card = runner.model_card(KNOWN, OPERATING_POINT)
            deck = folder / "ac.sp"
            deck.write_text(runner.model_deck(card, osdi, ["Iac 0 IN dc 0 ac 1"], [
                "ac dec 10 10k 100meg",
                "let z_re = real(v(aout))",
                "let z_im = imag(v(aout))",
                "let h = v(sh) / v(aout)",
                "let h_re = real(h)",
                "let h_im = imag(h)",
                "wrdata response.dat z_re z_im h_re h_im"]))
            runner.run_ngspice(deck, folder)
            frequency, impedance, shaper = runner.read_response(folder / "response.dat")
        finally:
            shutil.rmtree(folder)
        expected_impedance, expected_shaper = runner.responses(KNOWN, frequency)
        self.assertLess(np.max(np.abs(impedance / expected_impedance - 1)), 0.003)
        self.assertLess(np.max(np.abs(shaper / expected_shaper - 1)), 0.003)

    def test_photon_gives_a_positive_pulse(self):
        folder = Path(tempfile.mkdtemp())
        try:
            osdi = runner.compile_model(folder)
            card = runner.model_card(KNOWN, OPERATING_POINT)
            base, peak = runner.model_peak(folder, card, osdi)
        finally:
            shutil.rmtree(folder)
        self.assertAlmostEqual(base, OPERATING_POINT["op_sha"], delta=0.002)
        # 2210 e- on 29.5 fF, times cd/cfs, times the CR-RC peak factor near 1/e
        ideal = 2210 * runner.ELECTRON / KNOWN["cf"] * KNOWN["cd"] / 25e-15 / np.e
        self.assertGreater(peak, 0.7 * ideal)
        self.assertLess(peak, 1.3 * ideal)


if __name__ == "__main__":
    unittest.main()
