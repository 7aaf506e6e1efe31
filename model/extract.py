import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis.measure import read_wrdata

# every figure is differential: voltage from tank_p to tank_n, current into tank_p (the same leaves tank_n)
DRIVEN_COLUMNS = ("time", "v(tp)", "v(tn)", "i(vcp)", "i(vcn)", "i(vdp)", "i(vdn)", "i(vlp)", "i(vln)")
HARMONICS = (3, 5, 7)
WINDOW_PERIODS = 4


@dataclass
class Stage:
    amplitude: float
    g_core: float
    c_core: float
    g_load: float
    c_load: float
    g_inductor: float
    harmonic: float


@dataclass
class Point:
    amplitude: float
    frequency: float
    c_core: float
    c_load: float
    c_slope: float
    harmonic: float


def phasor(time, signal, frequency, harmonic, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * harmonic * WINDOW_PERIODS:
        raise ValueError(f"too few samples between {start:g} and {stop:g} s for harmonic {harmonic}")
    # the window's own ends are added, so a whole number of periods is integrated
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, signal)
    wave = np.exp(-2j * np.pi * harmonic * frequency * times)
    return 2 * np.trapezoid(values * wave, times) / (stop - start)


def stages(path, frequency, ends):
    """Fundamental admittances at the end of each amplitude stage of a driven run."""
    wave = read_wrdata(path, DRIVEN_COLUMNS)
    time = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    core = (wave["i(vcp)"] - wave["i(vcn)"]) / 2
    load = (wave["i(vdp)"] - wave["i(vdn)"]) / 2
    inductor = (wave["i(vlp)"] - wave["i(vln)"]) / 2
    omega = 2 * math.pi * frequency
    found = []
    for end in ends:
        start = end - WINDOW_PERIODS / frequency
        if start < time[0] or end > time[-1]:
            raise ValueError(f"{path}: the window ending at {end:g} s is not inside the run")
        voltage = phasor(time, tank, frequency, 1, start, end)
        if abs(voltage) < 1e-3:
            raise ValueError(f"{path}: no drive in the window ending at {end:g} s")
        y_core = phasor(time, core, frequency, 1, start, end) / voltage
        y_load = phasor(time, load, frequency, 1, start, end) / voltage
        y_inductor = phasor(time, inductor, frequency, 1, start, end) / voltage
        # weight of each odd harmonic current in the reactive balance of the tank
        harmonic = sum(n / (n * n - 1) * abs(phasor(time, core, frequency, n, start, end)) ** 2
                       for n in HARMONICS) / abs(voltage) ** 2
        found.append(Stage(abs(voltage), y_core.real, y_core.imag / omega, y_load.real, y_load.imag / omega,
                           y_inductor.real, harmonic))
    return found


def inductor(path, frequency):
    """Series inductance and resistance from the inductor's own small-signal impedance."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in ("z_re", "z_im"):
            values[parts[0]] = float(parts[1])
    if set(values) != {"z_re", "z_im"}:
        raise ValueError(f"{path}: the inductor's impedance is not printed")
    if values["z_im"] <= 0 or values["z_re"] < 0:
        raise ValueError(f"{path}: the inductor's impedance {values['z_re']:g} + j{values['z_im']:g} ohm is not inductive")
    return values["z_im"] / (2 * math.pi * frequency), values["z_re"]


def oscillation(capacitance, inductance, resistance, harmonic=0.0):
    """Frequency of the series-loss tank and Groszkowski's shift."""
    square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if square <= 0:
        raise ValueError("the tank is overdamped")
    omega = math.sqrt(square)
    shift = -0.5 * harmonic / (omega * capacitance) ** 2
    return omega * (1 + shift) / (2 * math.pi)


def fit(stages_found, amplitude):
    """Quadratic through the three stages nearest an amplitude."""
    amplitudes = np.array([stage.amplitude for stage in stages_found])
    nearest = np.sort(np.argsort(np.abs(amplitudes - amplitude))[:3])
    return amplitudes[nearest], nearest


def steady(stages_found, inductance, resistance, frequency_guess):
    """Steady amplitude where the core's conductance meets the loss, and the tank there."""
    if len(stages_found) < 3:
        raise ValueError(f"{len(stages_found)} stages, at least 3 needed")
    amplitudes = np.array([stage.amplitude for stage in stages_found])
    frequency = frequency_guess
    for _ in range(20):
        omega = 2 * math.pi * frequency
        g_inductor = resistance / (resistance ** 2 + (omega * inductance) ** 2)
        net = np.array([stage.g_core + stage.g_load for stage in stages_found]) + g_inductor
        crossing = np.nonzero((net[:-1] < 0) & (net[1:] >= 0))[0]
        if len(crossing) != 1:
            raise ValueError(f"the net conductance {', '.join(f'{g * 1e3:.3f}' for g in net)} mS over "
                             f"{', '.join(f'{a:.2f}' for a in amplitudes)} V crosses zero {len(crossing)} times")
        low = int(crossing[0])
        pick = [low - 1, low, low + 1] if low + 2 >= len(amplitudes) else [low, low + 1, low + 2]
        pick = [index for index in pick if 0 <= index < len(amplitudes)]
        curve = np.polyfit(amplitudes[pick], net[pick], 2)
        roots = [root.real for root in np.roots(curve)
                 if abs(root.imag) < 1e-12 and amplitudes[low] <= root.real <= amplitudes[low + 1]]
        if len(roots) != 1:
            amplitude = amplitudes[low] - net[low] * (amplitudes[low + 1] - amplitudes[low]) / (net[low + 1] - net[low])
        else:
            amplitude = roots[0]
        c_curve = np.polyfit(amplitudes[pick], [stages_found[index].c_core for index in pick], 2)
        c_core = float(np.polyval(c_curve, amplitude))
        c_slope = float(np.polyval(np.polyder(c_curve), amplitude))
        c_load = float(np.polyval(np.polyfit(amplitudes[pick], [stages_found[index].c_load for index in pick], 2),
                                  amplitude))
        harmonic = float(np.polyval(np.polyfit(amplitudes[pick], [stages_found[index].harmonic for index in pick], 2),
                                    amplitude))
        updated = oscillation(c_core + c_load, inductance, resistance, harmonic)
        if abs(updated / frequency - 1) < 1e-7:
            return Point(float(amplitude), updated, c_core, c_load, c_slope, harmonic)
        frequency = updated
    raise ValueError("the steady point does not converge")


def growth_rate(conductance, capacitance):
    """Envelope rate of a parallel tank with a net conductance, positive for growth."""
    if capacitance <= 0:
        raise ValueError(f"capacitance {capacitance:g} F is not positive")
    return -conductance / (2 * capacitance)
