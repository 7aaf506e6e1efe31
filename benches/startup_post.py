import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, envelope, settle_time, average, bias_settle

FINAL = 10e-9
BIAS_FINAL = 5e-9
COLUMNS = ["time", "v(tp)", "v(tn)", "v(pwr)", "i(vpin_vdd)", "i(vpin_vddd)", "i(vpin_iref)"]
BIAS = {"vbn": "v(vbn)", "vbc": "v(vbc)", "vbf": "v(xv.xtail.vbf)"}


def bias_columns(path):
    # the filtered leg gate as the schematic names it (xv.xtail.vbf) or the extraction (xv.xtail_vbf)
    header = Path(path).read_text().split("\n", 1)[0].split() if Path(path).is_file() else []
    flat = "v(xv.xtail_vbf)" in header
    return {name: column.replace("xtail.", "xtail_") if flat else column for name, column in BIAS.items()}


def run(path, vdd):
    bias = bias_columns(path)
    wave = read_wrdata(path, COLUMNS + list(bias.values()))
    time = wave["time"]
    t_pwr = crossings(time, wave["v(pwr)"], float(np.max(wave["v(pwr)"])) / 2, "rise")
    if not len(t_pwr):
        raise ValueError(f"{path}: PWR never rises")
    after = time >= t_pwr[0]
    t_env, a_env = envelope(time[after], (wave["v(tp)"] - wave["v(tn)"])[after])
    settle, final = settle_time(t_env, a_env, t_pwr[0], band=0.1, final_window=FINAL)
    current = wave["i(vpin_vdd)"] + wave["i(vpin_vddd)"] + wave["i(vpin_iref)"]
    power = average(time, current, time[-1] - FINAL, time[-1]) * vdd
    # a bias that never settles leaves t_bias_ns unprinted, so its row fails and the others still judge
    nodes = {name: wave[column] for name, column in bias.items()}
    try:
        t_bias, worst, _ = bias_settle(time, nodes, t_pwr[0], time[-1] - BIAS_FINAL, time[-1])
    except ValueError as error:
        t_bias, worst = None, str(error)
    return final, settle, power, t_bias, worst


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
    runs = {"BOOST low": low, "BOOST high": high}
    print("bias within 2% after PWR: " + ", ".join(
        f"{name} {run[3] * 1e9:.2f} ns ({run[4]})" if run[3] is not None else f"{name} not measured, {run[4]}"
        for name, run in runs.items()))
    if all(run[3] is not None for run in runs.values()):
        print(f"t_bias_ns = {max(low[3], high[3]) * 1e9:.2f}")


if __name__ == "__main__":
    main()
