import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, average

COLUMNS = ["time", "v(en)", "v(xdut.trip)", "v(ready)", "v(xdut.clk_g)", "i(vpin_vdd)", "i(vpin_vddd)", "i(vpin_iref)", "v(vddd)"]
WINDOW = (190e-9, 290e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "powerdown.txt", COLUMNS)
    time = wave["time"]
    half = float(np.median(wave["v(vddd)"])) / 2
    if not len(crossings(time, wave["v(ready)"], half, "rise")):
        raise ValueError("READY never rose, so the power-down follows no wake-up")
    if not len(crossings(time, wave["v(en)"], half, "fall")):
        raise ValueError("EN never falls")

    # supply current of the macro pins, IREF included since its source sits on VDD
    current = wave["i(vpin_vdd)"] + wave["i(vpin_vddd)"] + wave["i(vpin_iref)"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    print(f"i_pd_ua = {average(time, current, *WINDOW) * 1e6:.4f}")
    print(f"i_pd_vdd_ua = {average(time, wave['i(vpin_vdd)'], *WINDOW) * 1e6:.4f}")
    print(f"i_pd_vddd_ua = {average(time, wave['i(vpin_vddd)'], *WINDOW) * 1e6:.4f}")
    print(f"i_pd_iref_ua = {average(time, wave['i(vpin_iref)'], *WINDOW) * 1e6:.4f}")
    print(f"trip_pd_v = {float(np.max(wave['v(xdut.trip)'][inside])):.3f}")
    print(f"ready_pd_v = {float(np.max(wave['v(ready)'][inside])):.3f}")
    print(f"clk_g_pd_v = {float(np.max(wave['v(xdut.clk_g)'][inside])):.3f}")


if __name__ == "__main__":
    main()
