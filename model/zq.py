"""ZQ calibration loop"""

from typing import NamedTuple, Optional

import numpy as np

from .params import finite_number

CODES = 64
START_CODE = 32
REFERENCE_OHM = 240.0

# sr_code from the calibrated pd_code, highest bound first
SLEW_TABLE = ((46, 2), (30, 1), (0, 0))


def slew_code(pull_down_code):
    return next(code for least, code in SLEW_TABLE if pull_down_code >= least)


class ZqResult(NamedTuple):
    """Where the search ends: outcome is "done", "fail" (end stop at 63) or "timeout" (stuck at code 0).

    The codes of a step that never ran, and sr_code after a failed step, are None.
    """

    outcome: str
    pu: int
    pd: Optional[int]
    sr: Optional[int]
    step: str


def _table(values, shape, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a table of numbers") from None
    if array.shape != shape:
        raise ValueError(f"{name}: shape {array.shape} where {shape} was expected")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array


def search(decide, step_up_on):
    """The code where one leg's search ends, from 32, with the decision at each code from decide(code).

    step_up_on is the decision that moves the code up (0 for the pull-up, 1 for the pull-down).
    The result is the code of the toggling pair whose decision is 1: the weakest pull-up that reaches
    the reference, or the strongest pull-down that stays at or above the replica. Returns (outcome, code).
    """
    code = START_CODE
    first = decide(code)
    direction = 1 if first == step_up_on else -1
    while True:
        decision = decide(code)
        if decision != first:
            return "done", code if decision else code - direction
        if code + direction > CODES - 1:
            return "fail", CODES - 1
        if code + direction < 0:
            # Code 0 turns the leg off, so a decision that holds there never changes.
            return "timeout", 0
        code += direction


class ZqModel:
    """The comparator's view of the ZQ loop: its input less its reference at every code, and its trip offset."""

    def __init__(self, pad_v, replica_v, offset_v, vddq_v):
        self.pad_v = _table(pad_v, (CODES,), "zq.pad_v")
        self.replica_v = _table(replica_v, (CODES, CODES), "zq.replica_v")
        self.offset_v = finite_number(offset_v, "zq.offset_v")
        self.vddq_v = finite_number(vddq_v, "vddq_v")
        if not self.vddq_v > 0:
            raise ValueError("vddq_v: must be positive")

    def _code(self, code, name):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"{name} must be an integer code from 0 to {CODES - 1}, not {code!r}")
        return int(code)

    def decision(self, pu_code, pd_code, sel):
        """zq_cmp for the given codes: 1 when the selected node is above the trip point."""
        pu_code = self._code(pu_code, "pu_code")
        pd_code = self._code(pd_code, "pd_code")
        if sel not in (0, 1):
            raise ValueError(f"sel must be 0 or 1, not {sel!r}")
        difference = self.replica_v[pu_code, pd_code] if sel else self.pad_v[pu_code]
        return int(difference > self.offset_v)

    def expected_codes(self):
        """The result of the pull-up search on the pad, then the pull-down search on the replica."""
        outcome, pu = search(lambda code: self.decision(code, START_CODE, 0), step_up_on=0)
        if outcome != "done":
            return ZqResult(outcome, pu, None, None, "pu")
        outcome, pd = search(lambda code: self.decision(pu, code, 1), step_up_on=1)
        if outcome != "done":
            return ZqResult(outcome, pu, pd, None, "pd")
        return ZqResult("done", pu, pd, slew_code(pd), "pd")

    # constructors for the bench's cases

    @classmethod
    def resistive(cls, pull_up_s, pull_down_s, vddq_v, offset_v=0.0, reference_ohm=REFERENCE_OHM):
        """Ideal tables from the legs' conductances at every code, with vref exactly at VDDQ/2."""
        pull_up = np.asarray(pull_up_s, dtype=float)
        pull_down = np.asarray(pull_down_s, dtype=float)
        with np.errstate(invalid="ignore", divide="ignore"):
            pad = vddq_v * pull_up / (pull_up + 1 / reference_ohm)
            replica = vddq_v * pull_up[:, None] / (pull_up[:, None] + pull_down[None, :])
        # a node with both legs off floats, and its leakage is taken to hold it at VDDQ/2
        replica = np.where(np.isfinite(replica), replica, vddq_v / 2)
        return cls(pad - vddq_v / 2, replica - vddq_v / 2, offset_v, vddq_v)

    def missing_resistor(self):
        """The same loop with no reference resistor: the pull-up holds the pad near VDDQ at every code.

        At code 0 the pad floats, and the leakage of the off leg and the ESD diode to VDDQ keep it high too.
        """
        return ZqModel(np.full(CODES, self.vddq_v / 2), self.replica_v, self.offset_v, self.vddq_v)

    def to_dict(self):
        return {"pad_v": self.pad_v.tolist(), "replica_v": self.replica_v.tolist(), "offset_v": self.offset_v}

    @classmethod
    def from_dict(cls, data, vddq_v):
        missing = [key for key in ("pad_v", "replica_v", "offset_v") if key not in data]
        if missing:
            raise ValueError(f"zq: missing {', '.join(missing)}")
        return cls(data["pad_v"], data["replica_v"], data["offset_v"], vddq_v)
