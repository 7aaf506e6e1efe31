import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, envelope, settle_time, average, peak, bias_settle

COLUMNS = ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(lop)", "v(lon)", "v(en)", "v(ready)", "v(xdut.trip)",
           "v(xdut.boost)", "v(xdut.bypass)", "v(xdut.vbn)", "i(vpin_vdd)", "i(vpin_vddd)", "i(vpin_iref)", "v(vdd)",
           "v(vddd)"]
FINAL = 20e-9
BIAS_FINAL = 2e-9
WAKEUPS = 2
BIAS = {"vbn": "v(xdut.vbn)", "vbc": "v(xdut.vbc)", "vbf": "v(vbf_probe)"}


def first(times, after, before, what):
    inside = times[(times > after) & (times < before)]
    if not len(inside):
        raise ValueError(f"{what} never happens between {after * 1e9:.1f} and {before * 1e9:.1f} ns")
    return float(inside[0])


def settle_of(time, value, start, stop, band):
    window = (time >= start) & (time <= stop)
    final = value[window][-1]
    outside = np.abs(value[window] - final) > band * abs(final)
    return float(time[window][outside][-1] - start) if outside.any() else 0.0


def wakeup(wave, t_en, t_stop, half, bias):
    time = wave["time"]
    tank = wave["v(xdut.tank_p)"] - wave["v(xdut.tank_n)"]
    lo = wave["v(lop)"] - wave["v(lon)"]
    t_ready = first(crossings(time, wave["v(ready)"], half, "rise"), t_en, t_stop, "READY")
    t_release = first(crossings(time, wave["v(xdut.boost)"], half, "fall"), t_en, t_stop, "release of BOOST")
    t_bypass = first(crossings(time, wave["v(xdut.bypass)"], half, "fall"), t_en, t_stop, "bypass opening")
    t_trip = crossings(time, wave["v(xdut.trip)"], half, "rise")
    if t_stop - t_ready < FINAL:
        raise ValueError(f"only {(t_stop - t_ready) * 1e9:.1f} ns from READY to the end of the wake-up")

    # envelope from EN on, settling against the mean of the last 20 ns
    inside = (time >= t_en) & (time <= t_stop)
    t_env, a_env = envelope(time[inside], tank[inside])
    settle, final = settle_time(t_env, a_env, t_en, band=0.1, final_window=FINAL)

    # release cause and where TRIP sits on the envelope
    trips = t_trip[(t_trip > t_en) & (t_trip <= t_release + 1e-9)]
    by_trip = 1 if len(trips) else 0
    at_trip = float(np.interp(trips[0], t_env, a_env)) / final if by_trip else 0.0

    # bias nodes against their mean just before the release
    nodes = {name: wave[column] for name, column in bias.items()}
    try:
        t_bias, worst, _ = bias_settle(time, nodes, t_en, t_release - BIAS_FINAL, t_release)
    except ValueError as error:
        t_bias, worst = None, str(error)

    # lo at the mixer gates and active power after READY, boost off
    quiet = (t_stop - FINAL, t_stop)
    window = time >= quiet[0]
    window &= time <= quiet[1]
    lo_env = envelope(time[window], lo[window])[1]
    power = (wave["i(vpin_vdd)"] * wave["v(vdd)"] + wave["i(vpin_vddd)"] * wave["v(vddd)"]
             + wave["i(vpin_iref)"] * wave["v(vdd)"])
    return {
        "t_settle_ns": settle * 1e9,
        "t_ready_ns": (t_ready - t_en) * 1e9,
        "t_release_ns": (t_release - t_en) * 1e9,
        "t_bypass_ns": (t_bypass - t_en) * 1e9,
        "released_by_trip": by_trip,
        "trip_envelope_pct": at_trip * 100,
        "vdiff_final_mv": final * 1e3,
        "v_pair_peak_v": peak(time, tank, t_en, t_stop),
        "lo_pk_mv": float(np.mean(lo_env)) * 1e3,
        "p_active_mw": average(time, power, *quiet) * 1e3,
        "vbn_settle_en_ns": settle_of(time, wave["v(xdut.vbn)"], t_en, t_release, 0.01) * 1e9,
        "vbn_settle_release_ns": settle_of(time, wave["v(xdut.vbn)"], t_release, t_stop, 0.01) * 1e9,
        "t_bias_ns": t_bias * 1e9 if t_bias is not None else None,
        "bias_worst": worst,
    }


# the worse of the wake-ups for each figure
WORST = {"t_settle_ns": max, "t_ready_ns": max, "t_release_ns": max, "t_bypass_ns": max, "released_by_trip": min,
         "trip_envelope_pct": min, "vdiff_final_mv": min, "v_pair_peak_v": max, "lo_pk_mv": min, "p_active_mw": max,
         "vbn_settle_en_ns": max, "vbn_settle_release_ns": max, "t_bias_ns": max}
FORMAT = {"released_by_trip": "{:d}", "v_pair_peak_v": "{:.3f}", "p_active_mw": "{:.3f}"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "wakeup.txt", COLUMNS + [column for column in BIAS.values() if column not in COLUMNS])
    time = wave["time"]
    half = float(np.median(wave["v(vddd)"])) / 2
    rises = crossings(time, wave["v(en)"], half, "rise")
    falls = crossings(time, wave["v(en)"], half, "fall")
    if len(rises) != WAKEUPS:
        raise ValueError(f"EN rises {len(rises)} times, the bench makes {WAKEUPS} wake-ups")
    stops = [float(next((fall for fall in falls if fall > rise), time[-1])) for rise in rises]

    results = [wakeup(wave, float(rise), stop, half, BIAS) for rise, stop in zip(rises, stops)]
    for number, result in enumerate(results, start=1):
        print(f"wake-up {number}: " + ", ".join(f"{name} {value:.4g}" for name, value in result.items()
                                                 if name != "bias_worst" and value is not None))

    # a bias that never settles leaves t_bias_ns unprinted, so its row fails and the others still judge
    if any(result["t_bias_ns"] is None for result in results):
        print("bias settling not measured: " + ", ".join(
            f"wake-up {number} {result['bias_worst']}" for number, result in enumerate(results, start=1)))
        del WORST["t_bias_ns"]
    else:
        slowest = max(range(WAKEUPS), key=lambda number: results[number]["t_bias_ns"])
        print("bias within 2% after EN: " + ", ".join(
            f"wake-up {number} {result['t_bias_ns']:.2f} ns ({result['bias_worst']})"
            for number, result in enumerate(results, start=1)) + f", slowest in wake-up {slowest + 1}")
    for name, pick in WORST.items():
        value = pick(result[name] for result in results)
        print(f"{name} = " + FORMAT.get(name, "{:.2f}").format(value))


if __name__ == "__main__":
    main()
