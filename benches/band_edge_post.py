import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from analysis.measure import read_wrdata, frequency, envelope
from tuning_post import HALVES, WINDOW


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "band_edge.txt", ["time", "v(tp)", "v(tn)"])
    time, tank = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    first, second = (frequency(time, tank, *half) for half in HALVES)
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    _, amplitude = envelope(time[window], tank[window])
    print(f"f_low_ghz = {frequency(time, tank, *WINDOW) / 1e9:.4f}")
    print(f"vdiff_mv = {amplitude.mean() * 1e3:.1f}")
    print(f"f_drift_ppm = {abs(second - first) / first * 1e6:.0f}")


if __name__ == "__main__":
    main()
