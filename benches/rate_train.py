#!/usr/bin/env python3
# =============================================================================
# rate_train.py        Poisson train through the whole pixel
# =============================================================================

import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from model import rate  # noqa: E402
from measure import MeasureError, command_environment, read_columns  # noqa: E402

RATE_HZ = 3e6               # 12 to 28% loss for a dead time of 45 to 110 ns
DURATION = 40e-6
SEED = 1
STEP = 1e-9                 # HIT edges within 0.1 ns of a run at 0.2 ns, in a third of the time
TRAIN_START = 1e-6          # after the calibration runs, which stop at trim.INJECT_AT + trim.WATCH
TRAIN_END = 0.5e-6          # run on after the last photon so that its pulse ends
BAND = 0.1                  # hysteresis of the hit count, share of the supply

TrainResult = namedtuple("TrainResult", "photons hits loss threshold_v")


class RateError(RuntimeError):
    pass


def run_train(folder, header, netlist, pdk, vdd, rate_hz=RATE_HZ, duration_s=DURATION, seed=SEED, step=STEP):
    """Photons, hits and count loss of one Poisson train of 2210 e- photons at the half-energy threshold."""
    folder = Path(folder)
    times = rate.poisson_train(rate_hz, duration_s, seed, start_s=TRAIN_START)
    if times.size == 0:
        raise RateError("the train holds no photons")
    stop = times[-1] + TRAIN_END
    source = rate.pwl_source(times, trim.REFERENCE_E, name="Itrain")
    (folder / "photons.txt").write_text("".join("{:.12e} {}\n".format(moment, trim.REFERENCE_E) for moment in times))

    deck = folder / "rate_train.sp"
    deck.write_text(trim.deck_text(header, netlist, pdk, title="Caepix Poisson train", sources=[source]))
    data = folder / "train.dat"
    if data.exists():
        data.unlink()

    try:
        session = trim.Session(deck, folder)
        try:
            session.send(["save v(hit) v(xpix.sh)", "set wr_singlescale", "set wr_vecnames"])
            pixel = trim.Pixel(session, vdd)
            pixel.set_code(trim.MIDDLE_CODE)

            # The discriminator loads SH differently on either side of its
            # threshold, so the peak is taken again with VTH at half a first peak.
            base, height = pixel.peak()
            pixel.set_threshold(base + height / 2)
            base, height = pixel.peak()
            threshold = base + height / 2
            pixel.set_threshold(threshold)

            session.send([pixel.inject(0), "tran {} {:.6e}".format(step, stop), "wrdata train.dat v(hit)"])
        finally:
            session.close()
    except (trim.TrimError, OSError, subprocess.SubprocessError) as error:
        raise RateError("ngspice: {}".format(error))

    hits = train_hits(data, stop, vdd)
    return TrainResult(int(times.size), hits, 1 - hits / times.size, threshold)


def train_hits(path, stop, vdd):
    """Hits on HIT in a wrdata file of the train, which must run to stop."""
    try:
        wave = read_columns(path, ["time", "v(hit)"])
    except MeasureError as error:
        raise RateError(str(error))
    time, hit = wave["time"], wave["v(hit)"]
    if time[-1] < stop * (1 - 1e-6):
        raise RateError("the run stopped at {:.4e} s, before {:.4e} s".format(time[-1], stop))
    if hit[0] > vdd / 2:
        raise RateError("HIT is high before the first photon")

    hits = rate.count_hits(time, hit, vdd / 2, BAND * vdd)
    if hits == 0:
        raise RateError("no hits in {}".format(path))
    return hits


def main():
    environment = command_environment("rate_train.py")
    try:
        result = run_train(environment.folder, environment.header, environment.netlist, environment.pdk,
                           environment.vdd)
    except (RateError, ValueError) as error:
        sys.exit("rate_train.py: {}".format(error))

    print("input_rate_mcps = {:.3f}".format(RATE_HZ / 1e6))
    print("seed = {}".format(SEED))
    print("vth_v = {:.6f}".format(result.threshold_v))
    print("photons = {}".format(result.photons))
    print("hits = {}".format(result.hits))
    print("loss_pct = {:.2f}".format(100 * result.loss))


if __name__ == "__main__":
    main()
