import dataclasses
import math

import numpy as np
import pytest

from andros import amplitudes, engine
from andros.engine import EngineError

IDEAL_TEE = engine.Target(phi0_deg=90.0, f0=1.9e9, f_low=1.85e9, f_high=1.95e9, r0=400.0)


@pytest.fixture(scope="module")
def ideal():
    return engine.synthesize(IDEAL_TEE)


@pytest.fixture(scope="module")
def lossy():
    return engine.synthesize(dataclasses.replace(IDEAL_TEE, inductor=engine.InductorModel(q_series=7.2)))


def test_ngd_inductor_carries_omega_l_over_r_times_its_node(ideal):
    # at resonance the branch's C and L cancel, so the branch current is V(n1)/R and V(L) = j omega L V(n1)/R
    levels = amplitudes.port_amplitudes(ideal, 0.2)
    values = {role: float(value) for role, value in ideal.values.items() if role in engine.ROLE_SYMBOLS}
    omega = 2 * math.pi * 1.9e9
    y, index = amplitudes._admittance_matrix(values, 400.0, None, 1.9e9, amplitudes.ModelInductor(IDEAL_TEE))
    current = np.zeros(len(amplitudes.NODES), dtype=complex)
    current[index["n1"]] = 0.2 / 400.0
    node = abs(np.linalg.solve(y, current)[index["n1"]])
    hand = omega * values["ngd_l"] / values["ngd_r"] * node
    assert levels.ports["ngd_in"].v_pk == pytest.approx(hand, rel=1e-9)
    assert levels.ports["ngd_in"].i_pk == pytest.approx(levels.ports["ngd_in"].v_pk / (omega * values["ngd_l"]),
                                                        rel=1e-9)


def test_ideal_tee_amplitudes_of_the_plan(ideal):
    # the plan's signal-level figures for the ideal tee at R0 = 400 ohm and vin_pk = 0.2 V
    levels = amplitudes.port_amplitudes(ideal, 0.2)
    assert levels.ports["ngd_in"].v_pk == pytest.approx(0.115, abs=0.001)
    assert levels.ports["tee"].v_pk == pytest.approx(0.088, abs=0.001)
    assert levels.ports["ngd_out"].v_pk == pytest.approx(0.085, abs=0.001)
    assert levels.buffer_phase_deg == pytest.approx(90.0, abs=1e-6)


def test_drive_scales_every_amplitude(lossy):
    full = amplitudes.port_amplitudes(lossy, 0.2)
    half = amplitudes.port_amplitudes(lossy, 0.2, drive=0.5)
    for port in amplitudes.PORTS:
        assert half.ports[port].v_pk == pytest.approx(full.ports[port].v_pk / 2, rel=1e-12)
        assert half.ports[port].z_f0 == pytest.approx(full.ports[port].z_f0, rel=1e-12)


@pytest.mark.parametrize("port", amplitudes.PORTS)
def test_port_impedance_rebuilds_the_port_voltage(lossy, port):
    # second route: the open-circuit voltage at the port and the impedance seen from it give the port voltage
    levels = amplitudes.port_amplitudes(lossy, 0.2)
    values = {role: float(value) for role, value in lossy.values.items() if role in engine.ROLE_SYMBOLS}
    inductor = amplitudes.ModelInductor(lossy.target)
    y, index = amplitudes._admittance_matrix(values, 400.0, None, 1.9e9, inductor, open_port=port)
    current = np.zeros(len(amplitudes.NODES), dtype=complex)
    current[index["n1"]] = 0.2 / 400.0
    open_voltage = np.linalg.solve(y, current)[index[amplitudes.PORT_NODES[port]]]
    z_port = inductor(port, values[amplitudes.PORT_ROLES[port]], 1.9e9)
    seen = levels.ports[port].z_f0
    assert abs(open_voltage * z_port / (z_port + seen)) == pytest.approx(levels.ports[port].v_pk, rel=1e-9)


def test_load_capacitance_moves_the_output(lossy):
    bare = amplitudes.port_amplitudes(lossy, 0.2)
    loaded = amplitudes.port_amplitudes(lossy, 0.2, {"buffer": (0.0, 50e-15)})
    assert loaded.buffer_phase_deg < bare.buffer_phase_deg


def test_buffer_load_is_a_shunt_at_the_output(lossy):
    # a conductance g at the output scales it by 1/(1 + g Z), with Z the output's impedance to ground
    # with the input at AC ground: R0 in parallel with the rest of the arm seen from the output
    values = {role: float(value) for role, value in lossy.values.items() if role in engine.ROLE_SYMBOLS}
    inductor = amplitudes.ModelInductor(lossy.target)
    y, index = amplitudes._admittance_matrix(values, 400.0, None, 1.9e9, inductor)
    probe = np.zeros(len(amplitudes.NODES), dtype=complex)
    probe[index["n3"]] = 1.0
    z_out = np.linalg.solve(y, probe)[index["n3"]]
    conductance = 1e-3
    bare = amplitudes.port_amplitudes(lossy, 0.2)
    loaded = amplitudes.port_amplitudes(lossy, 0.2, {"buffer": (conductance, 0.0)})
    hand = bare.nodes["n3"] / (1 + conductance * z_out)
    assert loaded.nodes["n3"] == pytest.approx(hand, rel=1e-9)
    assert abs(loaded.nodes["n3"]) < abs(bare.nodes["n3"])


def test_detector_loads_sit_on_the_first_branch(lossy):
    # a capacitance at the first inductor's node moves the first branch, and the same at the branch's input
    # moves it differently; neither may leave the node voltages as they were
    bare = amplitudes.port_amplitudes(lossy, 0.2)
    inductor = amplitudes.port_amplitudes(lossy, 0.2, {"detector_inductor": (0.0, 30e-15)})
    branch = amplitudes.port_amplitudes(lossy, 0.2, {"detector_input": (0.0, 30e-15)})
    assert abs(inductor.nodes["b1"] - bare.nodes["b1"]) > 1e-3 * abs(bare.nodes["b1"])
    assert abs(branch.nodes["n1"] - bare.nodes["n1"]) > 1e-3 * abs(bare.nodes["n1"])
    assert inductor.nodes["b1"] != pytest.approx(branch.nodes["b1"], rel=1e-6)


def test_load_elements_name_each_node():
    elements = amplitudes.load_elements({"buffer": (2e-5, 1e-14), "detector_inductor": (0.0, 3e-14)},
                                        {"buffer": ("qa", "ia"), "detector_input": ("q0",), "detector_inductor": ("l1",)})
    assert [(item["name"], item["node"]) for item in elements] == [
        ("rload_qa", "qa"), ("cload_qa", "qa"), ("rload_ia", "ia"), ("cload_ia", "ia"), ("cload_l1", "l1")]
    assert elements[0]["value"] == pytest.approx(5e4)


def test_pi_form_has_no_gyrator_port():
    pi = engine.synthesize(dataclasses.replace(IDEAL_TEE, phi0_deg=-90.0, r0=50.0))
    with pytest.raises(EngineError, match="floating"):
        amplitudes.port_amplitudes(pi, 0.2)


@pytest.mark.parametrize("keyword", [{"vin_pk": 0.0}, {"vin_pk": math.nan}, {"drive": -0.5},
                                     {"loads": {"buffer": (0.0, -1e-15)}}, {"loads": {"buffer": (math.inf, 0.0)}},
                                     {"loads": {"buffer": (1e-5,)}}, {"loads": {"buffers": (0.0, 1e-15)}}])
def test_bad_levels_are_refused(lossy, keyword):
    arguments = dict({"vin_pk": 0.2}, **keyword)
    vin_pk = arguments.pop("vin_pk")
    with pytest.raises(EngineError, match="must be|unknown load"):
        amplitudes.port_amplitudes(lossy, vin_pk, **arguments)


def test_self_resonance_just_inside_and_just_past_the_margin():
    inductance, f_high = 40e-9, 1.95e9
    edge = 1 / (inductance * (2 * math.pi * 1.5 * f_high) ** 2)
    assert amplitudes.check_self_resonance("ngd_in", inductance, edge * 0.99, f_high) > 1.5 * f_high
    with pytest.raises(EngineError, match="resonates with 40 nH"):
        amplitudes.check_self_resonance("ngd_in", inductance, edge * 1.01, f_high)
