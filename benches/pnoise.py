#!/usr/bin/env python3
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.measure import crossings, frequency, read_wrdata
from analysis.pnoise import (BOLTZMANN, Flicker, Ledger, RunError, Setup, Site, White, check_db, cycle_mean, drift,
                             estimate, flicker_term, grouped_shares, nyquist, report, run_ngspice, sensitivity,
                             simulate, template, white_term)

# decks
TEMPLATE = ROOT / "benches" / "pnoise_osc.spt"
NOISE_TEMPLATE = ROOT / "benches" / "pnoise_noise.spt"
PAIR_TEMPLATE = ROOT / "benches" / "pnoise_pair.spt"
CIRCUITS = ROOT / "circuits"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = ("set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")
NOISE_TIMEOUT = 600

# oscillator, started at the active operating point
OBSERVE = ("tp", "tn")
SOURCES = ("sp", "sn")
FREQUENCY = 2.44e9
# the varactor gates settle with a time constant of about 12 ns, so the carrier is within 100 ppm by then
SETTLE = 27e-9
CYCLES = 12
CAPACITANCE = 0.85e-12
OFFSET = 1e6
FREQUENCY_TOLERANCE = 0.01

# a stop time on the 10 ps grid of the tank's noise source ends ngspice with 'timestep too small',
# so every stop is moved off that grid
GRID_OFFSET = 2.5e-12

# tuning search, the frequency from the last 7 ns of a short run
CODES = (0, 7)
# the bank puts 2.44 GHz near code 4 at mid VTUNE, so the walk over codes starts there
CODE_START = 4
# a code moves the carrier by about 70 MHz, so a code this close to 2.44 GHz is the nearest without its neighbour
CODE_NEAREST = 10e6
VTUNE_START = 0.9
VTUNE_RANGE = (0.2, 1.6)
SEARCH_STOP = 20e-9 + GRID_OFFSET
SEARCH_WINDOW = (13e-9, SEARCH_STOP)
SEARCH_POINTS = 100

# direct common-mode sensitivity, equal steady currents into both sources
CHECK_CURRENT = 50e-6
CHECK_WINDOW = (28e-9, 48e-9 + GRID_OFFSET)
CHECK_POINTS = 100

# the same injection across VTUNE at the chosen code
SWEEP = (("low", 0.2), ("mid", 0.9), ("high", 1.6))
SWEEP_WINDOW = (16e-9, 28e-9 + GRID_OFFSET)
SWEEP_POINTS = 100

# the pair is short, so its channel noise factor is taken as 1 rather than the long-channel 2/3
CHANNEL_GAMMA = 1.0

# gm and current of the schematic pair replayed on the oscillator's waveforms
PAIR_VECTORS = {
    "gm_p": "@m.xcore.xm_p.msky130_fd_pr__nfet_01v8[gm]",
    "gm_n": "@m.xcore.xm_n.msky130_fd_pr__nfet_01v8[gm]",
    "id_p": "@m.xcore.xm_p.msky130_fd_pr__nfet_01v8[id]",
    "id_n": "@m.xcore.xm_n.msky130_fd_pr__nfet_01v8[id]",
}
REPLAY_SPAN = 0.6
REPLAY_TOLERANCE = 1e-3

SITES = [
    Site("tank", ("tp", "tn"), "differential"),
    Site("pair_p", ("tp", "sp"), "differential"),
    Site("pair_n", ("tn", "sn"), "differential"),
    Site("tail", ("sp", "sn"), "common"),
]
OUTPUTS = ("common", "difference", "pair")

# device groups of the tank network's noise, by instance path in the noise deck
GROUPS = (
    ("inductor", "xl."),
    ("bank switches", "xbank.xm_s"),
    ("varactors", "xbank.xm_v"),
    ("bank resistors", "xbank.xr_"),
    ("bank, other", "xbank."),
    ("detector", "xd."),
    ("buffer", "xb."),
    ("colpitts capacitors", "xcore_"),
)
SUM_TOLERANCE = 0.01
# groups that the tank network must hold, so a renamed device fails rather than moving to another group
NOISY_GROUPS = ("varactors", "bank resistors")

# block instances of the noise deck, by port name
TAIL_NODES = {"IREF": "iref", "PWR": "pwr", "BOOST": "boost", "BYPASS": "bypass", "SRC_P": "leg_p",
              "SRC_N": "leg_n", "VBN": "vbn", "VBC": "vbc", "VDD": "vdd", "VSS": "0"}
NOISE_BLOCKS = (
    ("tank_inductor", "xl", {"TANK_P": "tp", "TANK_N": "tn", "CT": "vdd"}),
    ("cap_bank", "xbank", {"TANK_P": "tp", "TANK_N": "tn", "CODE0": "c0", "CODE1": "c1", "CODE2": "c2",
                           "VTUNE": "vt", "PWR": "pwr", "VDD": "vdd", "VSS": "0"}),
    ("envelope_detector", "xd", {"TANK_P": "tp", "TANK_N": "tn", "DET": "det", "DREF": "dref", "PWR": "pwr",
                                 "VBN": "vbn", "VDD": "vdd", "VSS": "0"}),
    ("lo_buffer", "xb", {"SRC_P": "sp", "SRC_N": "sn", "LO_P": "lop", "LO_N": "lon", "PWR": "pwr", "VBN": "vbn",
                         "VDD": "vdd", "VSS": "0"}),
)

# the estimate by source, as printed
SHARE_GROUPS = (
    ("tail_flicker", ("tail_flicker", "tail_difference_flicker")),
    ("tank_network", ("tank",)),
    ("pair", ("pair_p", "pair_n", "pair_p_flicker", "pair_n_flicker")),
    ("tail_white", ("tail", "tail_difference")),
)

# CPU time by part, from the run names
PARTS = (
    ("search", r"code\d+_vtune[0-9.]+"),
    (".noise", r"noise"),
    ("ISF reference", r"reference"),
    ("ISF injected", r"|".join(site.name for site in SITES)),
    ("pair replay", r"pair_replay"),
    ("direct check", r"common_(plus|minus)"),
    ("direct sweep", r"common_[a-z]+_(plus|minus)"),
)


@dataclass
class Network:
    conductance: float
    susceptance: float
    nyquist: float
    modelled: float
    groups: dict

    @property
    def density(self):
        return max(self.nyquist, self.modelled)

    @property
    def resistance(self):
        return 1 / self.conductance


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def parents(netlist):
    # the drawn core comes in the netlist, the schematic's children need their parent from circuits/
    if re.search(r"(?im)^\s*\.subckt\s+vco_core\s", Path(netlist).read_text()):
        return "", "vco_core from $SIGNOFF_NETLIST"
    return (f".include {CIRCUITS / 'vco_core.spice'}",
            "vco_core of circuits/vco_core.spice over the cells in $SIGNOFF_NETLIST")


def schematic(cell):
    path = CIRCUITS / f"{cell}.spice"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return path, joined


def instance_line(cell, name, nodes):
    # by port name, so a block whose ports move or grow fails here rather than being wired wrong
    path, joined = schematic(cell)
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = [word.upper() for word in words[2:] if "=" not in word]
            missing = [port for port in ports if port not in nodes]
            if missing:
                raise ValueError(f"{path}: the noise deck has no node for port {' '.join(missing)} of {cell}")
            return " ".join([name] + [nodes[port] for port in ports] + [cell])
    raise ValueError(f"{path}: no subcircuit {cell}")


def schematic_lines(cell, nodes, keep, prefix):
    path, joined = schematic(cell)
    ports, inside, lines = None, False, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = [word.upper() for word in words[2:] if "=" not in word]
            missing = sorted(set(ports) - set(nodes))
            if missing:
                raise ValueError(f"{path}: no node given for {' '.join(missing)}")
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and keep(words[0].lower()):
            mapped = [nodes[word.upper()] if word.upper() in ports else word for word in words[1:]]
            lines.append(" ".join([f"{words[0][0]}{prefix}_{words[0][1:]}"] + mapped))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if not lines:
        raise ValueError(f"{path}: no device of {cell} is kept")
    return "\n".join(lines)


def oscillator(values, code, vtune, current=0.0):
    return template(TEMPLATE, {**values, "CODE": code, "VTUNE": f"{vtune:.4f}", "CM_CURRENT": f"{current:.6e}"})


def tank_voltage(data):
    return data[f"v({OBSERVE[0]})"] - data[f"v({OBSERVE[1]})"]


def search_frequency(values, run_dir, code, vtune, ledger=None):
    setup = Setup(deck=oscillator(values, code, vtune), observe=OBSERVE, frequency=FREQUENCY, settle=0,
                  capacitance=CAPACITANCE, run_dir=run_dir, points=SEARCH_POINTS,
                  save=tuple(f"v({node})" for node in SOURCES), spiceinit=SPICEINIT, ledger=ledger)
    data = simulate(setup, f"code{code}_vtune{vtune:.4f}", SEARCH_STOP)
    try:
        found = frequency(data["time"], tank_voltage(data), *SEARCH_WINDOW)
        edges = crossings(data["time"], tank_voltage(data))
        edges = edges[(edges >= SEARCH_WINDOW[0]) & (edges <= SEARCH_WINDOW[1])]
        levels = tuple(cycle_mean(data["time"], data[f"v({node})"], edges) for node in SOURCES)
    except ValueError as error:
        raise RunError(f"code {code} vtune {vtune:.3f}: {error}") from None
    print(f"search: code {code} vtune {vtune:.4f} V, {found / 1e9:.5f} GHz")
    return found, levels


def tune(measure):
    found = {}

    def at(code, vtune):
        if (code, vtune) not in found:
            found[code, vtune] = measure(code, vtune)
        return found[code, vtune][0]

    # one code at a time towards the carrier, until two neighbours straddle it at mid VTUNE
    code = CODE_START
    step = 1 if at(code, VTUNE_START) < FREQUENCY else -1
    while CODES[0] <= code + step <= CODES[1] and abs(at(code, VTUNE_START) - FREQUENCY) > CODE_NEAREST:
        code += step
        if (at(code, VTUNE_START) < FREQUENCY) != (step > 0):
            break
    measured = [code for code in (code - step, code) if (code, VTUNE_START) in found]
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


def run_control_deck(folder, text, name, ledger=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(("set num_threads=1",) + SPICEINIT) + "\n")
    for old in folder.glob("*.txt"):
        old.unlink()
    code, log = run_ngspice(["ngspice", "-b", "deck.sp"], folder, name, NOISE_TIMEOUT, ledger)
    for line in log.splitlines():
        if re.search(r"^\s*error|aborted|no convergence|singular|\bnan\b|timestep too small|is not a valid",
                     line, re.IGNORECASE):
            raise RunError(f"{name}: ngspice reported '{line.strip()}'")
    if code != 0:
        raise RunError(f"{name}: ngspice exited with {code}, see {folder / 'run.log'}")
    return log


def _two_points(folder, stem, columns, carrier):
    try:
        data = read_wrdata(folder / f"{stem}.txt", columns)
    except ValueError as error:
        raise RunError(f"noise: {error}") from None
    if len(data["frequency"]) != 2 or not np.allclose(data["frequency"], (OFFSET, carrier), rtol=1e-6):
        raise RunError(f"noise: {stem} holds frequencies {data['frequency']}, not {OFFSET:g} and {carrier:g}")
    return data


def bias_noise(folder, carrier):
    densities = {}
    for output in OUTPUTS:
        data = _two_points(folder, f"noise_{output}", ["frequency", "onoise_spectrum"], carrier)
        low, high = data["onoise_spectrum"] ** 2
        if not (math.isfinite(low) and math.isfinite(high) and low > 0 and high > 0):
            raise RunError(f"noise: {output} density {low:g}, {high:g} A^2/Hz is not positive")
        # the excess at the offset over the carrier is flicker, and low-frequency white that the carrier lacks
        densities[output] = (high, max(low - high, 0.0), low)
        print(f"noise_{output}: {low:.4e} A^2/Hz at {OFFSET / 1e6:g} MHz, {high:.4e} A^2/Hz at "
              f"{carrier / 1e9:g} GHz")
    return densities


def tank_network(folder, celsius, carrier):
    try:
        admittance = read_wrdata(folder / "tank_admittance.txt", ["frequency", "conductance", "susceptance"])
    except ValueError as error:
        raise RunError(f"tank network: {error}") from None
    if len(admittance["frequency"]) != 1 or not math.isclose(admittance["frequency"][0], carrier, rel_tol=1e-6):
        raise RunError(f"tank network: the admittance is at {admittance['frequency']} Hz, not {carrier:g}")
    conductance = float(admittance["conductance"][0])
    try:
        thermal = nyquist(conductance, celsius)
    except ValueError as error:
        raise RunError(f"tank network: {error}") from None

    path = folder / "noise_tank.txt"
    if not path.is_file():
        raise RunError(f"tank network: {path}: no such file")
    names = path.read_text().split("\n", 1)[0].split()
    devices = [name for name in names if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    # a device's own entry, not its parts (thermal, flicker, gate) that ngspice lists beside it
    totals = [name for name in devices
              if not any(name.startswith((other + "_", other + ".")) for other in devices if other != name)]
    data = _two_points(folder, "noise_tank", ["frequency", "onoise_spectrum"] + totals, carrier)
    modelled = float(data["onoise_spectrum"][1] ** 2)
    parts = {name[len("onoise_"):]: float(data[name][1] ** 2) for name in totals}

    groups = {name: 0.0 for name, _ in GROUPS}
    groups["other"] = 0.0
    for name, value in parts.items():
        path_name = name.split(".", 1)[-1]
        group = next((label for label, prefix in GROUPS if path_name.startswith(prefix)), "other")
        groups[group] += value
    for group in NOISY_GROUPS:
        if groups[group] <= 0:
            prefix = dict(GROUPS)[group]
            raise RunError(f"tank network: no noise from the {group} ({prefix}* in the noise deck), "
                           f"so a device was renamed or lost its noise")
    if not math.isclose(sum(parts.values()), modelled, rel_tol=SUM_TOLERANCE):
        raise RunError(f"tank network: the devices add up to {sum(parts.values()):.4e} A^2/Hz, "
                       f"the total is {modelled:.4e}")
    return Network(conductance, float(admittance["susceptance"][0]), thermal, modelled, groups)


def noise_run(values, code, vtune, levels, carrier, celsius, run_dir, ledger=None):
    capacitors = schematic_lines("colpitts_core", {"TANK_P": "tp", "TANK_N": "tn", "SRC_P": "sp", "SRC_N": "sn",
                                                   "VSS": "0"}, lambda name: not name.startswith("xm"), "core")
    pair = schematic_lines("colpitts_core", {"TANK_P": "pair_d", "TANK_N": "vdd", "SRC_P": "pair_s",
                                             "SRC_N": "unused_s", "VSS": "0"}, lambda name: name == "xm_p", "pair")
    blocks = "\n".join(instance_line(cell, name, nodes) for cell, name, nodes in NOISE_BLOCKS)
    tail = instance_line("tail_mirror", "xtail", TAIL_NODES)
    fill = {**values, "CODE": code, "VTUNE": f"{vtune:.4f}", "LEVEL_P": f"{levels[0]:.4f}",
            "LEVEL_N": f"{levels[1]:.4f}", "CARRIER": f"{carrier:.6e}", "OFFSET": f"{OFFSET:g}",
            "COLPITTS_CAPACITORS": capacitors, "PAIR_DEVICE": pair, "TAIL": tail, "TANK_NETWORK": blocks}
    if not NOISE_TEMPLATE.is_file():
        raise ValueError(f"{NOISE_TEMPLATE}: no such deck template")
    text = NOISE_TEMPLATE.read_text()
    for key, value in fill.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise ValueError(f"{NOISE_TEMPLATE}: no value for {' '.join(left)}")

    folder = Path(run_dir) / "noise"
    log = run_control_deck(folder, text, "noise", ledger)
    for line in log.splitlines():
        if line.strip().lower().startswith(("i(vleg_p)", "i(vleg_n)", "i(vpair_d)")):
            print(f"bias: {line.strip()}")
    return bias_noise(folder, carrier), tank_network(folder, celsius, carrier)


def replay_pair(values, run_dir, reference, ledger=None):
    data = reference.data
    times = data["time"]
    near = np.zeros(len(times), dtype=bool)
    for moment in reference.times:
        near |= np.abs(times - moment) <= REPLAY_SPAN / reference.frequency

    waves = {}
    for node in OBSERVE + SOURCES:
        column = f"v({node})"
        if column not in data:
            raise RunError(f"pair replay: the reference run saved no {column}")
        points = [f"{moment:.12e} {value:.9e}" for moment, value in zip(times[near], data[column][near])]
        waves[f"WAVE_{node.upper()}"] = "\n".join("+ " + " ".join(points[i:i + 4]) for i in range(0, len(points), 4))

    setup = Setup(deck=template(PAIR_TEMPLATE, {**values, **waves}), observe=OBSERVE + SOURCES,
                  frequency=reference.frequency, settle=0, capacitance=CAPACITANCE, run_dir=run_dir,
                  save=tuple(PAIR_VECTORS.values()), spiceinit=SPICEINIT, ledger=ledger)
    replay = simulate(setup, "pair_replay", float(times[near][-1]))

    # the replayed terminals must be the oscillator's at every sampled phase
    for node in OBSERVE + SOURCES:
        column = f"v({node})"
        error = np.max(np.abs(np.interp(reference.times, replay["time"], replay[column])
                              - reference.at_phases(column)))
        if error > REPLAY_TOLERANCE:
            raise RunError(f"pair replay: {column} is {error * 1e3:.2f} mV off the oscillator's waveform")
    return {key: np.interp(reference.times, replay["time"], replay[vector.lower()])
            for key, vector in PAIR_VECTORS.items()}


class PairReplay:
    def __init__(self, values, run_dir, ledger=None):
        self.values = values
        self.run_dir = run_dir
        self.ledger = ledger
        self.found = None

    def __call__(self, reference):
        if self.found is None:
            self.found = replay_pair(self.values, self.run_dir, reference, self.ledger)
        return self.found


def noise_sources(celsius, densities, network, replay):
    four_kt = 4 * BOLTZMANN * (celsius + 273.15)

    def channel(key):
        return lambda reference: four_kt * CHANNEL_GAMMA * replay(reference)[key]

    # flicker power taken proportional to drain current, so its amplitude follows the root of the current
    def current(key):
        return lambda reference: np.sqrt(np.clip(replay(reference)[key], 0.0, None))

    tail_white, tail_flicker, _ = densities["common"]
    _, pair_flicker, _ = densities["pair"]
    return [
        White("tank", "tank", network.density),
        White("pair_p", "pair_p", channel("gm_p")),
        White("pair_n", "pair_n", channel("gm_n")),
        Flicker("pair_p_flicker", "pair_p", pair_flicker, current("id_p")),
        Flicker("pair_n_flicker", "pair_n", pair_flicker, current("id_n")),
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


@dataclass(frozen=True)
class Direct:
    vtune: float
    current: float
    window: tuple
    plus: float
    minus: float
    drifts: tuple

    @property
    def sensitivity(self):
        return direct_sensitivity(self.plus, self.minus, self.current)

    @property
    def drift_ppm(self):
        return max(self.drifts, key=abs)


def direct_sensitivity(plus, minus, current):
    # the two signs cancel the curvature of frequency against current
    if current <= 0:
        raise ValueError(f"the injected current {current:g} A must be positive")
    return (plus - minus) / (2 * current)


def common_mode_frequency(values, code, vtune, current, run_dir, name, window=CHECK_WINDOW, points=CHECK_POINTS,
                          ledger=None):
    setup = Setup(deck=oscillator(values, code, vtune, current), observe=OBSERVE, frequency=FREQUENCY, settle=0,
                  capacitance=CAPACITANCE, run_dir=run_dir, points=points, spiceinit=SPICEINIT, ledger=ledger)
    data = simulate(setup, name, window[1])
    try:
        found = frequency(data["time"], tank_voltage(data), *window)
        moved = drift(data["time"], tank_voltage(data), *window)
    except ValueError as error:
        raise RunError(f"{name}: {error}") from None
    return found, moved.ppm


def direct_check(pool, measure, label, vtune, window, points, current=CHECK_CURRENT):
    name = "common" if label is None else f"common_{label}"
    runs = [pool.submit(measure, vtune, sign * current, f"{name}_{suffix}", window, points)
            for sign, suffix in ((1, "plus"), (-1, "minus"))]

    def collect():
        (plus, plus_ppm), (minus, minus_ppm) = (run.result() for run in runs)
        return Direct(vtune, current, window, plus, minus, (plus_ppm, minus_ppm))
    return collect


def settling(result):
    data = result.waveforms
    t = data["time"]
    carrier = drift(t, tank_voltage(data), SETTLE, t[-1])
    edges = crossings(t, tank_voltage(data))
    edges = edges[(edges >= SETTLE) & (edges <= t[-1])]
    common = (data[f"v({SOURCES[0]})"] + data[f"v({SOURCES[1]})"]) / 2
    halves = (edges[edges <= carrier.middle], edges[edges >= carrier.middle])
    source = cycle_mean(t, common, halves[1]) - cycle_mean(t, common, halves[0])
    return carrier, source


def main():
    started = time.monotonic()
    ledger = Ledger()
    # one worker, so the direct runs take the second slot beside the ISF runs rather than both
    pool = ThreadPoolExecutor(max_workers=1)
    try:
        run_dir = Path(environment("SIGNOFF_DIR")) / "pnoise"
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        celsius = float(environment("SIGNOFF_TEMP"))
        kit = Path(environment("PDK_ROOT")) / KIT_CELLS
        for path in (header, netlist, kit):
            if not path.is_file():
                raise ValueError(f"{path}: no such file")
        include, origin = parents(netlist)

        values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "PARENTS": include, "KIT_CELLS": kit,
                  "ROOT": ROOT}
        oscillator(values, 0, VTUNE_START)
        code, vtune, refined, levels = tune(lambda code, vtune: search_frequency(values, run_dir / "search",
                                                                                  code, vtune, ledger))
        print(f"code = {code}")
        print(f"vtune_v = {vtune:.4f}")
        print(f"search_frequency_ghz = {refined / 1e9:.5f}")
        print(f"source levels {levels[0]:.4f} V and {levels[1]:.4f} V")

        def injected(at, current, name, window, points):
            return common_mode_frequency(values, code, at, current, run_dir, name, window, points, ledger)
        check = direct_check(pool, injected, None, vtune, CHECK_WINDOW, CHECK_POINTS)
        sweep = [(label, direct_check(pool, injected, label, at, SWEEP_WINDOW, SWEEP_POINTS))
                 for label, at in SWEEP]

        densities, network = noise_run(values, code, vtune, levels, refined, celsius, run_dir, ledger)
        replay = PairReplay(values, run_dir, ledger)
        setup = Setup(deck=oscillator(values, code, vtune), observe=OBSERVE, frequency=FREQUENCY, settle=SETTLE,
                      capacitance=CAPACITANCE, run_dir=run_dir, cycles=CYCLES,
                      save=tuple(f"v({node})" for node in SOURCES), spiceinit=SPICEINIT, jobs=2, ledger=ledger)
        result = estimate(setup, SITES, noise_sources(celsius, densities, network, replay), OFFSET)
        if abs(result.frequency / FREQUENCY - 1) > FREQUENCY_TOLERANCE:
            raise RunError(f"the carrier settled at {result.frequency / 1e9:.5f} GHz, more than "
                           f"{FREQUENCY_TOLERANCE:.0%} from {FREQUENCY / 1e9:g} GHz")
        add_tail_difference(result, densities)
        carrier, source = settling(result)
        sources = grouped_shares(result.shares, SHARE_GROUPS)

        estimated = sensitivity(result, "tail")
        direct = check()
        difference = check_db(estimated, direct.sensitivity)
        dw = 2 * np.pi * result.offset
        direct_flicker = flicker_term(np.full(len(result.times), 2 * np.pi * direct.sensitivity),
                                      densities["common"][1], 1.0, dw)
        direct_total = result.total - result.shares["tail_flicker"] + direct_flicker
        swept = [(label, collect()) for label, collect in sweep]
        parts = ledger.parts(PARTS)
    except ValueError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(cancel_futures=True)

    report(result)
    print("tail_difference is derived from the tank and pair sites by superposition, not injected")
    print("estimate by source, percent of the total:")
    for label, fraction in sources.items():
        print(f"{label}_pct = {fraction * 100:.2f}")
    print(f"carrier over the estimate's window from {SETTLE * 1e9:g} ns: {carrier.first / 1e9:.6f} GHz in the "
          f"first half, {carrier.second / 1e9:.6f} GHz in the second")
    print(f"carrier_drift_ppm = {carrier.ppm:.1f}")
    print(f"source_drift_mv = {source * 1e3:.3f}")

    print(f"common-mode sensitivity per mA into each source, the tail site's mean ISF against "
          f"+-{CHECK_CURRENT * 1e6:g} uA steady ({direct.plus / 1e9:.6f} and {direct.minus / 1e9:.6f} GHz "
          f"over {CHECK_WINDOW[0] * 1e9:g} to {CHECK_WINDOW[1] * 1e9:.0f} ns)")
    print(f"cm_estimate_mhz_per_ma = {estimated * 1e-9:+.3f}")
    print(f"cm_direct_mhz_per_ma = {direct.sensitivity * 1e-9:+.3f}")
    print(f"cm_direct_drift_ppm = {direct.drift_ppm:+.1f}")
    print(f"cm_check_db = {difference:.2f}")
    print(f"pn_1m_direct_cm_dbc = {10 * math.log10(direct_total):.2f}")
    print("pn_1m_direct_cm_dbc takes the tail flicker through the direct sensitivity instead")

    print(f"common-mode sensitivity across VTUNE at code {code}, the same injection over {SWEEP_WINDOW[0] * 1e9:g} "
          f"to {SWEEP_WINDOW[1] * 1e9:.0f} ns, each with the larger drift of its two runs between the window's halves")
    for label, found in swept:
        print(f"vtune {found.vtune:g} V: {found.plus / 1e9:.6f} and {found.minus / 1e9:.6f} GHz, drift "
              f"{found.drifts[0]:+.1f} and {found.drifts[1]:+.1f} ppm")
        print(f"cm_direct_{label}_mhz_per_ma = {found.sensitivity * 1e-9:+.3f}")
        print(f"cm_direct_{label}_drift_ppm = {found.drift_ppm:+.1f}")

    print(f"tank network at {refined / 1e9:.5f} GHz: Nyquist {network.nyquist:.4e} A^2/Hz, .noise "
          f"{network.modelled:.4e} A^2/Hz, the larger is the tank term")
    print(f"tank_parallel_ohm = {network.resistance:.1f}")
    print(f"tank_susceptance_ms = {network.susceptance * 1e3:.4f}")
    print("tank network noise by group: " + ", ".join(
        f"{name} {value / network.modelled:.1%}" for name, value in network.groups.items()))

    print(f"from $SIGNOFF_NETLIST: the oscillator runs (search, ISF, common-mode check and sweep), {origin}")
    print("from the schematic: tail and pair flicker densities (circuits/tail_mirror.spice, the pair device of "
          "circuits/colpitts_core.spice), the pair's gm and current along the cycle (its schematic devices "
          "replayed on the oscillator's port waveforms), and the tank network (circuits/tank_inductor.spice, "
          "cap_bank.spice, envelope_detector.spice, lo_buffer.spice and the Colpitts capacitors)")
    print("not included: channel noise in triode beyond gm, noise folded from harmonics above the carrier "
          "with its own density, common-mode noise of the tank network")

    for part, (count, cpu, wall) in parts.items():
        print(f"cpu: {part} {cpu:.1f} s in {count} runs, {wall:.1f} s of run time")
    print(f"cpu: all runs {sum(value[1] for value in parts.values()):.1f} s, the bench {time.monotonic() - started:.0f} s "
          f"of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
