import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sram128x8.limits.toml"


class CornerError(ValueError):
    pass


def corners(limits=LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise CornerError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
    return known[name]


def model_lines(name, limits=LIMITS, mismatch=False):
    """The .lib and .temp lines of a corner. Passive corners are left at the kit's default, since only MOSFETs are swept."""
    entry = corner(name, limits)
    library = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = entry["process"] + ("_mm" if mismatch else "")
    return [f".lib {library} {section}", f".temp {entry['temp']}"]


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        raise CornerError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])
