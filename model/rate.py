# =============================================================================
# rate.py              Poisson trains, photon sources, hit count and fit
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from trim import EDGE, ELECTRON, WIDTH  # noqa: E402

TICK = 1e-12                # time grid of the PWL source
START = 1e-6                # first possible arrival of a train
RESIDUAL_BOUND = 0.05       # largest relative residual of an accepted fit
PAIRS_PER_LINE = 4


class FitError(ValueError):
    pass


def samples(values, name):
    """One-dimensional, non-empty and finite array of floats."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("{} is empty or not a list of numbers".format(name))
    if not np.all(np.isfinite(array)):
        raise ValueError("{} holds NaN or infinity".format(name))
    return array


def positive(value, name):
    if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
        raise ValueError("{} must be a positive number, not {!r}".format(name, value))
    return float(value)


# -----------------------------------------------------------------------------
# Poisson train
# -----------------------------------------------------------------------------

def poisson_train(rate_hz, duration_s, seed, start_s=START):
    """Arrival times of a Poisson train from start_s to start_s + duration_s."""
    rate_hz = positive(rate_hz, "rate")
    duration_s = positive(duration_s, "duration")
    start_s = positive(start_s, "start")
    if not isinstance(seed, (int, np.integer)) or isinstance(seed, bool):
        raise ValueError("seed must be an integer, not {!r}".format(seed))

    generator = np.random.default_rng(seed)
    expected = rate_hz * duration_s
    chunk = int(expected + 6 * math.sqrt(expected)) + 16
    gaps = generator.exponential(1 / rate_hz, chunk)
    while gaps.sum() <= duration_s:
        gaps = np.concatenate([gaps, generator.exponential(1 / rate_hz, chunk)])
    arrivals = np.cumsum(gaps)
    return start_s + arrivals[arrivals < duration_s]


# -----------------------------------------------------------------------------
# Photon current source
# -----------------------------------------------------------------------------

def ticks(value, name):
    count = round(value / TICK)
    if count <= 0 or abs(count * TICK - value) > 1e-6 * TICK:
        raise ValueError("{} of {} s is not a whole number of {} s ticks".format(name, value, TICK))
    return count


def photon_current(times, charge_e, edge=EDGE, width=WIDTH):
    """Time grid in ticks and summed current of one trapezoid per photon.

    Each photon rises over edge, stays flat for width and falls over edge,
    with the height that gives it exactly charge_e electrons. Arrivals are
    rounded to the tick. The grid holds every corner of every trapezoid, so
    linear interpolation between its points is the exact sum of overlapping
    photons.
    """
    times = samples(times, "photon times")
    charge_e = positive(charge_e, "photon charge")
    if np.any(times < 0):
        raise ValueError("photon times must not be negative")

    rise, top = ticks(edge, "edge"), ticks(width, "width")
    shape = np.array([0, rise, rise + top, 2 * rise + top], dtype=np.int64)
    height = charge_e * ELECTRON / (width + edge)
    corners = np.rint(times / TICK).astype(np.int64)[:, None] + shape
    grid = np.unique(corners)

    current = np.zeros(grid.size)
    levels = np.array([0.0, height, height, 0.0])
    first = np.searchsorted(grid, corners[:, 0])
    last = np.searchsorted(grid, corners[:, 3])
    for photon, low, high in zip(corners, first, last):
        current[low:high + 1] += np.interp(grid[low:high + 1], photon, levels)

    if grid[0] > 0:
        grid = np.concatenate([[0], grid])
        current = np.concatenate([[0.0], current])
    return grid, current


def pwl_source(times, charge_e, name="Itrain", plus="0", minus="IN"):
    """ngspice current source of a photon train, with continuation lines."""
    grid, current = photon_current(times, charge_e)
    pairs = ["{:d}e-12 {:.9e}".format(tick, amps) if amps else "{:d}e-12 0".format(tick)
             for tick, amps in zip(grid.tolist(), current.tolist())]
    lines = ["{} {} {} pwl(".format(name, plus, minus)]
    for index in range(0, len(pairs), PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[index:index + PAIRS_PER_LINE]))
    lines[-1] += " )"
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Hit count
# -----------------------------------------------------------------------------

def count_hits(time, hit, level, band):
    """Rising crossings of level in a sampled waveform.

    A hit counts when the signal passes level + band from below, and the
    next one only after it has fallen below level - band. A waveform that
    starts at or above level starts high and is not counted.
    """
    time = samples(time, "time")
    hit = samples(hit, "waveform")
    if time.size != hit.size:
        raise ValueError("{} times and {} waveform values".format(time.size, hit.size))
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase over two samples or more")
    level = float(samples([level], "level")[0])
    band = positive(band, "band")

    count = 0
    high = hit[0] >= level
    for value in hit:
        if not high and value > level + band:
            count += 1
            high = True
        elif high and value < level - band:
            high = False
    return count


# -----------------------------------------------------------------------------
# Dead-time fit
# -----------------------------------------------------------------------------

def rate_pairs(nin, nout):
    nin = samples(nin, "input rates")
    nout = samples(nout, "output rates")
    if nin.size != nout.size:
        raise ValueError("{} input rates and {} output rates".format(nin.size, nout.size))
    if nin.size < 3:
        raise ValueError("a fit needs three rates or more, not {}".format(nin.size))
    if np.any(nin <= 0) or np.any(nout <= 0):
        raise ValueError("rates must be positive")
    return nin, nout


def fit_paralyzable(nin, nout, iterations=100):
    """Least-squares tau of NOUT = NIN exp(-NIN tau), and the largest relative residual."""
    nin, nout = rate_pairs(nin, nout)

    def misfit(tau):
        return np.sum((nout - nin * np.exp(-nin * tau)) ** 2)

    # Gauss-Newton from the fit of the logarithm, halving any step that
    # raises the sum of squares
    tau = -np.sum(nin * np.log(nout / nin)) / np.sum(nin ** 2)
    for _ in range(iterations):
        model = nin * np.exp(-nin * tau)
        slope = -nin * model
        step = np.sum(slope * (nout - model)) / np.sum(slope ** 2)
        while misfit(tau + step) > misfit(tau) and abs(step) > 1e-15 * abs(tau):
            step /= 2
        tau += step
        if abs(step) <= 1e-12 * abs(tau):
            break
    else:
        raise FitError("the dead-time fit did not converge in {} steps".format(iterations))
    if tau <= 0:
        raise FitError("no count loss: fitted dead time {:.3e} s".format(tau))

    model = nin * np.exp(-nin * tau)
    return float(tau), float(np.max(np.abs(nout / model - 1)))


def paralyzable_tau(nin, nout, bound=RESIDUAL_BOUND):
    """Dead time and largest relative residual of a fit whose residual stays within bound."""
    tau, residual = fit_paralyzable(nin, nout)
    if residual > bound:
        raise FitError("the counts are not paralyzable: largest residual {:.1%} against {:.1%}"
                       .format(residual, bound))
    return tau, residual


def rate_at_loss(tau, loss=0.1):
    """Input rate at which NOUT/NIN = 1 - loss for a paralyzable dead time tau."""
    tau = positive(tau, "dead time")
    loss = positive(loss, "loss")
    if loss >= 1:
        raise ValueError("loss must lie below 1, not {}".format(loss))
    return -math.log1p(-loss) / tau
