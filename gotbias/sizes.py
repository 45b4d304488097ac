import tomllib
from dataclasses import dataclass
from pathlib import Path

from gotbias import kit


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    ms_w: float
    ms_l: float
    segments: int
    ms_fingers: int
    mc_w: float
    mc_l: float
    mc_fingers: int
    sw_w: float
    sw_l: float
    sw_fingers: int


def section(table, path, dotted):
    node = table
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizesError(f"{path}: section [{dotted}] is missing")
        node = node[part]
    if not isinstance(node, dict):
        raise SizesError(f"{path}: [{dotted}] is not a table")
    return node


def number(entry, path, dotted, key):
    if key not in entry:
        raise SizesError(f"{path}: [{dotted}] has no {key}")
    found = entry[key]
    if isinstance(found, bool) or not isinstance(found, (int, float)):
        raise SizesError(f"{path}: [{dotted}] {key} = {found!r} is not a number")
    if not found > 0:
        raise SizesError(f"{path}: [{dotted}] {key} = {found!r} must be positive")
    return found


def whole(entry, path, dotted, key):
    found = number(entry, path, dotted, key)
    if not isinstance(found, int):
        raise SizesError(f"{path}: [{dotted}] {key} = {found!r} must be a whole number")
    return found


def grid_steps(value_um):
    """The value in grid steps, or None when it is off the grid."""
    steps = value_um * 1000 / kit.GRID_NM
    if abs(steps - round(steps)) > 1e-6:
        return None
    return round(steps)


def device(entry, path, dotted, fingers):
    width = number(entry, path, dotted, "w")
    length = number(entry, path, dotted, "l")

    # every finger is drawn on the grid, so the total width must split exactly
    width_steps = grid_steps(width)
    if width_steps is None or width_steps % fingers:
        raise SizesError(f"{path}: [{dotted}] w = {width} um does not split into {fingers} fingers "
                         f"on the {kit.GRID_NM} nm grid")
    if grid_steps(length) is None:
        raise SizesError(f"{path}: [{dotted}] l = {length} um is off the {kit.GRID_NM} nm grid")
    return float(width), float(length)


def load(path: Path) -> dict:
    """The parsed sizes file; a missing, unreadable or garbled file raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"sizes file {path} does not exist") from None
    except OSError as error:
        raise SizesError(f"sizes file {path} cannot be read: {error}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"sizes file {path} is not valid TOML: {error}") from None


def unit(table: dict, path: Path) -> Sizes:
    source = section(table, path, "unit.ms")
    cascode = section(table, path, "unit.mc")
    swapper = section(table, path, "unit.swapper")
    segments = whole(source, path, "unit.ms", "segments")
    source_fingers = whole(source, path, "unit.ms", "fingers")
    cascode_fingers = whole(cascode, path, "unit.mc", "fingers")
    swapper_fingers = whole(swapper, path, "unit.swapper", "fingers")
    ms_w, ms_l = device(source, path, "unit.ms", segments * source_fingers)
    mc_w, mc_l = device(cascode, path, "unit.mc", cascode_fingers)
    sw_w, sw_l = device(swapper, path, "unit.swapper", swapper_fingers)
    return Sizes(ms_w=ms_w, ms_l=ms_l, segments=segments, ms_fingers=source_fingers,
                 mc_w=mc_w, mc_l=mc_l, mc_fingers=cascode_fingers,
                 sw_w=sw_w, sw_l=sw_l, sw_fingers=swapper_fingers)


def read(path: Path) -> Sizes:
    return unit(load(path), Path(path))
