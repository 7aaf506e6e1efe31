from pathlib import Path

import numpy as np


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: the file is empty")
    names = lines[0]
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: the table has no rows")

    table = np.empty((len(rows), len(names)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: line {number} has {len(row)} cells, the header names {len(names)}")
        try:
            table[number - 2] = [float(cell) for cell in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} has a cell that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the table holds a value that is not finite")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        step = int(np.argmax(np.diff(time) <= 0)) + 3
        raise ValueError(f"{path}: time does not increase at line {step}")

    result = {}
    for name in columns:
        if name not in names:
            raise ValueError(f"{path}: no column {name} (columns are {' '.join(names)})")
        result[name] = table[:, names.index(name)].copy()
    return result


def _pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    t, v = _pair(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, t_from, t_to):
    edges = crossings(t, v)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising crossings between {t_from:g} and {t_to:g} s, at least 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def _vertex(t, y, i):
    # exact parabola through three samples, kept only if it peaks between them
    t0, t1, t2 = t[i - 1], t[i], t[i + 1]
    y0, y1, y2 = y[i - 1], y[i], y[i + 1]
    d0 = (y1 - y0) / (t1 - t0)
    d1 = (y2 - y1) / (t2 - t1)
    curvature = (d1 - d0) / (t2 - t0)
    if curvature >= 0:
        return t1, y1
    slope = d0 + curvature * (t1 - t0)
    top = t1 - slope / (2 * curvature)
    if not t0 <= top <= t2:
        return t1, y1
    return top, y1 + slope * (top - t1) + curvature * (top - t1) ** 2


def envelope(t, v):
    t, v = _pair(t, v)
    magnitude = np.abs(v)
    sign = np.signbit(v)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    times, peaks = [], []
    for start, stop in zip(changes[:-1], changes[1:]):
        inside = np.arange(start + 1, stop + 1)
        i = int(inside[np.argmax(magnitude[inside])])
        if 0 < i < len(t) - 1:
            top, value = _vertex(t, magnitude, i)
        else:
            top, value = t[i], magnitude[i]
        times.append(top)
        peaks.append(value)
    return np.array(times), np.array(peaks)


def settle_time(t_env, a_env, t_start, band=0.1, final_window=10e-9):
    t_env, a_env = _pair(t_env, a_env)
    if len(t_env) == 0 or not final_window > 0:
        raise ValueError("the final window holds no envelope point")
    window = t_env >= t_env[-1] - final_window
    final = float(np.mean(a_env[window]))
    low, high = final * (1 - band), final * (1 + band)

    outside = np.nonzero((a_env < low) | (a_env > high))[0]
    if len(outside) == 0:
        raise ValueError("the envelope never leaves the band, so no settling is seen")
    last = int(outside[-1])
    if last == len(a_env) - 1:
        raise ValueError("the envelope is outside the band at its last point")

    # time at which the envelope enters the band for the last time
    bound = high if a_env[last] > high else low
    fraction = (bound - a_env[last]) / (a_env[last + 1] - a_env[last])
    fraction = min(max(fraction, 0.0), 1.0)
    moment = t_env[last] + fraction * (t_env[last + 1] - t_env[last])
    return moment - t_start, final


def overlap(f_low, f_high):
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.ndim != 1 or f_low.shape != f_high.shape:
        raise ValueError("f_low and f_high must be lists of equal length")
    if len(f_low) < 2:
        raise ValueError("overlap needs at least 2 codes")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise ValueError("a frequency is not finite")
    inverted = np.nonzero(f_low > f_high)[0]
    if len(inverted):
        raise ValueError(f"code {inverted[0]} has f_low above f_high")
    margins = f_high[:-1] - f_low[1:]
    code = int(np.argmin(margins))
    return float(margins[code]), code


def _window(t, t_from, t_to):
    if not t_to > t_from:
        raise ValueError(f"empty window from {t_from:g} to {t_to:g} s")
    if len(t) < 2 or t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"the window from {t_from:g} to {t_to:g} s is not inside the data")


def average(t, x, t_from, t_to):
    t, x = _pair(t, x)
    _window(t, t_from, t_to)
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, x)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (t_to - t_from))


def peak(t, v, t_from, t_to):
    t, v = _pair(t, v)
    inside = (t >= t_from) & (t <= t_to)
    if not t_to >= t_from or not np.any(inside):
        raise ValueError(f"no sample between {t_from:g} and {t_to:g} s")
    return float(np.max(np.abs(v[inside])))


def bias_settle(t, nodes, t_start, final_from, final_to, band=0.02):
    if not nodes:
        raise ValueError("no bias node given")
    t = np.asarray(t, dtype=float)
    _window(t, final_from, final_to)
    if not t[0] <= t_start < final_from:
        raise ValueError(f"the start at {t_start:g} s is not before the final window")

    times = {}
    for name, v in nodes.items():
        t, v = _pair(t, v)
        final = average(t, v, final_from, final_to)
        if final == 0:
            raise ValueError(f"{name} settles at 0 V, so it has no relative band")
        inside = (t >= t_start) & (t <= final_to)
        ts, vs = t[inside], v[inside]
        outside = np.nonzero(np.abs(vs - final) > band * abs(final))[0]
        if not len(outside):
            times[name] = 0.0
            continue
        last = int(outside[-1])
        if last == len(vs) - 1:
            raise ValueError(f"{name} is outside its band at the end of the final window")

        # last entry into the band, interpolated between samples
        bound = final + np.sign(vs[last] - final) * band * abs(final)
        fraction = (bound - vs[last]) / (vs[last + 1] - vs[last])
        moment = ts[last] + min(max(fraction, 0.0), 1.0) * (ts[last + 1] - ts[last])
        times[name] = float(moment - t_start)

    worst = max(times, key=times.get)
    return times[worst], worst, times
