#!/usr/bin/env python3
# =============================================================================
# plots.py             datasheet plots and results table from a run
# =============================================================================

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, mean, read_columns, read_photons  # noqa: E402
from trim import MIDDLE_CODE, REFERENCE_E, TARGET_E  # noqa: E402

CONFIG = ROOT / "signoff/caepix.toml"
GENERATOR = "doc/plots.py"

PULSE_BEFORE = 50e-9        # plotted before the photon
PULSE_AFTER = 400e-9        # plotted after the photon
BASELINE_FROM = 200e-9      # baseline window before the photon, as in pixel_post.py
BASELINE_TO = 5e-9

ENC_DEVICES = 5             # largest contributions shown at each corner
ENC_TOLERANCE_E = 0.06      # the log rounds to 0.1 e-
ROUNDING_E = 0.1            # the noise table prints tenths of an electron
SIGMA_TOLERANCE_E = 0.05    # the trim logs round each threshold to 0.1 e-
TRIM_BIN_E = 25
RATE_POINTS = 3
LOSS = 0.1                  # count loss of the rate row
RATE_LOGS = ("command.log", "post.log", "run.log")

OUTPUTS = {
    "pulse": "pulse_shapes.png",
    "enc":   "enc_contributions.png",
    "trim":  "trim_histogram.png",
    "rate":  "count_rate.png",
    "table": "results_table.rst",
}

# -----------------------------------------------------------------------------
# Sources of the figures
# -----------------------------------------------------------------------------

# Every transistor bench of signoff/caepix.toml runs the drawn csa_core from
# its extraction with the shaper, discriminator and trim DAC as schematics.
# signoff's netlist column calls such mixed runs "schematic", so the source is
# taken from this map and never from that column.
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"

BENCH_SOURCES = {
    "pixel":         EXTRACTED,
    "tail":          EXTRACTED,
    "leakage":       EXTRACTED,
    "enc":           EXTRACTED,
    "csa_loop":      EXTRACTED,
    "shaper_loop":   EXTRACTED,
    "overload":      EXTRACTED,
    "trim":          EXTRACTED,
    "inl":           EXTRACTED,
    "range_change":  EXTRACTED,
    "discriminator": SCHEMATIC,
    "trim_dac":      SCHEMATIC,
    "model":         MODEL,
}

# The rate bench fits the Verilog-A model's trains, and compares one of them
# with the whole pixel on transistors; only these of its figures are known here.
FIGURE_SOURCES = {
    "rate.rate_mcps":           MODEL,
    "rate.tau_ns":              MODEL,
    "rate.train_loss_gap_pct":  MODEL,
}

SOURCE_TITLES = {
    EXTRACTED: "extracted csa_core, schematic shaper, discriminator and trim DAC",
    SCHEMATIC: "schematic",
    MODEL:     "Verilog-A model, parameters from the extracted core",
}


class PlotError(ValueError):
    pass


def source_of(figure):
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    raise PlotError("no source is known for the figure {}".format(figure))


# -----------------------------------------------------------------------------
# Configuration and values
# -----------------------------------------------------------------------------

@dataclass
class Config:
    corners: list
    specs: dict


def read_config(path=CONFIG, seen=None):
    """Corners and [[spec]] rows of a configuration and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        raise PlotError("{} is included twice".format(path))
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError("cannot read {}: {}".format(path, error))

    config = Config([], {})
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = read_config(ROOT / name, seen)
        config.corners += inner.corners
        for row, spec in inner.specs.items():
            if row in config.specs:
                raise PlotError("row {} is defined twice".format(row))
            config.specs[row] = spec
    config.corners += [corner["name"] for corner in data.get("corner", [])]
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise PlotError("{}: a [[spec]] row without name or figure".format(path))
        if spec["name"] in config.specs:
            raise PlotError("row {} is defined twice".format(spec["name"]))
        config.specs[spec["name"]] = spec
    return config


@dataclass
class Value:
    row: str
    corner: str
    settings: tuple         # (parameter, value text) of the row's at, as signoff orders them
    sample: int
    statistic: str
    count: int
    value: float
    unit: str


SETTING = re.compile(r"([a-z]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumk])?)", re.I)
WHERE = re.compile(r"(?P<corner>\w+)(?P<settings>(?: [A-Za-z]\w*=\S+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")
SETTING_NAMES = {"range": "RANGE"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_settings(text):
    """Deck parameters of a place, such as ' range=1.0', as (name, value) pairs."""
    settings = []
    for field in text.split():
        match = SETTING.fullmatch(field)
        if not match:
            raise PlotError("'{}' is not a setting".format(field))
        if match[1].lower() in [name for name, _ in settings]:
            raise PlotError("{} is set twice".format(match[1]))
        settings.append((match[1].lower(), match[2]))
    return tuple(settings)


def setting_text(settings):
    """Settings as the table prints them, RANGE = 1 for range=1.0."""
    def shown(value):
        try:
            return number(float(value))
        except ValueError:
            return value
    return ", ".join("{} = {}".format(SETTING_NAMES.get(name, name), shown(value)) for name, value in settings)


def read_values(path, corners):
    """Rows of signoff's values.csv, in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError("cannot read {}: {}".format(path, error))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError("{}: header is not {}".format(path, ",".join(VALUES_HEADER)))

    values, seen = [], set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not all(fields):
            raise PlotError("{}:{}: expected {} filled fields".format(path, number, len(VALUES_HEADER)))
        row, where, text, unit, _ = fields
        match = WHERE.fullmatch(where)
        if not match or match["corner"] not in corners:
            raise PlotError("{}:{}: unknown place '{}'".format(path, number, where))
        try:
            settings = read_settings(match["settings"])
        except PlotError as error:
            raise PlotError("{}:{}: {} in '{}'".format(path, number, error, where))
        try:
            value = float(text)
        except ValueError:
            raise PlotError("{}:{}: '{}' is not a number".format(path, number, text))
        if not math.isfinite(value):
            raise PlotError("{}:{}: '{}' is not finite".format(path, number, text))
        if (row, where) in seen:
            raise PlotError("{}:{}: {} at {} is given twice".format(path, number, row, where))
        seen.add((row, where))
        values.append(Value(row, match["corner"], settings, int(match["sample"]) if match["sample"] else None,
                            match["statistic"], int(match["count"]) if match["count"] else None, value, unit))
    if not values:
        raise PlotError("{}: no values".format(path))
    return values


def values_of(values, config, figure):
    return [value for value in values if value.row in config.specs and config.specs[value.row]["figure"] == figure]


# -----------------------------------------------------------------------------
# Results table
# -----------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return "{:.4g}".format(value)
    return "{:.2e}".format(value)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = "{} to {}".format(number(low), number(high))
    elif high is not None:
        text = "at most {}".format(number(high))
    elif low is not None:
        text = "at least {}".format(number(low))
    else:
        text = "printed"
    return text + ", stretch" if spec.get("stretch") else text


def table_rows(values, config):
    """One line a row and setting: name, limit, unit, source, least, greatest and a cell a corner."""
    order, groups = [], {}
    for value in values:
        if value.row not in config.specs:
            raise PlotError("row {} is not in the configuration".format(value.row))
        key = (value.row, value.settings)
        if key not in groups:
            order.append(key)
        groups.setdefault(key, []).append(value)

    lines = []
    for row, settings in order:
        group, spec = groups[(row, settings)], config.specs[row]
        row_text = "{} at {}".format(row, setting_text(settings)) if settings else row
        units = {value.unit for value in group}
        if len(units) != 1:
            raise PlotError("row {} has the units {}".format(row_text, sorted(units)))
        note = ""
        cells = {}
        for corner in config.corners:
            here = [value for value in group if value.corner == corner]
            kinds = {(value.sample is not None, value.statistic) for value in here}
            if len(kinds) > 1:
                raise PlotError("row {} mixes samples and single values at {}".format(row_text, corner))
            if not here:
                cells[corner] = ""
            elif here[0].sample is not None:
                cells[corner] = "{} samples".format(len(here))
            elif len(here) == 1:
                cells[corner] = number(here[0].value)
                if here[0].statistic:
                    note = "{} of {} samples".format(here[0].statistic, here[0].count)
            else:
                raise PlotError("row {} has {} values at {}".format(row_text, len(here), corner))
        numbers = [value.value for value in group]
        lines.append({"row": row, "settings": settings, "note": note, "limit": limit_text(spec), "unit": units.pop(),
                      "source": source_of(spec["figure"]), "least": number(min(numbers)),
                      "greatest": number(max(numbers)), "cells": cells})
    return lines


def table_text(lines, corners, label):
    header = ["Row", "Limit", "Unit", "Source", "Least", "Greatest"] + list(corners)
    widths = [22, 11, 7, 9, 7, 7] + [37 // len(corners)] * len(corners)
    text = [
        ".. Generated by {} from the {}.".format(GENERATOR, label),
        ".. Do not edit by hand: run make plots on the run instead.",
        "",
        "Figures of the {}, made by ``signoff run signoff/caepix.toml``.".format(label),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: " + " ".join(str(width) for width in widths),
        "",
    ]
    rows = [header] + [["``{}``".format(line["row"])
                        + (" at {}".format(setting_text(line["settings"])) if line["settings"] else "")
                        + (" ({})".format(line["note"]) if line["note"] else ""),
                        line["limit"], line["unit"], line["source"], line["least"], line["greatest"]]
                       + [line["cells"][corner] for corner in corners] for line in lines]
    for row in rows:
        text.append("   * - " + row[0])
        text += ["     - " + cell if cell else "     -" for cell in row[1:]]
    return "\n".join(text) + "\n"


# -----------------------------------------------------------------------------
# Pulse shape
# -----------------------------------------------------------------------------

def read_pulse(folder):
    """SH around the first 2210 e- photon of the train: seconds from the photon, volts above the baseline."""
    try:
        data = read_columns(folder / "train.dat", ["time", "v(xpix.sh)"])
        photons = read_photons(folder / "photons.txt")
        starts = [index for index, (_, charge) in enumerate(photons) if charge == REFERENCE_E]
        if not starts:
            raise PlotError("{}: no {} e- photon".format(folder / "photons.txt", REFERENCE_E))
        index = starts[0]
        start = photons[index][0]
        stop = start + PULSE_AFTER
        if index > 0 and photons[index - 1][0] > start - BASELINE_FROM:
            raise PlotError("{}: a photon falls within the baseline window".format(folder))
        if index + 1 < len(photons) and photons[index + 1][0] < stop:
            raise PlotError("{}: the next photon falls within the plotted window".format(folder))
        time, sh = data["time"], data["v(xpix.sh)"]
        if time[0] > start - BASELINE_FROM or time[-1] < stop:
            raise PlotError("{}: the run does not cover {:.3g} to {:.3g} s".format(folder, start - BASELINE_FROM, stop))
        base = mean(time, sh, start - BASELINE_FROM, start - BASELINE_TO)
    except MeasureError as error:
        raise PlotError(str(error))
    picked = [(moment - start, value - base) for moment, value in zip(time, sh)
              if start - PULSE_BEFORE <= moment <= stop]
    return [moment for moment, _ in picked], [value for _, value in picked]


# -----------------------------------------------------------------------------
# Noise contributions
# -----------------------------------------------------------------------------

@dataclass
class Noise:
    corner: str
    total: float
    devices: list           # (device, units, total, white, 1/f), largest first


NOISE_TITLE = re.compile(r"noise at the shaper output over the gain, e- rms, corner (\S+)")
NOISE_COLUMNS = ["rank", "device", "units", "total", "white", "1/f"]
NOISE_ROW = re.compile(r"\s*(\d+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)")
NOISE_TOTAL = re.compile(r"\s+all devices\s+(\S+)")
NOISE_LISTED = re.compile(r"contribution_(\d+) = (\S+)")


def read_noise(path):
    """The contributions table that benches/enc_post.py prints."""
    try:
        lines = [line.rstrip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError("cannot read {}: {}".format(path, error))
    if len(lines) < 2:
        raise PlotError("{}: too few lines".format(path))
    title = NOISE_TITLE.fullmatch(lines[0])
    if not title or lines[1].split() != NOISE_COLUMNS:
        raise PlotError("{}: not a noise table".format(path))

    def numbers(fields, line_number):
        try:
            found = [float(field) for field in fields]
        except ValueError:
            raise PlotError("{}:{}: not a number".format(path, line_number))
        if not all(math.isfinite(value) and value >= 0 for value in found):
            raise PlotError("{}:{}: negative or not finite".format(path, line_number))
        return found

    devices, total, listed = [], None, []
    for line_number, line in enumerate(lines[2:], start=3):
        row, whole, contribution = NOISE_ROW.fullmatch(line), NOISE_TOTAL.fullmatch(line), NOISE_LISTED.fullmatch(line)
        if row and total is None and not listed:
            rank = int(row[1])
            device_total, white, flicker = numbers(row.group(4, 5, 6), line_number)
            if rank != len(devices) + 1:
                raise PlotError("{}:{}: rank {} out of order".format(path, line_number, rank))
            if devices and device_total > devices[-1][2]:
                raise PlotError("{}:{}: larger than the rank above".format(path, line_number))
            if abs(math.hypot(white, flicker) - device_total) > 1.5 * ROUNDING_E:
                raise PlotError("{}:{}: white and 1/f do not make the total".format(path, line_number))
            devices.append((row[2], int(row[3]), device_total, white, flicker))
        elif whole and total is None and not listed:
            total = numbers([whole[1]], line_number)[0]
        elif contribution and total is not None:
            if int(contribution[1]) != len(listed) + 1:
                raise PlotError("{}:{}: contribution out of order".format(path, line_number))
            listed.append(numbers([contribution[2]], line_number)[0])
        else:
            raise PlotError("{}:{}: unexpected line '{}'".format(path, line_number, line.strip()))

    if total is None or not devices:
        raise PlotError("{}: no devices or no total".format(path))
    if len(devices) < ENC_DEVICES or len(listed) < ENC_DEVICES:
        raise PlotError("{}: fewer than {} contributions".format(path, ENC_DEVICES))
    if any(abs(figure - device[2]) > 0.6 * ROUNDING_E for figure, device in zip(listed, devices)):
        raise PlotError("{}: the listed contributions differ from the table".format(path))
    if math.sqrt(sum(device[2] ** 2 for device in devices)) > total + ROUNDING_E * math.sqrt(len(devices)):
        raise PlotError("{}: the devices add up to more than the total".format(path))
    return Noise(title[1], total, devices)


def largest_devices(noises, count=ENC_DEVICES):
    """Devices among the count largest at any corner, largest first by their worst corner."""
    worst = {}
    for noise in noises:
        for name, _, total, _, _ in noise.devices[:count]:
            worst[name] = max(worst.get(name, 0.0), total)
    return sorted(worst, key=lambda name: (-worst[name], name))


def device_share(noise, name):
    for device, _, total, _, _ in noise.devices:
        if device == name:
            return total
    raise PlotError("corner {}: {} is not among its listed contributions".format(noise.corner, name))


# -----------------------------------------------------------------------------
# Threshold trim
# -----------------------------------------------------------------------------

@dataclass
class Trim:
    corner: str
    untrimmed: list
    trimmed: list


TRIM_FIGURE = re.compile(r"(untrimmed_e|trimmed_e) = (\S+)")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")


def read_trim_log(path):
    """Threshold at the middle code and after trim, e-, from one sample's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError("cannot read {}: {}".format(path, error))
    found = {}
    for line in lines:
        match = TRIM_FIGURE.fullmatch(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise PlotError("{}: {} is given twice".format(path, match[1]))
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise PlotError("{}: '{}' is not a number".format(path, match[2]))
        if not math.isfinite(found[match[1]]) or found[match[1]] <= 0:
            raise PlotError("{}: {} is not a positive charge".format(path, match[1]))
    if set(found) != {"untrimmed_e", "trimmed_e"}:
        raise PlotError("{}: untrimmed_e or trimmed_e missing".format(path))
    return found["untrimmed_e"], found["trimmed_e"]


def read_trim(folder):
    """Every mismatch sample under a run's trim folder, in sample order."""
    samples = {}
    for child in sorted(Path(folder).glob("*_sample_*")):
        match = SAMPLE_FOLDER.fullmatch(child.name)
        if not match or not child.is_dir():
            raise PlotError("{}: not a sample folder".format(child))
        samples[int(match[2])] = (match[1], read_trim_log(child / "command.log"))
    if len(samples) < 2:
        raise PlotError("{}: fewer than two trim samples".format(folder))
    corners = {corner for corner, _ in samples.values()}
    if len(corners) != 1:
        raise PlotError("{}: samples of several corners {}".format(folder, sorted(corners)))
    ordered = [samples[index][1] for index in sorted(samples)]
    return Trim(corners.pop(), [pair[0] for pair in ordered], [pair[1] for pair in ordered])


def check_trim(trim, values, config):
    """The spreads of the logs against the run's own sigma rows."""
    for figure, thresholds in (("trim.untrimmed_e", trim.untrimmed), ("trim.trimmed_e", trim.trimmed)):
        rows = [value for value in values_of(values, config, figure)
                if value.statistic == "sigma" and value.corner == trim.corner and not value.settings]
        if not rows:
            raise PlotError("values.csv has no sigma of {} at {}".format(figure, trim.corner))
        for row in rows:
            if row.count != len(thresholds):
                raise PlotError("{}: {} samples in values.csv, {} logs".format(row.row, row.count, len(thresholds)))
            if abs(statistics.stdev(thresholds) - row.value) > SIGMA_TOLERANCE_E:
                raise PlotError("{}: the logs give {:.2f} e-, values.csv {:.2f} e-".format(
                    row.row, statistics.stdev(thresholds), row.value))


# -----------------------------------------------------------------------------
# Count rate
# -----------------------------------------------------------------------------

@dataclass
class Rate:
    points: list            # (nin, nout) in Mcps, by input rate
    tau_ns: float


RATE_HEADER = ["nin_mcps", "nout_mcps"]
TAU = re.compile(r"tau_ns = (\S+)")


def read_rate(folder):
    """Mean rates of the rate bench and its fitted dead time."""
    path = Path(folder) / "rate_curve.csv"
    try:
        with open(path, newline="") as handle:
            lines = [fields for fields in csv.reader(handle) if fields]
    except OSError as error:
        raise PlotError("cannot read {}: {}".format(path, error))
    if not lines or [field.strip() for field in lines[0]] != RATE_HEADER:
        raise PlotError("{}: header is not {}".format(path, ",".join(RATE_HEADER)))
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise PlotError("{}:{}: expected two fields".format(path, number))
        try:
            nin, nout = float(fields[0]), float(fields[1])
        except ValueError:
            raise PlotError("{}:{}: not a number".format(path, number))
        if not (math.isfinite(nin) and math.isfinite(nout) and nin > 0 and nout >= 0):
            raise PlotError("{}:{}: rates must be finite, input above 0".format(path, number))
        points.append((nin, nout))
    if len(points) < RATE_POINTS:
        raise PlotError("{}: fewer than {} rates".format(path, RATE_POINTS))

    taus = []
    for name in RATE_LOGS:
        log = Path(folder) / name
        if not log.exists():
            continue
        for line in log.read_text().splitlines():
            match = TAU.fullmatch(line.strip())
            if match:
                try:
                    taus.append(float(match[1]))
                except ValueError:
                    raise PlotError("{}: '{}' is not a number".format(log, match[1]))
    if not taus:
        raise PlotError("{}: no tau_ns line in {}".format(folder, ", ".join(RATE_LOGS)))
    if len(set(taus)) != 1:
        raise PlotError("{}: several values of tau_ns {}".format(folder, sorted(set(taus))))
    if not (math.isfinite(taus[0]) and taus[0] > 0):
        raise PlotError("{}: tau_ns {} is not positive".format(folder, taus[0]))
    return Rate(sorted(points), taus[0])


def rate_at_loss(tau_ns, loss=LOSS):
    """Input rate in Mcps at which NOUT = NIN exp(-NIN tau) loses the given share."""
    return -math.log(1 - loss) / tau_ns * 1e3


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

STYLE = {
    "figure.figsize":    (8.0, 4.2),
    "figure.dpi":        100,
    "savefig.dpi":       100,
    "font.family":       "DejaVu Sans",
    "font.size":         9,
    "axes.titlesize":    10,
    "axes.grid":         True,
    "grid.color":        "#d0d0d0",
    "grid.linewidth":    0.5,
    "lines.linewidth":   1.3,
    "legend.fontsize":   8,
    "legend.framealpha": 1.0,
}

CORNER_COLOURS = {
    "tt":      "#000000",
    "ss_cold": "#1f4e9c",
    "ss_hot":  "#c0392b",
    "ff_cold": "#3aa0c8",
    "ff_hot":  "#e08a1e",
}


def colour(corner):
    if corner not in CORNER_COLOURS:
        raise PlotError("no colour for the corner {}".format(corner))
    return CORNER_COLOURS[corner]


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    matplotlib.style.use("default")
    matplotlib.rcParams.update(STYLE)
    return pyplot, pyplot.figure()


def title(axes, text, source, label):
    axes.set_title("{}\n{}, {}".format(text, SOURCE_TITLES[source], label))


def save(pyplot, fig, path, label):
    fig.tight_layout()
    # Software is left out and no time is stamped, so that a run always gives the same bytes.
    fig.savefig(path, format="png", metadata={"Software": None,
                                              "Comment": "Generated by {} from the {}".format(GENERATOR, label)})
    pyplot.close(fig)


def plot_pulses(pulses, label, path):
    pyplot, fig = new_figure()
    axes = fig.add_subplot()
    for corner, (time, volts) in pulses.items():
        axes.plot([moment * 1e9 for moment in time], [value * 1e3 for value in volts], color=colour(corner), label=corner)
    axes.set_xlabel("time from the photon (ns)")
    axes.set_ylabel("SH above its baseline (mV)")
    axes.set_xlim(-PULSE_BEFORE * 1e9, PULSE_AFTER * 1e9)
    axes.legend(loc="upper right")
    title(axes, "Shaper output for the first {} e- photon of the pixel train".format(REFERENCE_E),
          source_of("pixel.gain_uv_e"), label)
    save(pyplot, fig, path, label)


def plot_noise(noises, limit, label, path):
    pyplot, fig = new_figure()
    axes = fig.add_subplot()
    devices = largest_devices(noises)
    names = ["all devices"] + [name.removeprefix("xpix.") for name in devices]
    width = 0.8 / len(noises)
    for offset, noise in enumerate(noises):
        heights = [noise.total] + [device_share(noise, name) for name in devices]
        places = [index + (offset - (len(noises) - 1) / 2) * width for index in range(len(names))]
        axes.bar(places, heights, width, color=colour(noise.corner), label=noise.corner)
    if limit is not None:
        axes.axhline(limit, color="#808080", linestyle="--", linewidth=1.0)
        axes.text(len(names) - 0.5, limit, "limit {} e- rms".format(number(limit)),
                  ha="right", va="bottom", color="#606060")
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels(names, rotation=15, ha="right")
    axes.set_ylabel("ENC (e- rms)")
    axes.grid(axis="x", visible=False)
    axes.legend(loc="upper right", ncols=len(noises))
    axes.set_ylim(0, 1.3 * max([noise.total for noise in noises] + [limit or 0]))
    title(axes, "ENC and its largest contributions by device (* units of one stack summed)",
          source_of("enc.enc_e"), label)
    save(pyplot, fig, path, label)


def plot_trim(trim, label, path):
    import matplotlib.ticker as ticker
    pyplot, fig = new_figure()
    axes = fig.add_subplot()
    every = trim.untrimmed + trim.trimmed
    low = math.floor(min(every) / TRIM_BIN_E) * TRIM_BIN_E
    high = math.ceil(max(every) / TRIM_BIN_E) * TRIM_BIN_E + TRIM_BIN_E
    bins = list(range(int(low), int(high) + 1, TRIM_BIN_E))
    axes.hist(trim.untrimmed, bins=bins, color="#9bb7d4", edgecolor="#1f4e9c",
              label="code {}: sigma {:.1f} e- rms".format(MIDDLE_CODE, statistics.stdev(trim.untrimmed)))
    axes.hist(trim.trimmed, bins=bins, color="#e9a38f", edgecolor="#c0392b", alpha=0.85,
              label="trimmed: sigma {:.1f} e- rms".format(statistics.stdev(trim.trimmed)))
    axes.axvline(TARGET_E, color="#404040", linestyle="--", linewidth=1.0,
                 label="target {:.0f} e-, half the reference photon".format(TARGET_E))
    axes.set_xlabel("threshold (e-)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axes.legend(loc="upper right")
    title(axes, "Threshold over {} mismatch samples at {}, before and after trim".format(len(trim.trimmed), trim.corner),
          source_of("trim.trimmed_e"), label)
    save(pyplot, fig, path, label)


def plot_rate(rate, label, path):
    pyplot, fig = new_figure()
    axes = fig.add_subplot()
    top = 1.1 * max(nin for nin, _ in rate.points)
    steps = [top * index / 200 for index in range(201)]
    axes.plot(steps, steps, color="#a0a0a0", linestyle=":", label="no loss")
    axes.plot(steps, [nin * math.exp(-nin * rate.tau_ns * 1e-3) for nin in steps], color="#1f4e9c",
              label="NOUT = NIN exp(-NIN tau), tau {:.1f} ns".format(rate.tau_ns))
    axes.plot([nin for nin, _ in rate.points], [nout for _, nout in rate.points], "o", color="#000000",
              markersize=4, label="Poisson trains")
    knee = rate_at_loss(rate.tau_ns)
    axes.plot([knee], [knee * (1 - LOSS)], "D", color="#c0392b", markersize=6,
              label="{:.0f}% loss at {:.3g} Mcps".format(LOSS * 100, knee))
    axes.set_xlim(0, top)
    axes.set_ylim(0, None)
    axes.set_xlabel("input rate NIN (Mcps)")
    axes.set_ylabel("counted rate NOUT (Mcps)")
    axes.legend(loc="upper left")
    title(axes, "Count rate at tt and the half-energy threshold", source_of("rate.rate_mcps"), label)
    save(pyplot, fig, path, label)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def make(run, label, out, config_path=CONFIG, only=tuple(OUTPUTS)):
    """Read every input that the chosen outputs need, then write them; nothing is written on an error."""
    run, out = Path(run), Path(out)
    if not label.strip():
        raise PlotError("a label naming the run is needed")
    unknown = set(only) - set(OUTPUTS)
    if unknown:
        raise PlotError("unknown outputs {}".format(sorted(unknown)))
    config = read_config(config_path)
    values = read_values(run / "values.csv", config.corners)
    writes = []

    if "table" in only:
        text = table_text(table_rows(values, config), config.corners, label)
        writes.append(lambda: (out / OUTPUTS["table"]).write_text(text))

    if "pulse" in only:
        pulses = {corner: read_pulse(run / "pixel" / corner) for corner in config.corners}
        writes.append(lambda: plot_pulses(pulses, label, out / OUTPUTS["pulse"]))

    if "enc" in only:
        noises = []
        for corner in config.corners:
            noise = read_noise(run / "enc" / corner / "post.log")
            if noise.corner != corner:
                raise PlotError("enc/{}/post.log is headed corner {}".format(corner, noise.corner))
            expected = [value for value in values_of(values, config, "enc.enc_e")
                        if value.corner == corner and value.sample is None and not value.statistic
                        and not value.settings]
            if not expected:
                raise PlotError("values.csv has no enc.enc_e at {}".format(corner))
            if any(abs(value.value - noise.total) > ENC_TOLERANCE_E for value in expected):
                raise PlotError("enc/{}/post.log gives {} e-, values.csv {} e-".format(
                    corner, noise.total, expected[0].value))
            noises.append(noise)
        limits = [config.specs[row].get("max") for row in config.specs
                  if config.specs[row]["figure"] == "enc.enc_e" and not config.specs[row].get("stretch")]
        writes.append(lambda: plot_noise(noises, min(limits) if limits else None, label, out / OUTPUTS["enc"]))

    if "trim" in only:
        trim = read_trim(run / "trim")
        check_trim(trim, values, config)
        writes.append(lambda: plot_trim(trim, label, out / OUTPUTS["trim"]))

    if "rate" in only:
        rate = read_rate(run / "rate" / "tt")
        writes.append(lambda: plot_rate(rate, label, out / OUTPUTS["rate"]))

    out.mkdir(parents=True, exist_ok=True)
    for write in writes:
        write()
    return [out / OUTPUTS[name] for name in OUTPUTS if name in only]


def main():
    parser = argparse.ArgumentParser(description="datasheet plots and results table from a sign-off run")
    parser.add_argument("run", help="folder that signoff run leaves, build/signoff/caepix/spec")
    parser.add_argument("--label", required=True, help="name of the run, printed on every output")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--only", default=",".join(OUTPUTS),
                        help="comma-separated subset of {}".format(",".join(OUTPUTS)))
    args = parser.parse_args()
    try:
        written = make(args.run, args.label, args.out, args.config, tuple(args.only.split(",")))
    except PlotError as error:
        sys.exit("plots.py: {}".format(error))
    for path in written:
        print("wrote {}".format(path))


if __name__ == "__main__":
    main()
