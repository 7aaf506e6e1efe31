import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, frequency, envelope, overlap, peak

CODES = range(8)
ENDS = (0.2, 1.6)
WINDOW = (38e-9, 48e-9)


def measure(path):
    columns = ["time", "v(tp)", "v(tn)", "v(sp)", "v(vt)", "v(xv.xbank.gp)", "v(xv.xbank.s2p)", "v(xv.xbank.on2)"]
    wave = read_wrdata(path, columns)
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])

    # device voltages in the steady window
    pair_gs = peak(time, wave["v(tn)"] - wave["v(sp)"], *WINDOW)
    pair_gd = peak(time, tank, *WINDOW)
    varactor = peak(time, wave["v(xv.xbank.gp)"] - wave["v(vt)"], *WINDOW)
    switch = peak(time, wave["v(xv.xbank.s2p)"] - wave["v(xv.xbank.on2)"], *WINDOW)
    _, amplitude = envelope(time[window], tank[window])
    return frequency(time, tank, *WINDOW), float(amplitude.mean()), max(pair_gs, pair_gd), varactor, switch


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    low, high, amplitudes, stress = [], [], [], {"pair": 0.0, "varactor": 0.0, "switch": 0.0}
    for code in CODES:
        found = []
        for end in ENDS:
            f, amplitude, pair, varactor, switch = measure(folder / f"tuning_{code}_{end}.txt")
            found.append(f)
            amplitudes.append(amplitude)
            stress["pair"] = max(stress["pair"], pair)
            stress["varactor"] = max(stress["varactor"], varactor)
            stress["switch"] = max(stress["switch"], switch)
            print(f"code {code} vtune {end}: {f / 1e9:.4f} GHz, {amplitude * 1e3:.0f} mV")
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


if __name__ == "__main__":
    main()
