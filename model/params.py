"""Block parameters of the link model."""

import math
from dataclasses import dataclass

import numpy as np


def finite_number(value, name, positive=False):
    """A float from value, or ValueError naming the parameter."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: non-finite value")
    if positive and not number > 0:
        raise ValueError(f"{name}: must be positive")
    return number


def _samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty 1-D array of finite numbers")
    return array


@dataclass
class ChannelParams:
    pulse_v: np.ndarray  # sample n at n * time_step_s after the bit is launched
    time_step_s: float

    def __post_init__(self):
        self.pulse_v = _samples(self.pulse_v, "pulse_v")
        if not self.time_step_s > 0:
            raise ValueError("time_step_s must be positive")
