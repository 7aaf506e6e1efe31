import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "tests" / "sequencer" / "run.sh"
VVP = ROOT / "build" / "rtl" / "sequencer.vvp"
DECK = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
SUBCIRCUIT = ROOT / "rtl" / "sequencer_cosim.spice"
RUN_DIR = ROOT / "build" / "seq_test"

TOLERANCE = 1e-9
IDLE_LIMIT = 0.1

MEASURES = (
    "en_rise",
    "en_fall",
    "pwr_rise",
    "pwr_fall",
    "boost_rise",
    "boost_fall",
    "strobe_en_rise",
    "strobe_en_fall",
    "clk_run_fall",
    "ready_rise",
    "ready_fall",
    "bypass_fall",
    "bypass_rise",
    "idle_before",
    "idle_after",
    "bypass_idle_before",
    "bypass_idle_after",
)

SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$")
LOG_TROUBLE = re.compile(r"error|unable to open|cannot open|failed|warning|abort", re.IGNORECASE)


def run_bench(script):
    return subprocess.run(["bash", str(script)], capture_output=True, text=True, timeout=600)


def bench_closing(stdout):
    lines = stdout.strip().splitlines()
    if len(lines) < 3:
        raise ValueError("bench printed fewer than three lines")
    failures = re.fullmatch(r"failures = (\d+)", lines[-3])
    unknown = re.fullmatch(r"unknown_outputs = (\d+)", lines[-2])
    closing = CLOSING.fullmatch(lines[-1])
    if not (failures and unknown and closing):
        raise ValueError(f"no closing lines in: {lines[-3:]}")
    return int(failures.group(1)), int(unknown.group(1)), int(closing.group(1)), int(closing.group(2))


def spice_value(text):
    match = re.fullmatch(rf"({NUMBER})([a-z]?)", text.strip().lower())
    if not match or match.group(2) not in SUFFIXES:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = spice_value(value)
    return params


def parse_measures(log):
    trouble = [line for line in log.splitlines() if LOG_TROUBLE.search(line)]
    if trouble:
        raise ValueError(f"ngspice reported: {trouble[:3]}")
    values = {}
    for name in MEASURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"measure {name} printed {len(found)} times")
        values[name] = float(found[0])
        if values[name] != values[name]:
            raise ValueError(f"measure {name} is not a number")
    return values


def clock_edges(params, t_stop):
    period = params["period"]
    delay = params["clk_delay"]
    edge = params["edge"]
    count = int(t_stop / period) + 2
    rises = [delay + edge / 2 + k * period for k in range(count)]
    falls = [delay + edge + (period / 2 - edge) + edge / 2 + k * period for k in range(count)]
    return rises, falls


def expected_sequence(t_en, t_trip, t_off, rises, falls):
    rises_after = [t for t in rises if t > t_en]
    falls_after = [t for t in falls if t > t_en]
    strobe_on = falls_after[0]
    timeout = rises_after[4]

    release, cause = timeout, "timeout"
    for fall in falls_after[1:]:
        if fall >= timeout:
            break
        strobe_passed = any(strobe_on < rise < fall for rise in rises_after)
        if strobe_passed and t_trip < fall:
            release, cause = fall, "trip"
            break
    # the bypass opens on the next rising edge after the release, and READY on the one after it,
    # except after a timeout, where both come on the next rising edge
    bypass = [t for t in rises_after if t > release][0]
    ready = bypass if cause == "timeout" else [t for t in rises_after if t > bypass][0]

    return {
        "pwr_rise": t_en,
        "boost_rise": t_en,
        "strobe_en_rise": strobe_on,
        "boost_fall": release,
        "strobe_en_fall": release,
        "ready_rise": ready,
        "clk_run_fall": ready,
        "bypass_fall": bypass,
        "pwr_fall": t_off,
        "ready_fall": t_off,
        "bypass_rise": t_off,
    }, cause


def mismatches(measured, expected):
    return {
        name: (measured.get(name), time)
        for name, time in expected.items()
        if name not in measured or abs(measured[name] - time) > TOLERANCE
    }


# known answers of the reference sequence
def test_expected_trip_after_strobe():
    params = {"period": 25e-9, "clk_delay": 5e-9, "edge": 0.5e-9}
    rises, falls = clock_edges(params, 300e-9)
    expected, cause = expected_sequence(20.3e-9, 60.25e-9, 220.3e-9, rises, falls)
    assert cause == "trip"
    assert expected["strobe_en_rise"] == pytest.approx(42.75e-9)
    assert expected["boost_fall"] == pytest.approx(67.75e-9)
    assert expected["ready_rise"] == pytest.approx(105.25e-9)
    assert expected["bypass_fall"] == pytest.approx(80.25e-9)
    assert expected["bypass_rise"] == pytest.approx(220.3e-9)


def test_expected_trip_before_strobe_en():
    params = {"period": 25e-9, "clk_delay": 5e-9, "edge": 0.5e-9}
    rises, falls = clock_edges(params, 300e-9)
    expected, cause = expected_sequence(20.3e-9, 34.25e-9, 220.3e-9, rises, falls)
    assert cause == "trip"
    assert expected["strobe_en_rise"] == pytest.approx(42.75e-9)
    assert expected["boost_fall"] == pytest.approx(67.75e-9)
    assert expected["ready_rise"] == pytest.approx(105.25e-9)


def test_expected_timeout():
    params = {"period": 25e-9, "clk_delay": 5e-9, "edge": 0.5e-9}
    rises, falls = clock_edges(params, 300e-9)
    expected, cause = expected_sequence(20.3e-9, 1.0, 290e-9, rises, falls)
    assert cause == "timeout"
    assert expected["boost_fall"] == pytest.approx(130.25e-9)
    assert expected["ready_rise"] == pytest.approx(155.25e-9)


def test_expected_en_while_clock_high():
    params = {"period": 25e-9, "clk_delay": 5e-9, "edge": 0.5e-9}
    rises, falls = clock_edges(params, 300e-9)
    expected, cause = expected_sequence(10e-9, 40e-9, 290e-9, rises, falls)
    assert cause == "trip"
    assert expected["strobe_en_rise"] == pytest.approx(17.75e-9)
    assert expected["boost_fall"] == pytest.approx(42.75e-9)
    assert expected["ready_rise"] == pytest.approx(80.25e-9)


def test_mismatch_catches_a_swapped_edge():
    expected = {"boost_fall": 67.75e-9, "ready_rise": 80.25e-9}
    assert mismatches({"boost_fall": 67.95e-9, "ready_rise": 80.45e-9}, expected) == {}
    assert set(mismatches({"boost_fall": 55.25e-9, "ready_rise": 80.45e-9}, expected)) == {"boost_fall"}
    assert set(mismatches({"boost_fall": 67.95e-9, "ready_rise": 67.95e-9}, expected)) == {"ready_rise"}
    assert set(mismatches({"ready_rise": 80.25e-9}, expected)) == {"boost_fall"}


def good_log():
    return "\n".join(f"{name:20s}=   {1e-9 * (index + 1):.5e}" for index, name in enumerate(MEASURES)) + "\n"


def test_parse_reads_measures():
    values = parse_measures(good_log())
    assert values["en_rise"] == pytest.approx(1e-9)
    assert values["bypass_idle_after"] == pytest.approx(17e-9)


@pytest.mark.parametrize(
    "log",
    [
        good_log().replace("boost_fall", "boost_gone"),
        good_log().replace("ready_rise          =   1.00000e-08", "ready_rise          =   nan"),
        good_log().replace("ready_rise          =   1.00000e-08", "ready_rise          =   1.0e-08x"),
        good_log() + " .meas tran ready_rise when v(ready)=0.9 rise=1 failed!\n",
        good_log() + "/work/main/build/rtl/sequencer.vvp: Unable to open input file.\n",
        good_log() + good_log(),
        "",
    ],
    ids=["missing", "nan", "garbled", "failed", "no_vvp", "twice", "empty"],
)
def test_parse_rejects_bad_logs(log):
    with pytest.raises(ValueError):
        parse_measures(log)


def test_bench_closing_rejects_missing_line():
    with pytest.raises(ValueError):
        bench_closing("failures = 0\nunknown_outputs = 0\n")
    with pytest.raises(ValueError):
        bench_closing("failures = 0\nunknown_outputs = 0\n12 passed, 0 failed\nextra\n")
    assert bench_closing("failures = 1\nunknown_outputs = 0\n11 passed, 1 failed\n") == (1, 0, 11, 1)


# the icarus bench
def test_bench():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = run_bench(RUN_SCRIPT)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    failures, unknown, passed, failed = bench_closing(result.stdout)
    assert (failures, unknown, failed) == (0, 0, 0)
    assert passed > 3000
    assert VVP.is_file()


def planted_root(name, patch):
    root = RUN_DIR / name
    if root.exists():
        shutil.rmtree(root)
    for folder in ("rtl", "model", "tests/cases"):
        (root / folder).mkdir(parents=True)
    shutil.copytree(ROOT / "tests" / "sequencer", root / "tests" / "sequencer")
    for source in ("rtl/sequencer.sv", "rtl/sequencer_cosim.sv", "rtl/sequencer_cosim.spice", "model/amecolpitts.va",
                   "tests/cases/model_tt.inc"):
        shutil.copy(ROOT / source, root / source)
    if patch:
        applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=root,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return root / "tests" / "sequencer" / "run.sh"


def model_failed(stdout):
    found = re.findall(r"^model bench checks: (\d+) passed, (\d+) failed, \d+ unknown outputs$", stdout, re.MULTILINE)
    assert len(found) == 1, stdout[-2000:]
    return int(found[0][1])


@pytest.mark.parametrize("name, patch", [("second_fall", "sequencer_strobe_second_fall.patch"),
                                         ("timeout_late", "sequencer_timeout_late.patch")])
def test_bench_counts_a_logic_slip(name, patch):
    # the bench ran, so it exits 0 and leaves the failed checks to its row
    result = run_bench(planted_root(name, patch))
    assert result.returncode == 0, result.stderr[-2000:]
    failures, _, _, failed = bench_closing(result.stdout)
    assert failures == failed > 0
    assert f"{failed} checks failed" in result.stderr
    # the bench around the oscillator model sees it too
    assert model_failed(result.stdout) > 0


def test_run_fails_when_the_model_run_fails():
    script = planted_root("broken_card", None)
    card = script.parents[1] / "cases" / "model_tt.inc"
    text = card.read_text()
    card.write_text(re.sub(r" sigma_off=\S+", "", text, count=1))
    assert card.read_text() != text
    result = run_bench(script)
    assert result.returncode != 0
    failures, _, _, failed = bench_closing(result.stdout)
    assert failures == failed > 0
    assert "FAIL model bench: no result" in result.stdout


def test_run_fails_without_closing_line():
    result = run_bench(planted_root("no_closing", "sequencer_bench_no_closing.patch"))
    assert result.returncode != 0


def test_run_fails_on_compile_error():
    result = run_bench(planted_root("compile_error", "sequencer_compile_error.patch"))
    assert result.returncode != 0


# the ngspice co-simulation
def substituted_deck():
    RUN_DIR.mkdir(parents=True, exist_ok=True)

    # ngspice lowers the case of sim_args, so the vvp is reached through a link in the run folder
    link = RUN_DIR / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    subcircuit = RUN_DIR / "sequencer_cosim.spice"
    subcircuit.write_text(SUBCIRCUIT.read_text().replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    text = DECK.read_text()
    include = "$ROOT/rtl/sequencer_cosim.spice"
    assert include in text
    text = text.replace(include, str(subcircuit)).replace("$ROOT", str(ROOT))
    deck = RUN_DIR / "sequencer_cosim.sp"
    deck.write_text(text)
    (RUN_DIR / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return deck


def test_cosim():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not VVP.is_file():
        pytest.fail(f"{VVP} is missing, run tests/sequencer/run.sh")
    deck = substituted_deck()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR, capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (RUN_DIR / "sequencer_cosim.log").write_text(log)
    print(f"cosim_cpu_s = {cpu:.2f}")
    assert result.returncode == 0, log[-2000:]

    measured = parse_measures(log)
    params = deck_params(DECK.read_text())
    rises, falls = clock_edges(params, 300e-9)
    t_trip = params["t_trip"] + params["edge"] / 2
    expected, cause = expected_sequence(measured["en_rise"], t_trip, measured["en_fall"], rises, falls)

    assert cause == "trip"
    assert abs(measured["en_rise"] - (params["t_en"] + params["edge"] / 2)) < TOLERANCE
    assert mismatches(measured, expected) == {}
    assert measured["idle_before"] < IDLE_LIMIT
    assert measured["idle_after"] < IDLE_LIMIT
    assert measured["bypass_idle_before"] > params["vdd"] - IDLE_LIMIT
    assert measured["bypass_idle_after"] > params["vdd"] - IDLE_LIMIT
