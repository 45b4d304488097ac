import numpy as np
from scipy.optimize import brentq

from gotbias import tables
from gotbias.sizing import matching
from gotbias.sizing.conditions import VDD, VOUT, Batch, Case, SizingError, mos_corners
from gotbias.sizing.devices import (FINGER_W, L_MAX, L_MIN, Design, Device, columns, current, drop, gate, grid, kept,
                                    op, settle, solve, stack_rout)

UNIT_UA = 20.0
MS_VDS = 0.25
SEGMENTS = (4, 6, 8, 10)
MC_LENGTHS = (0.5, 0.65, 0.8, 1.0, 1.25, 1.5, 2.0, 3.0)

# operating targets at tt, 27 C
MS_GM_ID = (10.0, 11.0, 12.0)
MC_GM_ID = (18.0, 19.0, 20.0)

# what the engine holds the swapper to; the bank's own row allows 10 mV
DROP_TARGET_MV = 7.0


def operate(design: Design, batch: Batch, vbn, vbc, last: dict = None) -> dict:
    """Source, cascode and the swapper that is on, at every case of the batch.

    With last, the first pass starts from the drop and source node kept there, and leaves its own.
    """
    vout, vdd = batch.vout, batch.vdd
    amps = current(design.ms, batch, vbn, MS_VDS, 0.0)
    node = source = None
    start, start_drop = kept(last, "unit source"), kept(last, "unit drop")
    active = np.ones(len(batch), dtype=bool)
    for _ in range(6):
        # after the first pass each solve starts from the last one, a few microvolts away
        swapper_drop = start_drop = drop(design.swapper, batch, amps, vdd, vout, start=start_drop)
        top = vout - swapper_drop
        ceiling = np.minimum(top, vbc) - 1e-3

        def balance(s):
            return current(design.ms, batch, vbn, s, 0.0) - current(design.mc, batch, vbc - s, top - s, s)

        def residual(s):
            lower = columns(design.ms, batch, vbn, s, 0.0, ("id", "gds"))
            upper = columns(design.mc, batch, vbc - s, top - s, s, ("id", "gm", "gds", "gmb"))
            return lower["id"] - upper["id"], lower["gds"] + upper["gm"] + upper["gds"] + upper["gmb"]

        def bracketed():
            return solve(balance, 1e-3, ceiling, "unit source node", batch)
        found = settle(residual, start, 1e-3, ceiling, bracketed)
        new = current(design.ms, batch, vbn, found, 0.0)
        node = top if node is None else np.where(active, top, node)
        source = start = found if source is None else np.where(active, found, source)

        # a case whose current has settled keeps its last nodes, as it would alone
        settled = np.abs(new - amps) < 1e-12
        amps = np.where(active & ~settled, new, amps)
        active = active & ~settled
        if not active.any():
            break
    if last is not None:
        last.update({"unit source": source, "unit drop": vout - node})
    ms = op(design.ms, batch, vbn, source, 0.0)
    mc = op(design.mc, batch, vbc - source, node - source, source)
    sw = op(design.swapper, batch, vdd - node, vout - node, node)
    return {"current": ms.id, "drop": vout - node, "ms": ms, "mc": mc, "swapper": sw,
            "rout": stack_rout([ms, mc, sw])}


# sizing steps

def source_gm_id(device: Device, corner: str, temp: float) -> float:
    batch = Batch([Case(corner, temp)])
    amps = UNIT_UA * 1e-6
    vgs = gate(device, batch, amps, MS_VDS, 0.0)
    return float(op(device, batch, vgs, MS_VDS, 0.0).gm_id[0])


def size_source() -> tuple:
    """MS: area from the unit's own sigma at the coldest temperature, fingers for its gm/ID."""
    cold = min(tables.TEMPS)
    best = None
    for segments in SEGMENTS:
        width = segments * FINGER_W

        def excess(l):
            device = Device("nmos", width, l, segments)
            return matching.source_sigma(device, source_gm_id(device, "tt", cold)) - matching.OWN_SIGMA_PCT
        if excess(L_MAX) > 0 or excess(1.0) < 0:
            continue
        length = grid(brentq(excess, 1.0, L_MAX, xtol=1e-4), 0.05)
        device = Device("nmos", width, length, segments)
        gm_id = source_gm_id(device, "tt", 27)
        if not MS_GM_ID[0] <= gm_id <= MS_GM_ID[2]:
            continue
        if best is None or abs(gm_id - MS_GM_ID[1]) < abs(best[2] - MS_GM_ID[1]):
            best = (device, segments, gm_id)
    if best is None:
        raise SizingError(f"no source of {SEGMENTS} segments holds {matching.OWN_SIGMA_PCT} % at {cold} C "
                          f"with gm/ID {MS_GM_ID[0]} to {MS_GM_ID[2]}")
    return best[0], best[1]


def swapper_drop_worst(device: Device, amps: float = UNIT_UA * 1e-6) -> tuple:
    """Greatest drop of a swapper over every mos corner and temperature, and where it falls."""
    listed = [(corner, temp) for corner in mos_corners() for temp in tables.TEMPS]
    batch = Batch([Case(corner, temp) for corner, temp in listed])
    found = drop(device, batch, amps, min(VDD), min(VOUT))
    index = int(np.argmax(found))
    return float(found[index]), listed[index]


def size_swapper() -> Device:
    for fingers in range(2, 17):
        device = Device("nmos", fingers * FINGER_W, L_MIN, fingers)
        if swapper_drop_worst(device)[0] * 1e3 <= DROP_TARGET_MV:
            return device
    raise SizingError(f"no swapper of up to 16 fingers drops {DROP_TARGET_MV} mV or less")


def size_cascode(length: float) -> Device:
    """MC: the finger count whose gm/ID at tt and 27 C lies nearest the target."""
    counts = np.arange(1, 41)
    batch = Batch([Case("tt", 27)] * len(counts))

    # one um of width carries the unit current over the width of each count
    strip = Device("nmos", 1.0, length)
    share = UNIT_UA * 1e-6 / (counts * FINGER_W)
    vgs = gate(strip, batch, share, 0.2, MS_VDS)
    gm_id = op(strip, batch, vgs, 0.2, MS_VDS).gm_id
    best = int(np.argmin(np.abs(gm_id - MC_GM_ID[1])))
    return Device("nmos", int(counts[best]) * FINGER_W, length, int(counts[best]))
