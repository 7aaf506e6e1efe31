import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis.measure import read_wrdata, crossings, envelope, settle_time, average, peak

COLUMNS = ["time", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(lop)", "v(lon)", "v(en)", "v(ready)", "v(xdut.trip)",
           "v(xdut.boost)", "v(xdut.vbn)", "i(vpin_vdd)", "i(vpin_vddd)", "i(vpin_iref)", "v(vdd)", "v(vddd)"]
FINAL = 20e-9


def first(times, after, what):
    later = times[times > after]
    if not len(later):
        raise ValueError(f"{what} never happens after {after * 1e9:.1f} ns")
    return float(later[0])


def settle_of(time, value, start, stop, band):
    window = (time >= start) & (time <= stop)
    final = value[window][-1]
    outside = np.abs(value[window] - final) > band * abs(final)
    return float(time[window][outside][-1] - start) if outside.any() else 0.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "wakeup.txt", COLUMNS)
    time = wave["time"]
    end = time[-1]
    half = float(np.median(wave["v(vddd)"])) / 2
    tank = wave["v(xdut.tank_p)"] - wave["v(xdut.tank_n)"]
    lo = wave["v(lop)"] - wave["v(lon)"]

    # the measured wake-up is the second rising edge of EN
    en_rise = crossings(time, wave["v(en)"], half, "rise")
    if len(en_rise) < 2:
        raise ValueError("EN rises fewer than twice")
    t_en = float(en_rise[1])
    t_ready = first(crossings(time, wave["v(ready)"], half, "rise"), t_en, "READY")
    t_trip = crossings(time, wave["v(xdut.trip)"], half, "rise")
    t_release = first(crossings(time, wave["v(xdut.boost)"], half, "fall"), t_en, "release of BOOST")

    # envelope from EN on, settling against the mean of the last 20 ns
    after = time >= t_en
    t_env, a_env = envelope(time[after], tank[after])
    settle, final = settle_time(t_env, a_env, t_en, band=0.1, final_window=FINAL)

    # release cause and where TRIP sits on the envelope
    trips = t_trip[(t_trip > t_en) & (t_trip <= t_release + 1e-9)]
    by_trip = 1 if len(trips) else 0
    if by_trip:
        envelope_at_trip = float(np.interp(trips[0], t_env, a_env)) / final
    else:
        envelope_at_trip = 0.0

    # lo at the mixer gates and active power after READY, boost off
    quiet = (end - FINAL, end)
    lo_env = envelope(time[time >= quiet[0]], lo[time >= quiet[0]])[1]
    power = (wave["i(vpin_vdd)"] * wave["v(vdd)"] + wave["i(vpin_vddd)"] * wave["v(vddd)"] + wave["i(vpin_iref)"] * wave["v(vdd)"])
    p_active = average(time, power, *quiet)

    # bias settling, vbn to 1% after EN and after release
    vbn_en = settle_of(time, wave["v(xdut.vbn)"], t_en, t_release, 0.01)
    vbn_release = settle_of(time, wave["v(xdut.vbn)"], t_release, end, 0.01)

    print(f"t_settle_ns = {settle * 1e9:.2f}")
    print(f"t_ready_ns = {(t_ready - t_en) * 1e9:.2f}")
    print(f"t_release_ns = {(t_release - t_en) * 1e9:.2f}")
    print(f"released_by_trip = {by_trip}")
    print(f"trip_envelope_pct = {envelope_at_trip * 100:.1f}")
    print(f"vdiff_final_mv = {final * 1e3:.1f}")
    print(f"v_pair_peak_v = {peak(time, tank, t_en, end):.3f}")
    print(f"lo_pk_mv = {float(np.mean(lo_env)) * 1e3:.1f}")
    print(f"p_active_mw = {p_active * 1e3:.3f}")
    print(f"vbn_settle_en_ns = {vbn_en * 1e9:.2f}")
    print(f"vbn_settle_release_ns = {vbn_release * 1e9:.2f}")


if __name__ == "__main__":
    main()
