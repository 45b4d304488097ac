import numbers
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib import RawRead

from gotbias import kit

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# opening of a control block whose write commands give binary raw files
CONTROL = (".control", "set num_threads=1", "set filetype=binary")

# ngspice names a probe of some outputs i(...) or v(...) in a raw file, after the output's type
WRAPPED = re.compile(r"[iv]\((.+)\)")

# powers of ten that a double holds exactly
TENS = np.array([float(10**n) for n in range(23)])


class SpiceError(RuntimeError):
    pass


def figures(text: str) -> dict:
    """Every `name = number` line of an ngspice log, in order, by name.

    A line of that form whose value is not a number is an error, never a zero.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} has no number: {line.strip()!r}") from None
        if number != number:
            raise SpiceError(f"figure {name} is nan")
        found.setdefault(name, []).append(number)
    return found


def figure(found: dict, name: str) -> float:
    values = found.get(name)
    if not values:
        raise SpiceError(f"figure {name} was not printed")
    if len(values) > 1:
        raise SpiceError(f"figure {name} was printed {len(values)} times")
    return values[0]


def read(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return figures(path.read_text())


def raw(file: Path, names: list, points: int, error=SpiceError) -> np.ndarray:
    """The named vectors of a binary raw file written by ngspice, one column each.

    Names match case-insensitively, with or without the i() or v() that ngspice puts
    around some of them.  A missing or unreadable file, a missing vector, a point
    count other than points and a value that is not finite raise error.
    """
    file = Path(file)
    if not file.is_file():
        raise error(f"{file} was not written")

    # spicelib raises errors of many kinds on a damaged file, so every one is caught here
    try:
        found = RawRead(file, traces_to_read="*", dialect="ngspice", verbose=False)
        count = found.get_nr_plots()
        carried = found.get_trace_names() if count else []
    except Exception as failure:
        raise error(f"{file}: not a readable raw file: {failure}") from None
    if count != 1:
        raise error(f"{file}: {count} plots, expected one")

    by_name = {}
    for name in carried:
        by_name.setdefault(name.casefold(), []).append(name)
        wrapped = WRAPPED.fullmatch(name.casefold())
        if wrapped:
            by_name.setdefault(wrapped.group(1), []).append(name)

    columns = []
    for name in names:
        matches = by_name.get(name.casefold(), [])
        if len(matches) != 1:
            reason = "is missing" if not matches else f"matches {', '.join(matches)}"
            raise error(f"{file}: vector {name} {reason}")
        try:
            wave = np.asarray(found.get_wave(matches[0]))
        except Exception as failure:
            raise error(f"{file}: vector {name} is unreadable: {failure}") from None
        if np.iscomplexobj(wave):
            raise error(f"{file}: vector {name} is complex")
        if len(wave) != points:
            raise error(f"{file}: vector {name} has {len(wave)} points, expected {points}")
        columns.append(wave.astype(float))
    data = np.column_stack(columns) if columns else np.empty((points, 0))
    if not np.all(np.isfinite(data)):
        raise error(f"{file}: a value is not finite")

    # every value is rounded to the eight digits that wrdata printed, so the tables stay as its
    # text built them. Read at full precision, 434026 of the 73.4 million values in the ten
    # table files moved by one in the sixth printed digit. The mismatch files did not move.
    return eight_digits(data)


def eight_digits(values: np.ndarray) -> np.ndarray:
    """values rounded to eight significant digits, exactly the doubles that parsing their %.7e text gives.

    Where a value's power of ten is an exact double, one multiplication or division
    rounds correctly, so the digits are found and turned back into a double without text.
    Values under 1e-15 or from 1e30 up, and values near a tie in the last digit, go
    through the text.
    """
    flat = np.array(values, dtype=float).ravel()
    size = np.abs(flat)
    exponent = np.zeros(flat.shape, dtype=int)
    normal = np.isfinite(size) & (size > 0)
    exponent[normal] = np.floor(np.log10(size[normal])).astype(int) - 7
    fast = np.flatnonzero(normal & (np.abs(exponent) < len(TENS)))

    # scaled is rounded once, by under 1.2e-8, so rint gives the printed digits away from a tie
    shift = exponent[fast]
    power = TENS[np.abs(shift)]
    up = shift > 0
    scaled = np.where(up, size[fast] / power, size[fast] * power)
    digits = np.rint(scaled)
    exact = (scaled >= 1e7) & (scaled < 1e8) & (np.abs(scaled - np.floor(scaled) - 0.5) > 1e-6)
    rounded = np.copysign(np.where(up, digits * power, digits / power), flat[fast])

    result = flat.copy()
    result[fast[exact]] = rounded[exact]
    slow = normal.copy()
    slow[fast[exact]] = False
    text = ("%.7e " * np.count_nonzero(slow)) % tuple(flat[slow].tolist())
    result[slow] = np.array(text.split(), dtype=float)
    return result.reshape(np.shape(values))


def run(deck: str, folder: Path, name: str = "deck") -> str:
    """Run one deck in ngspice batch mode in folder and return its log.

    The kit's .spiceinit goes beside the deck.  A non-zero exit or any line with
    'error' in the log raises.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    loaded = kit.load()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the models are evaluated in one thread so that parallel runs share the cores fairly
    init = loaded.spiceinit.read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=loaded.environment(),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    # ngspice drops a save line of over 1000 words with only a note, and then keeps every vector
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|too many args", line, re.I)]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed on {folder / name}.sp: " + "; ".join(errors[:3]))
    return log


def batch(jobs: list, workers: int) -> list:
    """Run (deck, folder, name) jobs with at most workers ngspice processes at once.

    Every job needs a folder of its own.  All jobs run to the end, then every failure
    is raised together; the logs come back in the order of the jobs.
    """
    if not isinstance(workers, numbers.Integral) or isinstance(workers, bool) or workers < 1:
        raise SpiceError(f"workers {workers!r} is not a whole number of at least 1")
    folders = [Path(folder).resolve() for _, folder, _ in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two batch jobs share a run folder")

    def one(job):
        deck, folder, name = job
        try:
            return run(deck, folder, name), None
        except SpiceError as failure:
            return None, str(failure)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    failures = [message for _, message in results if message]
    if failures:
        raise SpiceError(f"{len(failures)} of {len(jobs)} runs failed: " + " | ".join(failures[:4]))
    return [log for log, _ in results]


def bench(body: str, netlist: Path, corner: str = "tt", temp: float = 27, vdd: float = 1.2,
          params: dict = None, seed: int = None) -> str:
    """A testbench deck laid out as signoff writes one, with the models of one mos corner.

    body is the bench without its title line; params follow it, so they win over the
    bench's own defaults.  A seed selects the corner's mismatch models and fixes the draw.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist} is missing; run make netlist")
    title = f"bench at {corner}, {temp} C, {vdd} V"
    models = f"mos_{corner}"
    draw = []
    if seed is not None:
        if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
            raise SpiceError(f"seed {seed!r} is not a whole number of at least 1")
        title += f", seed {seed}"
        models += "_mismatch"
        draw = [f".option seed={seed}"]
    lines = [
        title,
        f".lib {kit.load().model_lib('nmos')} {models}",
        f".include {netlist.resolve()}",
        *draw,
        f".temp {temp}",
        f".param vdd={vdd}",
        body,
    ]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines + [".end", ""])
