import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VTUNE_POINTS = np.array([0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6])

PARAMETERS = (
    ["l_tank", "r_tank", "c_core", "c_load", "c_amp", "h_harm"]
    + [f"dc_code{k}" for k in range(1, 8)]
    + [f"dc_var_{side}{k}" for side in ("low", "high") for k in range(1, 9)]
    + ["a_ss", "a_boost", "sigma_on", "sigma_boost", "sigma_off", "v_cm", "v_logic"]
)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2) or ""]


def read_card(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cards = [line for line in lines if line.lower().startswith(".model")]
    if len(cards) != 1:
        raise ValueError(f"{path}: {len(cards)} .model cards, expected one")
    words = cards[0].split(None, 3)
    if len(words) < 3 or words[2].lower() != "amecolpitts_vco":
        raise ValueError(f"{path}: the card is not of amecolpitts_vco")
    text = words[3] if len(words) > 3 else ""
    text = re.sub(r"\s*=\s*", "=", text.strip("() "))

    values = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        name = name.lower()
        if not equals or name not in PARAMETERS:
            raise ValueError(f"{path}: unknown or garbled item {item!r}")
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        values[name] = spice_number(value)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return words[1], values


def code_capacitance(card, code):
    return 0.0 if code == 0 else card[f"dc_code{code}"]


def varactor_capacitance(card, code, vtune):
    low, high = (float(np.interp(vtune, VTUNE_POINTS, [card[f"dc_var_{side}{k}"] for k in range(1, 9)]))
                 for side in ("low", "high"))
    return low + (high - low) * code / 7


def total_capacitance(card, code, vtune, amplitude=None):
    amplitude = card["a_ss"] if amplitude is None else amplitude
    return (card["c_core"] + code_capacitance(card, code) + varactor_capacitance(card, code, vtune) + card["c_load"]
            + card["c_amp"] * (amplitude - card["a_ss"]))


def frequency(card, code, vtune, amplitude=None):
    capacitance = total_capacitance(card, code, vtune, amplitude)
    omega = math.sqrt(1 / (card["l_tank"] * capacitance) - (card["r_tank"] / card["l_tank"]) ** 2)
    shift = -0.5 * card["h_harm"] / (omega * capacitance) ** 2
    return omega * (1 + shift) / (2 * math.pi)


def noise_amplitude(card, code, vtune, temperature, amplitude):
    return math.sqrt(2 * BOLTZMANN * (temperature + KELVIN) / total_capacitance(card, code, vtune, amplitude))


def card_text(name, card):
    items = [f"{key}={card[key]:.10g}" for key in PARAMETERS]
    lines = [f".model {name} amecolpitts_vco"]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    return "\n".join(lines) + "\n"
