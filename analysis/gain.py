import numpy as np


def tuning_gain(vtunes, frequencies):
    """Smallest gain in the direction of the whole range, and the largest over the smallest gain, both per step.

    A step against that direction makes the smallest gain negative."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != frequencies.shape:
        raise ValueError("vtunes and frequencies must be lists of equal length")
    if len(vtunes) < 3:
        raise ValueError("a gain needs at least 3 points")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise ValueError("a point is not finite")
    if np.any(np.diff(vtunes) <= 0):
        raise ValueError("the tune voltages must rise")

    gains = np.diff(frequencies) / np.diff(vtunes)
    direction = np.sign(frequencies[-1] - frequencies[0])
    if direction == 0:
        raise ValueError("the frequency ends where it starts")
    signed = direction * gains
    step = int(np.argmin(signed))
    magnitude = np.abs(gains)
    if np.min(magnitude) == 0:
        raise ValueError(f"the gain is zero from {vtunes[step]:g} V")
    return float(signed[step]), float(np.max(magnitude) / np.min(magnitude)), step
