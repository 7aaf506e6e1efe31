#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.measure import frequency, read_wrdata
from analysis.pnoise import (BOLTZMANN, Flicker, RunError, Setup, Site, White, estimate, flicker_term,
                             report, simulate, template, white_term)

# oscillator deck
TEMPLATE = ROOT / "benches" / "pnoise_osc.spt"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ("set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")
OBSERVE = ("tank_p", "tank_n")
FREQUENCY = 2.44e9
# bias and amplitude settle within 50 ns at ss_hot, the carrier then still drifts up by 0.1% in 10 ns
SETTLE = 50e-9
CYCLES = 12
CAPACITANCE = 0.85e-12
OFFSET = 1e6

# tuning search, transients to the settling time with the frequency from the last 8 ns
CODES = (0, 7)
VTUNE_START = 0.9
VTUNE_RANGE = (0.2, 1.6)
SEARCH_STOP = SETTLE
SEARCH_WINDOW = (SETTLE - 8e-9, SETTLE)
SEARCH_POINTS = 100
FREQUENCY_TOLERANCE = 0.01

# noise sources
TANK_LOSS = 767.0

# the pair is short, so its channel noise factor is taken as 1 rather than the long-channel 2/3
CHANNEL_GAMMA = 1.0

# gm and current of the pair along the cycle, named by the schematic instances of the core
GM_P = "@m.xdut.xcore.xm_p.msky130_fd_pr__nfet_01v8[gm]"
GM_N = "@m.xdut.xcore.xm_n.msky130_fd_pr__nfet_01v8[gm]"
ID_P = "@m.xdut.xcore.xm_p.msky130_fd_pr__nfet_01v8[id]"
ID_N = "@m.xdut.xcore.xm_n.msky130_fd_pr__nfet_01v8[id]"

SITES = [
    Site("tank", ("tank_p", "tank_n"), "differential"),
    Site("pair_p", ("tank_p", "src_p"), "differential"),
    Site("pair_n", ("tank_n", "src_n"), "differential"),
    Site("tail", ("src_p", "src_n"), "common"),
]

# tail noise deck, colpitts_core replaced by 0 V sources to the mean source level
# e sources form the common and half-difference currents, noiseless
NOISE_DECK = """tail and pair noise at the oscillator bias
.include {header}
.include {netlist}
.include {kit}
.param vddd={vddd}
.options sparse
vsup vsup 0 {{vdd}} ac 1
rsup vsup vdd 0.2
vsupd vsupd 0 {{vddd}}
rsupd vsupd vddd 0.2
vpwr_in pwr_in 0 {{vddd}}
xpwr pwr_in 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
vboost_in boost_in 0 0
xboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
iset iref_set 0 10u
xmrd iref_set iref_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs iref iref_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrs iref vdd 1meg
crs iref vdd 0.5p
xtail iref pwr boost leg_p leg_n vbn vbc vdd 0 tail_mirror
xd vdd vdd det dref pwr vbn vdd 0 envelope_detector
xb level_p level_n lop lon pwr vbn vdd 0 lo_buffer
vlevel_p level_p 0 {level_p}
vlevel_n level_n 0 {level_n}
vleg_p level_p leg_p 0
vleg_n level_n leg_n 0
hleg_p out_p 0 vleg_p 1
hleg_n out_n 0 vleg_n 1
ecommon_a out_common common_b out_p 0 0.5
ecommon_b common_b 0 out_n 0 0.5
edifference_a out_difference difference_b out_p 0 0.5
edifference_b difference_b 0 out_n 0 -0.5

* one pair device, gate and drain on vdd, its source fed the leg current and held by 1 F
vpair_d vdd pair_d 0
xpair pair_d vdd pair_s 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=20.3 pd=69.6 ps=81.2
fpair pair_s 0 vleg_p 1
cpair pair_s 0 1
hpair out_pair 0 vpair_d 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print i(vleg_p) i(vleg_n) i(vpair_d) v(pair_s)
{analyses}
.endc
.end
"""
OUTPUTS = ("common", "difference", "pair")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def oscillator(values, code, vtune):
    return template(TEMPLATE, {**values, "CODE": code, "VTUNE": f"{vtune:.4f}"})


def search_frequency(values, run_dir, code, vtune):
    setup = Setup(deck=oscillator(values, code, vtune), observe=OBSERVE, frequency=FREQUENCY, settle=0,
                  capacitance=CAPACITANCE, run_dir=run_dir, points=SEARCH_POINTS,
                  save=("v(src_p)", "v(src_n)"), spiceinit=SPICEINIT)
    data = simulate(setup, f"code{code}_vtune{vtune:.4f}", SEARCH_STOP)
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    try:
        found = frequency(data["time"], tank, *SEARCH_WINDOW)
    except ValueError as error:
        raise RunError(f"code {code} vtune {vtune:.3f}: {error}") from None
    window = (data["time"] >= SEARCH_WINDOW[0]) & (data["time"] <= SEARCH_WINDOW[1])
    levels = tuple(float(np.mean(data[f"v({node})"][window])) for node in ("src_p", "src_n"))
    print(f"search: code {code} vtune {vtune:.4f} V, {found / 1e9:.5f} GHz")
    return found, levels


def tune(measure):
    low, high = CODES
    found = {}

    def at(code, vtune):
        if (code, vtune) not in found:
            found[code, vtune] = measure(code, vtune)
        return found[code, vtune][0]

    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, VTUNE_START) < FREQUENCY:
            low = middle
        else:
            high = middle
    measured = [code for code in (low, high) if (code, VTUNE_START) in found]
    code = min(measured, key=lambda code: abs(at(code, VTUNE_START) - FREQUENCY))

    tried = set()
    while True:
        tried.add(code)
        start = at(code, VTUNE_START)
        end = VTUNE_RANGE[1] if start < FREQUENCY else VTUNE_RANGE[0]
        stop = at(code, end)
        if min(start, stop) <= FREQUENCY <= max(start, stop):
            break
        step = 1 if stop < FREQUENCY else -1
        if not CODES[0] <= code + step <= CODES[1] or code + step in tried:
            raise RunError(f"{FREQUENCY / 1e9:.3f} GHz is outside the band at this corner, "
                           f"code {code} reaches {stop / 1e9:.4f} GHz at vtune {end} V")
        code += step

    def between(a, b):
        (va, fa), (vb, fb) = a, b
        return va + (FREQUENCY - fa) * (vb - va) / (fb - fa)

    points = [(VTUNE_START, start), (end, stop)]
    first = between(*points)
    refined = at(code, first)
    nearest = min(points, key=lambda point: abs(point[1] - FREQUENCY))
    vtune = between((first, refined), nearest) if refined != nearest[1] else first
    vtune = min(max(vtune, VTUNE_RANGE[0]), VTUNE_RANGE[1])
    return code, vtune, refined, found[code, first][1]


def noise_densities(paths, levels, run_dir):
    folder = run_dir / "tail_noise"
    folder.mkdir(parents=True, exist_ok=True)
    analyses = []
    for number, output in enumerate(OUTPUTS):
        analyses += [f"noise v(out_{output}) vsup lin 2 {OFFSET:g} {FREQUENCY:g}",
                     f"setplot noise{2 * number + 1}",
                     f"wrdata noise_{output}.txt onoise_spectrum"]
    text = NOISE_DECK.format(header=paths["SIGNOFF_HEADER"], netlist=paths["SIGNOFF_NETLIST"],
                             kit=paths["KIT_CELLS"], vddd=paths["VDDD"], level_p=f"{levels[0]:.4f}",
                             level_n=f"{levels[1]:.4f}", analyses="\n".join(analyses))
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(("set num_threads=1",) + SPICEINIT) + "\n")
    for output in OUTPUTS:
        (folder / f"noise_{output}.txt").unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except FileNotFoundError:
        raise RunError("tail noise: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError("tail noise: ngspice took more than 600 s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    for line in log.splitlines():
        if line.lower().lstrip().startswith("error") or any(
                word in line.lower() for word in ("aborted", "no convergence", "singular", "nan")):
            raise RunError(f"tail noise: ngspice reported '{line.strip()}'")
    if done.returncode != 0:
        raise RunError(f"tail noise: ngspice exited with {done.returncode}, see {folder / 'run.log'}")

    densities = {}
    for output in OUTPUTS:
        try:
            data = read_wrdata(folder / f"noise_{output}.txt", ["frequency", "onoise_spectrum"])
        except ValueError as error:
            raise RunError(f"tail noise: {error}") from None
        if len(data["frequency"]) != 2 or not np.allclose(data["frequency"], (OFFSET, FREQUENCY), rtol=1e-6):
            raise RunError(f"tail noise: {output} holds frequencies {data['frequency']}, not {OFFSET:g} and {FREQUENCY:g}")
        low, high = data["onoise_spectrum"] ** 2
        if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
            raise RunError(f"tail noise: {output} density {low:g}, {high:g} A^2/Hz is not positive")
        # the excess at the offset over the carrier is flicker, and low-frequency white that the carrier lacks
        densities[output] = (high, max(low - high, 0.0), low)
        print(f"noise_{output}: {low:.4e} A^2/Hz at {OFFSET / 1e6:g} MHz, {high:.4e} A^2/Hz at "
              f"{FREQUENCY / 1e9:g} GHz")
    for line in log.splitlines():
        if line.strip().lower().startswith(("i(vleg_p)", "i(vleg_n)", "i(vpair_d)")):
            print(f"bias: {line.strip()}")
    return densities


def noise_sources(temperature, densities):
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)

    def channel(vector):
        return lambda reference: four_kt * CHANNEL_GAMMA * reference.at_phases(vector)

    # flicker power taken proportional to drain current, so its amplitude follows the root of the current
    def current(vector):
        return lambda reference: np.sqrt(np.clip(reference.at_phases(vector), 0.0, None))

    tail_white, tail_flicker, _ = densities["common"]
    _, pair_flicker, _ = densities["pair"]
    return [
        White("tank", "tank", four_kt / TANK_LOSS),
        White("pair_p", "pair_p", channel(GM_P)),
        White("pair_n", "pair_n", channel(GM_N)),
        Flicker("pair_p_flicker", "pair_p", pair_flicker, current(ID_P)),
        Flicker("pair_n_flicker", "pair_n", pair_flicker, current(ID_N)),
        White("tail", "tail", tail_white),
        Flicker("tail_flicker", "tail", tail_flicker),
    ]


def add_tail_difference(result, densities):
    # by superposition, charge into src_p and out of src_n is tank - pair_p + pair_n
    h = result.isf["tank"] - result.isf["pair_p"] + result.isf["pair_n"]
    result.isf["tail_difference"] = h
    white, excess, _ = densities["difference"]
    dw = 2 * np.pi * result.offset
    result.shares["tail_difference"] = white_term(h, white, dw)
    result.shares["tail_difference_flicker"] = flicker_term(h, excess, 1.0, dw) if excess > 0 else 0.0


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR")) / "pnoise"
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        temperature = float(environment("SIGNOFF_TEMP"))
        vddd = float(environment("SIGNOFF_VDDD"))
        kit = Path(environment("PDK_ROOT")) / KIT_CELLS
        for path in (header, netlist, kit):
            if not path.is_file():
                raise ValueError(f"{path}: no such file")

        values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "KIT_CELLS": kit, "ROOT": ROOT,
                  "VDDD": vddd}
        oscillator(values, 0, VTUNE_START)
        code, vtune, refined, levels = tune(lambda code, vtune: search_frequency(values, run_dir / "search",
                                                                                  code, vtune))
        print(f"code = {code}")
        print(f"vtune_v = {vtune:.4f}")
        print(f"search_frequency_ghz = {refined / 1e9:.5f}")
        print(f"source levels {levels[0]:.4f} V and {levels[1]:.4f} V")

        densities = noise_densities({**values, "VDDD": vddd}, levels, run_dir)
        setup = Setup(deck=oscillator(values, code, vtune), observe=OBSERVE, frequency=FREQUENCY, settle=SETTLE,
                      capacitance=CAPACITANCE, run_dir=run_dir, cycles=CYCLES,
                      save=(GM_P, GM_N, ID_P, ID_N), spiceinit=SPICEINIT, jobs=2)
        result = estimate(setup, SITES, noise_sources(temperature, densities), OFFSET)
        if abs(result.frequency / FREQUENCY - 1) > FREQUENCY_TOLERANCE:
            raise RunError(f"the carrier settled at {result.frequency / 1e9:.5f} GHz, more than "
                           f"{FREQUENCY_TOLERANCE:.0%} from {FREQUENCY / 1e9:g} GHz")
        add_tail_difference(result, densities)
    except ValueError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    report(result)
    print("tail_difference is derived from the tank and pair sites by superposition, not injected")
    print("not included: varactor, switch and bias-network loss noise, channel noise in triode beyond gm, "
          "noise folded from harmonics above the carrier with its own density")
    return 0


if __name__ == "__main__":
    sys.exit(main())
