# =============================================================================
# zc/char/corners.py  corners read from the sign-off limits
# =============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/zc.limits.toml")
KIT = "ihp-sg13g2"
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
SLOW = "slow_1p08V_125C"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return PROCESSES[self.process]

    @property
    def library(self):
        return f"zc_{self.name}"


def corners_from_table(table):
    if table.get("kit") != KIT:
        raise CornerError(f"limits name kit {table.get('kit')!r}, not {KIT}")
    entries = table.get("corner")
    if not entries:
        raise CornerError("limits hold no [[corner]]")

    corners = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner entry {entry} is incomplete: {error}") from error
        if corner.process not in PROCESSES:
            raise CornerError(f"{corner.name}: process {corner.process!r} has no section in cornerMOSlv.lib")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise CornerError(f"{corner.name}: supply {corner.vdd} or temperature {corner.temp} is not usable")
        corners.append(corner)

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"corner names repeat: {names}")
    return corners


def read_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read {path}: {error}") from error
    return corners_from_table(table)


def pick_corners(corners, names):
    if not names:
        return list(corners)
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"unknown corners {unknown}; the limits name {sorted(known)}")
    return [known[name] for name in dict.fromkeys(names)]
