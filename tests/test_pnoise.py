import importlib.util
import io
import math
import shutil
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from analysis.measure import crossings, read_wrdata
from analysis.pnoise import (
    BOLTZMANN,
    PHASES,
    Flicker,
    RunError,
    Setup,
    Site,
    White,
    estimate,
    flicker_term,
    main,
    simulate,
    template,
    white_term,
)

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "pnoise_dev"
CASES = ROOT / "tests" / "cases"
TANK = CASES / "pnoise_ideal_tank.sp"
DIFFERENTIAL = CASES / "pnoise_differential_tank.sp"

L_TANK, C_TANK, A_TANK = 2.5e-9, 1.70e-12, 0.6
F_TANK = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
QMAX = C_TANK * A_TANK
R_LOSS, TEMPERATURE = 383.0, 300.0
THERMAL = 4 * BOLTZMANN * TEMPERATURE / R_LOSS
DW = 2 * math.pi * 1e6
PHASE = 2 * np.pi * np.arange(PHASES) / PHASES


def folder(name):
    path = RUN / name
    shutil.rmtree(path, ignore_errors=True)
    return path


def tank_setup(name, deck=TANK, observe=("p",), **changes):
    # a lossless tank has no amplitude disturbance to wait for, so 4 cycles between injections do
    values = dict(deck=template(deck), observe=observe, frequency=F_TANK, settle=0.5e-9,
                  capacitance=C_TANK, run_dir=folder(name), cycles=4, uic=True)
    values.update(changes)
    return Setup(**values)


@pytest.fixture(scope="module")
def tank():
    setup = tank_setup("test_tank")
    sources = [White("loss", "tank", THERMAL), Flicker("flicker", "tank", THERMAL, 1.0)]
    return setup, estimate(setup, [Site("tank", ("p",), "single")], sources)


@pytest.fixture(scope="module")
def differential():
    setup = tank_setup("test_differential", DIFFERENTIAL, ("p", "n"), capacitance=C_TANK / 2)
    sites = [Site("tank", ("p", "n"), "differential"), Site("tail", ("p", "n"), "common")]
    return setup, estimate(setup, sites, [White("loss", "tank", THERMAL)])


# ideal tank

def test_tank_operating_point(tank):
    _, result = tank
    assert result.frequency == pytest.approx(F_TANK, rel=1e-3)
    assert result.amplitude == pytest.approx(A_TANK, rel=2e-3)
    assert result.qmax == pytest.approx(QMAX, rel=2e-3)
    assert result.charge == pytest.approx(0.01 * QMAX, rel=2e-3)


def test_tank_isf_is_minus_sine(tank):
    _, result = tank
    gamma = result.gamma("tank", QMAX)
    shape = -np.sin(PHASE)
    assert np.corrcoef(gamma, shape)[0, 1] > 0.99
    assert np.dot(gamma, shape) / np.dot(shape, shape) == pytest.approx(1.0, abs=0.03)


def test_tank_isf_sign(tank):
    _, result = tank
    gamma = result.gamma("tank", QMAX)
    assert abs(gamma[0]) < 0.05
    assert abs(gamma[8]) < 0.05
    assert gamma[4] == pytest.approx(-1.0, abs=0.03)
    assert gamma[12] == pytest.approx(1.0, abs=0.03)


def test_tank_charge_at_rising_crossing_advances(tank):
    # read the waveforms directly, so the sign does not rest on the estimator's own offset
    setup, result = tank
    period = 1 / result.frequency
    edges = {}
    for run in ("reference", "tank"):
        data = read_wrdata(setup.run_dir / run / "wave.txt", ["time", "v(p)"])
        edges[run] = crossings(data["time"], data["v(p)"])

    def lead(moment):
        reference = edges["reference"][edges["reference"] > moment][0]
        injected = edges["tank"][np.argmin(np.abs(edges["tank"] - reference))]
        return reference - injected

    for k, sign in ((12, 1), (4, -1)):
        jump = lead(result.times[k] + period / 8) - lead(result.times[k] - period)
        expected = sign * 0.01 / (2 * math.pi * result.frequency)
        assert jump == pytest.approx(expected, rel=0.05)


def test_tank_phase_noise_closed_form(tank):
    _, result = tank
    closed = BOLTZMANN * TEMPERATURE / (R_LOSS * QMAX ** 2 * DW ** 2)
    white = 10 * math.log10(result.shares["loss"])
    assert white == pytest.approx(10 * math.log10(closed), abs=1.0)
    assert result.dbc == pytest.approx(10 * math.log10(closed), abs=1.0)


def test_tank_flicker_without_isf_mean_adds_nothing(tank):
    # a mean Gamma below 0.01 leaves an equal flicker density 37 dB under the white one
    _, result = tank
    assert abs(np.mean(result.gamma("tank", QMAX))) < 0.01
    assert result.shares["flicker"] < result.shares["loss"] * 1e-3


def test_cyclostationary_density_follows_the_phase():
    # noise where the ISF peaks (inductor current) counts 1.5 times, where it vanishes (voltage) 0.5 times
    setup = tank_setup("test_cyclostationary", save=("i(l1)",))

    def shaped(column):
        def density(reference):
            wave = reference.at_phases(column)
            return THERMAL * wave ** 2 / np.mean(wave ** 2)
        return density

    sources = [White("flat", "tank", THERMAL), White("current", "tank", shaped("i(l1)")),
               White("voltage", "tank", shaped("v(p)"))]
    result = estimate(setup, SITE, sources)
    assert result.shares["current"] / result.shares["flat"] == pytest.approx(1.5, rel=0.03)
    assert result.shares["voltage"] / result.shares["flat"] == pytest.approx(0.5, rel=0.03)


# differential tank

def test_differential_site_isf(differential):
    _, result = differential
    assert result.amplitude == pytest.approx(2 * A_TANK, rel=2e-3)
    gamma = result.gamma("tank", QMAX)
    shape = -np.sin(PHASE)
    assert np.corrcoef(gamma, shape)[0, 1] > 0.99
    assert np.dot(gamma, shape) / np.dot(shape, shape) == pytest.approx(1.0, abs=0.03)


def test_common_mode_site_moves_no_differential_phase(differential):
    _, result = differential
    assert np.max(np.abs(result.gamma("tail", QMAX))) < 0.02


# noise sums

def test_white_term_weights_by_phase():
    h = -np.sin(PHASE) / QMAX
    assert white_term(h, THERMAL, DW) == pytest.approx(THERMAL / (4 * QMAX ** 2 * DW ** 2), rel=1e-12)

    # noise only where the ISF is zero adds nothing, and only at its extremes twice the mean
    at_peaks = np.where(np.abs(np.sin(PHASE)) < 1e-9, THERMAL, 0.0)
    assert white_term(h, at_peaks, DW) < 1e-12 * white_term(h, THERMAL, DW)
    at_crossings = np.where(np.abs(np.sin(PHASE)) > 0.999, 4 * THERMAL, 0.0)
    assert white_term(h, at_crossings, DW) == pytest.approx(2 * white_term(h, THERMAL, DW), rel=1e-9)


def test_flicker_term_uses_modulated_mean():
    h = (0.25 - np.sin(PHASE)) / QMAX
    unmodulated = flicker_term(h, THERMAL, 1.0, DW)
    assert unmodulated == pytest.approx((0.25 / QMAX) ** 2 * THERMAL / (2 * DW ** 2), rel=1e-9)

    # alpha of -sin picks the ISF's own fundamental, and its scale is normalised away
    alpha = -np.sin(PHASE)
    expected = (0.5 * math.sqrt(2) / QMAX) ** 2 * THERMAL / (2 * DW ** 2)
    assert flicker_term(h, THERMAL, alpha, DW) == pytest.approx(expected, rel=1e-9)
    assert flicker_term(h, THERMAL, 3 * alpha, DW) == pytest.approx(expected, rel=1e-9)
    assert flicker_term(h, THERMAL, -alpha, DW) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError, match="zero"):
        flicker_term(h, THERMAL, 0.0, DW)


def test_site_sources_inject_with_sign():
    single, = Site("a", ("x",), "single").sources("1 2")
    assert single.split()[:3] == ["iinj_a", "0", "x"]
    pair, = Site("b", ("x", "y"), "differential").sources("1 2")
    assert pair.split()[:3] == ["iinj_b", "y", "x"]
    both = Site("c", ("x", "y"), "common").sources("1 2")
    assert [line.split()[1:3] for line in both] == [["0", "x"], ["0", "y"]]


@pytest.mark.parametrize("name, nodes, mode", [
    ("a", ("x",), "differential"),
    ("a", ("x", "y"), "single"),
    ("a", ("x", "y"), "sideways"),
    ("a b", ("x",), "single"),
    ("reference", ("x",), "single"),
])
def test_site_rejects(name, nodes, mode):
    with pytest.raises(ValueError):
        Site(name, nodes, mode)


# failed and garbled runs

def garbled_deck(name, line):
    path = RUN / name / "deck.spt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(TANK.read_text().replace("L1 p 0 2.5n", f"L1 p 0 2.5n\n{line}"))
    return path


def fake_ngspice(name, body):
    path = RUN / f"{name}_ngspice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(0o755)
    return str(path)


SITE = [Site("tank", ("p",), "single")]
LOSS = [White("loss", "tank", THERMAL)]


@pytest.mark.parametrize("line", ["X1 p q nosuchsub", "C2 p 0", "R1 p 0 abc"])
def test_ngspice_error_fails(line):
    deck = garbled_deck("test_garbled", line)
    with pytest.raises(RunError, match="ngspice reported"):
        estimate(tank_setup("test_garbled_run", deck), SITE, LOSS)


@pytest.mark.parametrize("changes", [{"observe": ("q",)}, {"save": ("@m.x1.m1[gm]",)}])
def test_missing_vector_fails(changes):
    with pytest.raises(RunError, match="ngspice reported .*(no such vector|no data saved)"):
        estimate(tank_setup("test_missing_vector", **changes), SITE, LOSS)


def test_missing_column_fails():
    ngspice = fake_ngspice("columns", "open('wave.txt', 'w').write('time v(n)\\n0 0.1\\n1e-12 0.2\\n')")
    with pytest.raises(RunError, match="no column v\\(p\\)"):
        estimate(tank_setup("test_missing_column", ngspice=ngspice), SITE, LOSS)


def test_no_oscillation_fails():
    deck = RUN / "test_no_oscillation" / "deck.spt"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(TANK.read_text().replace(".ic v(p)=0.6", ""))
    with pytest.raises(RunError, match="rising crossings"):
        estimate(tank_setup("test_no_oscillation_run", deck), SITE, LOSS)


def test_garbled_output_fails():
    ngspice = fake_ngspice("garbled", "open('wave.txt', 'w').write('time v(p)\\n0 0.1\\n1e-12 0.x\\n')")
    with pytest.raises(RunError, match="not a number"):
        estimate(tank_setup("test_garbled_output", ngspice=ngspice), SITE, LOSS)


def test_short_output_fails():
    ngspice = fake_ngspice("short", "open('wave.txt', 'w').write('time v(p)\\n0 0.1\\n1e-12 0.2\\n')")
    with pytest.raises(RunError, match="stopped"):
        estimate(tank_setup("test_short_output", ngspice=ngspice), SITE, LOSS)


def test_ngspice_exit_code_fails():
    ngspice = fake_ngspice("crash", "sys.exit(3)")
    with pytest.raises(RunError, match="exited with 3"):
        estimate(tank_setup("test_crash", ngspice=ngspice), SITE, LOSS)


def test_missing_ngspice_fails():
    with pytest.raises(RunError, match="not installed"):
        estimate(tank_setup("test_no_ngspice", ngspice=str(RUN / "nosuchngspice")), SITE, LOSS)


def test_template_errors():
    with pytest.raises(ValueError, match="no such deck template"):
        template(CASES / "pnoise_absent.sp")
    plain = RUN / "test_template" / "plain.sp"
    plain.parent.mkdir(parents=True, exist_ok=True)
    plain.write_text("title\nL1 p 0 2.5n\n.end\n")
    with pytest.raises(ValueError, match="@INJECTION@"):
        template(plain)
    plain.write_text("title\n.include @HEADER@\n* @INJECTION@\n.end\n")
    with pytest.raises(ValueError, match="@HEADER@"):
        template(plain)
    assert ".include models.spice" in template(plain, {"HEADER": "models.spice"})("")


def test_deck_with_its_own_analysis_fails():
    deck = garbled_deck("test_own_tran", ".tran 1p 1n")
    with pytest.raises(ValueError, match=".tran"):
        estimate(tank_setup("test_own_tran_run", deck), SITE, LOSS)


def test_source_on_unknown_site_fails():
    with pytest.raises(ValueError, match="no site"):
        estimate(tank_setup("test_unknown_site"), SITE, [White("loss", "tail", THERMAL)])


@pytest.mark.parametrize("source", [White("loss", "tank", -THERMAL), Flicker("flicker", "tank", -THERMAL),
                                    White("loss", "tank", float("nan"))])
def test_bad_density_fails(source):
    with pytest.raises(ValueError, match="negative|not finite"):
        estimate(tank_setup("test_bad_density"), SITE, [source])


def test_simulate_runs_a_plain_transient():
    setup = tank_setup("test_simulate", save=("i(l1)",))
    data = simulate(setup, "plain", 2e-9)
    assert set(data) == {"time", "v(p)", "i(l1)"}
    assert data["time"][-1] == pytest.approx(2e-9, rel=1e-6)
    rises = crossings(data["time"], data["v(p)"])
    assert (len(rises) - 1) / (rises[-1] - rises[0]) == pytest.approx(F_TANK, rel=1e-3)
    assert (setup.run_dir / "plain" / "deck.sp").is_file()


def test_deck_given_as_path():
    setup = Setup(deck=TANK, observe=("p",), frequency=F_TANK, settle=0.5e-9, capacitance=C_TANK,
                  run_dir=folder("test_deck_path"), cycles=4, uic=True)
    result = estimate(setup, SITE, LOSS)
    assert result.gamma("tank", QMAX)[4] == pytest.approx(-1.0, abs=0.03)


# command line

def test_command_line_prints_estimate():
    output = io.StringIO()
    with redirect_stdout(output):
        code = main(["--template", str(TANK), "--observe", "p", "--site", "tank:single:p",
                     "--white", f"loss:tank:{THERMAL}", "--frequency", str(F_TANK), "--settle", "0.5e-9",
                     "--capacitance", str(C_TANK), "--cycles", "4", "--uic",
                     "--run-dir", str(folder("test_command_line"))])
    assert code == 0
    lines = output.getvalue().splitlines()
    assert "estimate" in lines[0]
    figure = [line for line in lines if line.startswith("pn_1m_dbc = ")]
    assert len(figure) == 1
    closed = BOLTZMANN * TEMPERATURE / (R_LOSS * QMAX ** 2 * DW ** 2)
    assert float(figure[0].split("=")[1]) == pytest.approx(10 * math.log10(closed), abs=1.0)
    assert any("pn_1m_dbc is an estimate" in line for line in lines)


def test_command_line_fails_on_missing_template(capsys):
    code = main(["--template", str(CASES / "pnoise_absent.sp"), "--observe", "p", "--site", "tank:single:p",
                 "--white", "loss:tank:1e-23", "--frequency", "2.44e9", "--settle", "1e-9",
                 "--capacitance", "1.7e-12", "--run-dir", str(folder("test_command_line_missing"))])
    assert code != 0
    assert "no such deck template" in capsys.readouterr().err


# bench driver

def load_bench():
    spec = importlib.util.spec_from_file_location("pnoise_bench", ROOT / "benches" / "pnoise.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.fixture
def bench_environment(monkeypatch):
    folder = RUN / "test_bench"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("header", "netlist"):
        (folder / f"{name}.spice").write_text(f"* empty {name}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.62")
    return folder


def stand_in(bench, monkeypatch):
    # the stand-in has no tuning and no tail, so the search and the tail noise run are replaced
    monkeypatch.setattr(bench, "TEMPLATE", CASES / "pnoise_bench_tank.spt")
    monkeypatch.setattr(bench, "tune", lambda measure: (5, 0.9, 2.44e9, (1.1, 1.1)))
    silent = (1e-30, 0.0, 1e-30)
    monkeypatch.setattr(bench, "noise_densities", lambda *arguments: {name: silent for name in bench.OUTPUTS})


def test_bench_fails_without_template(bench_environment, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setattr(bench, "TEMPLATE", CASES / "pnoise_absent.spt")
    assert bench.main() != 0
    assert "no such deck template" in capsys.readouterr().err


def test_bench_fails_on_a_failed_run(bench_environment, monkeypatch, capsys):
    # the stand-in has no transistors, so the gm vectors are missing
    bench = load_bench()
    stand_in(bench, monkeypatch)
    assert bench.main() != 0
    assert "no such vector" in capsys.readouterr().err


def test_bench_fails_without_environment(bench_environment, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench.main() != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_prints_estimate(bench_environment, monkeypatch, capsys):
    bench = load_bench()
    stand_in(bench, monkeypatch)
    for name, vector in (("GM_P", "v(gm_p)"), ("GM_N", "v(gm_n)"), ("ID_P", "v(gm_p)"), ("ID_N", "v(gm_n)")):
        monkeypatch.setattr(bench, name, vector)
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figure = [line for line in lines if line.startswith("pn_1m_dbc = ")]
    assert len(figure) == 1
    assert any("pn_1m_dbc is an estimate" in line for line in lines)

    # a pair source moves one half only, so its Gamma is half the tank's
    four_kt = 4 * BOLTZMANN * (85 + 273.15)
    closed = (four_kt / 767 + 0.5 * four_kt * 12e-3) / (4 * QMAX ** 2 * DW ** 2)
    assert float(figure[0].split("=")[1]) == pytest.approx(10 * math.log10(closed), abs=1.0)
