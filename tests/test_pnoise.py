import importlib.util
import io
import math
import os
import shutil
import sys
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from analysis.measure import crossings, read_wrdata
from analysis.pnoise import (
    BOLTZMANN,
    MISMATCH_DB,
    PHASES,
    Flicker,
    Reference,
    RunError,
    Setup,
    Site,
    White,
    check_db,
    drift,
    estimate,
    flicker_term,
    main,
    nyquist,
    sensitivity,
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
    # the stand-in has no tuning, tail or pair, so the search, the noise deck and the replay are replaced
    monkeypatch.setattr(bench, "TEMPLATE", CASES / "pnoise_bench_tank.spt")
    monkeypatch.setattr(bench, "tune", lambda measure: (5, 0.9, 2.44e9, (1.1, 1.1)))
    silent = (1e-30, 0.0, 1e-30)
    network = bench.Network(1 / 767, 0.0, nyquist(1 / 767, 85), nyquist(1 / 767, 85), {"inductor": 1.0})
    monkeypatch.setattr(bench, "noise_run",
                        lambda *arguments: ({name: silent for name in bench.OUTPUTS}, network))


def constant_pair(values, run_dir, reference):
    return {"gm_p": np.full(PHASES, 12e-3), "gm_n": np.full(PHASES, 12e-3),
            "id_p": np.full(PHASES, 1.5e-3), "id_n": np.full(PHASES, 1.5e-3)}


def test_bench_fails_without_template(bench_environment, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setattr(bench, "TEMPLATE", CASES / "pnoise_absent.spt")
    assert bench.main() != 0
    assert "no such deck template" in capsys.readouterr().err


def test_bench_fails_on_a_failed_replay(bench_environment, monkeypatch, capsys):
    # the stand-in header holds no kit models, so the replayed pair cannot be built
    bench = load_bench()
    stand_in(bench, monkeypatch)
    assert bench.main() != 0
    assert "pair_replay: ngspice reported" in capsys.readouterr().err


def test_bench_fails_without_environment(bench_environment, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench.main() != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def figures(lines):
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            found[name] = float(value)
    return found


def test_bench_prints_estimate(bench_environment, monkeypatch, capsys):
    bench = load_bench()
    stand_in(bench, monkeypatch)
    monkeypatch.setattr(bench, "replay_pair", constant_pair)
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    found = figures(lines)
    assert any("pn_1m_dbc is an estimate" in line for line in lines)

    # a pair source moves one half only, so its Gamma is half the tank's
    four_kt = 4 * BOLTZMANN * (85 + 273.15)
    closed = (four_kt / 767 + 0.5 * four_kt * 12e-3) / (4 * QMAX ** 2 * DW ** 2)
    assert found["pn_1m_dbc"] == pytest.approx(10 * math.log10(closed), abs=1.0)
    assert found["tank_parallel_ohm"] == pytest.approx(767, rel=1e-3)

    # stiff sources leave both sensitivities at zero, which cannot pass the check
    assert found["cm_direct_mhz_per_ma"] == pytest.approx(0, abs=1e-3)
    assert found["cm_check_db"] == MISMATCH_DB
    assert abs(found["carrier_drift_ppm"]) < 100


def test_bench_names_vco_core_parent(bench_environment):
    bench = load_bench()
    include, origin = bench.parents(bench_environment / "netlist.spice")
    assert include.endswith("circuits/vco_core.spice")
    drawn = bench_environment / "drawn.spice"
    drawn.write_text(".subckt vco_core TANK_P TANK_N\n.ends vco_core\n")
    assert bench.parents(drawn) == ("", "vco_core from $SIGNOFF_NETLIST")


# schematic devices for the noise and replay decks

def test_schematic_lines_map_the_ports():
    bench = load_bench()
    nodes = {"TANK_P": "d", "TANK_N": "g", "SRC_P": "s", "SRC_N": "x", "VSS": "0"}
    pair = bench.schematic_lines("colpitts_core", nodes, lambda name: name == "xm_p", "pair")
    assert pair.split()[:6] == ["xpair_m_p", "d", "g", "s", "0", "sky130_fd_pr__nfet_01v8"]
    capacitors = bench.schematic_lines("colpitts_core", nodes, lambda name: not name.startswith("xm"), "core")
    assert "xm" not in capacitors and "xcore_c1_p d s sky130_fd_pr__cap_mim_m3_1" in capacitors


@pytest.mark.parametrize("cell, nodes, message", [
    ("colpitts_core", {"TANK_P": "d"}, "no node given"),
    ("nosuchcell", {}, "no such file"),
])
def test_schematic_lines_reject(cell, nodes, message):
    bench = load_bench()
    with pytest.raises(ValueError, match=message):
        bench.schematic_lines(cell, nodes, lambda name: True, "core")


# tank network noise

def network_run(name, noisy=""):
    bench = load_bench()
    folder = folder_for(name)
    text = (CASES / "pnoise_rc_network.sp").read_text().replace("@NOISY@", noisy)
    bench.run_control_deck(folder, text, name)
    return bench, folder


def folder_for(name):
    path = RUN / name
    shutil.rmtree(path, ignore_errors=True)
    return path


def test_network_of_known_resistance():
    # 383.5 ohm from each port node to the centre is 767 ohm across the port, not half or twice that
    bench, folder = network_run("test_network")
    network = bench.tank_network(folder, 85, 2.44e9)
    assert network.resistance == pytest.approx(767, rel=1e-4)
    thermal = 4 * BOLTZMANN * (85 + 273.15) / 767
    assert network.nyquist == pytest.approx(thermal, rel=1e-6)
    assert network.modelled == pytest.approx(thermal, rel=0.01)
    assert network.groups["bank resistors"] == pytest.approx(thermal, rel=0.01)
    assert network.density == pytest.approx(thermal, rel=0.01)


def test_network_with_silent_resistors_fails():
    bench, folder = network_run("test_network_silent", "noisy=0")
    with pytest.raises(RunError, match="poly resistors make no noise"):
        bench.tank_network(folder, 85, 2.44e9)


def test_network_missing_or_garbled_output_fails():
    bench, folder = network_run("test_network_garbled")
    with pytest.raises(RunError, match="not 2.5"):
        bench.tank_network(folder, 85, 2.5e9)
    text = (folder / "noise_tank.txt").read_text().splitlines()
    (folder / "noise_tank.txt").write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(RunError, match="noise_tank holds frequencies"):
        bench.tank_network(folder, 85, 2.44e9)
    (folder / "noise_tank.txt").unlink()
    with pytest.raises(RunError, match="no such file"):
        bench.tank_network(folder, 85, 2.44e9)
    (folder / "tank_admittance.txt").write_text("frequency conductance susceptance\n2.44e9 -1e-3 0\n")
    with pytest.raises(RunError, match="not passive"):
        bench.tank_network(folder, 85, 2.44e9)


def test_nyquist_rejects_an_active_network():
    assert nyquist(1 / 767, 27) == pytest.approx(4 * BOLTZMANN * 300.15 / 767, rel=1e-12)
    for conductance in (0.0, -1e-3, float("nan")):
        with pytest.raises(ValueError, match="not positive"):
            nyquist(conductance, 27)


# common-mode cross-check

@pytest.mark.parametrize("estimated, direct, expected", [
    (10.0, 20.0, 20 * math.log10(2)),
    (20.0, 10.0, 20 * math.log10(2)),
    (-8.0, -10.0, 20 * math.log10(1.25)),
    (-10.0, -8.0, 20 * math.log10(1.25)),
    (7.0, 7.0, 0.0),
])
def test_check_db_is_the_size_of_the_ratio(estimated, direct, expected):
    assert check_db(estimated, direct) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("estimated, direct", [(-12.2, 21.0), (21.0, -12.2), (0.0, 5.0), (5.0, 0.0)])
def test_check_db_fails_a_sign_disagreement(estimated, direct):
    assert check_db(estimated, direct) == MISMATCH_DB


def test_check_db_rejects_a_missing_value():
    with pytest.raises(ValueError, match="finite"):
        check_db(float("nan"), 1.0)


@pytest.mark.parametrize("slope", [8e9, -12e9])
def test_direct_sensitivity_keeps_sign_and_cancels_curvature(slope):
    bench = load_bench()

    def measure(current):
        return 2.44e9 + slope * current + 4e15 * current ** 2

    direct, plus, minus = bench.direct_sensitivity(measure, 50e-6)
    assert direct == pytest.approx(slope, rel=1e-9)
    assert plus == pytest.approx(measure(50e-6)) and minus == pytest.approx(measure(-50e-6))


def test_tail_site_sensitivity_is_mean_isf_over_two_pi():
    h = np.full(PHASES, 2 * np.pi * 8e9) + np.sin(PHASE)
    result = type("Result", (), {"isf": {"tail": h}})()
    assert sensitivity(result, "tail") == pytest.approx(8e9, rel=1e-9)
    with pytest.raises(ValueError, match="no site"):
        sensitivity(result, "pair")


# settling residual

def test_drift_of_a_stepped_carrier():
    t = np.linspace(0, 40e-9, 200001)
    rate = np.where(t < 20e-9, 2.44e9, 2.44e9 * (1 + 500e-6))
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(rate[1:] * np.diff(t))))
    found = drift(t, np.sin(phase), 0, 40e-9)
    assert found.first == pytest.approx(2.44e9, rel=2e-5)
    assert found.ppm == pytest.approx(500, abs=30)


def test_drift_without_a_carrier_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(RunError, match="rising crossings"):
        drift(t, np.sin(2 * np.pi * 2e8 * t), 0, 10e-9)


# pair replay

@pytest.fixture(scope="module")
def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the pair replay cannot load the kit")
    path = RUN / "replay_header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")
    return path


def swinging_reference():
    # tank nodes 0.6 V about 1.8 V in antiphase, sources at 1.1 V with a small second harmonic
    frequency = 2.44e9
    t = np.linspace(0, 20 / frequency, 4001)
    swing = 0.6 * np.cos(2 * np.pi * frequency * t)
    source = 1.1 + 0.05 * np.cos(4 * np.pi * frequency * t)
    data = {"time": t, "v(tp)": 1.8 + swing, "v(tn)": 1.8 - swing, "v(sp)": source, "v(sn)": source}
    times = (2 + np.arange(PHASES) + np.arange(PHASES) / PHASES) / frequency
    return Reference(data, times, frequency, 1.2)


def test_pair_replay_follows_the_gate(kit_header):
    bench = load_bench()
    values = {"SIGNOFF_HEADER": kit_header, "ROOT": ROOT}
    found = bench.replay_pair(values, folder_for("test_replay"), swinging_reference())

    # m_p has its gate on tp's opposite, so it conducts most at phase 180 and least at 0, and m_n the other way
    assert found["gm_p"][8] > 5 * found["gm_p"][0] > 0
    assert found["id_p"][8] > 5 * found["id_p"][0] > 0
    assert found["gm_n"][0] > 5 * found["gm_n"][8] > 0
    assert found["gm_n"] == pytest.approx(np.roll(found["gm_p"], 8), rel=1e-2)


def test_pair_replay_without_source_waveform_fails(kit_header):
    bench = load_bench()
    reference = swinging_reference()
    del reference.data["v(sp)"]
    with pytest.raises(RunError, match="saved no v\\(sp\\)"):
        bench.replay_pair({"SIGNOFF_HEADER": kit_header, "ROOT": ROOT}, folder_for("test_replay_missing"), reference)
