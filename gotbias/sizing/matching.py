import math
from pathlib import Path

from gotbias import lookup, mismatch
from gotbias.sizing.devices import TABLE, Device

# the unit's own share of the matching budget, and the specification's limit
OWN_SIGMA_PCT = 0.35
SIGMA_LIMIT_PCT = 0.5

# 7-bit trim over about +-23 %
TRIM_STEP_PCT = 46.0 / 127


def coefficients(kind: str, folder: Path = None) -> dict:
    found = mismatch.read(Path(folder or lookup.FOLDER) / "mismatch.csv")
    return found[TABLE[kind]]


def sigma_parts(device: Device, gm_id: float) -> tuple:
    """Threshold and current-factor parts of sigma(I)/I in %, by Pelgrom's law."""
    value = coefficients(device.kind)
    root = math.sqrt(device.area)
    return gm_id * value["avt_mv_um"] * 0.1 / root, value["abeta_pct_um"] / root


def own_sigma(device: Device, gm_id: float) -> float:
    return math.hypot(*sigma_parts(device, gm_id))
