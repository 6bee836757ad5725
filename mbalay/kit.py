# Process kit facts
import os
import re
from pathlib import Path


class ParameterError(ValueError):
    """A generator parameter that the kit or the primitive cannot draw."""


KITS = ("sky130A",)

# Minimum sizes of the Magic device generators (lmin, wmin in sky130A.tcl)
FLAVOURS = {
    "nfet_01v8": {"polarity": "n", "lmin": 0.15, "wmin": 0.42, "magic": "nmos"},
    "nfet_01v8_lvt": {"polarity": "n", "lmin": 0.15, "wmin": 0.42, "magic": "nmoslvt"},
    "pfet_01v8": {"polarity": "p", "lmin": 0.15, "wmin": 0.42, "magic": "pmos"},
    "pfet_01v8_lvt": {"polarity": "p", "lmin": 0.35, "wmin": 0.42, "magic": "pmoslvt"},
}

GRID = 0.005

# The kit's device generators draw a size that is an odd multiple of 0.005 um 0.005 um too large,
# which LVS then refuses, so device sizes stay on a 0.01 um grid.
SIZE_GRID = 0.01


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_kit(kit):
    if kit not in KITS:
        raise ParameterError(f"kit = {kit!r}: not a kit of this project (known: {', '.join(KITS)})")
    root = pdk_root() / kit
    if not (root / "libs.tech" / "magic" / f"{kit}.magicrc").is_file():
        raise ParameterError(f"kit = {kit!r}: not installed under {pdk_root()}")
    return root


def magicrc(kit):
    return check_kit(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise ParameterError(f"flavour = {flavour!r}: not one of {', '.join(FLAVOURS)}")
    return FLAVOURS[flavour]


def model(flavour):
    return f"sky130_fd_pr__{flavour}"


def check_size(name, value, least, flavour):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r}: not a number")
    if value < least - 1e-9:
        raise ParameterError(f"{name} = {value} um: below the kit's minimum of {least} um for {flavour}")
    if abs(round(value / SIZE_GRID) * SIZE_GRID - value) > 1e-9:
        raise ParameterError(f"{name} = {value} um: not on the {SIZE_GRID} um grid of device sizes "
                             f"(the kit's generators draw odd multiples of {GRID} um {GRID} um too large)")
    return float(value)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def polarity(flavour):
    return FLAVOURS[flavour]["polarity"]


def check_name(name):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(name)):
        raise ParameterError(f"name = {name!r}: not a cell name")


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ParameterError(f"{name} = {value!r}: must be a whole number of {least} or more")
    return value


def check_device(flavour, **sizes):
    """Flavour, then each width (a key ending in w) and length against the generator's minimum."""
    device = check_flavour(flavour)
    for key, value in sizes.items():
        check_size(key, value, device["wmin"] if key.endswith("w") else device["lmin"], flavour)
    return device


def avt(flavour, kit="sky130A"):
    """The kit's threshold mismatch figure of one device in V um (sw_mm_vth0 of its model)."""
    check_flavour(flavour)
    models = check_kit(kit) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not models.is_file():
        raise ParameterError(f"{models}: no such model file")
    found = re.search(rf"sw_mm_vth0_{model(flavour)}\s*=\s*([-\d.eE+]+)", models.read_text())
    if not found:
        raise ParameterError(f"{models}: no sw_mm_vth0 for {flavour}")
    return float(found[1])
