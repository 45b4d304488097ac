import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

STEPS_FILE = "bank_steps.txt"
UNITS = 8
OUTPUTS = ("p", "n", "qp", "qn")
GATES = {"p": "d", "n": "db", "qp": "dq", "qn": "dqb"}
VOLTAGES = 2

# output voltages below this keep the swapper in triode, where its drop is judged
DROP_BELOW = 0.6


class BankError(RuntimeError):
    pass


def columns() -> list:
    names = ["v(held)"]
    names += [f"v({GATES[output]}{unit})" for output in OUTPUTS for unit in range(UNITS)]
    names += [f"i(vout{output})" for output in OUTPUTS]
    names += [f"v(out{output})" for output in OUTPUTS]
    names += [f"v(xdut.x{unit}.c)" for unit in range(UNITS)]
    return names


def conductance_columns() -> list:
    return [f"conductance_{output}" for output in OUTPUTS]


def plain(name: str) -> str:
    # signoff writes a probe of an inner net as xdut.x0_c, the schematic as xdut.x0.c
    return re.sub(r"^v\(xdut\.x(\d)_c\)$", r"v(xdut.x\1.c)", name.lower())


def read_steps(file: Path) -> dict:
    """Columns of the file that the bank decks write with wrdata, by name, one value a step."""
    file = Path(file)
    if not file.is_file():
        raise BankError(f"{file} is missing")
    lines = [line.split() for line in file.read_text().splitlines() if line.strip()]
    if not lines:
        raise BankError(f"{file} is empty")

    # the first column is the scale of the plot that wrdata wrote
    header = [plain(name) for name in lines[0][1:]]
    expected = columns()
    if header not in (expected, expected + conductance_columns()):
        raise BankError(f"{file}: columns {' '.join(header)} are not those of the bank decks")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header) + 1:
            raise BankError(f"{file}, line {number}: {len(words)} values, not {len(header) + 1}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BankError(f"{file}, line {number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BankError(f"{file}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) != VOLTAGES * UNITS:
        raise BankError(f"{file}: {len(rows)} steps, not {VOLTAGES * UNITS}")
    return {name: np.array([row[index] for row in rows]) for index, name in enumerate(header)}


def placement(steps: dict) -> np.ndarray:
    """Output index of each unit at each step, [step, unit], from the gate voltages."""
    gates = np.array([[steps[f"v({GATES[output]}{unit})"] for unit in range(UNITS)]
                      for output in OUTPUTS])
    high = gates.max(axis=(0, 1))
    if np.any(high <= 0):
        raise BankError("a step has no gate driven high")
    on = gates > high / 2
    counts = on.sum(axis=0).T
    if np.any(counts != 1):
        step, unit = np.argwhere(counts != 1)[0]
        raise BankError(f"unit {unit} is on {counts[step, unit]} outputs at step {step}")
    return on.argmax(axis=0).T


def solve(place: np.ndarray, sums: np.ndarray, output: int) -> np.ndarray:
    """Value of each unit on one output from the sums that the output carried at each step."""
    matrix = (place == output).astype(float)
    if np.linalg.matrix_rank(matrix) < UNITS:
        raise BankError(f"the steps do not give each unit on out{OUTPUTS[output]}")
    return np.linalg.solve(matrix, sums)


def figures(steps: dict) -> list:
    """(name, where, value) of every figure, in the order printed."""
    place = placement(steps)
    held = steps["v(held)"]
    voltages = sorted(set(np.round(held, 6)))
    if len(voltages) != VOLTAGES:
        raise BankError(f"output voltages {voltages}, not {VOLTAGES} of them")
    small_signal = "conductance_p" in steps

    found = []
    currents = {}
    for vout in voltages:
        rows = np.flatnonzero(np.abs(held - vout) < 1e-6)
        if len(rows) != UNITS:
            raise BankError(f"{len(rows)} steps at {vout:g} V, not {UNITS}")
        for index, output in enumerate(OUTPUTS):
            sums = -steps[f"i(vout{output})"][rows]
            units = solve(place[rows], sums, index)
            currents[output, vout] = units
            if small_signal:
                conductances = solve(place[rows], steps[f"conductance_{output}"][rows], index)
            for unit in range(UNITS):
                where = f"unit {unit} to out{output} at {vout:g} V"
                found.append(("unit_current_ua", where, units[unit] * 1e6))
                if small_signal:
                    found.append(("rout_mohm", where, 1 / conductances[unit] / 1e6))

        # the drop of each unit at each step that puts it on an output
        if vout < DROP_BELOW:
            for row in rows:
                for unit in range(UNITS):
                    output = OUTPUTS[place[row, unit]]
                    drop = steps[f"v(out{output})"][row] - steps[f"v(xdut.x{unit}.c)"][row]
                    where = f"unit {unit} to out{output} at {vout:g} V, step {row % UNITS}"
                    found.append(("swapper_drop_mv", where, drop * 1e3))

    squares = 0.0
    for (output, vout), units in currents.items():
        mean = units.mean()
        if mean <= 0:
            raise BankError(f"the units to out{output} at {vout:g} V carry no current")
        spread = (units.max() - units.min()) / mean * 100
        found.append(("spread_pct", f"eight units to out{output} at {vout:g} V", spread))

        # each unit's deviation from the mean of the eight, which takes out the replica's own mismatch
        squares += float(np.sum((units / mean - 1) ** 2))

    # sample standard deviation of the eight units over their mean, 7 degrees of freedom a group,
    # pooled over the four outputs and both output voltages
    groups = len(currents)
    own = math.sqrt(squares / (groups * (UNITS - 1))) * 100
    found.append(("own_sigma_pct", "eight units over their mean on all four outputs at both voltages", own))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gotbias.bank_figures")
    parser.add_argument("steps", nargs="?", type=Path,
                        help=f"the decks' {STEPS_FILE}; default $SIGNOFF_DIR/{STEPS_FILE}")
    args = parser.parse_args(argv)
    file = args.steps
    if file is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: give the steps file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        file = Path(folder) / STEPS_FILE
    try:
        found = figures(read_steps(file))
    except BankError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    where = None
    for name, place, value in found:
        if place != where:
            print(place)
            where = place
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
