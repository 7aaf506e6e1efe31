import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settling import CASES, SPAN, STEP, WINDOW, deviation, settled

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")


def main(folder, target, corners=CORNERS):
    folder = Path(folder)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        for name, vtune, _ in CASES:
            run = folder / corner
            f_settled, _ = settled(run / f"settled_{name}" / "settled.txt")
            _, offsets = deviation(run / f"wakeup_{name}" / "wakeup.txt", f_settled)
            starts = np.arange(len(offsets)) * STEP + WINDOW / 2
            axis.plot(starts * 1e9, offsets * 1e6, lw=1, ls="-" if name == "low" else "--",
                      label=f"{corner}, VTUNE {vtune} V")
    axis.axhspan(-100, 100, color="0.9", zorder=0)
    axis.set_xlim(0, SPAN * 1e9)
    axis.set_xlabel("time after READY, window centre (ns)")
    axis.set_ylabel("carrier against settled (ppm)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    # optional corners after the two paths, every corner by default
    main(sys.argv[1], sys.argv[2], tuple(sys.argv[3:]) or CORNERS)
