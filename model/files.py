"""Model file of a corner"""

import json
import math

from .pam3 import Pam3ReadPath
from .readpath import ReadPath
from .zq import ZqModel

GENERATOR = "hazpod model.files"


def save_model(path, zq, read, meta, pam3=None):
    """Write the ZQ and read models, and the PAM3 read path if given, with meta (corner, and optionally
    generator) as JSON."""
    if "corner" not in meta:
        raise ValueError("meta: missing corner")
    data = {"generator": meta.get("generator", GENERATOR), "corner": meta["corner"], "vddq_v": zq.vddq_v,
            "zq": zq.to_dict(), "read": read.to_dict()}
    if pam3 is not None:
        data["pam3"] = pam3.pam3_dict()

    # check by loading before writing, so a bad model never reaches a file
    checked = json.loads(json.dumps(data, allow_nan=False))
    _parse(checked)
    if pam3 is not None:
        Pam3ReadPath.from_dicts(checked["read"], checked["pam3"])
    with open(path, "w") as stream:
        json.dump(data, stream, allow_nan=False)
        stream.write("\n")


def _read_json(path):
    with open(path) as stream:
        try:
            return json.load(stream)
        except json.JSONDecodeError as failure:
            raise ValueError(f"{path}: not JSON ({failure})") from None


def load_model(path):
    """(zq, read, meta) from a model file; a missing key, a wrong length or a non-finite number raises."""
    return _parse(_read_json(path))


def load_pam3(path):
    """The PAM3 read path of a model file; a file without its "pam3" section raises."""
    data = _read_json(path)
    _parse(data)
    if "pam3" not in data:
        raise ValueError(f"{path}: missing pam3")
    return Pam3ReadPath.from_dicts(data["read"], data["pam3"])


def _parse(data):
    if not isinstance(data, dict):
        raise ValueError("model: not an object")
    missing = [key for key in ("generator", "corner", "vddq_v", "zq", "read") if key not in data]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    for key in ("zq", "read"):
        if not isinstance(data[key], dict):
            raise ValueError(f"{key}: not an object")
    if not isinstance(data["vddq_v"], (int, float)) or not math.isfinite(data["vddq_v"]):
        raise ValueError("vddq_v: not a finite number")

    # name the row of a short or garbled replica table
    replica = data["zq"].get("replica_v")
    if isinstance(replica, list):
        for index, row in enumerate(replica):
            if not isinstance(row, list) or len(row) != 64:
                raise ValueError(f"zq.replica_v[{index}]: not a list of 64 numbers")
    zq = ZqModel.from_dict(data["zq"], data["vddq_v"])
    read = ReadPath.from_dict(data["read"])
    meta = {"generator": data["generator"], "corner": data["corner"]}
    return zq, read, meta
