import io
import math
import os
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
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
    Ledger,
    Reference,
    RunError,
    Setup,
    Site,
    Usage,
    White,
    check_db,
    drift,
    estimate,
    flicker_term,
    grouped_shares,
    main,
    nyquist,
    run_ngspice,
    sensitivity,
    simulate,
    template,
    white_term,
)
from scripts import load as load_script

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
    return load_script("benches/pnoise.py", "pnoise_bench")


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


def constant_pair(values, run_dir, reference, ledger=None):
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
    for label in ("", "_low", "_mid", "_high"):
        assert found[f"cm_direct{label}_mhz_per_ma"] == pytest.approx(0, abs=1e-3)
        assert abs(found[f"cm_direct{label}_drift_ppm"]) < 100

    # the tank and the two pair halves are the only sources, the pair at a quarter of the tank's weight each
    parts = [found[f"{name}_pct"] for name in ("tail_flicker", "tank_network", "pair", "tail_white")]
    assert sum(parts) == pytest.approx(100, abs=0.05)
    tank_fraction = (1 / 767) / (1 / 767 + 0.5 * 12e-3)
    assert found["tank_network_pct"] == pytest.approx(100 * tank_fraction, rel=0.1)
    assert found["tail_flicker_pct"] < 0.01 and found["tail_white_pct"] < 0.01

    # every run is counted in one part of the CPU time
    for part, count in (("ISF reference", 1), ("ISF injected", 4), ("direct check", 2), ("direct sweep", 6)):
        assert any(line.startswith(f"cpu: {part} ") and f" in {count} runs" in line for line in lines), part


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

def network_run(name, noisy="", varactor="xm_v"):
    bench = load_bench()
    folder = folder_for(name)
    text = (CASES / "pnoise_rc_network.sp").read_text().replace("@NOISY@", noisy).replace("@VARACTOR@", varactor)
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
    assert network.resistance == pytest.approx(1 / (1 / 767 + 1 / 767e3), rel=1e-4)
    four_kt = 4 * BOLTZMANN * (85 + 273.15)
    thermal = four_kt / network.resistance
    assert network.nyquist == pytest.approx(thermal, rel=1e-6)
    assert network.modelled == pytest.approx(thermal, rel=0.01)
    assert network.groups["bank resistors"] == pytest.approx(four_kt / 767, rel=0.01)
    assert network.groups["varactors"] == pytest.approx(four_kt / 767e3, rel=0.01)
    assert network.density == pytest.approx(thermal, rel=0.01)


@pytest.mark.parametrize("changes, group", [({"noisy": "noisy=0"}, "bank resistors"),
                                            ({"varactor": "xc_v"}, "varactors")])
def test_network_with_a_silent_group_fails(changes, group):
    bench, folder = network_run("test_network_silent", **changes)
    with pytest.raises(RunError, match=f"no noise from the {group}"):
        bench.tank_network(folder, 85, 2.44e9)


def test_noise_deck_wires_blocks_by_port_name():
    bench = load_bench()
    nodes = next(nodes for cell, _, nodes in bench.NOISE_BLOCKS if cell == "cap_bank")
    line = bench.instance_line("cap_bank", "xbank", nodes)
    assert line == "xbank tp tn c0 c1 c2 vt pwr vdd 0 cap_bank"
    assert bench.instance_line("tail_mirror", "xtail", bench.TAIL_NODES).split()[5:7] == ["leg_p", "leg_n"]
    nodes = dict(bench.TAIL_NODES)
    del nodes["BYPASS"]
    with pytest.raises(ValueError, match="no node for port BYPASS of tail_mirror"):
        bench.instance_line("tail_mirror", "xtail", nodes)
    with pytest.raises(ValueError, match="no such file"):
        bench.instance_line("nosuchcell", "x1", {})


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

    assert bench.direct_sensitivity(measure(50e-6), measure(-50e-6), 50e-6) == pytest.approx(slope, rel=1e-9)
    with pytest.raises(ValueError, match="positive"):
        bench.direct_sensitivity(measure(50e-6), measure(-50e-6), -50e-6)


def test_direct_check_pairs_its_runs():
    bench = load_bench()
    asked = []

    def measure(vtune, current, name, window, points):
        asked.append((name, current))
        return 2.44e9 + 20e9 * vtune * current, (10.0 if current > 0 else -30.0)

    with ThreadPoolExecutor(max_workers=1) as pool:
        found = bench.direct_check(pool, measure, "low", 0.2, bench.SWEEP_WINDOW, bench.SWEEP_POINTS)()
    assert sorted(asked) == [("common_low_minus", -50e-6), ("common_low_plus", 50e-6)]
    assert found.sensitivity == pytest.approx(4e9, rel=1e-9)
    assert found.drift_ppm == -30.0


class Bank:
    # carrier against code and VTUNE, 70 MHz a code and 150 MHz/V, counting the runs
    def __init__(self, offset):
        self.offset = offset
        self.runs = []

    def frequency(self, code, vtune):
        return self.offset + 70e6 * code + 150e6 * (vtune - 0.9)

    def __call__(self, code, vtune):
        self.runs.append((code, vtune))
        return self.frequency(code, vtune), (1.1, 1.1)


@pytest.mark.parametrize("offset, code, walked", [(2.165e9, 4, 1), (2.175e9, 4, 2), (2.10e9, 5, 2), (2.305e9, 2, 3),
                                                  (2.425e9, 0, 5), (1.97e9, 7, 4)])
def test_tune_walks_to_the_nearest_code(offset, code, walked):
    bench = load_bench()
    bank = Bank(offset)
    found, vtune, refined, levels = bench.tune(bank)
    assert found == code
    assert bank.frequency(found, vtune) == pytest.approx(2.44e9, rel=1e-6)
    assert refined == pytest.approx(bank.frequency(found, bank.runs[-1][1]))
    # the walk reads mid VTUNE once at each code it passes, and never twice
    middle = [run for run in bank.runs if run[1] == bench.VTUNE_START]
    assert len(middle) == len(set(middle)) == walked


def test_tune_fails_outside_the_band():
    bench = load_bench()
    with pytest.raises(RunError, match="outside the band"):
        bench.tune(Bank(1.7e9))


def test_tail_site_sensitivity_is_mean_isf_over_two_pi():
    h = np.full(PHASES, 2 * np.pi * 8e9) + np.sin(PHASE)
    result = type("Result", (), {"isf": {"tail": h}})()
    assert sensitivity(result, "tail") == pytest.approx(8e9, rel=1e-9)
    with pytest.raises(ValueError, match="no site"):
        sensitivity(result, "pair")


# shares and CPU time

def test_grouped_shares_add_to_one():
    shares = {"a": 6.0, "b": 1.0, "c": 3.0}
    found = grouped_shares(shares, (("first", ("a",)), ("rest", ("b", "c"))))
    assert found == pytest.approx({"first": 0.6, "rest": 0.4})


@pytest.mark.parametrize("groups, message", [
    ((("first", ("a",)), ("rest", ("b",))), "c are in no group"),
    ((("first", ("a", "b")), ("rest", ("b", "c"))), "b are in more than one group"),
    ((("first", ("a", "d")), ("rest", ("b", "c"))), "no noise source d"),
])
def test_grouped_shares_reject(groups, message):
    with pytest.raises(ValueError, match=message):
        grouped_shares({"a": 6.0, "b": 1.0, "c": 3.0}, groups)


def test_ledger_sums_by_part():
    ledger = Ledger()
    bench = load_bench()
    for name, cpu in (("code4_vtune0.9000", 7.0), ("code3_vtune0.9000", 8.0), ("reference", 70.0),
                      ("tank", 75.0), ("common_plus", 16.0), ("common_low_minus", 9.0)):
        ledger.add(Usage(name, cpu, cpu + 1))
    parts = ledger.parts(bench.PARTS)
    assert parts["search"] == (2, 15.0, 17.0)
    assert parts["ISF injected"] == (1, 75.0, 76.0)
    assert parts["direct check"][:2] == (1, 16.0) and parts["direct sweep"][:2] == (1, 9.0)
    ledger.add(Usage("stray", 1.0, 1.0))
    with pytest.raises(ValueError, match="stray belongs to no part"):
        ledger.parts(bench.PARTS)


def busy_ngspice(name, cpu, sleep):
    return fake_ngspice(name, "import time\n"
                              "started = time.time()\n"
                              f"while time.process_time() < {cpu}:\n    pass\n"
                              f"time.sleep({sleep})\n"
                              "open('stamp.txt', 'w').write(f'{started} {time.time()}\\n')")


def test_run_ngspice_counts_its_own_cpu():
    run = folder("test_run_cpu")
    run.mkdir(parents=True)
    ledger = Ledger()
    code, _ = run_ngspice([busy_ngspice("busy", 0.5, 0.3)], run, "busy", 30, ledger)
    assert code == 0
    usage = ledger.runs[0]
    assert 0.45 < usage.cpu < 0.9
    assert usage.wall > usage.cpu + 0.25


def test_run_ngspice_times_out():
    run = folder("test_run_timeout")
    run.mkdir(parents=True)
    started = time.monotonic()
    with pytest.raises(RunError, match="took more than 0.5 s"):
        run_ngspice([busy_ngspice("sleepy", 0, 20)], run, "sleepy", 0.5)
    assert time.monotonic() - started < 10


def test_run_ngspice_runs_two_at_once():
    command = [busy_ngspice("slot", 0, 0.5)]
    runs = [folder(f"test_slot_{index}") for index in range(5)]
    for run in runs:
        run.mkdir(parents=True)
    threads = [threading.Thread(target=run_ngspice, args=(command, run, run.name, 30)) for run in runs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    spans = [tuple(map(float, (run / "stamp.txt").read_text().split())) for run in runs]
    alive = [sum(start <= moment < end for start, end in spans) for moment, _ in spans]
    assert max(alive) == 2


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
