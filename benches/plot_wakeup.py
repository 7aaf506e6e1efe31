import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, envelope


def main(source, target):
    columns = ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(en)", "v(ready)", "v(xdut.boost)", "v(vddd)"]
    wave = read_wrdata(source, columns)
    time = wave["time"]
    half = float(np.median(wave["v(vddd)"])) / 2
    rises = crossings(time, wave["v(en)"], half, "rise")
    if len(rises) < 2:
        raise SystemExit(f"{source}: EN rises fewer than twice")
    start = rises[1]
    after = time >= start - 5e-9
    t_env, a_env = envelope(time[after], (wave["v(xdut.tank_p)"] - wave["v(xdut.tank_n)"])[after])

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot((t_env - start) * 1e9, a_env * 1e3, lw=1, label="tank envelope")
    axis.plot((time[after] - start) * 1e9, wave["v(xdut.boost)"][after] * 500, lw=0.8, label="BOOST (scaled)")
    axis.plot((time[after] - start) * 1e9, wave["v(ready)"][after] * 500, lw=0.8, label="READY (scaled)")
    axis.set_xlabel("time after EN (ns)")
    axis.set_ylabel("differential amplitude (mV)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
