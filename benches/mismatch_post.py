import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, frequency, envelope

WINDOW = (28e-9, 40e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "mismatch.txt", ["time", "v(tp)", "v(tn)"])
    time = wave["time"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])

    # single-ended swings about their own mean
    swing = []
    for name in ("v(tp)", "v(tn)"):
        value = wave[name][inside]
        swing.append(float(np.mean(envelope(time[inside], value - np.mean(value))[1])))
    imbalance = 2 * (swing[0] - swing[1]) / (swing[0] + swing[1])
    print(f"f_mhz = {frequency(time, wave['v(tp)'] - wave['v(tn)'], *WINDOW) / 1e6:.3f}")
    print(f"imbalance_pct = {imbalance * 100:.3f}")


if __name__ == "__main__":
    main()
