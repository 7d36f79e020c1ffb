"""Desensitisation of the small tone by the blocker, transistors"""

import sys

import numpy as np

from measure import MeasureError, compression, ngspice, post, tones
from model import blocker

NAMES = ["v(emf_p)", "v(emf_n)", "v(out_p)", "v(out_n)", "v(xdut.gate_p)", "v(xdut.source_p)"]

# settled window at the end of each run, s
SETTLED = 20e-9

# a settled window whose halves differ by more than this is not settled, dB
DRIFT_DB = 0.05


def settled_gain(path, direction=blocker.DIRECTIONS["low"]):
    """Gain of the small tone over the last SETTLED seconds of a run, the blocker's peak EMF and
    the largest gate-source swing of the p side about its mean."""
    fitted = direction.fitted
    time, vectors = ngspice.read_table(path, NAMES)
    emf = vectors["v(emf_p)"] - vectors["v(emf_n)"]
    output = vectors["v(out_p)"] - vectors["v(out_n)"]
    stop = time[-1]
    start = stop - SETTLED
    gain = blocker.signal_gain_db(time, emf, output, start, stop, fitted)
    first = blocker.signal_gain_db(time, emf, output, start, start + SETTLED / 2, fitted)
    last = blocker.signal_gain_db(time, emf, output, start + SETTLED / 2, stop, fitted)
    if abs(last - first) > DRIFT_DB:
        raise MeasureError(f"{path.name}: the gain moves {last - first:+.3f} dB over the settled window, "
                           f"more than {DRIFT_DB} dB")
    source = tones.fit_tones(time, emf, fitted, start, stop)
    inside = time >= start
    swing = vectors["v(xdut.gate_p)"][inside] - vectors["v(xdut.source_p)"][inside]
    return gain, source.amplitudes[1], float(np.max(np.abs(swing - swing.mean())))


def main():
    direction = blocker.direction_of(sys.argv[1:])
    folder = post.folder()
    blocked, blocker_emf, swing = settled_gain(folder / "spot_blocked.txt", direction)
    clear, clear_emf, _ = settled_gain(folder / "spot_clear.txt", direction)
    if clear_emf > 1e-6:
        raise MeasureError(f"the run without a blocker carries {clear_emf:.3g} V of it")
    blocker_dbm = compression.available_dbm(blocker_emf)
    print(f"blocker_spot: in the {direction.label}, {blocker_dbm:.2f} dBm of blocker drops the small tone's gain "
          f"from {clear:.3f} dB to {blocked:.3f} dB")
    print(f"blocker_dbm = {blocker_dbm:.3f}")
    print(f"gain_clear_db = {clear:.4f}")
    print(f"gain_blocked_db = {blocked:.4f}")
    print(f"desense_db = {clear - blocked:.4f}")
    print(f"gate_source_peak_v = {swing:.4f}")


if __name__ == "__main__":
    post.run(main, "blocker_spot")
