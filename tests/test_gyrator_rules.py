import math

import numpy as np
import pytest

from andros import gyrator
from andros.gyrator import Bias, Device, SizingError

DESIGN = {"f0": 1.9e9, "f_low": 1.85e9, "f_high": 1.95e9, "vddf_drop": 0.1}
GYRATOR = {"i_peak": 0.4e-3, "l_target": 25e-9, "vdsat_margin": 0.05}


def _devices():
    return {name: Device(name, "nfet_01v8", role, 5.0, 0.3, 1, *terminals)
            for name, role, terminals in gyrator.TOPOLOGY}


def _small(gm=0.0, gds=0.0, cgs=0.0, gm_id=10.0):
    return {"id": 1e-4, "gm_id": gm_id, "gm": gm, "gds": gds, "gmb": 0.0, "cgs": cgs,
            "cgd": 0.0, "cgb": 0.0, "cdb": 0.0, "csb": 0.0,
            "qdg": 0.0, "qdd": 0.0, "qds": 0.0, "qsg": 0.0, "qsd": 0.0, "qss": 0.0}


def test_output_current_just_under_ratio_fails():
    with pytest.raises(SizingError, match="below 1.5 times"):
        gyrator.check_output_current(0.6e-3 * (1 - 1e-6), 0.4e-3, 1.5, "ff")


def test_output_current_at_ratio_passes():
    gyrator.check_output_current(0.6e-3 * (1 + 1e-6), 0.4e-3, 1.5, "ff")


def test_output_current_not_a_number_fails():
    with pytest.raises(SizingError, match="below 1.5 times"):
        gyrator.check_output_current(math.nan, 0.4e-3, 1.5, "ff")


def test_headroom_not_a_number_fails():
    op = _op(0.3)
    op["v_p"] = math.nan
    with pytest.raises(SizingError, match="port load saturated"):
        gyrator.check_headroom(op, GYRATOR, DESIGN)


def test_rez_just_below_zero_fails():
    with pytest.raises(SizingError, match="negative resistance"):
        gyrator.check_rez({"rez_min": -1e-3}, "ff")


def test_rez_just_above_zero_passes():
    gyrator.check_rez({"rez_min": 1e-3}, "ff")


def test_rez_not_a_number_fails():
    with pytest.raises(SizingError):
        gyrator.check_rez({"rez_min": math.nan}, "tt")


def _op(v_s, vddf=1.52):
    devices = {name: _small(gm_id=10.0) for name in ("MT", "MA", "MB", "MC", "MPX", "MPP")}
    bias = Bias(1.0, 2e-4, 6e-4, 0.9, vddf)
    return {"corner": "ss", "bias": bias, "v_p": 0.9, "v_x": 0.8, "v_s": v_s, "latch_ratio": 2.0,
            "devices": devices}


def test_stack_just_over_headroom_fails():
    # gm/ID of 10 gives 0.2 V, so the tail needs its source at 0.25 V with the margin
    with pytest.raises(SizingError, match="tail saturated short by 1 mV"):
        gyrator.check_headroom(_op(0.249), GYRATOR, DESIGN)


def test_stack_just_inside_headroom_passes():
    gyrator.check_headroom(_op(0.251), GYRATOR, DESIGN)


def test_latch_ratio_just_under_fails():
    op = dict(_op(0.3), latch_ratio=1.2 * (1 - 1e-6))
    with pytest.raises(SizingError, match="can latch"):
        gyrator.check_latch(op)


def test_latch_ratio_just_over_passes():
    gyrator.check_latch(dict(_op(0.3), latch_ratio=1.2 * (1 + 1e-6)))


def test_latch_ratio_not_a_number_fails():
    with pytest.raises(SizingError, match="can latch"):
        gyrator.check_latch(dict(_op(0.3), latch_ratio=math.nan))


def test_port_load_just_over_headroom_fails():
    swing = 0.4e-3 * 25e-9 * 2 * math.pi * 1.9e9
    vddf = 0.9 + swing + 0.2 + 0.05 - 0.002
    with pytest.raises(SizingError, match="port load saturated"):
        gyrator.check_headroom(_op(0.3, vddf=vddf), GYRATOR, DESIGN)


@pytest.mark.parametrize("scales, expected", [
    ({"tt": 1.0, "ss": 1.4, "ff": 0.7}, "ff"),
    ({"tt": 1.0, "ss": 0.7, "ff": 1.4}, "ss"),
])
def test_least_bias_corner_in_both_orders(scales, expected):
    assert gyrator.least_bias_corner(scales) == expected


def test_least_bias_corner_refuses_garbage():
    with pytest.raises(SizingError, match="not a positive number"):
        gyrator.least_bias_corner({"tt": 1.0, "ff": math.nan})
    with pytest.raises(SizingError):
        gyrator.least_bias_corner({})


@pytest.mark.parametrize("values, expected", [
    ({"tt": 10.0, "ss": 4.0, "ff": 7.0}, "ss"),
    ({"tt": 10.0, "ss": 7.0, "ff": 4.0}, "ff"),
])
def test_worst_rez_corner_in_both_orders(values, expected):
    corners = {corner: {"prediction": {"rez_min": value}} for corner, value in values.items()}
    assert gyrator.worst_rez_corner(corners) == expected


def test_nodal_model_against_hand_formula():
    # the pair gives gm/2 into X, MC gives gm2 back into P; Y = gP + gm1 gm2 / (gX + jwCg)
    gm_pair, gm2, cg, g_x, g_p = 2e-3, 5e-3, 100e-15, 20e-6, 50e-6
    op = {"devices": {
        "MT": _small(),
        "MA": _small(gm=gm_pair),
        "MB": _small(gm=gm_pair),
        "MC": _small(gm=gm2, cgs=cg, gds=g_p),
        "MPX": _small(gds=g_x),
        "MPP": _small(),
    }}
    frequency = 1.9e9
    z = gyrator.port_impedance(_devices(), op, [frequency])[0]
    omega = 2 * math.pi * frequency
    gm1 = gm_pair / 2
    expected = 1 / (g_p + gm1 * gm2 / (g_x + 1j * omega * cg))
    assert abs(z - expected) / abs(expected) < 1e-9
    # about Cg/(gm1 gm2) = 20 nH, inductive
    assert gyrator.inductance(z, frequency) == pytest.approx(cg / (gm1 * gm2), rel=0.05)
    assert z.imag > 0 and z.real > 0


def test_vdsat_floor():
    assert gyrator.vdsat(5.0, 27.0) == pytest.approx(0.4)
    assert gyrator.vdsat(30.0, 27.0) == pytest.approx(4 * 8.617333e-5 * 300.15)


def test_port_past_resonance_counts_as_too_large():
    assert gyrator._above(45e-9, 40e-9) == pytest.approx(5e-9)
    assert gyrator._above(-5e-9, 40e-9) == math.inf
    assert gyrator._above(0.0, 40e-9) == math.inf


def test_latch_ratio_with_the_bracket_past_the_tables():
    # at ss the reference gate sits so high that the old bracket reached past the tables' 0.4 V source-bulk edge
    from andros import design, sizing
    loaded = design.load(gyrator.__file__.replace("andros/gyrator.py", "design/quadgen.toml"))
    tables = gyrator.load_tables()
    _, _, sized = sizing.size_roles(loaded, tables)
    entry = sized["ngd"]
    bias = entry["result"]["corners"]["ss"]["bias"]
    table = {name: tables["ss"][device.model] for name, device in entry["result"]["devices"].items()}
    assert bias.vr - min(table["MB"].vgs) > max(table["MB"].vsb)
    i_px = entry["result"]["corners"]["ss"]["prediction"]["op"]["devices"]["MPX"]["id"]
    ratio = gyrator.latch_ratio(entry["result"]["devices"], table, bias, i_px)
    assert ratio == pytest.approx(entry["result"]["corners"]["ss"]["prediction"]["op"]["latch_ratio"])
    assert ratio >= 1.2


def test_root_search_names_the_bracket_it_searched():
    with pytest.raises(SizingError, match="no value from 0.3 to 3 reaches the target"):
        gyrator._root_from_above(lambda x: -1.0, 3.0, 0.3, "scale")
