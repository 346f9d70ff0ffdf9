# ==============================================================================
# parameters.py  fitted block parameters of one corner
# ==============================================================================

import json
import math
from dataclasses import asdict, dataclass, field, fields


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    vdd: float
    tref: float
    vmid: float
    vctrl: list
    band_hz: list
    vout: list
    icp_up: list
    icp_dn: list
    reset_delay: float
    divider_delay: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    generated_by: str = field(default="")

    def __post_init__(self):
        self.check()

    # ------------------------------------------------------------------ checks

    def check(self):
        for name in ("vdd", "tref", "vmid", "reset_delay", "divider_delay", "r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParameterError(f"{name} is not a finite number: {value!r}")
        for name in ("tref", "vdd", "r1", "c1", "r3", "c3"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        if self.c2 < 0 or self.reset_delay < 0 or self.divider_delay < 0:
            raise ParameterError("c2, reset_delay and divider_delay must not be negative")
        grid(self.vctrl, "vctrl")
        grid(self.vout, "vout")
        table(self.band_hz, 16, len(self.vctrl), "band_hz")
        table(self.icp_up, 8, len(self.vout), "icp_up")
        table(self.icp_dn, 8, len(self.vout), "icp_dn")

    # ------------------------------------------------------------------ files

    @classmethod
    def load(cls, path):
        try:
            with open(path) as stream:
                data = json.load(stream)
        except (OSError, ValueError) as error:
            raise ParameterError(f"cannot read parameters from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold a parameter object")
        names = {item.name for item in fields(cls)}
        missing = [item.name for item in fields(cls) if item.name not in data and item.name != "generated_by"]
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParameterError(f"{path} has unknown fields {', '.join(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error

    def save(self, path):
        with open(path, "w") as stream:
            json.dump(asdict(self), stream, indent=1)
            stream.write("\n")


def grid(values, name):
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{name} must be a list of at least two voltages")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} holds {value!r}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{name} must rise")


def table(rows, count, length, name):
    if not isinstance(rows, list) or len(rows) != count:
        raise ParameterError(f"{name} must hold {count} lists")
    for row in rows:
        if not isinstance(row, list) or len(row) != length:
            raise ParameterError(f"every list of {name} must hold {length} values")
        for value in row:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
                raise ParameterError(f"{name} holds {value!r}")
