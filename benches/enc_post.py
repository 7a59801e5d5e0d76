#!/usr/bin/env python3
# =============================================================================
# enc_post.py          noise contributions by device, in electrons
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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
    "xinput":     r"xinput",
    "xcascode":   r"xcascode",
    "xhold":      r"xhold",
    "xref":       r"xref",
    "xfb":        r"xfb",
    "xlevel":     r"xlevel",
}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)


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
# Names of an extracted block
# -----------------------------------------------------------------------------

def read_subcircuits(text):
    """{name: (ports, [(element, nodes, model, parameters)])} of every .subckt in a SPICE text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found[current][1].append((keyword, [node.lower() for node in positional[1:-1]],
                                      positional[-1].lower(), parameters))
    return found


def flat_devices(subcircuits, name, prefix="", nets=None):
    """(path, model, nodes, parameters) of every kit MOS under a subcircuit.

    Inner nets take the names that the extraction gives them: the instance
    path joined by underscores (xamplifier_cascode).
    """
    ports, elements = subcircuits[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for element, nodes, model, parameters in elements:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], mapped))
            devices += flat_devices(subcircuits, model, prefix + element + "_", inner)
        elif MOS.match(model):
            devices.append((prefix.replace("_", ".") + element, model, mapped, parameters))
    return devices


def device_key(model, nodes, parameters):
    """Model, drain and source as a pair, gate, body, W and L."""
    try:
        size = (round(float(parameters["w"]), 3), round(float(parameters["l"]), 3))
    except (KeyError, ValueError):
        raise NoiseError("a {} has no plain W and L".format(model))
    if len(nodes) != 4:
        raise NoiseError("a {} has {} nodes".format(model, len(nodes)))
    drain, gate, source, body = nodes
    return (model, frozenset((drain, source)), gate, body) + size


def copies(parameters):
    """Devices that one schematic element stands for (mult or m, else 1)."""
    value = parameters.get("mult", parameters.get("m", "1"))
    try:
        count = float(value)
    except ValueError:
        raise NoiseError("a multiplier of {} is not a number".format(value))
    if count < 1 or count != int(count):
        raise NoiseError("a multiplier of {} is not a whole count".format(value))
    return int(count)


def schematic_names(netlist_text, schematic_text):
    """Schematic instance of every renumbered MOS of an extracted block, {element: path}.

    A block whose devices keep their schematic names maps to nothing. Each
    extracted device takes the schematic device of the same model, nets and
    size; fingers of one device share a key and are handed out in turn, and
    an element with mult=N stands for N drawn devices.
    """
    extracted = read_subcircuits(netlist_text)
    schematic = read_subcircuits(schematic_text)
    names = {}
    for block, (_, elements) in extracted.items():
        if block not in schematic:
            continue
        devices = [element for element in elements if MOS.match(element[2])]
        drawn = {path.rsplit(".", 1)[-1] for path, _, _, _ in flat_devices(schematic, block)}
        if all(element in drawn for element, _, _, _ in devices):
            continue
        pool = {}
        for path, model, nodes, parameters in flat_devices(schematic, block):
            pool.setdefault(device_key(model, nodes, parameters), []).extend([path] * copies(parameters))
        for element, nodes, model, parameters in devices:
            candidates = pool.get(device_key(model, nodes, parameters))
            if candidates:
                names[element] = candidates.pop(0)
    return names


def extracted_names(folder):
    """Schematic names for the run's netlist, from its cells.spice and the project's cells."""
    netlist = folder / "cells.spice"
    if not netlist.exists():
        return {}
    schematic = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    return schematic_names(netlist.read_text(), schematic)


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


def relabel(instance, names):
    """An instance path with its renumbered last part replaced by the schematic's."""
    path, _, last = instance.rpartition(".")
    if last in names:
        return (path + "." if path else "") + names[last]
    return instance


def contributions(vectors, names=None):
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
        row = table.setdefault(relabel(instance_of(element), names or {}), [0.0, 0.0, 0.0])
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
    table, overall = contributions(vectors, extracted_names(folder))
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
