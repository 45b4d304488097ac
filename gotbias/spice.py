import numbers
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gotbias import kit

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# opening of a control block that writes its vectors with wrdata, one named column each
WRDATA_CONTROL = (".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7")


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


def wrdata(file: Path, rows: int, columns: int, error=SpiceError) -> tuple:
    """Column names and values of a file written by wrdata with wr_vecnames set.

    A missing file, an unparsed value, a wrong count of rows or columns and a value
    that is not finite raise error.
    """
    file = Path(file)
    if not file.is_file():
        raise error(f"{file} was not written")
    with open(file) as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(file, skiprows=1, ndmin=2)
    except ValueError as failure:
        raise error(f"{file}: unparsed value: {failure}") from None
    if data.shape != (rows, columns):
        raise error(f"{file}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise error(f"{file}: a value is not finite")
    return header, data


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
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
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
