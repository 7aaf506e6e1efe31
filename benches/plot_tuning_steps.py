#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
STEP = re.compile(r"code (\d) vtune ([0-9.]+): ([0-9.]+) GHz")


def read(path):
    points = {}
    for line in path.read_text().splitlines():
        match = STEP.match(line)
        if match:
            points.setdefault(int(match.group(1)), []).append((float(match.group(2)), float(match.group(3))))
    if not points:
        raise ValueError(f"{path}: no tuning steps")
    return points


def main(folder, target):
    folder = Path(folder)
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code, points in sorted(read(folder / corner / "post.log").items()):
            axis.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3, lw=1, color=f"C{code}",
                      label=f"code {code}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VTUNE (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning_steps.py RUN_FOLDER PNG")
    main(*sys.argv[1:3])
