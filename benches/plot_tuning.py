import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(logs, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for log in logs.split(","):
        corner, path = log.split("=")
        found = re.findall(r"code (\d) vtune ([\d.]+): ([\d.]+) GHz", open(path).read())
        if len(found) != 16:
            raise SystemExit(f"{path}: expected 16 tuning points, found {len(found)}")
        for code in range(8):
            points = sorted((float(v), float(f)) for c, v, f in found if int(c) == code)
            axis.plot([p[0] for p in points], [p[1] for p in points], lw=1, color=f"C{list(logs.split(',')).index(log)}",
                      label=corner if code == 0 else None)
    axis.axhline(2.33, ls=":", color="k", lw=0.8)
    axis.axhline(2.55, ls=":", color="k", lw=0.8)
    axis.set_xlabel("VTUNE (V), codes 0 to 7")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
