"""Hazpod link model."""

from .link import Eye, Preamp, fit_preamp, nearest_code, preamp_eyes, pulse_response, threshold_codes, waveform
from .measure import align_and_compare, energy_per_bit, eye_at_level, eye_opening, read_waveforms, sample_bits
from .params import ChannelParams
