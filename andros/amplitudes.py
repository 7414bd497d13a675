import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from andros import engine
from andros.engine import EngineError

# gyrator ports of the tee form, in signal order, with the node of each inductor's hot end
PORTS = ("ngd_in", "tee", "ngd_out")
PORT_NODES = {"ngd_in": "b1", "tee": "m", "ngd_out": "b3"}
PORT_ROLES = {"ngd_in": "ngd_l", "tee": "pgd_l", "ngd_out": "ngd_l"}
NODES = ("n1", "a1", "b1", "m", "n3", "a3", "b3")
# node of each load that the Q arm drives: the buffer at its output, the detector at the first NGD branch
LOAD_NODES = {"buffer": "n3", "detector_input": "n1", "detector_inductor": "b1"}
# least ratio of a port's self-resonance to f_high
SELF_RESONANCE_MARGIN = 1.5


@dataclass(frozen=True)
class Port:
    name: str
    inductance: float
    v_pk: float
    i_pk: float
    v_phase_deg: float
    z_f0: complex
    z_2f0: complex


@dataclass(frozen=True)
class Amplitudes:
    vin_pk: float
    drive: float
    loads: dict
    ports: dict
    buffer_pk: float
    buffer_phase_deg: float
    nodes: dict


@dataclass(frozen=True)
class ModelInductor:
    """A gyrator port that follows the engine's lossy model."""
    target: engine.Target

    def __call__(self, port, inductance, frequency):
        return complex(_model_function()(2 * math.pi * frequency, self.target.omega0, inductance,
                                         *self.target.inductor.numbers()))


_value = sp.Symbol("L", positive=True)


def _model_function(cache={}):
    if "f" not in cache:
        cache["f"] = sp.lambdify((engine.omega, engine.omega0, _value, *engine.MODEL_SYMBOLS),
                                 engine.inductor(_value), modules="numpy")
    return cache["f"]


def check_loads(loads):
    """The loads as a dict of (conductance, capacitance) by name, every one named in LOAD_NODES."""
    loads = dict(loads or {})
    unknown = sorted(set(loads) - set(LOAD_NODES))
    if unknown:
        raise EngineError(f"unknown load '{unknown[0]}' (known: {', '.join(LOAD_NODES)})")
    for name, value in loads.items():
        try:
            conductance, capacitance = (float(part) for part in value)
        except (TypeError, ValueError):
            raise EngineError(f"load {name} = {value!r} must be a conductance and a capacitance") from None
        if not all(math.isfinite(part) and part >= 0 for part in (conductance, capacitance)):
            raise EngineError(f"load {name} = {value!r} must be zero or positive in both parts")
        loads[name] = (conductance, capacitance)
    return loads


def load_elements(loads, nodes):
    """A resistor and a capacitor to ground for each load that is not zero, on the deck's nodes for it.

    nodes maps a load's name to the deck's nodes that carry it (the buffer sits on both arms)."""
    elements = []
    for name, (conductance, capacitance) in check_loads(loads).items():
        for node in nodes[name]:
            if conductance > 0:
                elements.append({"name": f"rload_{node}", "node": node, "value": 1 / conductance})
            if capacitance > 0:
                elements.append({"name": f"cload_{node}", "node": node, "value": capacitance})
    return elements


def _admittance_matrix(elements, r0, loads, frequency, inductor, open_port=None):
    omega = 2 * math.pi * frequency
    index = {node: k for k, node in enumerate(NODES)}
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def stamp(a, b, admittance):
        for node in (a, b):
            if node in index:
                y[index[node], index[node]] += admittance
        if a in index and b in index:
            y[index[a], index[b]] -= admittance
            y[index[b], index[a]] -= admittance

    def shunt_inductor(port):
        if port != open_port:
            z = inductor(port, elements[PORT_ROLES[port]], frequency)
            if z == 0 or not np.isfinite(z):
                raise EngineError(f"{port}: the inductor's impedance at {frequency:g} Hz is {z}")
            stamp(PORT_NODES[port], "0", 1 / z)

    stamp("n1", "0", 1 / r0)
    for side, port in (("1", "ngd_in"), ("3", "ngd_out")):
        stamp("n" + side, "a" + side, 1 / elements["ngd_r"])
        stamp("a" + side, "b" + side, 1j * omega * elements["ngd_c"])
        shunt_inductor(port)
    stamp("n1", "m", 1j * omega * elements["pgd_c"])
    stamp("m", "n3", 1j * omega * elements["pgd_c"])
    shunt_inductor("tee")
    stamp("n3", "0", 1 / r0)
    for name, (conductance, capacitance) in check_loads(loads).items():
        stamp(LOAD_NODES[name], "0", conductance + 1j * omega * capacitance)
    return y, index


def port_amplitudes(synthesis, vin_pk, loads=None, drive=1.0, inductor=None):
    """Peak voltage and current at each gyrator port of the Q arm, and the network's impedance at each port.

    The arm is fed through its own R0 from IN, at vin_pk times the drive of an input divider common to
    both arms, and loaded by R0, the buffer's input and the detector (loads, by name of LOAD_NODES). The
    impedance at a port is the rest of the network seen from it with IN at AC ground, at f0 and 2 f0."""
    if synthesis.form != "tee":
        raise EngineError(f"the {synthesis.form} form's series inductor is floating, so it has no gyrator port; "
                          "amplitudes are given for the tee form only")
    for name, value in (("vin_pk", vin_pk), ("drive", drive)):
        if not (math.isfinite(value) and value > 0):
            raise EngineError(f"{name} = {value!r} must be a positive number")
    loads = check_loads(loads)
    target = synthesis.target
    inductor = inductor or ModelInductor(target)
    elements = {role: float(value) for role, value in synthesis.values.items() if role in engine.ROLE_SYMBOLS}
    f0 = target.f0
    source = vin_pk * drive

    y, index = _admittance_matrix(elements, target.r0, loads, f0, inductor)
    current = np.zeros(len(NODES), dtype=complex)
    current[index["n1"]] = source / target.r0
    v = np.linalg.solve(y, current)

    ports = {}
    for port in PORTS:
        node = PORT_NODES[port]
        z_port = inductor(port, elements[PORT_ROLES[port]], f0)
        seen = []
        for frequency in (f0, 2 * f0):
            y_open, _ = _admittance_matrix(elements, target.r0, loads, frequency, inductor, open_port=port)
            probe = np.zeros(len(NODES), dtype=complex)
            probe[index[node]] = 1.0
            seen.append(complex(np.linalg.solve(y_open, probe)[index[node]]))
        voltage = v[index[node]]
        ports[port] = Port(port, elements[PORT_ROLES[port]], float(abs(voltage)), float(abs(voltage / z_port)),
                           float(np.degrees(np.angle(voltage))), seen[0], seen[1])
    out = v[index["n3"]]
    nodes = {node: complex(v[index[node]]) for node in NODES}
    return Amplitudes(vin_pk, drive, loads, ports, float(abs(out)), float(np.degrees(np.angle(out))), nodes)


def self_resonance(inductance, c_port):
    """Frequency at which a port's capacitance resonates with its inductance."""
    if not (inductance > 0 and c_port > 0):
        return math.inf
    return 1 / (2 * math.pi * math.sqrt(inductance * c_port))


def check_self_resonance(port, inductance, c_port, f_high, margin=SELF_RESONANCE_MARGIN):
    """Refuse a port whose capacitance resonates with its inductance near the band."""
    frequency = self_resonance(inductance, c_port)
    if not frequency >= margin * f_high:
        raise EngineError(
            f"{port}: {c_port * 1e15:.4g} fF of port capacitance resonates with {inductance * 1e9:.4g} nH at "
            f"{frequency / 1e9:.4g} GHz, below {margin} times f_high ({margin * f_high / 1e9:.4g} GHz)")
    return frequency


def table(amplitudes):
    """Rows for a report, one a port."""
    rows = []
    for port in amplitudes.ports.values():
        rows.append({
            "port": port.name, "l_nh": round(port.inductance * 1e9, 4), "v_pk_mv": round(port.v_pk * 1e3, 3),
            "i_pk_ua": round(port.i_pk * 1e6, 3), "v_phase_deg": round(port.v_phase_deg, 3),
            "z_f0_ohm": [round(port.z_f0.real, 2), round(port.z_f0.imag, 2)],
            "z_2f0_ohm": [round(port.z_2f0.real, 2), round(port.z_2f0.imag, 2)],
        })
    return rows
