import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, envelope

WINDOW = 10e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "startup.txt", ["time", "v(tp)", "v(tn)", "v(pwr)"])
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    t_pwr = crossings(time, wave["v(pwr)"], float(np.max(wave["v(pwr)"])) / 2, "rise")
    if not len(t_pwr):
        raise ValueError("PWR never rises")
    t_env, a_env = envelope(time, tank)
    steady = t_env >= t_env[-1] - WINDOW
    final = float(np.mean(a_env[steady]))
    above = t_env[a_env >= 0.5 * final]
    print(f"vdiff_pk_mv = {final * 1e3:.1f}")
    print(f"t_half_ns = {(above[0] - t_pwr[0]) * 1e9:.2f}")


if __name__ == "__main__":
    main()
