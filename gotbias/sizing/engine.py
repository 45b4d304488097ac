import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

from gotbias import lookup, mismatch
from gotbias.sizing import checks, distribution, predictions, reference, report, sizes_file, unit, workers
from gotbias.sizing.conditions import VDD_NOMINAL, VMID, Case, SizingError
from gotbias.sizing.devices import FINGER_UA, FINGER_W, Design, Device, finger_length_at_tt

REPORT = sizes_file.ROOT / "doc" / "engine_report.rst"


def size() -> Design:
    ms, segments = unit.size_source()
    swapper = unit.size_swapper()
    finger = FINGER_UA * 1e-6
    half = finger / 2
    mirror = Device("pmos", FINGER_W, finger_length_at_tt("pmos", distribution.MIRROR_GM_ID, finger, 0.2))
    pmos_cascode = Device("pmos", FINGER_W,
                          finger_length_at_tt("pmos", distribution.MIRROR_CASCODE_GM_ID, finger, 0.2, 0.2))
    tail = Device("nmos", FINGER_W, finger_length_at_tt("nmos", distribution.TAIL_GM_ID, finger, 0.15))
    loop_devices = {
        "pair": Device("nmos", FINGER_W, finger_length_at_tt("nmos", distribution.PAIR_GM_ID, half, 0.3, 0.2)),
        "load": Device("pmos", FINGER_W, finger_length_at_tt("pmos", distribution.LOAD_GM_ID, half, 0.4)),
        "loop_mirror": Device("nmos", FINGER_W,
                              finger_length_at_tt("nmos", distribution.LOOP_MIRROR_GM_ID, half, 0.3)),
        "tail": tail,
        "tail_diode": tail,
    }
    sink = Device("nmos", FINGER_W, ms.l, 1)
    vbc_source = Device("nmos", FINGER_W, ms.l, 1)
    for length in unit.MC_LENGTHS:
        mc = unit.size_cascode(length)
        design = Design(ms=ms, segments=segments, mc=mc, swapper=swapper, master_ms=ms, master_mc=mc,
                        vbc=Device("nmos", FINGER_W, 1.0, 1), vbc_source=vbc_source,
                        vbc_fingers=distribution.VBC_FINGERS[0], mirror=mirror, mirror_cascode=pmos_cascode,
                        mirror_bias=Device("pmos", FINGER_W, 1.0, 1), mirror_sink=sink, **loop_devices)
        design = distribution.size_vbc(design)
        design = replace(design, mirror_bias=distribution.size_mirror_bias(design))
        if not checks.failures(checks.check(design)):
            return design
    raise SizingError(f"no cascode length of {unit.MC_LENGTHS} um meets every check")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gotbias size", description="size the unit cell and the distribution")
    parser.add_argument("--out", type=Path, default=sizes_file.SIZES)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        workers.start(args.workers)
        design = size()
        checked = checks.check(design)
        sigma = predictions.budget(design)
        predicted = predictions.faults(design)
        current = predictions.supply(design)
        nominal = distribution.chain_at(design, Case("tt", 27, VDD_NOMINAL, VMID))
        headroom = predictions.hot_headroom(design)
        shares = [entry for entry in predictions.shares(design) if entry[2] > report.SHARE_SHOWN_PCT]
        trimmed, plan = reference.size()
    except (SizingError, lookup.QueryError, lookup.TableError, mismatch.MismatchError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    finally:
        workers.stop()
    bad = checks.failures(checked) + ([current] if not current.ok else [])
    for row in bad:
        print(f"size: {row.item} is {row.value:.4g} at {row.case}, bound {row.bound:g}", file=sys.stderr)
    if bad:
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(sizes_file.full_text(design, trimmed, plan.code))
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report.report(design, checked, sigma, predicted, current, nominal, headroom, shares)
                           + report.reference_section(plan))
    print(f"size: wrote {args.out} and {args.report}")
    return 0
