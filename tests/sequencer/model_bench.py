import argparse
import bisect
import math
import os
import random
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build" / "model" / "amecolpitts.osdi"
VVP = ROOT / "build" / "rtl" / "sequencer.vvp"
SUBCIRCUIT = ROOT / "rtl" / "sequencer_cosim.spice"
CARD = ROOT / "tests" / "cases" / "model_tt.inc"
RUNS = ROOT / "build" / "model_bench"

NS = 1e-9
VDD = 1.8
PERIOD = 25 * NS
HALF = PERIOD / 2
CLK_DELAY = 5 * NS
EDGE = 0.5 * NS
FIRST_RISE = CLK_DELAY + EDGE / 2
STEP = 0.1 * NS

# half of the smallest steady amplitude, and a level that no envelope reaches
TRIP_LEVEL = 0.55
NEVER = 5.0

# EN within this window of a CLK_REF rising edge races the input gate, which the sequence table leaves open
RACE_BEFORE = 1.0 * NS
RACE_AFTER = 0.05 * NS

# an output edge caused at T must start after T - EARLY and settle before T + LATE
EARLY = 0.25 * NS
LATE = 1.5 * NS
# level checks keep this far from expected edges
GUARD_BEFORE = 0.5 * NS
GUARD_AFTER = 2.0 * NS
SAMPLE_OFFSETS = (3.125 * NS, 9.375 * NS, 15.625 * NS, 21.875 * NS)

OUTPUTS = ("pwr", "boost", "strobe_en", "clk_run", "ready", "bypass", "clk_g", "strobe")
PROBES = ("en", "clk_ref", "trip") + OUTPUTS
POWER_DOWN = {"pwr": 0, "boost": 0, "strobe_en": 0, "clk_run": 0, "ready": 0, "bypass": 1, "clk_g": 0, "strobe": 0}

SEED_NAME = "amecolpitts long wake-up set"
LONG_COUNT = 320
CHUNK = 20


@dataclass
class Case:
    name: str
    sleep: float
    phase: float
    high: float
    level: float = TRIP_LEVEL
    # the detector settles late: the level stays out of reach until this long after EN
    level_after: float | None = None
    stale: bool = False
    t_en: float = 0.0
    t_off: float = 0.0


def rise(index):
    return FIRST_RISE + index * PERIOD


def near_rise(t, before, after):
    edge = rise(math.floor((t - FIRST_RISE + before) / PERIOD))
    return edge - before <= t <= edge + after


def in_race(t):
    return near_rise(t, RACE_BEFORE, RACE_AFTER)


def problems(case):
    # EN sits at a fixed phase of CLK_REF, so the races do not depend on where the case is placed
    found = []
    t_en = rise(0) + case.phase
    for what, t in (("rise", t_en), ("fall", t_en + case.high)):
        if in_race(t):
            found.append(f"EN {what} races a CLK_REF rising edge")
    if case.level_after is not None and near_rise(t_en + case.level_after, 1 * NS, 2 * NS):
        found.append("the level drops at a strobe")
    if case.stale and case.sleep < 12 * NS:
        found.append("a stale TRIP needs a sleep of at least 12 ns")
    return found


def place(cases, start=20 * NS):
    cursor = start
    for case in cases:
        index = math.ceil((cursor + case.sleep - case.phase - FIRST_RISE) / PERIOD)
        case.t_en = rise(index) + case.phase
        case.t_off = case.t_en + case.high
        cursor = case.t_off
    return cursor + 40 * NS


def short_set():
    rise_after = 0.2 * NS
    fall_after = HALF + 0.2 * NS
    cases = [
        Case("EN just after a rising edge", 100 * NS, rise_after, 135 * NS),
        Case("EN just after a falling edge", 40 * NS, fall_after, 135 * NS),
        Case("EN mid-phase, long sleep", 600 * NS, 6.25 * NS, 135 * NS),
        Case("EN mid-phase, short sleep", 16 * NS, 18.75 * NS, 135 * NS),
        Case("EN falls before the first strobe", 150 * NS, 3 * NS, 41 * NS),
        Case("EN falls between strobe and release", 40 * NS, 3 * NS, 53 * NS),
        Case("EN falls between release and READY", 40 * NS, 3 * NS, 88 * NS),
        Case("detector never trips", 40 * NS, 9.4 * NS, 185 * NS, level=NEVER),
        Case("detector settles after the first strobe", 40 * NS, 15.6 * NS, 150 * NS, level_after=55 * NS),
        Case("TRIP left high from an earlier wake-up", 150 * NS, 21.9 * NS, 135 * NS, stale=True),
    ]
    for case in cases:
        if problems(case):
            raise ValueError(f"{case.name}: {problems(case)}")
    return cases


def long_set(count=LONG_COUNT, seed=SEED_NAME):
    draw = random.Random(seed)
    cases = []
    while len(cases) < count:
        kind = draw.choices(["full", "early fall", "never trips", "late detector", "stale trip"],
                            weights=[60, 20, 8, 7, 5])[0]
        sleep = math.exp(draw.uniform(math.log(16 * NS), math.log(600 * NS)))
        case = Case(f"{len(cases) + 1:03d} {kind}", sleep, draw.uniform(0, PERIOD), draw.uniform(120 * NS, 160 * NS))
        if kind == "early fall":
            case.high = draw.uniform(1 * NS, 125 * NS)
        elif kind == "never trips":
            case.level = NEVER
            case.high = draw.uniform(160 * NS, 190 * NS)
        elif kind == "late detector":
            case.level_after = draw.uniform(30 * NS, 95 * NS)
            case.high = draw.uniform(150 * NS, 190 * NS)
        elif kind == "stale trip":
            case.sleep = max(sleep, 20 * NS)
            case.stale = True
        if not problems(case):
            cases.append(case)
    return cases


# stimulus
def pwl_steps(points, initial, ramp):
    text = [f"0 {initial}"]
    value = initial
    for time, level in points:
        if level == value:
            continue
        text.append(f"{(time - ramp / 2) / NS:.4f}n {value}")
        text.append(f"{(time + ramp / 2) / NS:.4f}n {level}")
        value = level
    return " ".join(text)


def level_points(cases):
    points = []
    start = 0.0
    for case in cases:
        points.append((start + 2 * NS, case.level if case.level_after is None else NEVER))
        if case.level_after is not None:
            points.append((case.t_en + case.level_after, TRIP_LEVEL))
        start = case.t_off
    return points


def level_at(cases, t):
    value = TRIP_LEVEL
    for time, level in level_points(cases):
        if time <= t:
            value = level
    return value


def stale_points(cases):
    points = []
    for case in cases:
        if case.stale:
            points += [(case.t_en - 8 * NS, VDD), (case.t_en - 6 * NS, 0.0)]
    return points


def deck(cases, t_stop, pdk):
    en = pwl_steps([(t, level) for case in cases for t, level in ((case.t_en, VDD), (case.t_off, 0.0))], 0.0, EDGE)
    level = pwl_steps(level_points(cases), TRIP_LEVEL, STEP)
    stale = pwl_steps(stale_points(cases), 0.0, 0.2 * NS)
    probes = " ".join(f"p_{name}" for name in PROBES)
    return f"""sequencer around the oscillator model
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sequencer_cosim.spice
.include {CARD}

.param vdd={VDD} vddd={VDD}

* supplies, enable through a kit buffer, reference through 50 ohm
vvddd vddd_src 0 {{vdd}}
rvddd vddd_src vddd 0.2
ven en_src 0 pwl({en})
xen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vclk clk_src 0 pulse(0 {{vdd}} {CLK_DELAY / NS}n {EDGE / NS}n {EDGE / NS}n {(HALF - EDGE) / NS}n {PERIOD / NS}n)
rclk clk_src clk_ref 50

* static tuning inputs
vcode0 code0 0 {{vdd}}
vcode1 code1 0 {{vdd}}
vcode2 code2 0 0
vvtune vtune 0 0.9

* clock gates and sequencer, as in the macro top
xgate_in clk_ref clk_run 0 0 vddd vddd clk_g sky130_fd_sc_hd__dlclkp_1
xgate_strobe clk_g strobe_en 0 0 vddd vddd strobe sky130_fd_sc_hd__dlclkp_1
xseq en clk_g trip pwr boost strobe_en clk_run ready bypass vddd 0 sequencer_logic
cw_pwr pwr 0 20f
cw_boost boost 0 10f
cw_bypass bypass 0 10f
cw_strobe strobe 0 10f
cw_trip trip 0 5f

* the oscillator, never sampled at its carrier
nvco tank_p tank_n env code0 code1 code2 vtune pwr boost 0 amecolpitts_tt steps_per_cycle=0

* detector, env against the trip level
vlevel level 0 pwl({level})
bdet above_a 0 v=v(env)-v(level)
.model det_adc adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
adet [above_a] [above] det_adc

* latch, strobed, held cleared while STROBE_EN is low
.model logic_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
.model latch_dff d_dff clk_delay=300p set_delay=300p reset_delay=100p ic=0 rise_delay=10p fall_delay=10p
.model latch_inv d_inverter rise_delay=10p fall_delay=10p
.model latch_or d_or rise_delay=10p fall_delay=10p
.model latch_low d_pulldown
.model trip_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
alogic [strobe strobe_en] [strobe_d strobe_en_d] logic_adc
aclear strobe_en_d clear_d latch_inv
alatch above strobe_d null clear_d latch_q null latch_dff

* a latch that kept its decision through power-down, overwritten by the first strobe only
vstale stale_set 0 pwl({stale})
astale_in [stale_set] [stale_set_d] logic_adc
alow low_d latch_low
astale low_d strobe_d stale_set_d null stale_q null latch_dff
aor [latch_q stale_q] trip_d latch_or
atrip [trip_d] [trip] trip_dac

* probes, mid-rail between 10% and 90% of VDD reads as unknown
.model probe_adc adc_bridge in_low={{0.1*vdd}} in_high={{0.9*vdd}} rise_delay=1p fall_delay=1p
aprobe [{" ".join(PROBES)}] [{probes}] probe_adc

.options klu
.control
pre_osdi {OSDI}
set wr_vecnames
set wr_singlescale
save v(env)
tran {STEP / NS}n {t_stop / NS:.3f}n
eprvcd {probes} > probes.vcd
linearize v(env)
wrdata env.txt v(env)
.endc
.end
"""


# results
def read_vcd(path):
    text = Path(path).read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns)\s+\$end", text)
    if not scale:
        raise ValueError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    body = text.split("$enddefinitions $end", 1)
    if len(body) != 2:
        raise ValueError(f"{path}: no end of definitions")
    waves = {name: [] for name in names.values()}
    time = 0.0
    for line in body[1].split():
        if line.startswith("#"):
            time = int(line[1:]) * unit
        elif line[0] in "01xXzZ" and line[1:] in names:
            value = {"0": 0, "1": 1}.get(line[0], None)
            waves[names[line[1:]]].append((time, value))
        elif line not in ("$dumpvars", "$end"):
            raise ValueError(f"{path}: unread line {line!r}")
    return waves


def read_env(path):
    lines = Path(path).read_text().split("\n")
    if not lines or "v(env)" not in lines[0]:
        raise ValueError(f"{path}: no v(env) column")
    times, values = [], []
    for line in lines[1:]:
        if line.strip():
            time, value = (float(field) for field in line.split())
            times.append(time)
            values.append(value)
    if len(times) < 10:
        raise ValueError(f"{path}: {len(times)} env samples")
    return times, values


def value_at(wave, t):
    index = bisect.bisect_right(wave, t, key=lambda event: event[0])
    return wave[index - 1][1] if index else None


def edges_of(wave):
    # stable-to-stable changes with the time the old level was left, and every stray mid-rail spell
    edges, strays = [], []
    stable, left = None, None
    for time, value in wave:
        if value is None:
            if left is None:
                left = time
            continue
        if stable is not None and value != stable:
            start = left if left is not None else time
            edges.append((start, time, value))
        elif stable is not None and left is not None:
            strays.append((left, time))
        stable, left = value, None
    if left is not None:
        strays.append((left, math.inf))
    return edges, strays


def expected_edges(case, decisions):
    k0 = math.floor((case.t_en - FIRST_RISE) / PERIOD) + 1

    def r(j):
        return rise(k0 + j - 1)

    def f(j):
        return r(j) + HALF

    release, cause, last_strobe = r(5), "timeout", 5
    for j in (2, 3, 4):
        if decisions[j]:
            release, cause, last_strobe = f(j), "trip", j
            break
    if cause == "trip":
        bypass, ready, last_gated = r(last_strobe + 1), r(last_strobe + 2), last_strobe + 2
    else:
        bypass, ready, last_gated = r(6), r(6), 6

    t_off = case.t_off
    edges = {name: [] for name in OUTPUTS}
    edges["pwr"] += [(case.t_en, 1), (t_off, 0)]
    edges["boost"] += [(case.t_en, 1), (min(release, t_off), 0)]
    if f(1) < t_off:
        edges["strobe_en"] += [(f(1), 1), (min(release, t_off), 0)]
    edges["clk_run"] += [(case.t_en, 1), (min(ready, t_off), 0)]
    if ready < t_off:
        edges["ready"] += [(ready, 1), (t_off, 0)]
    if bypass < t_off:
        edges["bypass"] += [(bypass, 0), (t_off, 1)]
    # a gated pulse under way when EN falls runs to its end
    for j in range(1, last_gated + 1):
        if r(j) < t_off:
            edges["clk_g"] += [(r(j), 1), (f(j), 0)]
    for j in range(2, last_strobe + 1):
        if r(j) < t_off:
            edges["strobe"] += [(r(j), 1), (f(j), 0)]
    summary = {"release": release if release < t_off else None, "cause": cause,
               "ready": ready if ready < t_off else None}
    return edges, summary


def detector_decisions(case, cases, env):
    # the strobe reaches the latch a few hundred picoseconds after the CLK_REF edge
    times, values = env
    k0 = math.floor((case.t_en - FIRST_RISE) / PERIOD) + 1
    decisions = {}
    for j in (2, 3, 4):
        edge = rise(k0 + j - 1)
        if edge >= case.t_off:
            decisions[j] = False
            continue
        first = bisect.bisect_left(times, edge - 0.2 * NS)
        last = bisect.bisect_right(times, edge + 1.5 * NS)
        window = zip(times[first:last], values[first:last])
        above = {v > level_at(cases, t) for t, v in window}
        decisions[j] = above.pop() if len(above) == 1 else None
    return decisions


def decision_sets(decisions):
    sets = [{}]
    for j, value in decisions.items():
        choices = (True, False) if value is None else (value,)
        sets = [{**chosen, j: choice} for chosen in sets for choice in choices]
    return sets


class Checks:
    def __init__(self):
        self.results = []

    def check(self, ok, time, message, unknown=False):
        self.results.append((time, ok, unknown, message))

    def within(self, start, stop):
        part = Checks()
        part.results = [result for result in self.results if start <= result[0] < stop]
        return part

    @property
    def passed(self):
        return sum(1 for _, ok, _, _ in self.results if ok)

    @property
    def failed(self):
        return sum(1 for _, ok, _, _ in self.results if not ok)

    @property
    def unknown(self):
        return sum(1 for _, ok, unknown, _ in self.results if not ok and unknown)

    @property
    def messages(self):
        return [message for _, ok, _, message in self.results if not ok]


def check_case(start, stop, waves, expected):
    checks = Checks()
    for name in OUTPUTS:
        observed, strays = edges_of([(start, value_at(waves[name], start))]
                                    + [(t, v) for t, v in waves[name] if start < t < stop])
        used = set()
        for time, value in expected[name]:
            match = [index for index, (begin, end, level) in enumerate(observed)
                     if index not in used and level == value and time - EARLY <= begin and end <= time + LATE]
            if match:
                used.add(match[0])
            checks.check(bool(match), time, f"{name} {'rise' if value else 'fall'} expected at {time / NS:.3f} ns, "
                                            f"not seen within {-EARLY / NS:.2f} to +{LATE / NS:.2f} ns")
        for index, (begin, end, level) in enumerate(observed):
            if index not in used:
                checks.check(False, begin, f"{name} {'rise' if level else 'fall'} at {begin / NS:.3f} ns not in the table")
        for begin, end in strays:
            checks.check(False, begin, f"{name} mid-rail from {begin / NS:.3f} ns", unknown=True)

        # levels between edges
        level = POWER_DOWN[name]
        edges = sorted(expected[name])
        first = math.floor((start - FIRST_RISE) / PERIOD)
        for index in range(first, first + int((stop - start) / PERIOD) + 2):
            for offset in SAMPLE_OFFSETS:
                t = rise(index) + offset
                if not start <= t < stop:
                    continue
                if any(time - GUARD_BEFORE <= t <= time + GUARD_AFTER for time, _ in edges):
                    continue
                want = level
                for time, value in edges:
                    if time < t:
                        want = value
                seen = value_at(waves[name], t)
                checks.check(seen == want, t, f"{name} reads {'mid-rail' if seen is None else seen} at {t / NS:.3f} ns, "
                                              f"expected {want}", unknown=seen is None)
    return checks


def run_chunk(cases, t_stop, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("probes.vcd", "env.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    # ngspice lowers the case of sim_args, so the vvp is reached through a link in the run folder
    link.symlink_to(VVP)
    (folder / "sequencer_cosim.spice").write_text(
        SUBCIRCUIT.read_text().replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "bench.sp").write_text(deck(cases, t_stop, os.environ.get("PDK_ROOT", "/opt/pdk")))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"error|unrecognized|unable to open|cannot open|abort|fatal|singular", line, re.IGNORECASE)]
    if result.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice in {folder} returned {result.returncode}: {(trouble or log.splitlines()[-3:])[:3]}")
    waves = {name.removeprefix("p_"): wave for name, wave in read_vcd(folder / "probes.vcd").items()}
    missing = [name for name in PROBES if name not in waves]
    if missing:
        raise RuntimeError(f"probes.vcd in {folder} lacks {missing}")
    return waves, read_env(folder / "env.txt"), cpu


def check_stimulus(cases, waves):
    en, _ = edges_of(waves["en"])
    programmed = [(t, v) for case in cases for t, v in ((case.t_en, 1), (case.t_off, 0))]
    if len(en) != len(programmed) or any(v != want or not t - EARLY <= begin <= t + LATE
                                         for (begin, _, v), (t, want) in zip(en, programmed)):
        raise RuntimeError(f"EN at the sequencer has {len(en)} edges against {len(programmed)} programmed")
    clock, _ = edges_of(waves["clk_ref"])
    rises = [begin for begin, _, v in clock if v == 1]
    if not rises or any(abs(t - rise(index)) > EDGE for index, t in enumerate(rises)):
        raise RuntimeError("CLK_REF rising edges are off their programmed times")


def run_set(cases, folder, chunk=CHUNK):
    rows = []
    total = Checks()
    cpu = 0.0
    for number, offset in enumerate(range(0, len(cases), chunk)):
        part = cases[offset:offset + chunk]
        t_stop = place(part)
        waves, env, seconds = run_chunk(part, t_stop, folder / f"chunk_{number:02d}")
        cpu += seconds
        check_stimulus(part, waves)

        # a case holds the second half of its sleep and its wake-up up to the middle of the next sleep
        bounds = [5 * NS] + [before.t_off + (after.t_en - before.t_off) / 2 for before, after in zip(part, part[1:])]
        bounds.append(t_stop - 1 * NS)

        # a detector decision at a strobe that the level crosses is taken the way that the outputs follow
        expected = {name: [] for name in OUTPUTS}
        chosen = []
        for index, case in enumerate(part):
            decisions = detector_decisions(case, part, env)
            best = None
            for decided in decision_sets(decisions):
                edges, summary = expected_edges(case, decided)
                failed = check_case(bounds[index], bounds[index + 1], waves, edges).failed
                if best is None or failed < best[0]:
                    best = (failed, edges, summary)
            for name in OUTPUTS:
                expected[name] += best[1][name]
            chosen.append((best[2], None in decisions.values()))

        checks = check_case(bounds[0], bounds[-1], waves, expected)
        total.results += checks.results
        for index, case in enumerate(part):
            summary, ambiguous = chosen[index]
            seen = {}
            for name, value in (("boost", 0), ("ready", 1)):
                edges, _ = edges_of(waves[name])
                times = [begin for begin, _, level in edges if level == value and case.t_en < begin < case.t_off - EARLY]
                seen[name] = times[0] - case.t_en if times else None
            rows.append({"case": case, "cause": summary["cause"] if summary["release"] else None, "seen": seen,
                         "checks": checks.within(bounds[index], bounds[index + 1]), "ambiguous": ambiguous,
                         "stale": value_at(waves["trip"], case.t_en) == 1})
    return rows, total, cpu


def report(rows, total, cpu):
    lines = []
    for row in rows:
        case, checks, seen = row["case"], row["checks"], row["seen"]
        phase = (case.t_en - FIRST_RISE) % PERIOD
        release = "no release" if row["cause"] is None else f"release by {row['cause']}"
        boost = "none" if seen["boost"] is None else f"{seen['boost'] / NS:.2f} ns"
        ready = "none" if seen["ready"] is None else f"{seen['ready'] / NS:.2f} ns"
        notes = ", detector level crossed at a strobe" if row["ambiguous"] else ""
        notes += ", TRIP high at EN" if row["stale"] else ""
        lines.append(f"{case.name}: phase {phase / NS:.3f} ns, sleep {case.sleep / NS:.1f} ns, "
                     f"EN high {case.high / NS:.2f} ns, {release}, BOOST fell {boost}, READY {ready}, "
                     f"{checks.passed} passed, {checks.failed} failed{notes}")
        lines += [f"FAIL {case.name}: {message}" for message in checks.messages]
    lines.append(f"model bench cpu: {cpu:.1f} s")
    lines.append(f"model bench checks: {total.passed} passed, {total.failed} failed, {total.unknown} unknown outputs")
    return lines


def header(args, cases):
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    return [
        f"Generated by `make model-wakeups` (python3 tests/sequencer/model_bench.py --set long) at commit {commit}.",
        f"{len(cases)} wake-ups drawn with the seed \"{SEED_NAME}\", sleeps of 16 to 600 ns, EN phases uniform over "
        f"CLK_REF except {RACE_BEFORE / NS:g} ns before a rising edge, where EN races the input clock gate.",
        "The sequencer runs in ngspice through d_cosim with the kit's clock gates around the Verilog-A model "
        f"({CARD.relative_to(ROOT)}). Times are after EN, the phase after a CLK_REF rising edge.",
        "",
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", choices=["short", "long"], default="short")
    parser.add_argument("--count", type=int, default=LONG_COUNT)
    parser.add_argument("--record", help="also write the report to this file, with how it was made")
    args = parser.parse_args()

    for needed in (OSDI, VVP, SUBCIRCUIT, CARD):
        if not needed.is_file():
            print(f"model bench: {needed} is missing")
            return 1
    cases = short_set() if args.set == "short" else long_set(args.count)
    try:
        rows, total, cpu = run_set(cases, RUNS / args.set)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}")
        return 1
    lines = report(rows, total, cpu)
    print("\n".join(lines))
    if args.record:
        Path(args.record).write_text("\n".join(header(args, cases) + lines) + "\n")
    return 0 if total.failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
