from dataclasses import dataclass

import numpy as np

from gotbias import kit
from gotbias.sizing.conditions import SizingError

# rppd of the kit's r3_cmc model: sheet resistance per corner, the width that the model adds (its own
# 6 nm and xw), the head of each end (35 ohm um over the drawn width) and the temperature coefficients
# of the body and of the heads, from 27 C
SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
WIDTH_ADDED_UM = 0.012
HEAD_OHM_UM = 35.0
TC1 = 170e-6
TC2 = 0.4e-6
TC1_HEAD = -950e-6
TNOM = 27.0

WIDTH_UM = 0.5


@dataclass(frozen=True)
class Resistor:
    w: float
    l: float


def sheet(res: str) -> float:
    if res not in SHEET_OHM:
        raise SizingError(f"unknown rppd corner {res!r}")
    return SHEET_OHM[res]


def resistance(resistor: Resistor, sheet_ohm, temp) -> np.ndarray:
    """Resistance of one rppd with its two heads, at each sheet resistance and temperature."""
    rise = np.asarray(temp, dtype=float) - TNOM
    body = np.asarray(sheet_ohm, dtype=float) * resistor.l / (resistor.w + WIDTH_ADDED_UM)
    heads = 2 * HEAD_OHM_UM / resistor.w
    return body * (1 + TC1 * rise + TC2 * rise * rise) + heads * (1 + TC1_HEAD * rise)


def drawn(ohms: float, w: float = WIDTH_UM) -> Resistor:
    """The rppd of width w whose resistance is ohms at typ and 27 C, its length on the drawing grid."""
    body = ohms - 2 * HEAD_OHM_UM / w
    if body <= 0:
        raise SizingError(f"{ohms:.0f} ohm is less than the heads of a {w} um rppd")
    step = kit.GRID_NM / 1000
    length = round(body * (w + WIDTH_ADDED_UM) / SHEET_OHM["typ"] / step) * step
    return Resistor(w=w, l=round(length, 3))
