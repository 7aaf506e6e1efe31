import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from analysis.measure import envelope, frequency, read_wrdata
from model.card import card_text, frequency as closed_form, noise_amplitude, read_card

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "amecolpitts.va"
CARD = ROOT / "tests" / "cases" / "model_tt.inc"
RUN = ROOT / "build" / "model_test"
OSDI = RUN / "amecolpitts.osdi"

TEMPERATURE = 27.0
TROUBLE = re.compile(r"error|warning|unrecognized|fatal|out of bounds|abort|singular|undefined", re.IGNORECASE)

# code, vtune, boost; the last two lie beyond the ends of the varactor table
POINTS = [(0, 0.2, 0), (0, 1.6, 0), (7, 0.2, 0), (7, 1.6, 0), (3, 0.9, 0), (5, 0.55, 0), (6, 1.33, 1),
          (2, 0.1, 0), (4, 1.75, 1)]


@pytest.fixture(scope="module")
def osdi():
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed")
    RUN.mkdir(parents=True, exist_ok=True)
    OSDI.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(OSDI)], capture_output=True, text=True)
    assert result.returncode == 0 and OSDI.is_file(), result.stderr
    return OSDI


def run(name, card, body, saves, t_stop, step="10p"):
    folder = RUN / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "card.inc").write_text(card)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = f"""amecolpitts_vco check {name}
.include card.inc
.temp {TEMPERATURE}
{body}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {step} {t_stop}
wrdata wave.txt {' '.join(saves)}
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    (folder / "wave.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log, folder / "wave.txt"


def checked(code, log, wave):
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if code != 0 or trouble or not wave.is_file():
        raise RuntimeError(f"ngspice returned {code}: {trouble[:3]}")
    return wave


def checked_run(*args, **kwargs):
    return checked(*run(*args, **kwargs))


def instance(index, model, code, vtune, pwr, boost):
    bits = " ".join(f"c{index}_{bit}" for bit in range(3))
    sources = [f"vc{index}_{bit} c{index}_{bit} 0 {1.8 if code >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join(sources + [
        f"vt{index} vt{index} 0 {vtune}",
        f"vb{index} b{index} 0 {boost}",
        f"n{index} tp{index} tn{index} env{index} {bits} vt{index} {pwr} b{index} 0 {model}",
    ])


def variant(card):
    # amplitude and harmonic terms switched on, read at a_boost where the first is not zero
    changed = dict(card, c_amp=40e-15, h_harm=4e-6)
    return changed, card_text("amecolpitts_variant", changed)


def test_frequency_against_closed_form(osdi):
    name, card = read_card(CARD)
    other, other_text = variant(card)
    body = ["vpwr pwr 0 pwl(0 0 1n 0 1.05n 1.8)"]
    for index, (code, vtune, boost) in enumerate(POINTS):
        body.append(instance(index, name, code, vtune, "pwr", boost * 1.8))
    extra = len(POINTS)
    body.append(instance(extra, "amecolpitts_variant", 1, 1.05, "pwr", 1.8))
    saves = [f"v(tp{index},tn{index})" for index in range(extra + 1)]
    outputs = ["v(tp0)", "v(tn0)", "i(vpwr)", "i(vt0)"]
    wave = checked_run("frequency", CARD.read_text() + other_text, "\n".join(body), saves + outputs, "50n")
    data = read_wrdata(wave, ["time"] + saves + outputs)

    # outputs about v_cm, inputs draw nothing
    settled = data["time"] > 30e-9
    assert np.allclose((data["v(tp0)"] + data["v(tn0)"])[settled] / 2, card["v_cm"], rtol=0, atol=1e-9)
    _, peaks = envelope(data["time"][settled], data["v(tp0,tn0)"][settled])
    assert np.allclose(peaks, card["a_ss"], rtol=2e-3)
    assert np.max(np.abs(data["i(vpwr)"])) < 1e-15
    assert np.max(np.abs(data["i(vt0)"])) < 1e-15

    errors = []
    for index, (code, vtune, boost) in enumerate(POINTS + [(1, 1.05, 1)]):
        chosen = other if index == extra else card
        amplitude = chosen["a_boost"] if boost else chosen["a_ss"]
        expected = closed_form(chosen, code, vtune, amplitude)
        measured = frequency(data["time"], data[saves[index]], 30e-9, 50e-9)
        errors.append(abs(measured / expected - 1))
    print(f"largest frequency error {max(errors) * 1e6:.2f} ppm")
    assert max(errors) < 50e-6

    # the variant's terms moved it well clear of that limit
    plain = closed_form(card, 1, 1.05, card["a_boost"])
    assert abs(closed_form(other, 1, 1.05, other["a_boost"]) / plain - 1) > 0.01


def fit_rate(time, envelope, low, high):
    inside = (envelope > low) & (envelope < high)
    assert np.count_nonzero(inside) > 20, f"{np.count_nonzero(inside)} points between {low:g} and {high:g} V"
    return np.polyfit(time[inside], np.log(envelope[inside]), 1)[0]


def test_envelope_rates(osdi):
    name, card = read_card(CARD)
    body = "\n".join([
        "vpwr pwr 0 pwl(0 0 5n 0 5.05n 1.8 40n 1.8 40.05n 0)",
        instance(0, name, 3, 0.9, "pwr", 0),
        instance(1, name, 3, 0.9, "pwr", 1.8),
    ])
    wave = checked_run("envelope", CARD.read_text(), body, ["v(env0)", "v(env1)"], "100n", step="5p")
    data = read_wrdata(wave, ["time", "v(env0)", "v(env1)"])
    time, nominal, boosted = data["time"], data["v(env0)"], data["v(env1)"]

    # power-down floor, thermal amplitude of the tank at its a_noise
    floor = noise_amplitude(card, 3, 0.9, TEMPERATURE, nominal[0])
    assert nominal[0] == pytest.approx(floor, rel=1e-3)
    assert boosted[0] == pytest.approx(floor, rel=1e-3)

    # growth from ten times the floor, where the amplitude limit is still below 0.1%
    rising = time < 40e-9
    on = fit_rate(time[rising], nominal[rising], 10 * floor, 0.03 * card["a_ss"])
    boost = fit_rate(time[rising], boosted[rising], 10 * floor, 0.03 * card["a_boost"])
    print(f"growth {on:.4g} and {boost:.4g} /s against {card['sigma_on']:.4g} and {card['sigma_boost']:.4g}")
    assert on == pytest.approx(card["sigma_on"], rel=0.01)
    assert boost == pytest.approx(card["sigma_boost"], rel=0.01)

    # steady amplitudes, then the decay with the tails off
    at = np.searchsorted(time, 39e-9)
    assert nominal[at] == pytest.approx(card["a_ss"], rel=1e-4)
    assert boosted[at] == pytest.approx(card["a_boost"], rel=1e-4)
    falling = time > 40.1e-9
    decay = fit_rate(time[falling], nominal[falling], 0.05, 0.5)
    print(f"decay {decay:.4g} /s against {card['sigma_off']:.4g}")
    assert decay == pytest.approx(card["sigma_off"], rel=0.01)
    assert nominal[-1] == pytest.approx(floor, rel=1e-2)


def broken_cards():
    text = CARD.read_text()
    lines = text.splitlines()

    def value(name, replacement):
        changed = re.sub(rf"\b{name}=\S+", replacement, text, count=1)
        assert changed != text, name
        return changed

    return {
        "missing": value("r_tank", ""),
        "misspelled": text.replace("sigma_off=", "sigma_of="),
        "not a number": value("dc_var_low5", "dc_var_low5=abc"),
        "no value": value("a_boost", "a_boost="),
        "cut short": "\n".join(lines[:5]) + "\n",
        "out of range": value("sigma_off", "sigma_off=0.4e9"),
        "unknown name": text.replace("v_logic=0.9", "v_logic=0.9 q_tank=10"),
    }


@pytest.mark.parametrize("kind", list(broken_cards()))
def test_broken_card_fails(osdi, kind):
    text = broken_cards()[kind]
    body = "vpwr pwr 0 1.8\n" + instance(0, "amecolpitts_tt", 0, 0.9, "pwr", 0)
    code, log, wave = run(f"card_{kind.replace(' ', '_')}", text, body, ["v(env0)"], "2n")
    with pytest.raises(RuntimeError):
        checked(code, log, wave)
    # ngspice only warns about a name it does not know, so that one is left to the reader of the log
    if kind != "unknown name":
        assert code != 0, log[-1500:]
    if kind != "out of range":
        with pytest.raises(ValueError):
            read_card(RUN / f"card_{kind.replace(' ', '_')}" / "card.inc")


def test_typical_card_runs(osdi):
    body = "vpwr pwr 0 1.8\n" + instance(0, "amecolpitts_tt", 0, 0.9, "pwr", 0)
    checked_run("card_typical", CARD.read_text(), body, ["v(env0)"], "2n")
