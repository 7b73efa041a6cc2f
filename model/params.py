"""Block parameters of the link model."""

from dataclasses import dataclass

import numpy as np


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
