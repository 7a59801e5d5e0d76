#!/usr/bin/env python3
# =============================================================================
# count_rate.py        count rate of the model under Poisson trains
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rate_train                   # noqa: E402
from measure import command_environment  # noqa: E402
from model import rate, runner      # noqa: E402

PROBE_MCPS = [2, 0.2, 0.02]         # first trains, until one loses less than half its photons
PROBE_PHOTONS = 1500
LOADS = [0.02, 0.04, 0.07, 0.1, 0.15, 0.25]  # NIN tau of the fitted trains, 2 to 22% loss
PHOTONS = 3000                      # expected photons a fitted train
LONGEST = 4e-3                      # longest train, which caps the photons of a slow one
SEED = 11
STEP = 5e-9                         # within one count of 2 ns at 1 and 4 Mcps, in 40% of the time
BAND = 0.1                          # hysteresis of the hit count, share of the supply


def model_hits(folder, card, osdi, vth, vdd, times, stop, name):
    """Hits of the model for a photon train, counted from its HIT output."""
    deck = folder / (name + ".sp")
    deck.write_text(runner.model_deck(card, osdi, [rate.pwl_source(times, runner.REFERENCE_E)], [
        "save v(hit)",
        "tran {} {}".format(STEP, stop),
        "wrdata {}.dat v(hit)".format(name),
    ], vth=vth))
    runner.run_ngspice(deck, folder)
    try:
        table = np.loadtxt(folder / (name + ".dat"), skiprows=1)
    except (OSError, ValueError) as error:
        raise runner.ModelError("{}: {}".format(name, error))
    if table.ndim != 2 or table.shape[1] < 2 or table[-1, 0] < 0.99 * stop:
        raise runner.ModelError("{}: HIT waveform is missing or short".format(name))
    hits = rate.count_hits(table[:, 0], table[:, 1], vdd / 2, BAND * vdd)

    # a long train leaves tens of megabytes of waveform
    (folder / (name + ".dat")).unlink()
    return hits


def first_dead_time(photons, hits, duration):
    """Paralyzable dead time from one train, -ln(NOUT/NIN)/NIN."""
    if photons <= 0 or not 0 < hits < photons:
        raise runner.ModelError("a first train of {} photons gave {} hits".format(photons, hits))
    nin = photons / duration
    return -np.log(hits / photons) / nin


def fitted_dead_time(train):
    """Dead time and fit residual of the model, and the fitted (NIN, NOUT) pairs.

    train(rate_hz, duration, seed, name) gives the photons and hits of one
    Poisson train. The fitted rates sit around the 10% loss point of a first
    estimate, where the baseline that sinks under rate still leaves the count
    paralyzable.
    """
    for mcps in PROBE_MCPS:
        duration = PROBE_PHOTONS / (mcps * 1e6)
        photons, hits = train(mcps * 1e6, duration, SEED, "probe")
        print("probe {:.2f} Mcps: {:5d} photons, {:5d} hits".format(mcps, photons, hits))
        if hits > photons / 2:
            break
    first_tau = first_dead_time(photons, hits, duration)
    print("first dead time {:.1f} ns".format(first_tau * 1e9))

    rows = []
    for index, load in enumerate(LOADS):
        rate_hz = load / first_tau
        duration = min(PHOTONS / rate_hz, LONGEST)
        photons, hits = train(rate_hz, duration, SEED + 1 + index, "train_{}".format(index))
        rows.append((photons / duration, hits / duration))
        print("train {:5.2f} Mcps: {:5d} photons, {:5d} hits".format(rate_hz / 1e6, photons, hits))
    nin, nout = (np.array(column) for column in zip(*rows))
    tau, residual = rate.paralyzable_tau(nin, nout)
    return tau, residual, nin, nout


def main():
    environment = command_environment("count_rate.py")
    folder, vdd = environment.folder, environment.vdd
    try:
        _, _, _, card, osdi = runner.fitted_model(folder, environment.header, environment.netlist, environment.pdk)
        base, peak = runner.model_peak(folder, card, osdi)
        vth = base + peak / 2

        def model_train(rate_hz, duration, seed, name):
            times = rate.poisson_train(rate_hz, duration, seed)
            return len(times), model_hits(folder, card, osdi, vth, vdd, times, rate.START + duration + 1e-6, name)

        tau, residual, nin, nout = fitted_dead_time(model_train)

        # one short train through the transistors and the model alike
        train = rate_train.run_train(folder, environment.header, environment.netlist, environment.pdk, vdd)
        times = rate.poisson_train(rate_train.RATE_HZ, rate_train.DURATION, rate_train.SEED,
                                   start_s=rate_train.TRAIN_START)
        model_train_hits = model_hits(folder, card, osdi, vth, vdd, times, times[-1] + rate_train.TRAIN_END,
                                      "train_transistor_copy")
    except (runner.ModelError, rate.FitError, rate_train.RateError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        sys.exit("count_rate.py: {}".format(error))
    with open(folder / "rate_curve.csv", "w") as handle:
        handle.write("nin_mcps,nout_mcps\n")
        for measured_in, measured_out in zip(nin, nout):
            handle.write("{:.6f},{:.6f}\n".format(measured_in / 1e6, measured_out / 1e6))
    print("model_vth_v = {:.6f}".format(vth))
    print("fit_residual_pct = {:.2f}".format(residual * 100))
    print("tau_ns = {:.2f}".format(tau * 1e9))
    print("rate_mcps = {:.4f}".format(rate.rate_at_loss(tau) / 1e6))

    model_loss = 1 - model_train_hits / train.photons
    print("train_photons = {}".format(train.photons))
    print("train_hits_transistor = {}".format(train.hits))
    print("train_hits_model = {}".format(model_train_hits))
    print("train_loss_transistor_pct = {:.2f}".format(train.loss * 100))
    print("train_loss_model_pct = {:.2f}".format(model_loss * 100))
    print("train_loss_gap_pct = {:.2f}".format((model_loss - train.loss) * 100))


if __name__ == "__main__":
    main()
