import io
import shutil
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from scripts import load as load_script

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "tuning_posts_test"
F0 = 2.44e9


def load(name):
    return load_script(f"benches/{name}.py")


@pytest.fixture
def folder(request):
    path = RUN / request.node.name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def write_carrier(path, f, columns=None, stop=32e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    half = 0.4 * np.sin(2 * np.pi * f * time)
    table = {"time": time, "v(tp)": 1.8 + half, "v(tn)": 1.8 - half}
    table.update({name: value(time) for name, value in (columns or {}).items()})
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][row]:.15e}" for name in names) for row in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


# oxide peak of the varactor

def test_oxide_takes_the_gate_to_well_at_a_low_gate():
    tuning = load("tuning_post")
    time = np.linspace(0, 10e-9, 2001)
    gate = 0.3 + 0.2 * np.sin(2 * np.pi * F0 * time)
    assert tuning.oxide_peak(time, gate, np.full_like(time, 1.6), 0, 10e-9) == pytest.approx(1.5, abs=1e-3)


def test_oxide_takes_the_gate_to_source_and_drain_at_a_low_well():
    tuning = load("tuning_post")
    time = np.linspace(0, 10e-9, 2001)
    gate = 1.1 + 0.7 * np.sin(2 * np.pi * F0 * time)
    assert tuning.oxide_peak(time, gate, np.full_like(time, 0.2), 0, 10e-9) == pytest.approx(1.8, abs=1e-3)


def test_oxide_refuses_an_empty_window():
    tuning = load("tuning_post")
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        tuning.oxide_peak(time, time, time, 20e-9, 30e-9)


# fine-tune gain steps

def test_steps_post_reads_a_known_carrier(folder, monkeypatch):
    steps = load("tuning_steps_post")
    for code in steps.CODES:
        for vtune in steps.VTUNES:
            write_carrier(folder / f"steps_{code}_{vtune}.txt", 2.3e9 + code * 50e6 + vtune * 100e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    printed = io.StringIO()
    with redirect_stdout(printed):
        steps.main()
    assert "gain_min_mhz_per_v = 100.0" in printed.getvalue()
    assert "gain_spread = 1.00" in printed.getvalue()


def test_steps_post_fails_on_a_missing_step(folder, monkeypatch):
    steps = load("tuning_steps_post")
    write_carrier(folder / "steps_0_0.2.txt", 2.3e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(ValueError):
        steps.main()


# supply pushing

def test_pushing_of_two_known_runs():
    pushing = load("pushing_post")
    low, high = {"f": 2.44e9, "vdd": 1.78}, {"f": 2.44e9 - 0.8e6, "vdd": 1.82}
    assert pushing.pushing(low, high) / 1e6 == pytest.approx(-20.0)


def test_pushing_refuses_swapped_supplies():
    pushing = load("pushing_post")
    with pytest.raises(ValueError):
        pushing.pushing({"f": 2.44e9, "vdd": 1.82}, {"f": 2.44e9, "vdd": 1.78})


def test_pushing_post_reads_the_pin_voltage(folder, monkeypatch):
    pushing = load("pushing_post")
    for vtune in pushing.VTUNES:
        for side, vdd, f in (("low", 1.78, F0), ("high", 1.82, F0 + 0.4e6)):
            write_carrier(folder / f"pushing_{vtune}_{side}.txt", f, {"v(vdd)": lambda time, vdd=vdd: vdd + 0 * time})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    printed = io.StringIO()
    with redirect_stdout(printed):
        pushing.main()
    assert "pushing_0p9_mhz_per_v = 10.0" in printed.getvalue()


def test_pushing_post_fails_without_the_pin(folder, monkeypatch):
    pushing = load("pushing_post")
    for vtune in pushing.VTUNES:
        for side in ("low", "high"):
            write_carrier(folder / f"pushing_{vtune}_{side}.txt", F0)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(ValueError):
        pushing.main()
