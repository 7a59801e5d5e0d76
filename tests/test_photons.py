# =============================================================================
# test_photons.py      charge of every bench's photon source, read back
# =============================================================================

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

ELECTRON = 1.602177e-19
TOLERANCE = 0.002           # share of the stated charge
FIXTURE = ROOT / "benches/pixel_fixture.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class ReadBackError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def param_lines(text):
    return [line for line in logical_lines(text) if line.lower().startswith(".param")]


def photon_sources(text):
    """Current sources from ground into IN."""
    return [line for line in logical_lines(text) if re.match(r"I\w*\s+0\s+IN\s", line, re.I)]


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip(), re.I)
    if not match:
        raise ReadBackError("not a plain number: {}".format(text))
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def plain_params(text):
    """Parameters of a deck that are plain numbers, by name."""
    found = {}
    for line in param_lines(text):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}=]+)(?=\s|$)", line[len(".param"):]):
            try:
                found[name.lower()] = number(value)
            except ReadBackError:
                pass
    return found


# -----------------------------------------------------------------------------
# Read-back run
# -----------------------------------------------------------------------------

def read_back(sources, windows, stop, params=(), overrides=None, commands=(), fixture=None):
    """Charge in electrons that the sources push into IN within each (start, end) window."""
    fixture_text = fixture if fixture is not None else FIXTURE.read_text()
    # every deck that includes the fixture declares the range, which the
    # fixture's range_to refers to
    lines = ["photon read-back", ".param range = 0"] + param_lines(fixture_text) + list(params)
    lines += [".param {} = {}".format(name, value) for name, value in (overrides or {}).items()]
    lines += list(sources) + ["Vread IN 0 0", ".control", "set num_threads=1"] + list(commands)
    lines.append("tran 0.01n {:.6e} 0 {:.6e}".format(stop, stop / 200))

    # meas integ with a window start between samples adds a rectangle, so
    # the charge is read off a running integral instead
    lines.append("let total = integ(i(vread))")
    for index, (start, end) in enumerate(windows):
        lines.append("meas tran before{} find total at={:.6e}".format(index, start))
        lines.append("meas tran after{} find total at={:.6e}".format(index, end))
        lines.append("let charge{0} = after{0} - before{0}".format(index))
        lines.append("echo \"charge{0} = $&charge{0}\"".format(index))
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "read_back.sp"
        deck.write_text("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
        raise ReadBackError("ngspice failed:\n" + output[-2000:])
    charges = []
    for index in range(len(windows)):
        found = re.findall(r"^charge{} = ([-+0-9.eE]+)\s*$".format(index), output, re.M)
        if len(found) != 1:
            raise ReadBackError("no charge for window {}:\n{}".format(index, output[-2000:]))
        charges.append(float(found[0]) / ELECTRON)
    return charges


def windows_after(times, length=50e-9):
    return [(moment - 1e-9, moment + length) for moment in times]


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

class ReadBack(unittest.TestCase):

    def assertCharges(self, measured, stated):
        self.assertEqual(len(measured), len(stated))
        for got, want in zip(measured, stated):
            self.assertLessEqual(abs(got / want - 1), TOLERANCE, "{:.1f} e- read back for {} e-".format(got, want))

    def test_known_rectangle(self):
        # 1 uA for 16.02177 ns is exactly 100 000 e-
        source = ["Itest 0 IN pwl(0 0 10n 0 10.001n 1u 26.02277n 1u 26.02377n 0)"]
        self.assertAlmostEqual(read_back(source, [(0, 50e-9)], 60e-9)[0] / 1e5, 1.0, delta=1e-3)

    def test_reversed_source_reads_negative(self):
        source = ["Itest IN 0 pwl(0 0 10n 0 11n 1u 20n 1u 21n 0)"]
        self.assertLess(read_back(source, [(0, 50e-9)], 60e-9)[0], 0)

    def test_old_pulse_carries_a_quarter_more(self):
        # height Q/width with 1 ns edges, as the sources were first written
        text = FIXTURE.read_text()
        old = re.sub(r"\.param icharge\s*=\s*\{[^}]*\}", ".param icharge = {electron/width}", text)
        self.assertNotEqual(old, text)
        deck = (ROOT / "benches/enc.sp").read_text()
        measured = read_back(photon_sources(deck), windows_after([0.5e-6]), 0.6e-6, param_lines(deck), fixture=old)
        self.assertAlmostEqual(measured[0] / 2210, 1.25, delta=0.01)
        with self.assertRaises(AssertionError):
            self.assertCharges(measured, [2210])

    def test_missing_parameter_fails(self):
        source = ["Itest 0 IN pwl(0 0 10n 0 11n {nothing*icharge} 20n {nothing*icharge} 21n 0)"]
        with self.assertRaises(ReadBackError):
            read_back(source, [(0, 50e-9)], 60e-9)

    def test_enc(self):
        deck = (ROOT / "benches/enc.sp").read_text()
        tcal = plain_params(deck)["tcal"]
        measured = read_back(photon_sources(deck), windows_after([tcal]), tcal + 0.1e-6, param_lines(deck))
        self.assertCharges(measured, [2210])

    def test_pixel_calibration_and_start_up(self):
        deck = (ROOT / "benches/pixel.sp").read_text()
        values = plain_params(deck)
        tcal, settle = values["tcal"], values["settle"]
        measured = read_back(photon_sources(deck), windows_after([tcal, settle]), settle + 0.1e-6,
                             param_lines(deck), {"cal_on": 1, "start": 0})
        self.assertCharges(measured, [2210, 2210])

    def test_pixel_train(self):
        deck = (ROOT / "benches/pixel.sp").read_text()
        values = plain_params(deck)
        times = [values["t{}".format(index)] for index in range(1, 7)]
        stated = [values["q{}".format(index)] for index in range(1, 7)]
        self.assertEqual(stated, [2210, 500, 8000, 2210, 8000, 2210])
        measured = read_back(photon_sources(deck), windows_after(times, 0.15e-6), times[-1] + 0.2e-6,
                             param_lines(deck), {"train_on": 1})
        self.assertCharges(measured, stated)

    def test_pixel_rate(self):
        deck = (ROOT / "benches/pixel.sp").read_text()
        measured = read_back(photon_sources(deck), windows_after([1e-6, 2e-6, 3e-6]), 3.2e-6,
                             param_lines(deck), {"rate_on": 1})
        self.assertCharges(measured, [2210, 2210, 2210])

    def test_inl_sweep(self):
        deck = (ROOT / "benches/inl.sp").read_text()
        charges = [int(word) for word in re.search(r"foreach charge ([0-9 ]+)", deck).group(1).split()]
        self.assertEqual(charges, list(range(1000, 9000, 1000)))
        tinj = plain_params(deck)["tinj"]
        for charge in charges:
            measured = read_back(photon_sources(deck), windows_after([tinj]), tinj + 0.1e-6,
                                 param_lines(deck), {"qinj": charge})
            self.assertCharges(measured, [charge])

    def test_overload(self):
        deck = (ROOT / "benches/overload.sp").read_text()
        values = plain_params(deck)
        self.assertEqual((values["qref"], values["qlarge"]), (8000, 50000))
        times = [values["tref"], values["tlarge"]]
        measured = read_back(photon_sources(deck), windows_after(times), times[-1] + 0.1e-6,
                             param_lines(deck), {"ref_on": 1, "large_on": 1})
        self.assertCharges(measured, [8000, 50000])

    def test_tail_and_leakage_photons(self):
        for name in ("tail", "leakage"):
            deck = (ROOT / "benches/{}.sp".format(name)).read_text()
            tphoton = plain_params(deck)["tphoton"]
            for charge in (2210, 8000):
                measured = read_back(photon_sources(deck), windows_after([tphoton]), tphoton + 0.1e-6,
                                     param_lines(deck), {"qphoton": charge})
                self.assertCharges(measured, [charge])

    def test_trim_search(self):
        source = [line for line in trim.deck_text("header", "netlist", "pdk").splitlines() if line.startswith("Iinj")]
        self.assertEqual(len(source), 1)
        for charge in (500, 1105, 3000):
            measured = read_back(source, windows_after([trim.INJECT_AT]), trim.INJECT_AT + 0.1e-6,
                                 commands=[trim.inject_command(charge)])
            self.assertCharges(measured, [charge])

    def test_model_photon(self):
        from model import runner
        for charge in (2210, 8000):
            source = ["Iinj 0 IN {}".format(runner.photon_pulse(charge, runner.INJECT_AT))]
            measured = read_back(source, windows_after([runner.INJECT_AT]), runner.INJECT_AT + 0.1e-6)
            self.assertCharges(measured, [charge])

    def test_model_characterisation(self):
        from model import runner
        deck = runner.transistor_deck("header", "netlist", "pdk")
        source = [line for line in deck.splitlines() if line.startswith("Iinj")]
        command = [line for line in deck.splitlines() if line.startswith("alter @iinj")]
        self.assertEqual((len(source), len(command)), (1, 1))
        measured = read_back(source, windows_after([runner.INJECT_AT]), runner.INJECT_AT + 0.1e-6,
                             commands=command)
        self.assertCharges(measured, [runner.REFERENCE_E])


if __name__ == "__main__":
    unittest.main()
