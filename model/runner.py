# =============================================================================
# runner.py            transistor block runs, model fit and model runs
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

REFERENCE_E = trim.REFERENCE_E
ELECTRON = trim.ELECTRON
EDGE = trim.EDGE
WIDTH = trim.WIDTH
INJECT_AT = trim.INJECT_AT
WATCH = 800e-9                  # the whole pulse, for the shape beside the model's


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder; its log, or ModelError."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text()
    for line in text.splitlines():
        lowered = line.lower()
        # ngspice only warns of a model parameter that it does not know
        if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered \
                or "failed" in lowered and "meas" in lowered or "unrecognized parameter" in lowered:
            raise ModelError("{}: {}".format(deck.name, line.strip()))
    if result.returncode != 0:
        raise ModelError("{}: ngspice exited with {}".format(deck.name, result.returncode))
    return text


def read_values(text, names):
    """The last 'name = number' of each name in an ngspice log."""
    found = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        name = fields[0].strip()
        if name in names:
            try:
                found[name] = float(fields[1].split()[0])
            except (ValueError, IndexError):
                raise ModelError("unreadable value: {}".format(line.strip()))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("no value for {}".format(", ".join(missing)))
    return found


def photon_pulse(charge, start):
    """Trapezoid of charge electrons starting at start, as a pulse() argument list."""
    amplitude = charge * ELECTRON / (WIDTH + EDGE)
    return "pulse(0 {:.6e} {:.6e} {} {} {} 1)".format(amplitude, start, EDGE, EDGE, WIDTH)


# -----------------------------------------------------------------------------
# Transistor block runs
# -----------------------------------------------------------------------------

def peak_lines(step, prefix):
    """A run of the injected photon and the measures of its SH baseline and top."""
    return [
        "tran {} {}".format(step, INJECT_AT + WATCH),
        "meas tran {}base find v(xpix.sh) at={}".format(prefix, INJECT_AT - 10e-9),
        "meas tran {}top max v(xpix.sh) from={} to={}".format(prefix, INJECT_AT, INJECT_AT + WATCH),
    ]


def transistor_deck(header, netlist, pdk):
    control = [
        "Iac 0 IN dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "",
        "* operating point, threshold clear of the baseline",
        "op",
        "let vth_rest = v(xpix.sh) + 0.03",
        "alter vvth dc = $&vth_rest",
        "op",
    ] + ["echo \"{} = $&v({})\"".format(name, node) for name, node in OP_NODES] + [
        "",
        "* responses in place",
        "ac dec 20 1k 1g",
        "let z_re = real(v(xpix.aout))",
        "let z_im = imag(v(xpix.aout))",
        "let h = v(xpix.sh) / v(xpix.aout)",
        "let h_re = real(h)",
        "let h_im = imag(h)",
        "wrdata response.dat z_re z_im h_re h_im",
        "",
        "* 2210 e- photon, threshold at half a coarse peak",
        trim.inject_command(REFERENCE_E),
    ] + peak_lines("2n", "coarse_") + [
        "let vth_half = (coarse_base + coarse_top) / 2",
        "alter vvth dc = $&vth_half",
        "echo \"vth_half = $&vth_half\"",
    ] + peak_lines("0.2n", "") + [
        "let transistor_peak = top - base",
        "echo \"transistor_peak = $&transistor_peak\"",
        "wrdata pulse.dat v(xpix.sh) v(xpix.aout)",
        ".endc",
    ]
    return trim.deck_text(header, netlist, pdk, title="Caepix model characterisation", sources=control)


OP_NODES = [("op_in", "in"), ("op_aout", "xpix.aout"), ("op_vref", "xpix.vref"), ("op_sum", "xpix.sum"),
            ("op_sha", "xpix.sha"), ("op_sh", "xpix.sh")]
OP_NAMES = [name for name, _ in OP_NODES]


def read_response(path):
    """Frequency, in-place transimpedance at AOUT and shaper response from AOUT to SH."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ModelError("response: {}".format(error))
    if table.ndim != 2 or table.shape[1] < 5 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise ModelError("response: {} is not a table of finite values".format(path))
    frequency = table[:, 0]
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def characterise(folder, header, netlist, pdk):
    deck = folder / "transistors.sp"
    deck.write_text(transistor_deck(header, netlist, pdk))
    text = run_ngspice(deck, folder)
    values = read_values(text, OP_NAMES + ["transistor_peak", "vth_half"])
    frequency, impedance, shaper = read_response(folder / "response.dat")
    return values, frequency, impedance, shaper


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

SENSOR = 150e-15
IKRUM = 60e-9

# Held parameters. Each is degenerate with a fitted one in the responses, so
# it is set to its design value and the fit absorbs the difference.
HELD = {
    "cin":   100e-15,   # with the sensor: only their sum reaches the response
    "gout":  0.5e-6,    # the Krummenacher return hides the amplifier's DC gain
    "ckrum": 10e-12,    # the response fixes gleak/ckrum
    "cfs":   25e-15,    # the response fixes rfs cfs and cd/cfs
    "cc":    9e-12,     # the response fixes gservo/cc
    "ca":    100e-15,   # the response fixes gma/ca
    "gmo":   50e-6,     # the response fixes gma gmo/goa
    "goo":   0.2e-6,
    "co":    170e-15,   # the response fixes ro co
}

CSA_NAMES = ["cf", "rf", "gm", "cload", "gleak"]
SHAPER_NAMES = ["cd", "krep", "rfs", "gservo", "gma", "goa", "ro"]
NAMES = CSA_NAMES + SHAPER_NAMES


def responses(parameters, frequency):
    """AOUT over the current into IN, and SH over AOUT, from the model's equations at rest."""
    p = dict(HELD, **parameters)
    g = 1 / p["rf"]
    impedance = np.empty(len(frequency), complex)
    shaper = np.empty(len(frequency), complex)
    for index, f in enumerate(frequency):
        s = 2j * np.pi * f
        y = s * p["cfs"] + 1 / p["rfs"]
        cd, cc, ro = p["cd"], p["cc"], p["ro"]
        matrix = np.zeros((8, 8), complex)
        # in
        matrix[0, 0] = s * (SENSOR + p["cin"] + p["cf"])
        matrix[0, 1] = -s * p["cf"] - g
        matrix[0, 2] = p["gleak"]
        # aout
        matrix[1, 0] = p["gm"] - s * p["cf"]
        matrix[1, 1] = p["gout"] + s * (p["cload"] + p["cf"] + cd)
        matrix[1, 4] = -s * cd
        # leak
        matrix[2, 1] = g
        matrix[2, 2] = s * p["ckrum"] + p["gleak"]
        # rep
        matrix[3, 1] = -2 * p["krep"] * g
        matrix[3, 3] = p["gservo"] + s * cc
        matrix[3, 4] = -s * cc
        # sum
        matrix[4, 1] = -s * cd
        matrix[4, 3] = -s * cc
        matrix[4, 4] = s * (cd + cc) + y
        matrix[4, 6] = -y
        # amp
        matrix[5, 4] = p["gma"]
        matrix[5, 5] = p["goa"] + s * p["ca"]
        # sha
        matrix[6, 4] = -y
        matrix[6, 5] = -p["gmo"]
        matrix[6, 6] = p["goo"] + y + 1 / ro
        matrix[6, 7] = -1 / ro
        # sh
        matrix[7, 6] = -1 / ro
        matrix[7, 7] = s * p["co"] + 1 / ro
        right = np.zeros(8, complex)
        right[0] = 1
        voltages = np.linalg.solve(matrix, right)
        impedance[index] = voltages[1]
        shaper[index] = voltages[7] / voltages[1]
    return impedance, shaper


def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-10):
    """Least squares in the logarithm of positive parameters."""
    x = np.log(np.asarray(start, float))
    r = residual(np.exp(x))
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for column in range(len(x)):
            step = np.zeros(len(x))
            step[column] = 1e-6
            jacobian[:, column] = (residual(np.exp(x + step)) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + np.clip(delta, -2, 2)
            r_trial = residual(np.exp(trial))
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                improvement = cost - cost_trial
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return np.exp(x), cost
        if improvement < tolerance * max(cost, 1e-30):
            break
    return np.exp(x), cost


def complex_misfit(model, measured):
    ratio = model / measured
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


SHAPER_START = {"cd": 350e-15, "krep": 6, "rfs": 0.8e6, "gservo": 0.45e-6, "gma": 10e-6, "goa": 0.5e-6,
                "ro": 91e3}


RO_STARTS = (1, 4, 16)          # starting Ro of the shaper fit, in design values
MISFIT_LIMIT = 0.05             # rms, in neper and radian: beyond it the fit has failed


def fit(frequency, impedance, shaper, top=30e6):
    """Model parameters whose responses match the transistors' below top, and the rms misfit."""
    keep = frequency <= top
    f, z, h = frequency[keep], impedance[keep], shaper[keep]
    middle = (f > 1e5) & (f < 2e6)
    if middle.sum() < 3:
        raise ModelError("the response has too few points between 100 kHz and 2 MHz")
    admittance = -1 / z[middle]
    start = dict(SHAPER_START)
    start.update({
        "cf": float(np.median(admittance.imag / (2 * np.pi * f[middle]))),
        "rf": float(1 / np.median(admittance.real)),
        "gm": 500e-6, "cload": 200e-15, "gleak": 0.5e-6,
    })
    if start["cf"] <= 0 or start["rf"] <= 0:
        raise ModelError("no feedback capacitance or resistance in the amplifier's response")

    # shaper first, on its own response, then everything
    def shaper_misfit(values):
        trial = dict(start, **dict(zip(SHAPER_NAMES, values)))
        return complex_misfit(responses(trial, f)[1], h)

    # The second pole can sit far from its design value (a wrong Co), and a
    # start near it ends in a minimum that trades Cd and the replica for it,
    # so the shaper fit starts from several values of Ro and keeps the best.
    best = None
    for scale in RO_STARTS:
        trial_start = dict(start, ro=start["ro"] * scale)
        values, cost = levenberg_marquardt(shaper_misfit, [trial_start[name] for name in SHAPER_NAMES])
        if best is None or cost < best[1]:
            best = (values, cost)
    start.update(zip(SHAPER_NAMES, best[0]))

    def misfit(values):
        trial = dict(zip(NAMES, values))
        model_z, model_h = responses(trial, f)
        return np.concatenate([complex_misfit(model_z, z), complex_misfit(model_h, h)])

    values, cost = levenberg_marquardt(misfit, [start[name] for name in NAMES])
    rms = float(np.sqrt(cost / (4 * len(f))))
    if not rms < MISFIT_LIMIT:
        raise ModelError("the model's responses miss the transistors' by {:.3g} rms".format(rms))
    return dict(zip(NAMES, values)), rms


def fitted_model(folder, header, netlist, pdk):
    """Transistor figures, fitted parameters, misfit, the model card and the compiled model."""
    values, frequency, impedance, shaper = characterise(folder, header, netlist, pdk)
    fitted, misfit = fit(frequency, impedance, shaper)
    card = model_card(fitted, values)
    (folder / "model_card.spice").write_text(card + "\n")
    return values, fitted, misfit, card, compile_model(folder)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def model_card(fitted, values):
    """The .model line of the fitted model, at the transistors' operating point."""
    parameters = dict(HELD, **fitted)
    parameters.update({
        "vin": values["op_in"], "vref": values["op_vref"], "vbase": values["op_sum"],
        "imax": IKRUM / 2,
        "itrim": (values["op_sha"] - values["op_sum"]) / fitted["rfs"],
    })
    fields = " ".join("{}={:.6e}".format(name, parameters[name]) for name in sorted(parameters))
    return ".model caepix_fit caepix ({})".format(fields)


def model_deck(card, osdi, sources, commands, vth=None):
    """A model deck; HIT stays low unless vth is given."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    return "\n".join([
        "Caepix model run",
        "Vdda VDDA 0 {}".format(vdd),
        "Vvth VTH 0 {:.6f}".format(vdd if vth is None else vth),
        "Cdet IN 0 {}".format(SENSOR),
        "Ileak 0 IN 1n",
        "Nmodel IN AOUT SUM SHA SH VTH HIT VDDA 0 caepix_fit",
        card,
    ] + sources + [
        "",
        ".control",
        "pre_osdi {}".format(osdi),
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # Steps near two close photon edges reach 1e-17 s in a millisecond
        # train, so times need 15 digits to stay distinct in the file.
        "option numdgt=15",
    ] + commands + [".endc", ".end", ""])


def compile_model(folder):
    osdi = folder.resolve() / "caepix.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/caepix.va"), "-o", str(osdi)],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise ModelError("openvaf: {}".format(result.stdout.strip().splitlines()[-1:] or "no output"))
    return osdi


def model_peak(folder, card, osdi):
    """Shaper baseline and 2210 e- peak of the model, in volts."""
    stop = INJECT_AT + WATCH
    deck = folder / "model_peak.sp"
    deck.write_text(model_deck(card, osdi, ["Iinj 0 IN {}".format(photon_pulse(REFERENCE_E, INJECT_AT))], [
        "tran 0.2n {}".format(stop),
        "meas tran base find v(sh) at={}".format(INJECT_AT - 10e-9),
        "meas tran top max v(sh) from={} to={}".format(INJECT_AT, stop),
        "let model_peak = top - base",
        "echo \"model_base = $&base\"",
        "echo \"model_peak = $&model_peak\"",
        "wrdata model_pulse.dat v(sh) v(aout)",
    ]))
    values = read_values(run_ngspice(deck, folder), ["model_base", "model_peak"])
    return values["model_base"], values["model_peak"]
