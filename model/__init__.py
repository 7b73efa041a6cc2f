"""Hazpod link model."""

from .link import (choose_delay_code, choose_threshold_codes, dfe_levels, preamp_response, pulse_cursors,
                   pulse_precursors, pulse_response, statistical_eye, timing_margin_s, waveform)
from .measure import align_and_compare, energy_per_bit, eye_opening, read_waveforms, sample_bits
from .params import (ChannelParams, ClockParams, DacParams, DriverParams, PadToLatchParams, PreampParams,
                     SlicerParams)
