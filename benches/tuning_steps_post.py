import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.gain import tuning_gain
from analysis.measure import read_wrdata, frequency

CODES = (0, 7)
VTUNES = tuple(round(0.2 + 0.1 * step, 1) for step in range(15))
WINDOW = (22e-9, 32e-9)
HALVES = ((22e-9, 27e-9), (27e-9, 32e-9))


def carrier(path):
    wave = read_wrdata(path, ["time", "v(tp)", "v(tn)"])
    time, tank = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    first, second = (frequency(time, tank, *half) for half in HALVES)
    return frequency(time, tank, *WINDOW), (second - first) / first


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    least, spread, drift = np.inf, 0.0, 0.0
    for code in CODES:
        found = []
        for vtune in VTUNES:
            f, residual = carrier(folder / f"steps_{code}_{vtune}.txt")
            found.append(f)
            drift = max(drift, abs(residual))
            print(f"code {code} vtune {vtune}: {f / 1e9:.4f} GHz, drift {residual * 1e6:+.0f} ppm")
        steps = np.diff(found) / np.diff(VTUNES)
        low, ratio, _ = tuning_gain(VTUNES, found)
        print(f"code {code} gains: " + " ".join(f"{value / 1e6:.0f}" for value in steps) + " MHz/V")
        print(f"gain_min_{code}_mhz_per_v = {low / 1e6:.1f}")
        print(f"gain_max_{code}_mhz_per_v = {np.max(np.abs(steps)) / 1e6:.1f}")
        least, spread = min(least, low), max(spread, ratio)
    print(f"gain_min_mhz_per_v = {least / 1e6:.1f}")
    print(f"gain_spread = {spread:.2f}")
    # residual beside the figures: the carrier between the halves of the window
    print(f"f_drift_ppm = {drift * 1e6:.0f}")


if __name__ == "__main__":
    main()
