import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from analysis.measure import average, crossings, envelope, read_wrdata

BOLTZMANN = 1.380649e-23
PHASES = 16
PLACEHOLDER = "@INJECTION@"
MISMATCH_DB = 99.0
LABEL = "estimate from the impulse sensitivity function (ngspice has no periodic noise analysis)"

# opposite phases follow each other, so that the amplitude steps of a lossless tank cancel in pairs
ORDER = [k for pair in zip(range(PHASES // 2), range(PHASES // 2, PHASES)) for k in pair]

# every ngspice run of the process takes one of these, whichever thread starts it
SLOTS = threading.BoundedSemaphore(2)


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Usage:
    name: str
    cpu: float
    wall: float


class Ledger:
    def __init__(self):
        self.runs = []
        self._lock = threading.Lock()

    def add(self, usage):
        with self._lock:
            self.runs.append(usage)

    def parts(self, rules):
        # each run goes to the first part whose pattern matches its name
        totals = {part: [0, 0.0, 0.0] for part, _ in rules}
        for usage in self.runs:
            part = next((part for part, pattern in rules if re.fullmatch(pattern, usage.name)), None)
            if part is None:
                raise ValueError(f"run {usage.name} belongs to no part")
            totals[part][0] += 1
            totals[part][1] += usage.cpu
            totals[part][2] += usage.wall
        return {part: tuple(value) for part, value in totals.items()}


def run_ngspice(command, folder, name, timeout, ledger=None):
    folder = Path(folder)
    outputs = [folder / "ngspice.stdout", folder / "ngspice.stderr"]
    expired = threading.Event()
    with SLOTS:
        start = time.monotonic()
        with open(outputs[0], "w") as out, open(outputs[1], "w") as err:
            try:
                process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=err)
            except FileNotFoundError:
                raise RunError(f"{name}: {command[0]} is not installed") from None

            def stop():
                expired.set()
                process.kill()

            # waited on directly, so that the run's own CPU time is known
            timer = threading.Timer(timeout, stop)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start
    log = "".join(path.read_text(errors="replace") for path in outputs)
    for path in outputs:
        path.unlink()
    (folder / "run.log").write_text(log)
    if expired.is_set():
        raise RunError(f"{name}: ngspice took more than {timeout:g} s")
    if ledger is not None:
        ledger.add(Usage(name, usage.ru_utime + usage.ru_stime, wall))
    return process.returncode, log


@dataclass(frozen=True)
class Site:
    name: str
    nodes: tuple
    mode: str = "differential"

    def __post_init__(self):
        if not re.fullmatch(r"[A-Za-z0-9_]+", self.name) or self.name == "reference":
            raise ValueError(f"site name {self.name!r} must be letters, digits and underscores, and not reference")
        count = {"differential": 2, "common": 2, "single": 1}.get(self.mode)
        if count is None:
            raise ValueError(f"site {self.name}: mode must be differential, common or single, not {self.mode!r}")
        if len(self.nodes) != count:
            raise ValueError(f"site {self.name}: a {self.mode} site takes {count} node(s)")

    # +dq enters the first node, and leaves the second in a differential site
    def sources(self, points):
        wave = f"PWL({points})"
        if self.mode == "single":
            return [f"iinj_{self.name} 0 {self.nodes[0]} {wave}"]
        if self.mode == "differential":
            plus, minus = self.nodes
            return [f"iinj_{self.name} {minus} {plus} {wave}"]
        return [f"iinj_{self.name}_{i} 0 {node} {wave}" for i, node in enumerate(self.nodes)]


@dataclass(frozen=True)
class White:
    name: str
    site: str
    density: object


@dataclass(frozen=True)
class Flicker:
    name: str
    site: str
    density: float
    alpha: object = 1.0


@dataclass
class Setup:
    deck: object
    observe: tuple
    frequency: float
    settle: float
    capacitance: float
    run_dir: Path
    charge_fraction: float = 0.01
    cycles: int = 15
    points: int = 200
    pulse: float = 0.02
    uic: bool = False
    save: tuple = ()
    spiceinit: tuple = ()
    ngspice: str = "ngspice"
    timeout: float = 1800.0
    jobs: int = 1
    ledger: object = None


@dataclass
class Reference:
    data: dict
    times: np.ndarray
    frequency: float
    amplitude: float

    def at_phases(self, column):
        column = column.lower()
        if column not in self.data:
            raise RunError(f"the reference run saved no vector {column}")
        return np.interp(self.times, self.data["time"], self.data[column])


@dataclass
class Estimate:
    offset: float
    frequency: float
    amplitude: float
    charge: float
    qmax: float
    times: np.ndarray
    isf: dict
    shares: dict = field(default_factory=dict)
    waveforms: dict = field(default_factory=dict)

    @property
    def phases(self):
        return 2 * np.pi * np.arange(PHASES) / PHASES

    @property
    def total(self):
        return sum(self.shares.values())

    @property
    def dbc(self):
        return 10 * math.log10(self.total)

    def gamma(self, site, qmax=None):
        return self.isf[site] * (self.qmax if qmax is None else qmax)


def template(path, values=None):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such deck template")
    text = path.read_text()
    if PLACEHOLDER not in text:
        raise ValueError(f"{path}: the template has no {PLACEHOLDER} line")
    for key, value in (values or {}).items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)) - {PLACEHOLDER})
    if left:
        raise ValueError(f"{path}: no value for {' '.join(left)}")

    def build(injection):
        lines = [injection if PLACEHOLDER in line else line for line in text.splitlines()]
        return "\n".join(lines) + "\n"
    return build


def white_term(h, density, dw):
    return float(np.mean(np.asarray(h) ** 2 * density) / (2 * dw ** 2))


def flicker_term(h, density, alpha, dw):
    alpha = np.broadcast_to(np.asarray(alpha, dtype=float), np.shape(h))
    scale = math.sqrt(float(np.mean(alpha ** 2)))
    if scale == 0:
        raise ValueError("flicker modulation alpha is zero at every phase")
    return float(np.mean(np.asarray(h) * alpha / scale) ** 2 * density / (2 * dw ** 2))


def _columns(setup):
    nodes = [node for node in setup.observe if node]
    return ["time"] + [f"v({node.lower()})" for node in nodes] + [name.lower() for name in setup.save]


def _deck(setup, injection, stop, output):
    build = setup.deck if callable(setup.deck) else template(setup.deck)
    text = build(injection)
    lines = text.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    for line in lines[1:]:
        words = line.lower().split()
        if words and words[0] in (".tran", ".control", ".end"):
            raise ValueError(f"the deck must leave {words[0]} to the estimator")

    step = 1 / (setup.frequency * setup.points)
    vectors = " ".join(_columns(setup)[1:])
    lines += [
        f".tran {step:.6e} {stop:.6e} 0 {step:.6e}{' uic' if setup.uic else ''}",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {vectors}",
        "run",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, name, stop, injection=""):
    folder = Path(setup.run_dir) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    init = ["set num_threads=1", *setup.spiceinit]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(_deck(setup, injection, stop, "wave.txt"))

    code, log = run_ngspice([setup.ngspice, "-b", "deck.sp"], folder, name, setup.timeout, setup.ledger)
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|aborted|interrupted|is not a valid", line, re.IGNORECASE):
            raise RunError(f"{name}: ngspice reported '{line.strip()}'")
    if code != 0:
        raise RunError(f"{name}: ngspice exited with {code}, see {folder / 'run.log'}")
    try:
        data = read_wrdata(folder / "wave.txt", _columns(setup))
    except ValueError as error:
        raise RunError(f"{name}: {error}") from None
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RunError(f"{name}: the transient stopped at {data['time'][-1]:g} s before {stop:g} s")
    return data


def _observed(setup, data):
    plus, minus = (tuple(setup.observe) + (None,))[:2]
    value = data[f"v({plus.lower()})"]
    if minus:
        value = value - data[f"v({minus.lower()})"]
    return value


def _stop(setup):
    return setup.settle + (PHASES * setup.cycles + 4) * 1.1 / setup.frequency


def _positive_peak(t, v, start, end):
    inside = np.nonzero((t >= start) & (t <= end) & (v > 0))[0]
    if len(inside) < 3:
        raise RunError(f"reference: no positive half cycle between {start:g} and {end:g} s")
    t_env, a_env = envelope(t[inside[0] - 1:inside[-1] + 2], v[inside[0] - 1:inside[-1] + 2])
    best = int(np.argmax(a_env))
    return t_env[best], a_env[best]


def _reference(setup, data):
    t = data["time"]
    v = _observed(setup, data)
    rises = crossings(t, v)
    rises = rises[rises > setup.settle]
    needed = 2 + PHASES * setup.cycles + 2
    if len(rises) < needed:
        raise RunError(f"reference: {len(rises)} rising crossings after {setup.settle:g} s, {needed} needed")

    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    period = 1 / frequency
    times = np.empty(PHASES)
    peaks = []
    for slot, k in enumerate(ORDER):
        cycle = 1 + slot * setup.cycles
        top, value = _positive_peak(t, v, rises[cycle], rises[cycle + 1])
        times[k] = top + k * period / PHASES
        peaks.append(value)
    return Reference(data, times, frequency, float(np.mean(peaks)))


def _pulses(reference, setup, charge):
    width = setup.pulse / reference.frequency
    height = 2 * charge / width
    points = []
    for k in ORDER:
        middle = reference.times[k]
        points += [(middle - width / 2, 0.0), (middle, height), (middle + width / 2, 0.0)]
    return "\n".join(f"+ {time:.9e} {value:.6e}" for time, value in points), width


def _offsets(t_ref, t_run, period, marks):
    offsets = []
    for mark in marks:
        before = t_ref[t_ref < mark]
        if len(before) == 0:
            raise RunError(f"no reference crossing before {mark:g} s")
        edge = before[-1]
        nearest = t_run[np.argmin(np.abs(t_run - edge))] if len(t_run) else math.inf
        if abs(nearest - edge) > period / 4:
            raise RunError(f"the injected run has no crossing within a quarter period of {edge:g} s")
        # positive when the injected run leads, so that Gamma is an advance of phase
        offsets.append(edge - nearest)
    return np.array(offsets)


def _marks(setup, reference, width):
    period = 1 / reference.frequency
    t_ref = crossings(reference.data["time"], _observed(setup, reference.data))

    # the crossing just before each injection, and one more slot after the last
    marks = [reference.times[k] - width / 2 for k in ORDER]
    last = t_ref[t_ref < marks[-1]][-1]
    marks.append(last + (setup.cycles + 0.5) * period)
    if marks[-1] > t_ref[-1]:
        raise RunError("the run ends before the phase after the last injection settles")
    return t_ref, marks


def _isf(setup, reference, data, charge, width):
    period = 1 / reference.frequency
    t_ref, marks = _marks(setup, reference, width)
    t_run = crossings(data["time"], _observed(setup, data))
    offsets = _offsets(t_ref, t_run, period, marks)

    h = np.empty(PHASES)
    steps = 2 * np.pi * reference.frequency * np.diff(offsets) / charge
    for slot, k in enumerate(ORDER):
        h[k] = steps[slot]
    return h


def _values(value, reference, name):
    if callable(value):
        value = value(reference)
    value = np.broadcast_to(np.asarray(value, dtype=float), (PHASES,))
    if not np.all(np.isfinite(value)):
        raise ValueError(f"noise source {name}: a value is not finite")
    return value


def _density(value, reference, name):
    value = _values(value, reference, name)
    if np.any(value < 0):
        raise ValueError(f"noise source {name}: the density is negative at some phase")
    return value


def estimate(setup, sites, sources, offset=1e6):
    sites = list(sites)
    names = [site.name for site in sites]
    if not sites or len(set(names)) != len(names):
        raise ValueError("give at least one site, each with its own name")
    for source in sources:
        if source.site not in names:
            raise ValueError(f"noise source {source.name}: no site {source.site}")
        if not isinstance(source, (White, Flicker)):
            raise ValueError(f"noise source {source!r} is neither White nor Flicker")
        if isinstance(source, Flicker) or not callable(source.density):
            _density(source.density, None, source.name)
    if setup.cycles < 1 or setup.points < 20:
        raise ValueError("cycles must be at least 1 and points at least 20")

    stop = _stop(setup)
    reference = _reference(setup, simulate(setup, "reference", stop))
    qmax = setup.capacitance * reference.amplitude
    charge = setup.charge_fraction * qmax
    points, width = _pulses(reference, setup, charge)

    # an injected run is read up to its last mark only, so it stops a period after it
    site_stop = min(stop, _marks(setup, reference, width)[1][-1] + 1 / reference.frequency)

    def run(site):
        injection = "\n".join(site.sources("\n" + points))
        data = simulate(setup, site.name, site_stop, injection)
        try:
            return _isf(setup, reference, data, charge, width)
        except RunError as error:
            raise RunError(f"{site.name}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, min(setup.jobs, 2))) as pool:
        isf = dict(zip(names, pool.map(run, sites)))

    result = Estimate(offset, reference.frequency, reference.amplitude, charge, qmax, reference.times, isf,
                      waveforms=reference.data)
    dw = 2 * np.pi * offset
    for source in sources:
        h = isf[source.site]
        if isinstance(source, White):
            share = white_term(h, _density(source.density, reference, source.name), dw)
        else:
            alpha = _values(source.alpha, reference, source.name)
            share = flicker_term(h, float(source.density), alpha, dw)
        result.shares[source.name] = share
    if not result.shares or result.total <= 0:
        raise ValueError("the noise sources add no phase noise")
    return result


def sensitivity(result, site):
    # frequency shift per ampere of steady current into every node of the site
    if site not in result.isf:
        raise ValueError(f"the estimate has no site {site}")
    return float(np.mean(result.isf[site])) / (2 * np.pi)


def check_db(estimated, direct):
    if not (math.isfinite(estimated) and math.isfinite(direct)):
        raise ValueError(f"sensitivities {estimated:g} and {direct:g} must both be finite")
    # a sign disagreement or a zero cannot be a ratio in dB, so it reads as the largest difference
    if estimated == 0 or direct == 0 or (estimated > 0) != (direct > 0):
        return MISMATCH_DB
    return min(abs(20 * math.log10(estimated / direct)), MISMATCH_DB)


def grouped_shares(shares, groups):
    # fraction of the estimate in each group, every source placed exactly once
    placed = [name for _, names in groups for name in names]
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if doubled:
        raise ValueError(f"noise sources {' '.join(doubled)} are in more than one group")
    missing = sorted(set(shares) - set(placed))
    if missing:
        raise ValueError(f"noise sources {' '.join(missing)} are in no group")
    absent = sorted(set(placed) - set(shares))
    if absent:
        raise ValueError(f"the estimate has no noise source {' '.join(absent)}")
    total = sum(shares.values())
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"the shares add up to {total:g}")
    return {label: sum(shares[name] for name in names) / total for label, names in groups}


def nyquist(conductance, celsius):
    if not (math.isfinite(conductance) and conductance > 0):
        raise ValueError(f"conductance {conductance:g} S is not positive, so the network is not passive")
    return 4 * BOLTZMANN * (celsius + 273.15) * conductance


@dataclass(frozen=True)
class Drift:
    first: float
    second: float
    middle: float

    @property
    def ppm(self):
        return (self.second / self.first - 1) * 1e6


def drift(t, v, start, stop):
    # carrier in each half of the window, over whole cycles
    edges = crossings(t, v)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 7:
        raise RunError(f"{len(edges)} rising crossings between {start:g} and {stop:g} s, at least 7 needed")
    middle = edges[len(edges) // 2]
    first, second = edges[edges <= middle], edges[edges >= middle]
    rates = [(len(part) - 1) / (part[-1] - part[0]) for part in (first, second)]
    return Drift(rates[0], rates[1], float(middle))


def cycle_mean(t, x, edges):
    if len(edges) < 2:
        raise RunError("a mean over whole cycles needs at least two crossings")
    return average(t, x, edges[0], edges[-1])


def offset_name(offset):
    for scale, unit in ((1e6, "m"), (1e3, "k")):
        if offset >= scale and float(offset / scale).is_integer():
            return f"pn_{int(offset / scale)}{unit}_dbc"
    return "pn_dbc"


def report(result, qmax=None, out=None):
    out = sys.stdout if out is None else out
    qmax = result.qmax if qmax is None else qmax
    print(f"phase noise {LABEL}", file=out)
    print(f"frequency_ghz = {result.frequency / 1e9:.5f}", file=out)
    print(f"amplitude_v = {result.amplitude:.4f}", file=out)
    print(f"charge_fc = {result.charge * 1e15:.4f}", file=out)
    print(f"qmax_pc = {qmax * 1e12:.5f}", file=out)
    for site in result.isf:
        gamma = result.gamma(site, qmax)
        print(f"estimate: Gamma of site {site} at qmax {qmax:.4e} C, phase from the positive peak", file=out)
        print("phase_deg  gamma", file=out)
        for phase, value in zip(np.degrees(result.phases), gamma):
            print(f"{phase:9.2f}  {value:+.5f}", file=out)
        print(f"gamma_rms_{site} = {math.sqrt(np.mean(gamma ** 2)):.5f}", file=out)
        print(f"gamma_dc_{site} = {np.mean(gamma):+.5f}", file=out)
    for name, share in result.shares.items():
        print(f"share_{name} = {share / result.total:.4f}", file=out)
    print(f"{offset_name(result.offset)} = {result.dbc:.2f}", file=out)
    print(f"{offset_name(result.offset)} is an {LABEL}", file=out)


def _site(text):
    parts = text.split(":")
    if len(parts) < 3:
        raise argparse.ArgumentTypeError(f"site {text!r} is NAME:MODE:NODE[:NODE]")
    try:
        return Site(parts[0], tuple(parts[2:]), parts[1])
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _source(kind):
    def parse(text):
        parts = text.split(":")
        try:
            if kind is White and len(parts) == 3:
                return White(parts[0], parts[1], float(parts[2]))
            if kind is Flicker and len(parts) in (3, 4):
                alpha = float(parts[3]) if len(parts) == 4 else 1.0
                return Flicker(parts[0], parts[1], float(parts[2]), alpha)
        except ValueError:
            pass
        form = "NAME:SITE:DENSITY" + ("[:ALPHA]" if kind is Flicker else "")
        raise argparse.ArgumentTypeError(f"noise source {text!r} is {form}")
    return parse


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.pnoise",
                                     description=f"phase noise {LABEL}")
    parser.add_argument("--template", required=True, help="deck with an @INJECTION@ line")
    parser.add_argument("--define", action="append", default=[], metavar="KEY=VALUE",
                        help="replaces @KEY@ in the template")
    parser.add_argument("--observe", nargs="+", required=True, metavar="NODE", help="plus node, minus node")
    parser.add_argument("--site", type=_site, action="append", required=True, help="NAME:MODE:NODE[:NODE]")
    parser.add_argument("--white", type=_source(White), action="append", default=[],
                        help="NAME:SITE:DENSITY in A^2/Hz")
    parser.add_argument("--flicker", type=_source(Flicker), action="append", default=[],
                        help="NAME:SITE:DENSITY[:ALPHA], density at the offset in A^2/Hz")
    parser.add_argument("--frequency", type=float, required=True, help="expected carrier, Hz")
    parser.add_argument("--settle", type=float, required=True, help="steady after this time, s")
    parser.add_argument("--capacitance", type=float, required=True, help="tank capacitance at the observed nodes, F")
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--cycles", type=int, default=15)
    parser.add_argument("--points", type=int, default=200)
    parser.add_argument("--qmax", type=float)
    parser.add_argument("--uic", action="store_true")
    parser.add_argument("--run-dir", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        values = {}
        for item in args.define:
            key, equals, value = item.partition("=")
            if not equals or not key:
                raise ValueError(f"--define {item!r} is KEY=VALUE")
            values[key] = value
        setup = Setup(deck=template(args.template, values), observe=tuple(args.observe[:2]),
                      frequency=args.frequency, settle=args.settle, capacitance=args.capacitance,
                      run_dir=args.run_dir, cycles=args.cycles, points=args.points, uic=args.uic)
        result = estimate(setup, args.site, args.white + args.flicker, args.offset)
    except ValueError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    report(result, args.qmax)
    return 0


if __name__ == "__main__":
    sys.exit(main())
