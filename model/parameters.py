# ==============================================================================
# parameters.py  fitted block parameters of one corner
# ==============================================================================

import json
import math
from dataclasses import asdict, dataclass, field, fields

CHARGE = ("charge_trims", "charge_vlock", "charge_errors", "charge_values", "charge_offset", "charge_slope", "charge_dc")
REACH  = 100e-12           # least phase error that a charge curve spans either side of zero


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
    charge_trims: list = field(default_factory=list)
    charge_vlock: list = field(default_factory=list)
    charge_errors: list = field(default_factory=list)
    charge_values: list = field(default_factory=list)
    charge_offset: list = field(default_factory=list)
    charge_slope: list = field(default_factory=list)
    charge_dc: list = field(default_factory=list)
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
        self.check_charge()

    def check_charge(self):
        """Charge curves, one a measured trim and lock voltage; none before the charge bench has run."""
        for name in CHARGE:
            if not isinstance(getattr(self, name), list):
                raise ParameterError(f"{name} must be a list")
        count = len(self.charge_trims)
        if any(len(getattr(self, name)) != count for name in CHARGE):
            raise ParameterError(f"the charge fields must hold one entry for each of the {count} measured curves")
        for trim in self.charge_trims:
            if not isinstance(trim, int) or isinstance(trim, bool) or not 0 <= trim <= 7:
                raise ParameterError(f"charge_trims holds {trim!r}")
        for name in ("charge_vlock", "charge_offset", "charge_slope", "charge_dc"):
            for value in getattr(self, name):
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                    raise ParameterError(f"{name} holds {value!r}")
        if any(not 0 < value < self.vdd for value in self.charge_vlock):
            raise ParameterError("charge_vlock must lie between 0 and vdd")
        if any(value <= 0 for value in self.charge_slope + self.charge_dc):
            raise ParameterError("charge_slope and charge_dc must be positive")
        points = list(zip(self.charge_trims, self.charge_vlock))
        if len(set(points)) != len(points):
            raise ParameterError("two charge curves share a trim and lock voltage")
        for index, (errors, values) in enumerate(zip(self.charge_errors, self.charge_values)):
            grid(errors, f"charge_errors[{index}]")
            if errors[0] > -REACH or errors[-1] < REACH:
                raise ParameterError(f"charge_errors[{index}] must span at least {REACH * 1e12:g} ps either side of zero")
            if not isinstance(values, list) or len(values) != len(errors):
                raise ParameterError(f"charge_values[{index}] must hold one charge for each error")
            for value in values:
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                    raise ParameterError(f"charge_values[{index}] holds {value!r}")
            if not errors[0] < self.charge_offset[index] < errors[-1]:
                raise ParameterError(f"charge_offset[{index}] lies outside its curve")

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
        if set(missing) == set(CHARGE):
            raise ParameterError(f"{path} was fitted before the charge per compare was measured and lacks "
                                 f"{', '.join(missing)}; fit it again with make params")
        if missing:
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParameterError(f"{path} has unknown fields {', '.join(unknown)}")
        try:
            parameters = cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error
        if not parameters.charge_trims:
            raise ParameterError(f"{path} holds no measured charge curve")
        return parameters

    def save(self, path):
        with open(path, "w") as stream:
            json.dump(asdict(self), stream, indent=1)
            stream.write("\n")


def grid(values, name):
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{name} must be a list of at least two values")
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
