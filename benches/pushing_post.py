import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, frequency, average

VTUNES = (0.2, 0.9, 1.6)
WINDOW = (22e-9, 32e-9)
HALVES = ((22e-9, 27e-9), (27e-9, 32e-9))


def point(path):
    wave = read_wrdata(path, ["time", "v(tp)", "v(tn)", "v(vdd)"])
    time, tank = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    first, second = (frequency(time, tank, *half) for half in HALVES)
    return {"f": frequency(time, tank, *WINDOW), "vdd": average(time, wave["v(vdd)"], *WINDOW),
            "drift": (second - first) / first}


def pushing(low, high):
    """Carrier change per volt of VDD between two runs, in Hz/V."""
    step = high["vdd"] - low["vdd"]
    if not step > 1e-3:
        raise ValueError(f"VDD steps by {step * 1e3:.2f} mV between the runs, at least 1 mV upwards expected")
    return (high["f"] - low["f"]) / step


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst, drift = 0.0, 0.0
    for vtune in VTUNES:
        low, high = (point(folder / f"pushing_{vtune}_{side}.txt") for side in ("low", "high"))
        figure = pushing(low, high) / 1e6
        drift = max(drift, abs(low["drift"]), abs(high["drift"]))
        worst = max(worst, abs(figure))
        name = str(vtune).replace(".", "p")
        print(f"vtune {vtune}: {low['f'] / 1e9:.4f} GHz at {low['vdd']:.3f} V, {high['f'] / 1e9:.4f} GHz at "
              f"{high['vdd']:.3f} V, {figure:+.1f} MHz/V")
        print(f"f_{name}_ghz = {(low['f'] + high['f']) / 2e9:.4f}")
        print(f"pushing_{name}_mhz_per_v = {figure:.1f}")
    print(f"pushing_max_mhz_per_v = {worst:.1f}")
    # residual beside the figures: the carrier between the halves of the window
    print(f"f_drift_ppm = {drift * 1e6:.0f}")


if __name__ == "__main__":
    main()
