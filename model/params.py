"""Block parameters of the link model."""

from dataclasses import dataclass

import numpy as np


def _samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty 1-D array of finite numbers")
    return array


@dataclass
class DriverParams:
    pull_down_ohm: float
    pull_up_ohm: float
    edge_s: float  # 10 to 90% at the pad


@dataclass
class ChannelParams:
    pulse_v: np.ndarray  # sample n at n * time_step_s after the bit is launched
    time_step_s: float

    def __post_init__(self):
        self.pulse_v = _samples(self.pulse_v, "pulse_v")
        if not self.time_step_s > 0:
            raise ValueError("time_step_s must be positive")


@dataclass
class PreampParams:
    dc_gain: float  # differential output over pad minus threshold
    poles_hz: tuple
    output_common_mode_v: float


@dataclass
class SlicerParams:
    offset_v: float  # input-referred
    aperture_s: float
    resolution_time_s: float


@dataclass
class DacParams:
    levels_v: np.ndarray  # index is the code

    def __post_init__(self):
        self.levels_v = _samples(self.levels_v, "levels_v")


@dataclass
class ClockParams:
    delay_s: np.ndarray  # ck_p rising to latch clock rising, index is the delay code

    def __post_init__(self):
        self.delay_s = _samples(self.delay_s, "delay_s")


@dataclass
class PadToLatchParams:
    delay_s: float
