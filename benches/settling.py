#!/usr/bin/env python3
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.measure import crossings, frequency, read_wrdata
from analysis.runs import environment, render, simulate

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# name, VTUNE, EN time: just after the CLK_REF rising edge at 5 ns (READY 100 ns after EN at tt),
# and 15.925 ns after it, the phase of the earliest READY in the phase sweep (doc/wakeup_phase_sweep.txt)
CASES = (("low", 0.2, 5.3e-9), ("mid", 0.9, 20.925e-9))
RUN_AFTER_EN = 330e-9

# the carrier in 10 ns windows every 5 ns, over 200 ns from READY
SPAN = 200e-9
WINDOW = 10e-9
STEP = 5e-9

# settled runs start at the active operating point and grow from the tank's noise
SETTLED_STOP = 80e-9
SETTLED_WINDOW = (50e-9, 80e-9)


def filter_offset(log):
    # the operating point printed with the bypass open, filtered node less its source
    found = re.findall(r"^v\([^)]*\)-v\(xdut\.vb[nc]\)\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if len(found) != 2:
        raise ValueError(f"{log}: {len(found)} filter offsets printed, 2 expected")
    return max(abs(float(value)) for value in found)


def settled(path):
    wave = read_wrdata(path, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)"])
    time, tank = wave["time"], wave["v(xdut.tank_p)"] - wave["v(xdut.tank_n)"]
    start, stop = SETTLED_WINDOW
    middle = (start + stop) / 2
    first, second = frequency(time, tank, start, middle), frequency(time, tank, middle, stop)
    return frequency(time, tank, start, stop), (second - first) / first


def deviation(path, f_settled):
    wave = read_wrdata(path, ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(en)", "v(ready)", "v(vddd)"])
    time, tank = wave["time"], wave["v(xdut.tank_p)"] - wave["v(xdut.tank_n)"]
    half = float(np.median(wave["v(vddd)"])) / 2
    t_en = crossings(time, wave["v(en)"], half, "rise")
    t_ready = crossings(time, wave["v(ready)"], half, "rise")
    if len(t_en) != 1 or len(t_ready) != 1:
        raise ValueError(f"{path}: EN rises {len(t_en)} times and READY {len(t_ready)} times, once each expected")
    if t_ready[0] + SPAN > time[-1]:
        raise ValueError(f"{path}: the run ends {(time[-1] - t_ready[0]) * 1e9:.1f} ns after READY, "
                         f"{SPAN * 1e9:.0f} ns needed")
    starts = np.arange(t_ready[0], t_ready[0] + SPAN - WINDOW + STEP / 2, STEP)
    offsets = np.array([frequency(time, tank, start, start + WINDOW) for start in starts]) / f_settled - 1
    return t_ready[0] - t_en[0], offsets


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        vddd = float(environment("SIGNOFF_VDDD"))
        kit = Path(environment("PDK_ROOT")) / KIT_CELLS
        for path in (header, netlist, kit):
            if not path.is_file():
                raise ValueError(f"{path}: no such file")

        # the macro top is no cell of its own, and the core is one only once it is drawn
        cells = netlist.read_text().lower()
        circuits = [ROOT / "circuits" / "amecolpitts.spice"]
        if ".subckt vco_core " not in cells:
            circuits.insert(0, ROOT / "circuits" / "vco_core.spice")
        run_dir.mkdir(parents=True, exist_ok=True)
        sequencer = run_dir / "sequencer_cosim.spice"
        sequencer.write_text((ROOT / "rtl" / "sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT)))
        # the filtered leg and cascode gates, schematic names or the extraction's flattened ones
        inner = "xdut.xvco.xtail_" if "xtail_vbf" in cells else "xdut.xvco.xtail."
        common = {"VBF": inner + "vbf", "VCF": inner + "vcf", "HEADER": header, "NETLIST": netlist, "KIT": kit,
                  "ROOT": ROOT, "VDDD": vddd,
                  "CIRCUITS": "\n".join(f".include {path}" for path in circuits), "SEQUENCER": sequencer}

        # both wake-ups first, since each outlasts the two settled runs, so neither worker idles at the end
        wakeups = [(run_dir / f"wakeup_{name}", render(ROOT / "benches" / "settling_wakeup.spt",
                                                       {**common, "VTUNE": vtune, "T_EN": f"{t_en:.4g}",
                                                        "STOP": f"{t_en + RUN_AFTER_EN:.4g}"}), "wakeup.txt")
                   for name, vtune, t_en in CASES]
        settles = [(run_dir / f"settled_{name}", render(ROOT / "benches" / "settling_settled.spt",
                                                        {**common, "VTUNE": vtune}), "settled.txt")
                   for name, vtune, _ in CASES]
        with ThreadPoolExecutor(max_workers=2) as pool:
            paths = list(pool.map(lambda job: simulate(*job), wakeups + settles))

        worst, drift, offset = 0.0, 0.0, 0.0
        for (name, vtune, _), wakeup_path, settled_path in zip(CASES, paths[:len(CASES)], paths[len(CASES):]):
            f_settled, residual = settled(settled_path)
            offset = max(offset, filter_offset(settled_path.parent / "run.log"))
            ready, offsets = deviation(wakeup_path, f_settled)
            largest = float(np.max(np.abs(offsets)))
            worst, drift = max(worst, largest), max(drift, abs(residual))
            print(f"vtune {vtune} V: settled {f_settled / 1e9:.6f} GHz (its own drift {residual * 1e6:.1f} ppm), "
                  f"READY {ready * 1e9:.2f} ns after EN, {offsets[0] * 1e6:+.1f} ppm at READY, "
                  f"{offsets[-1] * 1e6:+.1f} ppm {SPAN * 1e9:.0f} ns later, largest {largest * 1e6:.1f} ppm")
            print(f"f_settled_{name}_ghz = {f_settled / 1e9:.6f}")
            print(f"ready_{name}_ns = {ready * 1e9:.2f}")
            print(f"settle_{name}_ppm = {largest * 1e6:.1f}")
        print(f"settle_ppm = {worst * 1e6:.1f}")
        # residuals beside the figure: the settled run's own drift between the halves of its window, and
        # how far the open filters settle from the bypass-held levels at the operating point
        print(f"settled_drift_ppm = {drift * 1e6:.1f}")
        print(f"filter_offset_uv = {offset * 1e6:.2f}")
    except ValueError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
