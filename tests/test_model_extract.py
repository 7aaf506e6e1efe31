import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.extract import growth_rate, inductor, oscillation, stages, steady

CASE = ROOT / "tests" / "cases" / "model_extract_lc.sp"
G1, G3, C_CORE, C_LOAD, L_TANK, R_TANK, DRIVE = 4e-3, 3e-3, 1e-12, 50e-15, 5e-9, 7.67, 2.4e9
AMPLITUDES = (0.8, 1.1, 1.4, 1.7)
ENDS = (8e-9, 12e-9, 16e-9, 20e-9)
WAVE = "0 0 2n 0.8 8n 0.8 8.5n 1.1 12n 1.1 12.5n 1.4 16n 1.4 16.5n 1.7 20n 1.7"


def known_point():
    # the case's steady point from its describing function, -g1 + 3/4 g3 a^2 against the inductor's loss
    frequency = 2.3e9
    for _ in range(50):
        omega = 2 * math.pi * frequency
        g_inductor = R_TANK / (R_TANK ** 2 + (omega * L_TANK) ** 2)
        amplitude = math.sqrt(4 * (G1 - g_inductor) / (3 * G3))
        harmonic = 3 / 8 * (G3 * amplitude ** 3 / 4) ** 2 / amplitude ** 2
        frequency = oscillation(C_CORE + C_LOAD, L_TANK, R_TANK, harmonic)
    return amplitude, frequency, harmonic


@pytest.fixture(scope="module")
def driven(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_extract")
    (folder / "deck.sp").write_text(CASE.read_text().replace("@STAGES@", WAVE).replace("@STOP@", "20n"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "driven.txt"


def test_stages_read_the_known_tank(driven):
    found = stages(driven, DRIVE, ENDS)
    for amplitude, stage in zip(AMPLITUDES, found):
        assert stage.amplitude == pytest.approx(amplitude, rel=1e-3)
        assert stage.c_core == pytest.approx(C_CORE, rel=2e-3)
        assert stage.c_load == pytest.approx(C_LOAD, rel=2e-3)
        assert stage.g_core == pytest.approx(-G1 + 0.75 * G3 * amplitude ** 2, rel=5e-3)
        assert stage.harmonic == pytest.approx(3 / 8 * (G3 * amplitude ** 2 / 4) ** 2, rel=2e-2)


def test_steady_point_of_the_known_tank(driven):
    amplitude, frequency, harmonic = known_point()
    point = steady(stages(driven, DRIVE, ENDS), L_TANK, R_TANK, DRIVE)
    assert point.amplitude == pytest.approx(amplitude, rel=5e-3)
    assert point.frequency == pytest.approx(frequency, rel=5e-4)
    assert point.c_core + point.c_load == pytest.approx(C_CORE + C_LOAD, rel=2e-3)
    assert point.harmonic == pytest.approx(harmonic, rel=3e-2)
    assert point.c_slope == pytest.approx(0, abs=1e-15)


def test_a_doubled_capacitance_is_seen(tmp_path):
    (tmp_path / "deck.sp").write_text(CASE.read_text().replace("@STAGES@", WAVE).replace("@STOP@", "20n")
                                      .replace("ccore cp cn 1p", "ccore cp cn 2p"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0
    found = stages(tmp_path / "driven.txt", DRIVE, ENDS)
    _, frequency, _ = known_point()
    for stage in found:
        assert stage.c_core == pytest.approx(2 * C_CORE, rel=2e-3)
        assert oscillation(stage.c_core + stage.c_load, L_TANK, R_TANK) < 0.75 * frequency


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        stages(tmp_path / "driven.txt", DRIVE, ENDS)


def test_garbled_run_fails(driven, tmp_path):
    lines = driven.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan?")
    (tmp_path / "driven.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        stages(tmp_path / "driven.txt", DRIVE, ENDS)


def test_missing_column_fails(driven, tmp_path):
    text = driven.read_text().replace("i(vlp)", "i(vxx)", 1)
    (tmp_path / "driven.txt").write_text(text)
    with pytest.raises(ValueError, match="no column i\\(vlp\\)"):
        stages(tmp_path / "driven.txt", DRIVE, ENDS)


def test_window_outside_the_run_fails(driven):
    with pytest.raises(ValueError, match="not inside the run"):
        stages(driven, DRIVE, ENDS + (24e-9,))


def test_amplitude_without_a_crossing_fails(driven):
    found = stages(driven, DRIVE, ENDS)
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        steady(found, L_TANK, 100, DRIVE)


def test_inductor_from_its_impedance(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nz_re = 7.67\nz_im = 76.655\n")
    inductance, resistance = inductor(log, 2.44e9)
    assert inductance == pytest.approx(76.655 / (2 * math.pi * 2.44e9), rel=1e-9)
    assert resistance == 7.67


@pytest.mark.parametrize("text", ["z_re = 7.67\n", "z_re = 7.67\nz_im = -3\n", ""])
def test_inductor_missing_or_wrong_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        inductor(log, 2.44e9)


def test_growth_rate_sign():
    assert growth_rate(-2e-3, 1e-12) == pytest.approx(1e9)
    with pytest.raises(ValueError):
        growth_rate(1e-3, 0)
