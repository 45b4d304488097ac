from pathlib import Path

import numpy as np
import pytest

from gotbias import mismatch
from gotbias.sizing import devices, distribution, matching, sizes_file
from gotbias.sizing.conditions import Case
from gotbias.sizing.devices import Device, Op
from gotbias.sizing.matching import Element

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fbdac.sizes.toml"

# threshold (V) and current factor (fraction) by drawn length
DEVIATIONS = {2.0: (1e-3, 5e-3), 0.5: (2e-3, 1e-2)}


def stack(gds):
    cases = np.ones_like(np.atleast_1d(gds), dtype=float)
    source = {"id": 20e-6, "gm": 2e-4, "gds": gds, "gmb": 4e-5, "vdsat": 0.1, "vgs": 0.5, "vds": 0.3, "vsb": 0.0}
    cascode = {"id": 20e-6, "gm": 4e-4, "gds": 1e-5, "gmb": 8e-5, "vdsat": 0.1, "vgs": 0.6, "vds": 0.3, "vsb": 0.3}
    source, cascode = (Op(**{name: value * cases for name, value in point.items()}) for point in (source, cascode))
    return [Element("source", Device("nmos", 5.0, 2.0), source, "s", "vdd", "0", "own"),
            Element("cascode", Device("nmos", 5.0, 0.5), cascode, "vout", "vdd", "s", "shared")]


@pytest.fixture(scope="module")
def nominal():
    design = sizes_file.read(SIZES)
    point, = distribution.chains_of(design, [Case("tt", 27, 1.2, 0.6)])
    return design, point, matching.chain_spread(design, [point])


def column(found, name):
    return [element.name for element in found.elements].index(name)


# small-signal network by hand

def test_stack_sensitivities_by_hand():
    # at the source node, gds1 vs + e1 = -(gm2 + gds2 + gmb2) vs + e2; with G2 = 4.9e-4 the cascode
    # carries e1 G2 / (gds1 + G2) + e2 gds1 / (gds1 + G2)
    found = matching.sensitivities(stack(np.array([1e-5, 4.9e-4])), "cascode")
    assert found == pytest.approx(np.array([[0.98, 0.02], [0.5, 0.5]]), rel=1e-9)
    assert found[1, 1] > 10 * found[0, 1]


def test_stack_sigma_by_hand(monkeypatch):
    # own: 0.98 of a source at gm/ID 10 with 1 mV and 0.5 %, 100 sqrt(0.0098^2 + 0.0049^2) = 1.095673 %
    # shared: 0.02 of a cascode at gm/ID 20 with 2 mV and 1 %, 100 sqrt(0.0008^2 + 0.0002^2) = 0.082462 %
    monkeypatch.setattr(matching, "deviations", lambda device: DEVIATIONS[device.l])
    found = matching.spread(stack(1e-5), "cascode")
    assert found.sigma_pct("own") == pytest.approx([1.0956733], rel=1e-6)
    assert found.sigma_pct("shared") == pytest.approx([0.0824621], rel=1e-6)


def test_trim_leaves_the_change_of_each_sensitivity(monkeypatch):
    # the source's weight falls from 0.98 to 0.5: 100 sqrt((0.48 * 10 * 1e-3)^2 + (0.48 * 5e-3)^2) = 0.536656 %
    monkeypatch.setattr(matching, "deviations", lambda device: DEVIATIONS[device.l])
    found = matching.spread(stack(np.array([1e-5, 4.9e-4])), "cascode")
    assert found.trimmed_pct("own", 0) == pytest.approx([0.0, 0.5366563], rel=1e-6)
    assert found.trimmed_pct("own", 1) == pytest.approx([0.5366563, 0.0], rel=1e-6)


def test_threshold_sigma_adds_the_length_term_by_hand(monkeypatch):
    # 20 x 0.13 um: 3.83 / sqrt(2.6) = 2.3753 mV by area, and 1.18 mV/nm over 2.02 nm adds 2.3836 mV
    monkeypatch.setattr(matching, "coefficients", lambda kind: {"avt_mv_um": 3.83, "abeta_pct_um": 0.671,
                                                                "dl_nm": 2.02})
    monkeypatch.setattr(mismatch, "roll_off", lambda kind, l: -1.18)
    vt, beta = matching.deviations(Device("nmos", 20.0, 0.13, 4))
    assert vt == pytest.approx(3.36503e-3, rel=1e-5)
    assert beta == pytest.approx(0.671e-2 / np.sqrt(2.6), rel=1e-9)


# network of the committed design

def test_own_part_is_the_saturated_source(nominal):
    design, point, found = nominal
    source = matching.source_sigma(design.ms, point.unit["ms"].gm_id)
    assert found.sigma_pct("own")[0] == pytest.approx(source, rel=0.05)


def test_reference_and_master_pmos_cancel(nominal):
    _, _, found = nominal
    reference, master = column(found, "reference pmos"), column(found, "master pmos")
    assert found.threshold[0, reference] * found.threshold[0, master] < 0
    assert abs(found.threshold[0, reference]) == pytest.approx(abs(found.threshold[0, master]), rel=0.02)

    # per unit of error current the reference weighs twice, having half the master's fingers
    ratio = devices.MIRROR_FINGERS["master"] / devices.MIRROR_FINGERS["reference"]
    raw = matching.sensitivities(found.elements)
    assert raw[0, reference] / raw[0, master] == pytest.approx(-ratio, rel=0.02)


def test_element_names_are_unique(nominal):
    names = [element.name for element in nominal[2].elements]
    assert len(set(names)) == len(names)
    assert matching.OUTPUT in names


# garbled networks

def test_absent_output_or_floating_gate_fails():
    with pytest.raises(ValueError, match="no element named 'absent'"):
        matching.sensitivities(stack(1e-5), "absent")
    floating = stack(1e-5)
    floating[1] = Element("cascode", floating[1].device, floating[1].point, "vout", "g", "s")
    with pytest.raises(np.linalg.LinAlgError):
        matching.sensitivities(floating, "cascode")
