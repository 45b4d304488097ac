import argparse
import importlib.util
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from gotbias import lookup, tables

POINTS = 2000
BATCH = 120
SEED = 5
AGREEMENT = 1e-9


class BenchmarkError(RuntimeError):
    pass


def module_before(before: Path, name: str):
    """A module of the engine as it stood before, loaded beside the present one."""
    file = Path(before) / "gotbias" / f"{name}.py"
    if not file.is_file():
        raise BenchmarkError(f"{file} is missing; make bench-size extracts it from git")
    spec = importlib.util.spec_from_file_location(f"before_{name}", file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cases() -> list:
    return [(device, corner) for device in ("nmos", "pmos") for corner in tables.CORNERS]


def table_load(old_lookup, folder: Path) -> tuple:
    """Seconds to read the ten table files from their CSV as before, and from their binary copies now,
    every column of every temperature included."""
    files = [(tables.path(folder, device, corner), device, corner) for device, corner in cases()]
    for file, device, corner in files:
        copy = lookup.binary_path(file)
        if not copy.is_file() or lookup.read_binary(copy, file, device, corner) is None:
            raise BenchmarkError(f"{copy} is missing or stale; run make tables")
    start = time.perf_counter()
    for file, device, corner in files:
        old_lookup.read(file, device, corner)
    before = time.perf_counter() - start
    start = time.perf_counter()
    for file, device, corner in files:
        for table in lookup.load(file, device, corner).values():
            for name in lookup.LOG + lookup.LINEAR:
                table.values[name]
    return before, time.perf_counter() - start


def points(count: int) -> np.ndarray:
    """Random points inside the grid, in L, VSB, VGS and VDS."""
    chosen = np.random.default_rng(SEED)
    return np.column_stack([np.exp(chosen.uniform(math.log(0.13), math.log(10.0), count)),
                            chosen.uniform(0, tables.VSB[-1], count), chosen.uniform(0.2, 1.3, count),
                            chosen.uniform(0.03, 1.3, count)])


def interpolation(old_lookup, folder: Path) -> tuple:
    """Points a second of the scalar lookup before and of the array lookup now, in batches of BATCH,
    with the greatest relative difference of their drain currents."""
    old_table = old_lookup.read(tables.path(folder, "nmos", "tt"), "nmos", "tt")[27.0]
    stack = lookup.table("nmos", "tt", 27, folder).stack()
    chosen = points(POINTS)

    start = time.perf_counter()
    old = np.array([old_lookup.interpolate(old_table, *point, names=("id", "gm"))["id"] for point in chosen])
    before = POINTS / (time.perf_counter() - start)

    repeats = 10
    start = time.perf_counter()
    for _ in range(repeats):
        for first in range(0, POINTS, BATCH):
            lookup.values(stack, 0, *chosen[first:first + BATCH].T, names=("id", "gm"))
    now = repeats * POINTS / (time.perf_counter() - start)

    new = np.concatenate([lookup.values(stack, 0, *chosen[first:first + BATCH].T, names=("id",))["id"]
                          for first in range(0, POINTS, BATCH)])
    return before, now, float(np.max(np.abs(new / old - 1)))


def sizing_run(command: list, out: Path) -> tuple:
    """Wall seconds and core-seconds of one sizing run in a child process."""
    out.mkdir(parents=True, exist_ok=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = subprocess.run(command + ["--out", str(out / "fbdac.sizes.toml"), "--report", str(out / "engine_report.rst")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.perf_counter() - start
    if result.returncode != 0:
        raise BenchmarkError(f"{' '.join(command)} failed: {result.stderr.strip()[-400:]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return wall, (after.ru_utime - used.ru_utime) + (after.ru_stime - used.ru_stime)


def generated(file: Path) -> list:
    """Lines of a generated file less those that name its generator."""
    return [line for line in file.read_text().splitlines() if "gotbias/sizing" not in line]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias.benchmark", description="time the sizing engine against its former method")
    parser.add_argument("before", type=Path, help="folder holding the former gotbias package")
    parser.add_argument("--tables", type=Path, default=lookup.FOLDER)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=Path("build/bench"))
    args = parser.parse_args(argv)
    try:
        old_lookup = module_before(args.before, "lookup")
        load_before, load_now = table_load(old_lookup, args.tables)
        rate_before, rate_now, difference = interpolation(old_lookup, args.tables)
        if not difference < AGREEMENT:
            raise BenchmarkError(f"the two lookups differ by {difference:.3g} at the benchmark points")

        workers = ["--workers", str(args.workers)]
        old = [sys.executable, "-c", f"import sys; sys.path.insert(0, {str(args.before.resolve())!r}); "
               "from gotbias import sizing; sys.exit(sizing.main(sys.argv[1:]))"] + workers
        new = [sys.executable, "-m", "gotbias", "size"] + workers
        wall_before, core_before = sizing_run(old, args.folder / "before_run")
        wall_now, core_now = sizing_run(new, args.folder / "now_run")
    except (BenchmarkError, lookup.TableError, lookup.QueryError, OSError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1

    same = all(generated(args.folder / "before_run" / name) == generated(args.folder / "now_run" / name)
               for name in ("fbdac.sizes.toml", "engine_report.rst"))
    rows = [("ten table files read (s)", load_before, load_now),
            ("interpolations a second", rate_before, rate_now),
            (f"whole sizing run on {args.workers} worker(s), wall (s)", wall_before, wall_now),
            (f"whole sizing run on {args.workers} worker(s), core-seconds", core_before, core_now)]
    print(f"{'figure':<48} {'before':>12} {'now':>12} {'gain':>8}")
    for name, before, now in rows:
        gain = now / before if "a second" in name else before / now
        print(f"{name:<48} {before:>12.4g} {now:>12.4g} {gain:>8.1f}")
    print(f"the two lookups agree within {difference:.2g} at {POINTS} points; sizes file and report "
          f"{'identical' if same else 'DIFFER'} apart from the generator's name")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
