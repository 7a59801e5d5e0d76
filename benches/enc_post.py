#!/usr/bin/env python3
# =============================================================================
# enc_post.py          noise contributions by device, in electrons
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

LISTED = 5                  # contributions printed as figures
TABLE = 15                  # rows of the table in the log
SUM_TOLERANCE = 0.01        # devices against the total, share of the total power
PREFIX = "onoise_total"

# Units of one stack or array, summed as one device: a label and the pattern
# of the instance names without their number (XSINKSHORT3 and XSINKLONG1 are
# both units of xsink).
UNITS = {
    "xsink":      r"xsink(short|long)",
    "xdiode":     r"xdiode(short|long)",
    "xckrum":     r"xckrum",
    "xpin":       r"xpin",
    "xmirror":    r"xmirror",
    "xstacksink": r"xstacksink",
    "xshift":     r"xshift",
    "xcasbias":   r"xcasbias",
    "xcasfilter": r"xcasfilter",
    "xfilter":    r"xfilter",
    "xra":        r"xra",
    "xrb":        r"xrb",
    "xrt":        r"xrt",
    "xoa":        r"xoa",
    "xox":        r"xox",
    "xst":        r"xst",
    "xss":        r"xss",
    "xmr":        r"xmr",
    "xmu4_":      r"xmu4_",
    "xmu3_":      r"xmu3_",
}


class NoiseError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def read_ascii_raw(path):
    """Vectors of a one-point ASCII raw file, by lower-case name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError("cannot read {}: {}".format(path, error))
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError("{}: no variable list".format(path))
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError("{}: no variable or point count".format(path))
    if points != 1:
        raise NoiseError("{}: {} points, expected the integrated noise alone".format(path, points))

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError("{}: bad variable line '{}'".format(path, line))
        names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1]).lower())
    rest = lines[index + 1 + count:]
    if len(names) != count or not rest or not rest[0].startswith("Values:"):
        raise NoiseError("{}: no values after {} variables".format(path, len(names)))
    words = " ".join(rest[1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise NoiseError("{}: {} values for {} variables".format(path, len(words) - 1, count))
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise NoiseError("{}: a value is not a number".format(path))
    if any(math.isnan(value) or value < 0 for value in values):
        raise NoiseError("{}: negative or nan noise".format(path))
    return dict(zip(names, values))


def read_gain(path):
    try:
        volts_per_e = float(Path(path).read_text().split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise NoiseError("{}: {}".format(path, error))
    if not volts_per_e > 0:
        raise NoiseError("{}: gain is not positive".format(path))
    return volts_per_e


# -----------------------------------------------------------------------------
# Contributions
# -----------------------------------------------------------------------------

def instance_of(element):
    """The project's instance from an ngspice element name.

    An element inside a subcircuit reads 'm.xpix.xcore.xinput.msky130_fd_pr__nfet_01v8',
    whose last part is the kit's own element, so the instance is
    'xpix.xcore.xinput'. A top-level element ('dleak') is its own instance.
    """
    parts = element.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return element


def contributions(vectors):
    """Per instance: total, white and 1/f noise power (V2), and the total (V rms).

    ngspice names an element's total 'onoise_total.ELEMENT' or
    'onoise_total_ELEMENT', and each of its generators the same with a last
    '.GEN' or '_GEN' (1overf, id, rd, thermal and so on).
    """
    if PREFIX not in vectors:
        raise NoiseError("no {} vector".format(PREFIX))
    entries = {}
    for name, value in vectors.items():
        if name.startswith(PREFIX) and name != PREFIX:
            if name[len(PREFIX)] not in "._":
                raise NoiseError("unexpected vector {}".format(name))
            entries[name[len(PREFIX) + 1:]] = value
    if not entries:
        raise NoiseError("no device contributions; the noise run needs its summary points")

    generators = {}
    for name in entries:
        match = re.fullmatch(r"(.+)[._]([a-z0-9]+)", name)
        if match and match.group(1) in entries:
            generators[name] = (match.group(1), match.group(2))
    flicker = {}
    for name, (element, kind) in generators.items():
        if kind == "1overf":
            flicker[element] = flicker.get(element, 0.0) + entries[name] ** 2

    table = {}
    for element in entries:
        if element in generators:
            continue
        total = entries[element] ** 2
        low = min(total, flicker.get(element, 0.0))
        row = table.setdefault(instance_of(element), [0.0, 0.0, 0.0])
        row[0] += total
        row[1] += total - low
        row[2] += low

    summed = sum(row[0] for row in table.values())
    overall = vectors[PREFIX] ** 2
    if overall <= 0 or abs(summed / overall - 1) > SUM_TOLERANCE:
        raise NoiseError("devices give {:.4g} V2 against a total of {:.4g} V2".format(summed, overall))
    return table, math.sqrt(overall)


def merge_units(table, units=UNITS):
    """{device: [units, total, white, 1/f]} in V2, units of one stack or array summed."""
    merged = {}
    for name, powers in table.items():
        path, _, last = name.rpartition(".")
        key = name
        for label, pattern in units.items():
            if re.fullmatch(r"(?:{})\d+".format(pattern), last):
                key = (path + "." if path else "") + label + "*"
                break
        row = merged.setdefault(key, [0, 0.0, 0.0, 0.0])
        row[0] += 1
        for index, power in enumerate(powers, start=1):
            row[index] += power
    return merged


def ranked(merged, volts_per_e):
    """(device, units, total, white, 1/f) in e- rms, largest first, ties by name."""
    rows = [(name, row[0]) + tuple(math.sqrt(power) / volts_per_e for power in row[1:])
            for name, row in merged.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(folder, corner):
    vectors = read_ascii_raw(folder / "noise_totals.raw")
    volts_per_e = read_gain(folder / "gain.txt")
    table, overall = contributions(vectors)
    rows = ranked(merge_units(table), volts_per_e)
    if len(rows) < LISTED:
        raise NoiseError("only {} noisy devices".format(len(rows)))

    lines = ["noise at the shaper output over the gain, e- rms, corner {}".format(corner),
             "{:>4}  {:<40} {:>5} {:>8} {:>8} {:>8}".format("rank", "device", "units", "total", "white", "1/f")]
    for rank, (name, units, total, white, flicker) in enumerate(rows[:TABLE], start=1):
        lines.append("{:>4}  {:<40} {:>5} {:>8.1f} {:>8.1f} {:>8.1f}".format(rank, name, units, total, white, flicker))
    lines.append("{:>4}  {:<40} {:>5} {:>8.1f}".format("", "all devices", "", overall / volts_per_e))
    for rank, row in enumerate(rows[:LISTED], start=1):
        lines.append("contribution_{} = {:.2f}".format(rank, row[2]))
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("enc_post.py: SIGNOFF_DIR is not set")
    try:
        lines = report(Path(folder), os.environ.get("SIGNOFF_CORNER", "unknown"))
    except NoiseError as error:
        sys.exit("enc_post.py: {}".format(error))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
