#!/usr/bin/env python3
# =============================================================================
# trim.py              threshold search and trim code pick
# =============================================================================
"""One mismatch sample: threshold at the middle code, code pick, trimmed threshold."""

import os
import subprocess
import sys
from pathlib import Path

from measure import command_environment

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_E = 2210
TARGET_E = REFERENCE_E / 2
MIDDLE_CODE = 16
CODES = range(32)
RESOLUTION_E = 4
SPAN_E = 4000               # largest charge tried in a search
INJECT_AT = 100e-9
WATCH = 200e-9              # HIT must cross within this long after the injection
STEP = 1e-9                 # no threshold of two samples at tt moved by more than the 4 e- resolution from 0.5 ns
ELECTRON = 1.602177e-19
EDGE = 1e-9                 # photon current pulse: trapezoid with these edges and flat top
WIDTH = 4e-9
SENTINEL = "__trim_done__"


class TrimError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def threshold(fires, low, high, resolution=RESOLUTION_E, span=SPAN_E, limit=40):
    """Smallest charge that fires, to resolution, by bisection from a bracket guess.

    fires(charge) is True when HIT crosses half the supply. The bracket
    widens until low does not fire and high does, within 0 and span.
    """
    steps = 0

    def probe(charge):
        nonlocal steps
        steps += 1
        if steps > limit:
            raise TrimError("threshold search took more than {} runs".format(limit))
        return fires(charge)

    low, high = max(0.0, low), min(span, high)
    while probe(low):
        if low <= 0:
            raise TrimError("HIT fires with no charge")
        high, low = low, max(0.0, low - 2 * (high - low))
    while not probe(high):
        if high >= span:
            raise TrimError("HIT never fires up to {} e-".format(span))
        low, high = high, min(span, high + 2 * (high - low))
    while high - low > resolution:
        middle = (low + high) / 2
        if probe(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def pick_code(threshold_at, target=TARGET_E, middle=MIDDLE_CODE, codes=CODES, limit=8):
    """Code whose threshold lies closest to target, and every threshold measured on the way.

    The slope comes from the middle code and the code eight steps above it;
    the predicted code and its neighbours are then measured until
    the best one has both neighbours measured or lies at the end of the range.
    """
    known = {}

    def measure(code):
        if code not in known:
            if len(known) >= limit:
                raise TrimError("code pick took more than {} thresholds".format(limit))
            known[code] = threshold_at(code)
        return known[code]

    first = measure(middle)
    second = middle + 8
    slope = (measure(second) - first) / (second - middle)
    if slope == 0:
        raise TrimError("the trim code does not move the threshold")
    guess = int(round(middle + (target - first) / slope))
    guess = min(max(guess, codes[0]), codes[-1])
    measure(guess)

    while True:
        best = min(known, key=lambda code: (abs(known[code] - target), code))
        missing = [code for code in (best - 1, best + 1) if code in codes and code not in known]
        if not missing:
            return best, known
        for code in missing:
            measure(code)


def predict(known, code, first_half=300.0, least_half=30.0):
    """Bracket centre and half width for a code's threshold, from the codes measured so far."""
    if not known:
        return TARGET_E, first_half
    if len(known) == 1:
        return next(iter(known.values())), first_half
    codes = sorted(known)
    slope = (known[codes[-1]] - known[codes[0]]) / (codes[-1] - codes[0])
    nearest = min(codes, key=lambda measured: (abs(measured - code), measured))
    return known[nearest] + slope * (code - nearest), max(least_half, 0.6 * abs(slope))


# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------

class Session:
    """ngspice in pipe mode, fed one command block at a time."""

    def __init__(self, deck, folder):
        # The session's own start-up file replaces signoff's, so it starts
        # from signoff's lines and adds its own.
        inherited = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if not os.environ.get("SPICE_USERINIT_DIR") or not inherited.is_file():
            raise TrimError("no start-up file from signoff in SPICE_USERINIT_DIR")
        (folder / ".spiceinit").write_text(inherited.read_text() + "set num_threads=1\nset numdgt=10\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        self.log = open(folder / "session.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, env=environment,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.send([])
        except TrimError:
            self.close()
            raise

    def send(self, commands):
        for command in commands + ["echo " + SENTINEL]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == SENTINEL:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise TrimError("ngspice ended early; see session.log")
        for line in lines:
            lowered = line.lower()
            if "error" in lowered or "timestep too small" in lowered or "aborted" in lowered:
                raise TrimError("ngspice: {}".format(line.strip()))
        return lines

    def value(self, commands, name):
        """Run commands, then print one vector and return its value."""
        return parse_value(self.send(commands + ["echo {}_value = $&{}".format(name, name)]), name)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.process.stdin.close()
        self.process.stdout.close()
        self.log.close()


def parse_value(lines, name):
    """The number of the last 'name_value = number' line."""
    for line in reversed(lines):
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name + "_value":
            try:
                return float(fields[1])
            except ValueError:
                break
    raise TrimError("no value for {}".format(name))


def deck_text(header, netlist, pdk, title="Caepix trim search", sources=()):
    """Whole-pixel deck with the injection source Iinj and any further sources."""
    return "\n".join([
        title,
        ".include {}".format(header),
        ".include {}".format(netlist),
        ".include {}".format(ROOT / "cells/pixel.spice"),
        ".include {}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice".format(pdk),
        ".include {}".format(ROOT / "benches/pixel_fixture.spice"),
        "Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel",
        ".param range = 0",
        "Iinj 0 IN pulse(0 0 {} {} {} {} 1)".format(INJECT_AT, EDGE, EDGE, WIDTH),
        *sources,
        ".end",
        "",
    ])


def inject_command(charge):
    """Photon of charge electrons on Iinj; the trapezoid's area is its height times WIDTH + EDGE."""
    amplitude = charge * ELECTRON / (WIDTH + EDGE)
    return "alter @iinj[pulse] = [ 0 {:.6e} {} {} {} {} 1 ]".format(amplitude, INJECT_AT, EDGE, EDGE, WIDTH)


class Pixel:
    """The whole pixel at one mismatch sample, driven through a session."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd

    def inject(self, charge):
        return inject_command(charge)

    def peak(self):
        """Shaper baseline and 2210 e- peak, in volts."""
        stop = INJECT_AT + WATCH
        commands = [self.inject(REFERENCE_E), "tran {} {}".format(STEP, stop),
                    "meas tran base find v(xpix.sh) at={}".format(INJECT_AT - 5e-9),
                    "meas tran top max v(xpix.sh) from={} to={}".format(INJECT_AT, stop),
                    "let height = top - base"]
        height = self.session.value(commands, "height")
        base = self.session.value([], "base")
        if height <= 0:
            raise TrimError("no shaper pulse for {} e-".format(REFERENCE_E))
        return base, height

    def set_threshold(self, volts):
        self.session.send(["alter vvth dc = {:.6f}".format(volts)])

    def set_code(self, code):
        commands = []
        for bit in range(5):
            level = self.vdd if code >> bit & 1 else 0.0
            commands.append("alter @vtrim{}[pwl] = [ 0 {} 1 {} ]".format(bit, level, level))
        self.session.send(commands)

    def fires(self, charge):
        stop = INJECT_AT + WATCH
        commands = [self.inject(charge), "tran {} {}".format(STEP, stop),
                    "meas tran highest max v(hit) from={} to={}".format(INJECT_AT, stop)]
        return self.session.value(commands, "highest") > self.vdd / 2


# -----------------------------------------------------------------------------
# Sample
# -----------------------------------------------------------------------------

def run_sample(folder, header, netlist, pdk, vdd):
    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist, pdk))
    session = Session(deck, folder)
    try:
        pixel = Pixel(session, vdd)

        # common threshold from the deck with mismatch off
        session.send(["alterparam mc_mm_switch=0", "reset"])
        pixel.set_code(MIDDLE_CODE)
        base, height = pixel.peak()
        vth = base + height / 2
        session.send(["alterparam mc_mm_switch=1", "reset"])
        pixel.set_threshold(vth)

        known = {}

        def threshold_at(code):
            center, half = predict(known, code)
            pixel.set_code(code)
            known[code] = threshold(pixel.fires, center - half, center + half)
            return known[code]

        code, known = pick_code(threshold_at)
    finally:
        session.close()
    return vth, code, known


def main():
    environment = command_environment("trim.py")
    try:
        vth, code, known = run_sample(environment.folder, environment.header, environment.netlist,
                                      environment.pdk, environment.vdd)
    except (TrimError, OSError, subprocess.SubprocessError) as error:
        sys.exit("trim.py: {}".format(error))

    for measured, found in sorted(known.items()):
        print("code {:2d}: threshold {:.1f} e-".format(measured, found))
    print("vth_v = {:.6f}".format(vth))
    print("trim_code = {}".format(code))
    print("untrimmed_e = {:.1f}".format(known[MIDDLE_CODE]))
    print("trimmed_e = {:.1f}".format(known[code]))


if __name__ == "__main__":
    main()
