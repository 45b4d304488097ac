import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "fbdac.limits.toml"

VMID = 0.6
VOUT = (0.45, 0.75)
VDD = (1.08, 1.32)
VDD_NOMINAL = 1.2

# after trim the unit current may move by this share over temperature, supply and output
CURRENT_SPREAD = 0.12
SCALES = (1.0, 1.0 + CURRENT_SPREAD)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    temp: float
    vdd: float = VDD_NOMINAL
    vout: float = VMID
    scale: float = 1.0

    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V vout {self.vout:g} V current x{self.scale:g}"


class Batch:
    """Cases that are evaluated together, with one array element a case."""

    def __init__(self, cases):
        self.cases = tuple(cases)
        if not self.cases:
            raise SizingError("a batch needs one case or more")
        self.vdd = np.array([case.vdd for case in self.cases], dtype=float)
        self.vout = np.array([case.vout for case in self.cases], dtype=float)
        self.scale = np.array([case.scale for case in self.cases], dtype=float)
        self.tables = {}

    def __len__(self) -> int:
        return len(self.cases)

    def label(self, index: int) -> str:
        return self.cases[index].label()


def corners(limits: Path = LIMITS) -> list:
    """(name, mos corner, rppd corner) of every corner of the locked limits."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{limits}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        if "process" not in entry or "name" not in entry:
            raise SizingError(f"{limits}: a corner has no name or process")
        found.append((entry["name"], entry["process"], entry.get("res", "typ")))
    if not found:
        raise SizingError(f"{limits} lists no corner")
    return found


def mos_corners(limits: Path = LIMITS) -> list:
    seen = []
    for _, process, _ in corners(limits):
        if process not in seen:
            seen.append(process)
    return seen
