import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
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


def gains(vtunes, frequencies):
    """Step gains in Hz/V, signed so that the code's overall direction is positive, and that direction."""
    vtunes, frequencies = np.asarray(vtunes, dtype=float), np.asarray(frequencies, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != frequencies.shape or len(vtunes) < 2:
        raise ValueError("VTUNE and frequency must be one-dimensional, of equal length and at least two long")
    if np.any(np.diff(vtunes) <= 0):
        raise ValueError("VTUNE must increase")
    direction = np.sign(frequencies[-1] - frequencies[0])
    if direction == 0:
        raise ValueError("the carrier ends where it starts")
    return direction * np.diff(frequencies) / np.diff(vtunes), int(direction)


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
        step, direction = gains(VTUNES, found)
        print(f"code {code} gains: " + " ".join(f"{value / 1e6:.0f}" for value in step) + " MHz/V")
        print(f"gain_min_{code}_mhz_per_v = {step.min() / 1e6:.1f}")
        print(f"gain_max_{code}_mhz_per_v = {step.max() / 1e6:.1f}")
        print(f"gain_sign_{code} = {direction}")
        least = min(least, step.min())
        spread = max(spread, step.max() / step.min() if step.min() > 0 else np.inf)
    print(f"gain_min_mhz_per_v = {least / 1e6:.1f}")
    print(f"gain_spread = {spread:.2f}")
    # residual beside the figures: the carrier between the halves of the window
    print(f"f_drift_ppm = {drift * 1e6:.0f}")


if __name__ == "__main__":
    main()
