import math
import numbers
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

from andros import AndrosError

GROUND = "0"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
KINDS = {"r": "resistor", "l": "inductor", "c": "capacitor"}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DECK = "sweep.sp"
LOG = "sweep.log"
OUTPUT = "sweep.txt"
RUN_TIMEOUT = 120
# frequency, s21 (re, im), s11 (re, im), gd
COLUMNS = 6


class SourceError(AndrosError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    subckt: str
    number: int
    line: str


@dataclass
class Subckt:
    name: str
    ports: tuple
    number: int
    line: str
    elements: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def _line_error(number, line, reason):
    return SourceError(f"line {number} '{line.strip()}': {reason}")


def parse_value(word):
    """A SPICE number with an optional scale suffix, or None when it is not one."""
    match = VALUE.fullmatch(word)
    if match is None:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_netlist(text):
    """The .subckt blocks of a topology text as {name: Subckt}, with names in lower case."""
    subckts = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        if keyword == ".end":
            if len(words) > 1:
                raise _line_error(number, line, ".end takes no arguments")
            break

        if keyword == ".subckt":
            if current is not None:
                raise _line_error(number, line, f".subckt inside .subckt {current.name}, whose .ends is missing")
            if len(words) < 3:
                raise _line_error(number, line, ".subckt needs a name and at least one port")
            name, ports = words[1].lower(), tuple(word.lower() for word in words[2:])
            if name in subckts:
                raise _line_error(number, line, f"subcircuit {name} is defined twice")
            if GROUND in ports or len(set(ports)) != len(ports):
                raise _line_error(number, line, "ports must be distinct and must not be ground")
            current = Subckt(name, ports, number, line)
            continue

        if keyword == ".ends":
            if current is None:
                raise _line_error(number, line, ".ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name):
                raise _line_error(number, line, f".ends does not close .subckt {current.name}")
            subckts[current.name] = current
            current = None
            continue

        if keyword.startswith("."):
            raise _line_error(number, line, f"control line {words[0]} is not supported")
        if current is None:
            raise _line_error(number, line, "element outside a .subckt block")
        name = keyword
        if any(item.name == name for item in current.elements + current.instances):
            raise _line_error(number, line, f"element {words[0]} appears twice in {current.name}")

        if name[0] in KINDS:
            if len(words) != 4:
                raise _line_error(number, line, "expected a name, two nodes and a value")
            value = parse_value(words[3])
            if value is None:
                raise _line_error(number, line, f"value {words[3]} is not a number with an optional "
                                  "suffix (f p n u m k meg g t)")
            if not math.isfinite(value) or value <= 0:
                raise _line_error(number, line, f"value {words[3]} must be finite and above zero")
            nodes = (words[1].lower(), words[2].lower())
            current.elements.append(Element(name, name[0], nodes, value))
        elif name[0] == "x":
            if len(words) < 3:
                raise _line_error(number, line, "an instance needs its nodes and a subcircuit name")
            nodes = tuple(word.lower() for word in words[1:-1])
            current.instances.append(Instance(name, nodes, words[-1].lower(), number, line))
        else:
            raise _line_error(number, line, f"unknown element letter {words[0][0]}")

    if current is not None:
        raise _line_error(current.number, current.line, f"missing .ends for .subckt {current.name}")
    if not subckts:
        raise SourceError("the netlist contains no .subckt block")

    for subckt in subckts.values():
        for instance in subckt.instances:
            target = subckts.get(instance.subckt)
            if target is None:
                raise _line_error(instance.number, instance.line, f"instance of unknown subcircuit {instance.subckt}")
            if len(instance.nodes) != len(target.ports):
                raise _line_error(instance.number, instance.line,
                                  f"{target.name} has {len(target.ports)} ports, but the instance gives {len(instance.nodes)}")
    for name in subckts:
        _check_recursion(subckts, name, ())
    return subckts


def _check_recursion(subckts, name, stack):
    for instance in subckts[name].instances:
        if instance.subckt in stack + (name,):
            raise _line_error(instance.number, instance.line, f"subcircuit {instance.subckt} contains itself")
        _check_recursion(subckts, instance.subckt, stack + (name,))


def _two_port(subckts, name):
    subckt = subckts.get(name.lower())
    if subckt is None:
        raise SourceError(f"no subcircuit {name} in the netlist")
    if len(subckt.ports) > 2:
        raise SourceError(f"subcircuit {name} has {len(subckt.ports)} ports, but a ladder has one or two")
    return subckt


def flatten(subckts, name):
    """Elements of one subcircuit with every instance expanded, inner nodes named by instance path."""
    elements = []
    _expand(subckts, name.lower(), {port: port for port in subckts[name.lower()].ports}, "", elements)
    return elements


def _expand(subckts, name, mapping, prefix, elements):
    def node(local):
        if local == GROUND:
            return GROUND
        return mapping.get(local, prefix + local)

    subckt = subckts[name]
    for element in subckt.elements:
        elements.append(Element(prefix + element.name, element.kind, tuple(node(n) for n in element.nodes),
                                element.value))
    for instance in subckt.instances:
        inner = dict(zip(subckts[instance.subckt].ports, (node(n) for n in instance.nodes)))
        _expand(subckts, instance.subckt, inner, prefix + instance.name + ".", elements)


def ladder(subckt, elements):
    """Sections from the first port to the last, each ("series", element) or ("shunt", [elements to ground])."""
    first, last = subckt.ports[0], subckt.ports[-1]
    if not elements:
        raise SourceError(f"subcircuit {subckt.name} contains no element")

    touching = {}
    for index, element in enumerate(elements):
        node_a, node_b = element.nodes
        if node_a == node_b:
            raise SourceError(f"{element.name} has both terminals on node {node_a}, a loop")
        touching.setdefault(node_a, []).append(index)
        touching.setdefault(node_b, []).append(index)
    for port in subckt.ports:
        if port not in touching:
            raise SourceError(f"port {port} of {subckt.name} connects to no element")

    def other(index, node):
        node_a, node_b = elements[index].nodes
        return node_b if node == node_a else node_a

    # main path, breadth first without ground
    previous = {first: None}
    queue = [first]
    while queue and last not in previous:
        node = queue.pop(0)
        for index in touching[node]:
            neighbour = other(index, node)
            if neighbour != GROUND and neighbour not in previous:
                previous[neighbour] = (node, index)
                queue.append(neighbour)
    if last not in previous:
        raise SourceError(f"{subckt.name} has no path from port {first} to port {last} that avoids ground")
    path, series = [last], []
    while previous[path[-1]] is not None:
        node, index = previous[path[-1]]
        path.append(node)
        series.append(index)
    path.reverse()
    series.reverse()
    main = set(path)
    used = set(series)

    # shunt chains
    sections = []
    for position, node in enumerate(path):
        for start in touching[node]:
            if start in used:
                continue
            chain = [start]
            used.add(start)
            here = other(start, node)
            while here != GROUND:
                names = " ".join(elements[index].name for index in chain)
                if here == node:
                    raise SourceError(f"the chain {names} from {node} returns to {node}, a loop")
                if here in main:
                    raise SourceError(f"the chain {names} from {node} reaches main node {here} instead of ground")
                links = list(touching[here])
                links.remove(chain[-1])
                if not links:
                    raise SourceError(f"the chain {names} from {node} ends at floating node {here}")
                if len(links) > 1:
                    raise SourceError(f"inner node {here} of the chain from {node} connects {len(links) + 1} "
                                      "elements, but a shunt branch must be one chain to ground")
                if links[0] in used:
                    raise SourceError(f"the chain {names} from {node} runs into {elements[links[0]].name} "
                                      "again, a loop")
                chain.append(links[0])
                used.add(links[0])
                here = other(links[0], here)
            sections.append(("shunt", [elements[index] for index in chain]))
        if position < len(series):
            sections.append(("series", elements[series[position]]))

    left = [element for index, element in enumerate(elements) if index not in used]
    if left:
        nodes = sorted({node for element in left for node in element.nodes} - {GROUND})
        raise SourceError(f"nodes {' '.join(nodes)} of {subckt.name} have no path to a port "
                          f"(elements {' '.join(element.name for element in left)})")
    return sections


def skrf_network(text, subckt, frequencies_hz, r0):
    """The subcircuit as a scikit-rf 2-port between r0 ports, cascaded from its ladder sections."""
    subckts = read_netlist(text)
    definition = _two_port(subckts, subckt)
    sections = ladder(definition, flatten(subckts, definition.name))

    frequencies = np.asarray(frequencies_hz, dtype=float)
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise SourceError("frequencies must be a list of finite values above zero")
    media = DefinedGammaZ0(skrf.Frequency.from_f(frequencies, unit="hz"), z0=r0)

    def two_port(element):
        return getattr(media, KINDS[element.kind])(element.value, name=element.name)

    network = None
    for kind, content in sections:
        if kind == "series":
            section = two_port(content)
        else:
            branch = two_port(content[0])
            for element in content[1:]:
                branch = branch ** two_port(element)
            section = media.shunt(branch ** media.short())
        network = section if network is None else network ** section
    network.name = definition.name
    return network


def skrf_group_delay(network):
    """Group delay of S21 in seconds, -dphi/domega from scikit-rf, positive for a plain delay."""
    if network.nports != 2:
        raise SourceError(f"network {network.name} has {network.nports} ports, expected 2")
    return np.real(network.group_delay[:, 1, 0])


def deck(text, subckt, f_start, f_stop, points, r0):
    subckts = read_netlist(text)
    definition = _two_port(subckts, subckt)
    ports = ("port1", "port2") if len(definition.ports) == 2 else ("port1",)

    # the topology text is placed after a title of its own and without its .end
    body = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        body.append(line)

    return "\n".join([
        f"* andros sources: {definition.name} between {r0:g} ohm ports",
        *body,
        f"xdut {' '.join(ports)} {definition.name}",
        "v1 src 0 dc 0 ac 2",
        f"rsource src {ports[0]} {r0:.12g}",
        f"rload {ports[-1]} 0 {r0:.12g}",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
        f"ac lin {points} {f_start:.12g} {f_stop:.12g}",
        f"let s21 = v({ports[-1]})",
        f"let s11 = v({ports[0]}) - 1",
        f"let gd = -deriv(cph(v({ports[-1]})))/(2*pi)",
        f"wrdata {OUTPUT} s21 s11 gd",
        ".endc",
        ".end",
    ]) + "\n"


def ngspice_sweep(text, subckt, f_start, f_stop, points, r0, folder, timeout=RUN_TIMEOUT):
    """S21, S11 and ngspice's own group delay of S21 from an AC sweep between r0 ports."""
    if not (isinstance(points, numbers.Integral) and points >= 2 and 0 < f_start < f_stop):
        raise SourceError(f"sweep of {points} points from {f_start} to {f_stop} Hz is not a valid sweep")
    text_deck = deck(text, subckt, f_start, f_stop, points, r0)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SourceError(f"ngspice was not found on PATH, so nothing ran in {folder}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output, log = folder / OUTPUT, folder / LOG
    output.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / DECK).write_text(text_deck)
    try:
        result = subprocess.run([executable, "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SourceError(f"ngspice took longer than {timeout} s in {folder}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SourceError(f"ngspice failed in {folder} with exit code {result.returncode} (log in {log})")
    if not output.is_file():
        raise SourceError(f"ngspice did not write {OUTPUT} in {folder} (log in {log})")

    rows = []
    for number, line in enumerate(output.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != COLUMNS or not all(math.isfinite(value) for value in row):
            raise SourceError(f"{output}:{number}: line not understood: {line.strip()}")
        rows.append(row)
    if len(rows) != points:
        raise SourceError(f"{output} has {len(rows)} rows, expected {points} (log in {log})")

    data = np.array(rows)
    frequency = data[:, 0]
    if (abs(frequency[0] - f_start) > 1e-9 * f_stop or abs(frequency[-1] - f_stop) > 1e-9 * f_stop
            or np.any(np.diff(frequency) <= 0)):
        raise SourceError(f"{output}: the frequency column does not run from {f_start:g} to {f_stop:g} Hz")
    return {
        "frequency": frequency,
        "s21": data[:, 1] + 1j * data[:, 2],
        "s11": data[:, 3] + 1j * data[:, 4],
        "gd": data[:, 5],
    }
