import math
import random

import pytest

from gotbias import kit, lookup, spice, tables

# every table file at every temperature, each with its own fixed seed
CASES = [(device, corner, temp, seed)
         for seed, (device, corner, temp) in enumerate(
             ((device, corner, temp) for device in ("nmos", "pmos") for corner in tables.CORNERS
              for temp in tables.TEMPS), start=1)]
POINTS = 12


def draw(seed: int) -> list:
    chosen = random.Random(seed)
    points = []
    for _ in range(POINTS):
        length = math.exp(chosen.uniform(math.log(0.13), math.log(10)))
        points.append((length, chosen.uniform(0, tables.VSB[-1]), chosen.uniform(0.2, 1.3), chosen.uniform(0.03, 1.3)))
    return points


def simulate(device: str, corner: str, temp: float, points: list, folder) -> list:
    sign = 1 if device == "nmos" else -1
    name = kit.DEVICES[device]
    lines = [f"lookup spread of {name} at {corner}, {temp} C",
             f".lib {kit.load().model_lib(device)} mos_{corner}",
             f".temp {temp}"]
    for index, (length, vsb, vgs, vds) in enumerate(points):
        lines += [f"xm{index} d{index} g{index} 0 b{index} {name} w=5u l={length:.6f}u ng=1",
                  f"vg{index} g{index} 0 {sign * vgs:.6f}",
                  f"vd{index} d{index} 0 {sign * vds:.6f}",
                  f"vb{index} b{index} 0 {-sign * vsb:.6f}"]
    lines += [".control", "op"]
    for index in range(len(points)):
        lines.append(f"echo id{index} = $&@n.xm{index}.n{name}[ids]")
        lines.append(f"echo gm{index} = $&@n.xm{index}.n{name}[gm]")
        lines.append(f"echo gds{index} = $&@n.xm{index}.n{name}[gds]")
    lines += [".endc", ".end", ""]
    found = spice.figures(spice.run("\n".join(lines), folder, "spread"))
    return [tuple(spice.figure(found, f"{name}{index}") for name in ("id", "gm", "gds")) for index in range(len(points))]


@pytest.mark.parametrize("device,corner,temp,seed", CASES)
def test_random_points_against_operating_points(device, corner, temp, seed, tmp_path):
    points = draw(seed)
    direct = simulate(device, corner, temp, points, tmp_path)
    worst_id = worst_gm_id = worst_gds_id = 0.0
    for (length, vsb, vgs, vds), (current, gm, gds) in zip(points, direct):
        found = lookup.point(device, corner, temp, length, vsb, vds, vgs=vgs)
        error_id = found.id_w / (current / 5.0) - 1
        error_gm_id = found.gm_id / (gm / current) - 1
        worst_id = max(worst_id, abs(error_id))
        error_gds_id = found.gds_id / (gds / current) - 1
        worst_gm_id = max(worst_gm_id, abs(error_gm_id))
        worst_gds_id = max(worst_gds_id, abs(error_gds_id))
        assert abs(error_id) < 0.02, (length, vsb, vgs, vds, error_id)
        assert abs(error_gm_id) < 0.03, (length, vsb, vgs, vds, error_gm_id)
        assert abs(error_gds_id) < 0.1, (length, vsb, vgs, vds, error_gds_id)
    print(f"{device} {corner} {temp} C: worst ID {100 * worst_id:.3f} %, worst gm/ID {100 * worst_gm_id:.3f} %, "
          f"worst gds/ID {100 * worst_gds_id:.3f} %")


# finger width

def finger_ratio(width: float, fingers: int, folder) -> float:
    length, vsb, vgs, vds = 5.75, 0.0, 0.45, 0.3
    deck = "\n".join([
        "finger width against the table",
        f".lib {kit.load().model_lib('nmos')} mos_tt",
        f"xm1 d g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}",
        f"vg g 0 {vgs}",
        f"vd d 0 {vds}",
        ".control", "op", "echo id = $&@n.xm1.nsg13_lv_nmos[ids]", ".endc", ".end", ""])
    current = spice.figure(spice.figures(spice.run(deck, folder, "finger")), "id")
    return lookup.point("nmos", "tt", 27, length, vsb, vds, vgs=vgs).id_w * width / current


def test_fingers_of_the_table_width_scale(tmp_path):
    assert tables.WIDTH_UM == 5.0
    assert finger_ratio(25.0, 5, tmp_path) == pytest.approx(1, abs=0.005)


# the kit's models carry a width dependence that per-um values cannot follow: at this bias
# a single 28 um finger drew 1.38 times the scaled table current and a 1 um finger 0.86 times
@pytest.mark.xfail(strict=True, reason="gotbias:miss:finger_width")
@pytest.mark.parametrize("width", (28.0, 1.0))
def test_other_finger_widths_scale(width, tmp_path):
    assert finger_ratio(width, 1, tmp_path) == pytest.approx(1, abs=0.05)
