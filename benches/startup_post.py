import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, envelope, settle_time, average

FINAL = 10e-9
COLUMNS = ["time", "v(tp)", "v(tn)", "v(pwr)", "i(vpin_vdd)", "i(vpin_vddd)", "i(vpin_iref)"]


def run(path, vdd):
    wave = read_wrdata(path, COLUMNS)
    time = wave["time"]
    t_pwr = crossings(time, wave["v(pwr)"], float(np.max(wave["v(pwr)"])) / 2, "rise")
    if not len(t_pwr):
        raise ValueError(f"{path}: PWR never rises")
    after = time >= t_pwr[0]
    t_env, a_env = envelope(time[after], (wave["v(tp)"] - wave["v(tn)"])[after])
    settle, final = settle_time(t_env, a_env, t_pwr[0], band=0.1, final_window=FINAL)
    current = wave["i(vpin_vdd)"] + wave["i(vpin_vddd)"] + wave["i(vpin_iref)"]
    power = average(time, current, time[-1] - FINAL, time[-1]) * vdd
    return final, settle, power


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise ValueError("SIGNOFF_VDD is not set")
    low = run(folder / "startup_0.txt", vdd)
    high = run(folder / "startup_1.txt", vdd)
    print(f"vdiff_pk_mv = {low[0] * 1e3:.1f}")
    print(f"t_settle_ns = {low[1] * 1e9:.2f}")
    print(f"p_mw = {low[2] * 1e3:.3f}")
    print(f"vdiff_boost_mv = {high[0] * 1e3:.1f}")
    print(f"t_settle_boost_ns = {high[1] * 1e9:.2f}")
    print(f"p_boost_mw = {high[2] * 1e3:.3f}")
    print(f"boost_amplitude_pct = {(high[0] / low[0] - 1) * 100:.1f}")


if __name__ == "__main__":
    main()
