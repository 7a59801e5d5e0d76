# =============================================================================
# measure.py           edges, pulses and counts from waveforms
# =============================================================================

import collections
import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveform input
# -----------------------------------------------------------------------------

def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read {}: {}".format(path, error))
    if len(lines) < 3:
        raise MeasureError("{}: too few lines".format(path))

    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError("{}: no column {} in {}".format(path, name, header))
        columns[name] = header.index(name.lower())

    data = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError("{}:{}: {} fields, expected {}".format(path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("{}:{}: not a number".format(path, number))
        if any(math.isnan(value) for value in values):
            raise MeasureError("{}:{}: nan".format(path, number))
        for name, index in columns.items():
            data[name].append(values[index])

    time = data[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("{}: time does not increase".format(path))
    return data


def read_photons(path):
    """Photon list: one 'time charge' line each, in order of time."""
    photons = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 2:
                    raise MeasureError("{}:{}: expected time and charge".format(path, number))
                try:
                    photons.append((float(fields[0]), float(fields[1])))
                except ValueError:
                    raise MeasureError("{}:{}: not a number".format(path, number))
    except OSError as error:
        raise MeasureError("cannot read {}: {}".format(path, error))
    if not photons:
        raise MeasureError("{}: no photons".format(path))
    if any(later[0] <= earlier[0] for earlier, later in zip(photons, photons[1:])):
        raise MeasureError("{}: photon times do not increase".format(path))
    return photons


# -----------------------------------------------------------------------------
# Edges and pulses
# -----------------------------------------------------------------------------

def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level, by linear interpolation."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform of {} times and {} values".format(len(time), len(values)))
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def pulses(time, values, level):
    """(rise, fall) pairs of the pulses above level; a pulse still high at the end has fall None."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    if values[0] >= level:
        raise MeasureError("waveform starts above {}".format(level))
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        found.append((rise, later[0] if later else None))
    return found


# -----------------------------------------------------------------------------
# Counting
# -----------------------------------------------------------------------------

def expected_hits(charge, threshold):
    return 1 if charge > threshold else 0


def miscounts(rises, photons, threshold, start, end):
    """Sum over photon windows of |hits counted - hits expected|, plus every hit outside them.

    Photon i's window runs from its time to the next photon's time (the last
    one to end). Hits before the first photon, from start, are all counted as
    misses, so that a missed photon and a false hit never cancel.
    """
    if not photons:
        raise MeasureError("no photons")
    if not start <= photons[0][0] or not photons[-1][0] < end:
        raise MeasureError("photons outside the run")
    bounds = [photon[0] for photon in photons] + [end]
    total = sum(1 for rise in rises if start <= rise < bounds[0])
    for index, (_, charge) in enumerate(photons):
        counted = sum(1 for rise in rises if bounds[index] <= rise < bounds[index + 1])
        total += abs(counted - expected_hits(charge, threshold))
    return total


def time_over_threshold(found, photon_time, window):
    """Width of the first pulse that rises within window of a photon."""
    for rise, fall in found:
        if photon_time <= rise < photon_time + window:
            if fall is None:
                raise MeasureError("pulse at {:.3e} s never falls".format(rise))
            return fall - rise
    raise MeasureError("no pulse within {:.3e} s of the photon at {:.3e} s".format(window, photon_time))


# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

def window(time, values, start, stop):
    picked = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise MeasureError("no samples from {:.3e} to {:.3e} s".format(start, stop))
    return picked


def mean(time, values, start, stop):
    picked = window(time, values, start, stop)
    return sum(picked) / len(picked)


def peak(time, values, start, stop):
    """Largest value and its time within a window."""
    best = None
    for moment, value in zip(time, values):
        if start <= moment <= stop and (best is None or value > best[1]):
            best = (moment, value)
    if best is None:
        raise MeasureError("no samples from {:.3e} to {:.3e} s".format(start, stop))
    return best


def recovery_time(time, values, base, start, stop):
    """Time from the largest excursion from base until it has fallen to 1/e of itself."""
    picked = [(moment, value - base) for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise MeasureError("no samples from {:.3e} to {:.3e} s".format(start, stop))
    index = max(range(len(picked)), key=lambda k: abs(picked[k][1]))
    extreme_time, extreme = picked[index]
    if extreme == 0:
        raise MeasureError("no excursion from {:.3e} to {:.3e} s".format(start, stop))
    target = abs(extreme) / math.e
    for (before_time, before), (after_time, after) in zip(picked[index:], picked[index + 1:]):
        if abs(after) <= target:
            share = (abs(before) - target) / (abs(before) - abs(after))
            return before_time + share * (after_time - before_time) - extreme_time
    raise MeasureError("no recovery to 1/e by {:.3e} s".format(stop))


def largest_deviation(time, values, base, start, stop):
    """Signed deviation from base of largest magnitude within a window."""
    picked = window(time, values, start, stop)
    return max((value - base for value in picked), key=abs)


# -----------------------------------------------------------------------------
# Response to one photon
# -----------------------------------------------------------------------------

def photon_response(time, values, start, quiet=100e-9, span=500e-9):
    """Baseline before a photon at start, and the time and height of its peak."""
    base = mean(time, values, start - quiet, start - 5e-9)
    peak_time, top = peak(time, values, start, start + span)
    if top <= base:
        raise MeasureError("no pulse after the photon at {:.3e} s".format(start))
    return base, peak_time, top - base


def tail(time, values, start, delay, watch):
    """Residual and dip after one photon, each as a share of its peak.

    The residual is the signed deviation of largest magnitude from delay
    after the peak to the end of the run. The dip is the depth below the
    baseline of the lowest point after the peak, or 0. The run must last at
    least watch after the photon.
    """
    if time[-1] < start + watch:
        raise MeasureError("run ends {:.3e} s after the photon, less than {:.3e} s".format(time[-1] - start, watch))
    base, peak_time, height = photon_response(time, values, start)
    residual = largest_deviation(time, values, base, peak_time + delay, time[-1])
    lowest = min(window(time, values, peak_time, time[-1])) - base
    return residual / height, max(0.0, -lowest) / height, height


# -----------------------------------------------------------------------------
# Linearity
# -----------------------------------------------------------------------------

def read_table(path, names):
    """Whitespace table with a header line naming its columns."""
    data = read_columns(path, names)
    return [tuple(data[name][index] for name in names) for index in range(len(data[names[0]]))]


def inl_percent(points):
    """Largest deviation from the least-squares line, as a share of the largest peak."""
    if len(points) < 3:
        raise MeasureError("{} points are too few for a line".format(len(points)))
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasureError("every point has the same charge")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    full = max(y for _, y in points)
    if slope <= 0 or full <= 0:
        raise MeasureError("peaks do not grow with charge")
    return 100 * max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in points) / full


# -----------------------------------------------------------------------------
# Post-processing scripts
# -----------------------------------------------------------------------------

def print_figures(script, figures):
    """Print figures(SIGNOFF_DIR) as 'name = value' lines, or exit with the script's name."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("{}: SIGNOFF_DIR is not set".format(script))
    try:
        result = figures(Path(folder))
    except MeasureError as error:
        sys.exit("{}: {}".format(script, error))
    for name, value in result.items():
        print("{} = {:.6g}".format(name, value))



CommandEnvironment = collections.namedtuple("CommandEnvironment", "folder header netlist pdk vdd")


def command_environment(script):
    """Run folder, header, netlist, PDK root and supply of a command bench, or exit."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("{}: {} not set".format(script, ", ".join(missing)))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit("{}: SIGNOFF_VDD is not a number".format(script))
    return CommandEnvironment(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                              os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"], vdd)
