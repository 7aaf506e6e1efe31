import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, frequency, envelope, overlap, peak, average

CODES = range(8)
ENDS = (0.2, 1.6)
WINDOW = (22e-9, 32e-9)
HALVES = ((22e-9, 27e-9), (27e-9, 32e-9))
UNITS = range(3)


def off_units(code):
    # a unit is on for a code bit of 0
    return [unit for unit in UNITS if code >> unit & 1]


def cycle_mean(time, tank, value, start, stop):
    # mean over whole carrier cycles, so the swing does not leak into the level
    edges = crossings(time, tank)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise ValueError(f"fewer than 2 carrier cycles between {start:g} and {stop:g} s")
    return average(time, value, edges[0], edges[-1])


def oxide_peak(time, gate, well, start, stop):
    # the varactor's source and drain sit at VSS, so the oxide sees the gate to the well and the gate itself
    return max(peak(time, gate - well, start, stop), peak(time, gate, start, stop))


def inner_names(path):
    # inner nodes of the core, as the schematic names them (xv.xbank.gp) or the extraction (xv.xbank_gp)
    header = Path(path).read_text().split("\n", 1)[0].split() if Path(path).is_file() else []
    separator = "_" if "v(xv.xbank_gp)" in header else "."
    return {f"v(xv.{block}.{node})": f"v(xv.{block}{separator}{node})"
            for block, nodes in (("xbank", ["gp", "gn"] + [f"s{unit}{side}" for unit in UNITS for side in "pn"]
                                          + [f"on{unit}" for unit in UNITS]), ("xtail", ["vbf"]))
            for node in nodes}


def measure(path, code):
    names = inner_names(path)
    columns = ["time", "v(tp)", "v(tn)", "v(sp)", "v(sn)", "v(vt)"] + list(names.values())
    read = read_wrdata(path, columns)
    wave = {name: read[names.get(name, name)] for name in ["time", "v(tp)", "v(tn)", "v(sp)", "v(sn)", "v(vt)"] + list(names)}
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])

    # device voltages in the steady window
    pair = max(peak(time, wave["v(tn)"] - wave["v(sp)"], *WINDOW), peak(time, wave["v(tp)"] - wave["v(sn)"], *WINDOW),
               peak(time, tank, *WINDOW))
    varactor = max(oxide_peak(time, wave[f"v(xv.xbank.g{side})"], wave["v(vt)"], *WINDOW) for side in "pn")
    switch = 0.0
    for unit in off_units(code):
        gate = wave[f"v(xv.xbank.on{unit})"]
        for side in "pn":
            switch = max(switch, peak(time, wave[f"v(xv.xbank.s{unit}{side})"] - gate, *WINDOW))

    # settling residuals: the carrier between the window's halves, and the varactor gate's mean
    first, second = (frequency(time, tank, *half) for half in HALVES)
    gate = [cycle_mean(time, tank, wave["v(xv.xbank.gp)"], *half) for half in HALVES]
    gate_drift = gate[1] - gate[0]
    _, amplitude = envelope(time[window], tank[window])
    return {"f": frequency(time, tank, *WINDOW), "amplitude": float(amplitude.mean()), "pair": pair,
            "varactor": varactor, "switch": switch, "drift": (second - first) / first, "gate_drift": gate_drift}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    low, high, amplitudes = [], [], []
    stress = {"pair": 0.0, "varactor": 0.0, "switch": 0.0}
    drift, gate_drift = 0.0, 0.0
    for code in CODES:
        found = []
        for end in ENDS:
            point = measure(folder / f"tuning_{code}_{end}.txt", code)
            found.append(point["f"])
            amplitudes.append(point["amplitude"])
            for name in stress:
                stress[name] = max(stress[name], point[name])
            drift = max(drift, abs(point["drift"]))
            gate_drift = max(gate_drift, abs(point["gate_drift"]))
            print(f"code {code} vtune {end}: {point['f'] / 1e9:.4f} GHz, {point['amplitude'] * 1e3:.0f} mV, "
                  f"drift {point['drift'] * 1e6:.0f} ppm")
        low.append(min(found))
        high.append(max(found))

    least, where = overlap(low, high)
    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[7] / 1e9:.4f}")
    print(f"overlap_mhz = {least / 1e6:.2f}")
    print(f"overlap_code = {where}")
    print(f"vdiff_min_mv = {min(amplitudes) * 1e3:.1f}")
    print(f"vdiff_max_mv = {max(amplitudes) * 1e3:.1f}")
    print(f"v_pair_max_v = {stress['pair']:.3f}")
    print(f"v_varactor_max_v = {stress['varactor']:.3f}")
    print(f"v_switch_max_v = {stress['switch']:.3f}")
    # residuals beside the figures: the carrier between the halves of the window, the varactor gate's mean
    print(f"f_drift_ppm = {drift * 1e6:.0f}")
    print(f"gate_drift_mv = {gate_drift * 1e3:.2f}")


if __name__ == "__main__":
    main()
