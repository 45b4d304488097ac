import argparse
import csv
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

from gotbias import kit, lookup, spice, tables

# width and length in um of every geometry drawn, the same for both devices; the area law is fitted
# on the long ones, and the spread of the drawn length on the short ones
GEOMETRIES = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (10.0, 2.0), (2.0, 10.0), (28.0, 5.75))
SHORT = ((5.0, 0.13), (20.0, 0.13))
INSTANCES = 1000
SEED = 11
STEP = 0.005
VGMAX = 1.2
VDS = 0.6
CURRENTS = "currents.raw"

# gate span in V that is swept in steps of STEP. It holds the gm/ID peak and the crossings of every
# instance for both devices, and above it the sweep steps by COARSE up to VGMAX - STEP
FINE = (0.075, 0.4)
COARSE = 0.1

COEFFICIENT_COLUMNS = ("device", "avt_mv_um", "abeta_pct_um", "dl_nm", "geometries", "instances",
                       "card_avt_mv_um", "card_abeta_pct_um", "card_dl_nm")
GEOMETRY_COLUMNS = ("device", "w", "l", "instances", "seed", "gm_id_low", "gm_id_high", "current_low",
                    "sigma_vt_mv", "sigma_beta_pct", "card_sigma_vt_mv", "card_sigma_beta_pct", "roll_off_mv_nm")


class MismatchError(RuntimeError):
    pass


def card(device: str, kit_name: str = kit.DEFAULT_KIT) -> dict:
    """Mismatch parameters of the kit's model card, as the card states them.

    The card draws delvto and factuo with sigma = value / sqrt(W L) in um, and w and l
    with an absolute sigma in m.
    """
    if device not in ("nmos", "pmos"):
        raise MismatchError(f"unknown device {device!r}")
    file = kit.load(kit_name).ngspice_models / "sg13g2_moslv_mismatch.lib"
    if not file.is_file():
        raise MismatchError(f"{file} is missing")
    text = file.read_text()
    found = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{device}_{name}_mm\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise MismatchError(f"{file} has no sg13g2_lv_{device}_{name}_mm")
        found[name] = float(match.group(1))
    return found


def card_sigma(device: str, w: float, l: float, kit_name: str = kit.DEFAULT_KIT) -> tuple:
    """Threshold sigma in mV and current-factor sigma in % that the card gives one device."""
    value = card(device, kit_name)
    area = math.sqrt(w * l)
    vt = 1e3 * value["delvto"] / area
    beta = 100 * math.sqrt((value["factuo"] / area) ** 2 + (value["dw"] / (w * 1e-6)) ** 2
                           + (value["dl"] / (l * 1e-6)) ** 2)
    return vt, beta


def gates() -> np.ndarray:
    """Gate voltages (magnitudes) of the sweep, from 0 V to VGMAX."""
    fine = np.arange(round(FINE[0] / STEP), round(FINE[1] / STEP) + 1) * STEP
    coarse = np.arange(FINE[1] + COARSE, VGMAX - STEP, COARSE)
    return np.round(np.concatenate([[0.0], fine, coarse, [VGMAX - STEP, VGMAX]]), 6)


def deck(device: str, w: float, l: float, instances: int, seed: int, kit_name: str = kit.DEFAULT_KIT) -> str:
    if device not in ("nmos", "pmos"):
        raise MismatchError(f"unknown device {device!r}")
    loaded = kit.load(kit_name)
    name = kit.DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [
        f"mismatch of {instances} {name} at w={w}u l={l}u, seed {seed}",
        f".lib {loaded.model_lib(device)} mos_tt_mismatch",
        f".option seed={seed}",
    ]

    # node g holds the magnitude of the gate voltage, and every gate is driven from it by a source of
    # its own. On one shared source the sum of the gate currents crosses zero near 0.24 V for the
    # 28/5.75 pmos, where the test of that branch current is held to abstol and the sweep falls into
    # gmin and source stepping, ten times slower
    lines += [f"xm{index} d g{index} 0 0 {name} w={w}u l={l}u ng=1" for index in range(instances)]
    lines += [f"eg{index} g{index} 0 g 0 {sign}" for index in range(instances)]

    # dc takes even steps only, so it steps a point number and node g follows it through the list
    points = ", ".join(f"{number}, {value:g}" for number, value in enumerate(gates()))
    lines += ["vpoint point 0 0", f"bg g 0 v=pwl(v(point), {points})", f"vd d 0 {sign * VDS}"]
    probes = " ".join(tables.probe(device, index, "ids") for index in range(instances))

    # save takes at most 1000 words and write at most 999 vectors, so the gate is saved on a line of
    # its own and write is given none, to write every vector that save kept
    lines += [
        *spice.CONTROL,
        "save v(g)",
        f"save {probes}",
        f"dc vpoint 0 {len(gates()) - 1} 1",
        f"write {CURRENTS}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_currents(file: Path, device: str, instances: int) -> tuple:
    """Gate voltages (magnitudes) and the drain current of every instance, [gate, instance]."""
    planned = gates()
    names = ["g"] + [tables.probe(device, index, "ids") for index in range(instances)]
    data = spice.raw(file, names, len(planned), MismatchError)

    gate = np.abs(data[:, 0])
    if not np.allclose(gate, planned, rtol=0, atol=1e-6):
        worst = int(np.argmax(np.abs(gate - planned)))
        raise MismatchError(f"{file}: gate point {worst} is at {gate[worst]:.6g} V, planned {planned[worst]:.6g} V")

    # psp reports ids as a magnitude for both devices, so a current at or below zero is a fault
    currents = data[:, 1:]
    if np.any(currents <= 0):
        raise MismatchError(f"{file}: a drain current is not positive")
    return gate, currents


def spread(gate: np.ndarray, currents: np.ndarray) -> dict:
    """Threshold and current-factor sigma from VGS at fixed current and ID at fixed VGS.

    Per instance, the VGS shift at the current of the gm/ID peak and the log ID shift
    at the highest gate voltage give two equations in dVT and dbeta/beta:
    dV = dVT - dbeta / a and dI = -b dVT + dbeta, with a and b the gm/ID there.

    The sweep may be coarse elsewhere, but it must take steps of STEP around the peak,
    across the crossings of every instance and into its last point at VGMAX.
    """
    if np.any(currents <= 0):
        raise MismatchError("an instance carries no current")
    fine = np.isclose(np.diff(gate), STEP, rtol=0, atol=1e-6)
    if not (len(gate) > 2 and math.isclose(gate[-1], VGMAX, abs_tol=1e-6) and fine[-1]):
        raise MismatchError(f"the sweep does not end in a step of {1e3 * STEP:g} mV at {VGMAX} V")
    logs = np.log(currents)
    mean = logs.mean(axis=1)
    ratio = np.gradient(mean, gate)

    # low point at the gm/ID peak, leaving out the leakage-bound first 100 mV
    usable = gate >= 0.1
    low = int(np.argmax(np.where(usable, ratio, -np.inf)))
    high = len(gate) - 1
    if not (0 < low < high and fine[low - 1] and fine[low]):
        raise MismatchError(f"the gm/ID peak at {gate[low]:.3f} V lies outside the fine part of the sweep")

    # fine run of the sweep around the low point
    first, last = low, low
    while first > 0 and fine[first - 1]:
        first -= 1
    while last < high and fine[last]:
        last += 1

    # gm/ID must fall from the top of the fine run to VGMAX. A higher peak between two coarse points
    # is averaged away in the gradient, so it would pass unseen if the fall were not checked
    rising = np.flatnonzero(np.diff(ratio[last - 1:]) > 0)
    if rising.size:
        raise MismatchError(f"gm/ID rises again at {gate[last + rising[0]]:.3f} V, above the fine part of the sweep")
    a, b = ratio[low], ratio[high]
    if not a > 2 * b > 0:
        raise MismatchError(f"gm/ID of {a:.3g} and {b:.3g} /V do not separate threshold and current factor")

    # vgs of every instance at the mean current of the low point
    target = mean[low]
    vgs = np.empty(currents.shape[1])
    for index in range(currents.shape[1]):
        curve = logs[:, index]
        if np.any(np.diff(curve) <= 0):
            raise MismatchError(f"instance {index}: current does not rise with the gate")
        if not curve[0] < target < curve[-1]:
            raise MismatchError(f"instance {index}: the low current is outside its sweep")
        vgs[index] = np.interp(target, curve, gate)

    if not gate[first] <= vgs.min() <= vgs.max() <= gate[last]:
        raise MismatchError(f"the instances cross the low current from {vgs.min():.3f} to {vgs.max():.3f} V, "
                            f"outside the fine part of the sweep ({gate[first]:.3f} to {gate[last]:.3f} V)")

    shift = vgs - vgs.mean()
    gain = logs[high] - logs[high].mean()
    threshold = (shift + gain / a) / (1 - b / a)
    factor = gain + b * threshold
    return {
        "gm_id_low": a,
        "gm_id_high": b,
        "current_low": math.exp(target),
        "sigma_vt_mv": 1e3 * threshold.std(ddof=1),
        "sigma_beta_pct": 100 * factor.std(ddof=1),
    }


def pelgrom(sigmas: list, geometries: list) -> float:
    """Least-squares coefficient of sigma = A / sqrt(W L) through the origin."""
    if len(sigmas) != len(geometries) or len(sigmas) < 2:
        raise MismatchError("a Pelgrom fit needs two or more geometries")
    x = np.array([1 / math.sqrt(w * l) for w, l in geometries])
    y = np.array(sigmas, dtype=float)
    if not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise MismatchError("a sigma to fit is not a positive number")
    return float(x @ y / (x @ x))


@lru_cache(maxsize=None)
def roll_off(device: str, l: float, folder: Path = None) -> float:
    """Slope of the threshold with drawn length in V/um at tt and 27 C, between the table's lengths around l."""
    found = lookup.table(device, "tt", 27, Path(folder or lookup.FOLDER))
    lengths = tables.LENGTHS_UM
    upper = min(max(1, int(np.searchsorted(lengths, l, side="right"))), len(lengths) - 1)
    short, long = lengths[upper - 1], lengths[upper]
    vth = [lookup.interpolate(found, length, 0.0, VGMAX / 2, VDS, ("vth",))["vth"] for length in (short, long)]
    return (vth[1] - vth[0]) / (long - short)


def length_fit(excess: list, slopes: list) -> float:
    """Least-squares sigma of the drawn length (nm) through the origin of threshold sigma beyond the
    area law (mV) against the threshold's slope with length (mV/nm)."""
    if len(excess) != len(slopes) or not excess:
        raise MismatchError("a length fit needs one short geometry or more")
    x, y = np.abs(np.array(slopes, dtype=float)), np.array(excess, dtype=float)
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MismatchError("a slope or sigma of the length fit is not a number")
    if not np.all(x > 0):
        raise MismatchError("a slope of the length fit is zero")
    return float(x @ y / (x @ x))


def measure(folder: Path, workers: int, kit_name: str = kit.DEFAULT_KIT,
            geometries=GEOMETRIES, instances: int = INSTANCES, short=SHORT) -> tuple:
    jobs, cases = [], []
    for device in ("nmos", "pmos"):
        for index, (w, l) in enumerate(tuple(geometries) + tuple(short)):
            seed = SEED + index
            run = Path(folder) / f"{device}_{index}"
            (run / CURRENTS).unlink(missing_ok=True)
            jobs.append((deck(device, w, l, instances, seed, kit_name), run, "mismatch"))
            cases.append((device, w, l, seed, run))
    spice.batch(jobs, workers)

    rows = []
    for device, w, l, seed, run in cases:
        gate, currents = read_currents(run / CURRENTS, device, instances)
        found = spread(gate, currents)
        card_vt, card_beta = card_sigma(device, w, l, kit_name)
        rows.append({"device": device, "w": w, "l": l, "instances": instances, "seed": seed, **found,
                     "card_sigma_vt_mv": card_vt, "card_sigma_beta_pct": card_beta,
                     "roll_off_mv_nm": roll_off(device, l)})

    coefficients = []
    for device in ("nmos", "pmos"):
        own = [row for row in rows if row["device"] == device and (row["w"], row["l"]) in geometries]
        shapes = [(row["w"], row["l"]) for row in own]
        avt = pelgrom([row["sigma_vt_mv"] for row in own], shapes)

        # at short lengths the threshold also moves with the drawn length, by its roll-off
        brief = [row for row in rows if row["device"] == device and (row["w"], row["l"]) in short]
        excess = [math.sqrt(max(row["sigma_vt_mv"] ** 2 - avt ** 2 / (row["w"] * row["l"]), 0.0)) for row in brief]
        value = card(device, kit_name)
        coefficients.append({
            "device": device,
            "avt_mv_um": avt,
            "abeta_pct_um": pelgrom([row["sigma_beta_pct"] for row in own], shapes),
            "dl_nm": length_fit(excess, [row["roll_off_mv_nm"] for row in brief]),
            "geometries": len(own) + len(brief),
            "instances": instances,
            "card_avt_mv_um": 1e3 * value["delvto"],
            "card_abeta_pct_um": 100 * value["factuo"],
            "card_dl_nm": 1e9 * value["dl"],
        })
    return coefficients, rows


def write(file: Path, columns: tuple, rows: list) -> None:
    file.parent.mkdir(parents=True, exist_ok=True)
    partial = file.with_suffix(".part")
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    partial.replace(file)


def read(file: Path = Path("build/tables/mismatch.csv")) -> dict:
    """Fitted coefficients by device: avt_mv_um, abeta_pct_um and dl_nm."""
    file = Path(file)
    if not file.is_file():
        raise MismatchError(f"{file} is missing; run make mismatch")
    with open(file, newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = {}
    for number, row in enumerate(rows, start=2):
        if tuple(row) != COEFFICIENT_COLUMNS:
            raise MismatchError(f"{file}: columns are {list(row)}")
        try:
            avt, abeta, dl = float(row["avt_mv_um"]), float(row["abeta_pct_um"]), float(row["dl_nm"])
        except (TypeError, ValueError):
            raise MismatchError(f"{file}: line {number} is garbled") from None
        if not (avt > 0 and abeta > 0 and dl >= 0 and all(map(math.isfinite, (avt, abeta, dl)))):
            raise MismatchError(f"{file}: line {number} holds a coefficient that is not positive, "
                                "or a negative length sigma")
        if row["device"] in found:
            raise MismatchError(f"{file}: {row['device']} appears twice")
        found[row["device"]] = {"avt_mv_um": avt, "abeta_pct_um": abeta, "dl_nm": dl}
    for device in ("nmos", "pmos"):
        if device not in found:
            raise MismatchError(f"{file} has no {device} row")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias.mismatch", description="fit Avt and Abeta from the kit Monte Carlo")
    parser.add_argument("target", type=Path)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--kit", default=kit.DEFAULT_KIT)
    args = parser.parse_args(argv)

    try:
        coefficients, rows = measure(args.target.parent / "work" / "mismatch", args.workers, args.kit)
    except (MismatchError, spice.SpiceError, kit.KitError) as failure:
        print(f"mismatch: {failure}", file=sys.stderr)
        return 1
    write(args.target.with_name(args.target.stem + "_geometries.csv"), GEOMETRY_COLUMNS, rows)
    write(args.target, COEFFICIENT_COLUMNS, coefficients)
    for row in coefficients:
        print(f"mismatch: {row['device']} Avt {row['avt_mv_um']:.3f} mV um (card {row['card_avt_mv_um']:.3f}), "
              f"Abeta {row['abeta_pct_um']:.3f} % um (card factuo {row['card_abeta_pct_um']:.3f}), "
              f"length {row['dl_nm']:.3f} nm (card dl {row['card_dl_nm']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
