import math

from andros import AndrosError, display_path, passives, templates
from andros.design import CORNERS

SQUARER_PORTS = ("IN", "REF", "OUT", "EN", "IB", "VDD", "VSS")
SIBUF_PORTS = ("IN", "OUT", "IB", "VDDF", "VSS")
DETECTOR_PORTS = ("A", "L", "DA", "DL", "CAL", "IB", "VDDF", "VSS")
DECAP_PORTS = ("VDD", "VSS")

# device roles of the squarer and the models each may take
NFETS = ("nfet_01v8", "nfet_01v8_lvt")
PFETS = ("pfet_01v8", "pfet_01v8_lvt")
DEVICE_MODELS = {
    "pair": NFETS, "tail": ("nfet_01v8",), "bias": ("nfet_01v8",),
    "comparator": NFETS, "comparator_load": PFETS, "comparator_tail": ("nfet_01v8",),
    "ota": NFETS, "ota_load": PFETS, "ota_tail": ("nfet_01v8",),
    "switch": ("nfet_01v8",), "enable_n": ("nfet_01v8",), "enable_p": ("pfet_01v8",),
    "decouple": ("nfet_01v8",), "inverter_n": ("nfet_01v8",), "inverter_p": PFETS,
}
# roles given in [squarer.devices]; each inverter gives its own two
GIVEN_ROLES = tuple(role for role in DEVICE_MODELS if not role.startswith("inverter_"))
# the 2 kohm per square poly of the squarer's load, bias and averaging resistors, 0.35 um wide
XHIGH_DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTORS = ("load", "gate", "sense", "trim", "average", "half", "zero")
CAPACITORS = ("input", "couple", "common", "trim", "average", "half", "integrator")

# kit's least drawn sizes, um
W_MIN = 0.42
L_MIN = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}


class BufferError(AndrosError):
    pass


def _positive(table, key, where, integer=False):
    value = table.get(key)
    if integer:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise BufferError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BufferError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _table(raw, key, where):
    if key not in raw:
        raise BufferError(f"{where}: missing [{key}]")
    if not isinstance(raw[key], dict):
        raise BufferError(f"{where}: [{key}] must be a table")
    return raw[key]


def _known(table, known, where):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise BufferError(f"{where}: unknown field '{unknown[0]}' (known: {', '.join(known)})")


def _corner_currents(table, where):
    """A measured current in mA at each of tt, ss and ff."""
    if not isinstance(table, dict) or set(table) != set(CORNERS):
        raise BufferError(f"{where}: must give the current in mA at tt, ss and ff, as {{tt = ..., ss = ..., ff = ...}}")
    return {corner: _positive(table, corner, where) for corner in CORNERS}


def _device(entry, role, where):
    if not isinstance(entry, dict):
        raise BufferError(f"{where}: must be a table")
    _known(entry, ("model", "w", "l", "m"), where)
    model = entry.get("model")
    if model not in DEVICE_MODELS[role]:
        raise BufferError(f"{where}: model {model!r} is not one of {', '.join(DEVICE_MODELS[role])}")
    device = {"model": model, "w": _positive(entry, "w", where), "l": _positive(entry, "l", where),
              "m": _positive(entry, "m", where, integer=True) if "m" in entry else 1}
    if device["w"] < W_MIN - 1e-9:
        raise BufferError(f"{where}: w = {device['w']:g} um is below the kit's {W_MIN:g} um")
    if device["l"] < L_MIN[model] - 1e-9:
        raise BufferError(f"{where}: l = {device['l']:g} um is below the least {L_MIN[model]:g} um of {model}")
    return device


def parse(raw, where):
    """The [squarer], [sibuf] and [detector] sections of a design file."""
    squarer = _table(raw, "squarer", where)
    swhere = f"{where} [squarer]"
    _known(squarer, ("stages", "devices", "inverters", "resistors", "capacitors"), swhere)
    parsed = {"stages": _positive(squarer, "stages", swhere, integer=True)}
    if parsed["stages"] < 2:
        raise BufferError(f"{swhere}: 'stages' must be at least 2, so that the input stage stays on with EN low")

    devices = _table(squarer, "devices", swhere)
    _known(devices, GIVEN_ROLES, f"{swhere} [devices]")
    parsed["devices"] = {role: _device(_table(devices, role, f"{swhere} [devices]"), role,
                                       f"{swhere} [devices.{role}]") for role in GIVEN_ROLES}

    inverters = squarer.get("inverters")
    if not isinstance(inverters, list) or not inverters:
        raise BufferError(f"{swhere}: 'inverters' must be one or more [[squarer.inverters]] tables, each with an "
                          f"n and a p device")
    if (parsed["stages"] + 1 + len(inverters)) % 2:
        raise BufferError(f"{swhere}: {parsed['stages']} stages, the comparison and {len(inverters)} inverters "
                          f"invert IN; OUT must follow IN's phase")
    parsed["inverters"] = []
    for index, inverter in enumerate(inverters):
        iwhere = f"{swhere} inverter {index + 1}"
        if not isinstance(inverter, dict) or set(inverter) != {"n", "p"}:
            raise BufferError(f"{iwhere}: must be a table of exactly an n and a p device, each "
                              f"{{model = ..., w = ..., l = ...}}")
        parsed["inverters"].append({side: _device(inverter[side], f"inverter_{side}", f"{iwhere} {side}")
                                    for side in ("n", "p")})

    resistors = _table(squarer, "resistors", swhere)
    _known(resistors, RESISTORS, f"{swhere} [resistors]")
    parsed["resistors"] = {name: _positive(resistors, name, f"{swhere} [resistors]") for name in RESISTORS}
    for name, length in parsed["resistors"].items():
        if length < passives.LENGTH_MIN:
            raise BufferError(f"{swhere} [resistors]: {name} = {length:g} um is shorter than {passives.LENGTH_MIN:g} um")

    capacitors = _table(squarer, "capacitors", swhere)
    _known(capacitors, CAPACITORS, f"{swhere} [capacitors]")
    parsed["capacitors"] = {name: _positive(capacitors, name, f"{swhere} [capacitors]") for name in CAPACITORS}

    sibuf = _table(raw, "sibuf", where)
    bwhere = f"{where} [sibuf]"
    _known(sibuf, ("r_section", "legs", "width", "decap_tiles", "decap", "idd_ma"), bwhere)
    parsed["sibuf"] = {"r_section": _positive(sibuf, "r_section", bwhere),
                       "legs": _positive(sibuf, "legs", bwhere, integer=True),
                       "width": _positive(sibuf, "width", bwhere),
                       "decap_tiles": _positive(sibuf, "decap_tiles", bwhere, integer=True)}
    decap = _table(sibuf, "decap", bwhere)
    dwhere = f"{bwhere} [decap]"
    _known(decap, ("w", "l", "m", "mim"), dwhere)
    parsed["sibuf"]["decap"] = {"w": _positive(decap, "w", dwhere), "l": _positive(decap, "l", dwhere),
                                "m": _positive(decap, "m", dwhere, integer=True), "mim": _positive(decap, "mim", dwhere)}

    if "idd_ma" in sibuf:
        parsed["sibuf"]["idd_ma"] = _corner_currents(sibuf["idd_ma"], f"{bwhere} idd_ma")

    detector = _table(raw, "detector", where)
    twhere = f"{where} [detector]"
    _known(detector, ("c_top", "c_bottom", "r_tap", "skew_deg", "idd_ma"), twhere)
    parsed["detector"] = {name: _positive(detector, name, twhere) for name in ("c_top", "c_bottom", "r_tap")}
    if parsed["detector"]["r_tap"] < passives.LENGTH_MIN:
        raise BufferError(f"{twhere}: r_tap = {parsed['detector']['r_tap']:g} um is shorter than {passives.LENGTH_MIN:g} um")
    skew = detector.get("skew_deg", {corner: 0.0 for corner in CORNERS})
    if not isinstance(skew, dict) or set(skew) != set(CORNERS):
        raise BufferError(f"{twhere}: 'skew_deg' must give the degrees at tt, ss and ff, as {{tt = ..., ss = ..., ff = ...}}")
    for corner, value in skew.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) >= 90:
            raise BufferError(f"{twhere}: 'skew_deg' at {corner} must be a number of degrees within +/-90, not {value!r}")
    parsed["detector"]["skew_deg"] = {corner: float(skew[corner]) for corner in CORNERS}
    if "idd_ma" in detector:
        parsed["detector"]["idd_ma"] = _corner_currents(detector["idd_ma"], f"{twhere} idd_ma")
    return parsed


def _fet(name, nodes, device):
    return {"kind": "fet", "name": name, "nodes": nodes, "model": f"sky130_fd_pr__{device['model']}",
            "w": device["w"], "l": device["l"], "m": device["m"]}


def _mim(name, top, bottom, value, where):
    try:
        mapped = passives.capacitor(value)
    except passives.PassivesError as problem:
        raise BufferError(f"{where}: {problem}") from None
    return {"kind": "mim", "name": name, "nodes": (top, bottom), "model": mapped["device"],
            "w": mapped["geometry"]["w"], "l": mapped["geometry"]["l"], "value": mapped["value"]}


def _xhigh(name, ends, length):
    return {"kind": "resistor", "name": name, "nodes": (*ends, "VSS"), "model": XHIGH_DEVICE, "l": length}


def squarer_elements(buffers):
    """Every device of the squarer: the chain of resistor-loaded pairs against the replica input, AC-coupled
    stage to stage, the comparison, the AC-coupled inverters that the duty loop biases, the loop, and the
    enable of the later stages."""
    devices, resistors, capacitors = buffers["devices"], buffers["resistors"], buffers["capacitors"]
    stages = buffers["stages"]
    where = "squarer"
    elements = []

    # bias and enable; the bias lines are decoupled, because every stage's tail couples its common mode into them
    elements += [
        _fet("XMB", ("IB", "IB", "VSS", "VSS"), devices["bias"]),
        _fet("XEN", ("ENB", "EN", "VSS", "VSS"), devices["enable_n"]),
        _fet("XEP", ("ENB", "EN", "VDD", "VDD"), devices["enable_p"]),
        _fet("XSW", ("IB", "EN", "IBG", "VSS"), devices["switch"]),
        _fet("XSG", ("IBG", "ENB", "VSS", "VSS"), devices["switch"]),
        _fet("XSC", ("VCTL", "ENB", "VSS", "VSS"), devices["switch"]),
        _fet("XDB", ("VSS", "IB", "VSS", "VSS"), devices["decouple"]),
        _fet("XDG", ("VSS", "IBG", "VSS", "VSS"), devices["decouple"]),
    ]

    # input couplings, the replica's to REF; every gate is biased from VCM, the first stage's output
    # common mode, which its two sense resistors take and a MIM holds. REF must see the same impedance as
    # IN's source, because VCM moves with the later stages' common mode, and a difference between the two
    # gates' networks turns that into a differential input that the chain regenerates.
    elements += [_mim("XCIS", "G1S", "IN", capacitors["input"], where),
                 _mim("XCIR", "G1R", "REF", capacitors["input"], where),
                 _xhigh("XRMS", ("O1S", "VCM"), resistors["sense"]),
                 _xhigh("XRMR", ("O1R", "VCM"), resistors["sense"]),
                 _mim("XCM", "VCM", "VSS", capacitors["common"], where)]

    # resistor-loaded pairs, each gate AC-coupled from the stage before and biased from VCM
    for stage in range(1, stages + 1):
        gate = "IB" if stage == 1 else "IBG"
        for side in "SR":
            if stage > 1:
                elements.append(_mim(f"XCC{stage - 1}{side}", f"G{stage}{side}", f"O{stage - 1}{side}",
                                     capacitors["couple"], where))
            elements += [
                _xhigh(f"XRG{stage}{side}", (f"G{stage}{side}", "VCM"), resistors["gate"]),
                _fet(f"XN{stage}{side}", (f"O{stage}{side}", f"G{stage}{side}", f"T{stage}", "VSS"), devices["pair"]),
                _xhigh(f"XRL{stage}{side}", ("VDD", f"O{stage}{side}"), resistors["load"]),
            ]
        elements.append(_fet(f"XT{stage}", (f"T{stage}", gate, "VSS", "VSS"), devices["tail"]))

    # comparison of the two sides, then an inverter whose input bias is the loop's own VCTL through RB, so
    # that the integrator alone sets it and no static duty error is left
    last = stages
    elements += [
        _fet("XCS", ("C", f"O{last}S", "TC", "VSS"), devices["comparator"]),
        _fet("XCR", ("D", f"O{last}R", "TC", "VSS"), devices["comparator"]),
        _fet("XTC", ("TC", "IBG", "VSS", "VSS"), devices["comparator_tail"]),
        _fet("XPD", ("D", "D", "VDD", "VDD"), devices["comparator_load"]),
        _fet("XPC", ("C", "D", "VDD", "VDD"), devices["comparator_load"]),
        _mim("XCT", "E0", "C", capacitors["trim"], where),
        _xhigh("XRB", ("VCTL", "E0"), resistors["trim"]),
    ]
    nodes = [f"E{index}" for index in range(len(buffers["inverters"]))] + ["OUT"]
    for index, inverter in enumerate(buffers["inverters"]):
        source, drain = nodes[index], nodes[index + 1]
        elements += [
            _fet(f"XI{index + 1}N", (drain, source, "VSS", "VSS"), inverter["n"]),
            _fet(f"XI{index + 1}P", (drain, source, "VDD", "VDD"), inverter["p"]),
        ]

    # duty loop: OUT's average against half the rail, integrated on VCTL
    elements += [
        _xhigh("XRA", ("OUT", "VAVG"), resistors["average"]),
        _mim("XCA", "VAVG", "VSS", capacitors["average"], where),
        _xhigh("XRH1", ("VDD", "VHALF"), resistors["half"]),
        _xhigh("XRH2", ("VHALF", "VSS"), resistors["half"]),
        _mim("XCH", "VHALF", "VSS", capacitors["half"], where),
        _fet("XOA", ("F", "VAVG", "TO", "VSS"), devices["ota"]),
        _fet("XOB", ("VCTL", "VHALF", "TO", "VSS"), devices["ota"]),
        _fet("XTO", ("TO", "IBG", "VSS", "VSS"), devices["ota_tail"]),
        _fet("XOF", ("F", "F", "VDD", "VDD"), devices["ota_load"]),
        _fet("XOC", ("VCTL", "F", "VDD", "VDD"), devices["ota_load"]),
        _xhigh("XRZ", ("VCTL", "VZ"), resistors["zero"]),
        _mim("XCI", "VZ", "VSS", capacitors["integrator"], where),
    ]
    return elements


def sibuf_elements(buffers, design):
    """The buffer's own RC section from VDDF, its decoupling tiles and its squarer, always enabled."""
    sibuf = buffers["sibuf"]
    try:
        mapped = passives.resistor(sibuf["r_section"], sibuf["width"], legs=sibuf["legs"], parallel=True)
    except passives.PassivesError as problem:
        raise BufferError(f"sibuf: {problem}") from None
    legs = [{"kind": "resistor", "name": f"XRS{index + 1}", "nodes": ("VDDF", "VDDB", "VSS"),
             "model": mapped["device"], "l": mapped["geometry"]["l"]} for index in range(sibuf["legs"])]
    tiles = [{"kind": "cell", "name": f"XD{index + 1}", "nodes": ("VDDB", "VSS"), "model": "decap"}
             for index in range(sibuf["decap_tiles"])]
    core = {"kind": "cell", "name": "XQ", "nodes": ("IN", "VSS", "OUT", "VDDB", "IB", "VDDB", "VSS"),
            "model": "squarer"}
    return legs + tiles + [core], mapped


def decap_elements(buffers):
    decap = buffers["sibuf"]["decap"]
    return [
        _fet("XM", ("VSS", "VDD", "VSS", "VSS"), {"model": "nfet_01v8", "w": decap["w"], "l": decap["l"], "m": decap["m"]}),
        _mim("XC", "VDD", "VSS", decap["mim"], "decap"),
    ]


def detector_elements(buffers):
    """Two squarers enabled by CAL, each behind a capacitive tap of its node and with a copy of that tap on its
    replica input; L's tap has a MIM to ground as well, so that both squarers see about one amplitude."""
    detector = buffers["detector"]
    top, bottom, tap = detector["c_top"], detector["c_bottom"], detector["r_tap"]
    return [
        _mim("XCA", "AT", "A", top, "detector"),
        _xhigh("XRA", ("AT", "VSS"), tap),
        _mim("XCAR", "AR", "VSS", top, "detector"),
        _xhigh("XRAR", ("AR", "VSS"), tap),
        _mim("XCT", "LT", "L", top, "detector"),
        _mim("XCB", "LT", "VSS", bottom, "detector"),
        _xhigh("XRT", ("LT", "VSS"), tap),
        _mim("XCTR", "LR", "VSS", top, "detector"),
        _mim("XCBR", "LR", "VSS", bottom, "detector"),
        _xhigh("XRTR", ("LR", "VSS"), tap),
        {"kind": "cell", "name": "XSA", "nodes": ("AT", "AR", "DA", "CAL", "IB", "VDDF", "VSS"), "model": "squarer"},
        {"kind": "cell", "name": "XSL", "nodes": ("LT", "LR", "DL", "CAL", "IB", "VDDF", "VSS"), "model": "squarer"},
    ]


def render(design):
    """Netlists of the squarer, the buffer with its section and decoupling tile, and the detector."""
    buffers = design["buffers"]
    environment = templates()
    template = environment.get_template("buffer.spice.j2")
    context = {"design_path": display_path(design["path"])}
    sibuf, section = sibuf_elements(buffers, design)
    titles = {
        "squarer": (f"{buffers['stages']} resistor-loaded pairs against a replica input, a comparison, "
                    f"{len(buffers['inverters'])} inverters and a duty loop"),
        "decap": "gate and MIM decoupling tile",
        "sibuf": f"squarer behind its own {section['value']:.0f} ohm section from VDDF",
        "detector": "two squarers of the first NGD branch, each behind a capacitive tap with a copy on its replica input",
    }
    cells = {
        "squarer": (SQUARER_PORTS, squarer_elements(buffers)),
        "decap": (DECAP_PORTS, decap_elements(buffers)),
        "sibuf": (SIBUF_PORTS, sibuf),
        "detector": (DETECTOR_PORTS, detector_elements(buffers)),
    }
    return {name: template.render(context, cell=name, title=titles[name], ports=ports, elements=elements)
            for name, (ports, elements) in cells.items()}


# benches: the sweep of one buffer, the ripple on two, and the detector's decision

R_SOURCE = 200.0
IB = 20e-6
SETTLE = 120e-9
SEGMENT = 40e-9
RAMP = 1e-9
STEP = 5e-12
WINDOW_CYCLES = 16
DB_DOWN, DB_UP = 10 ** (-1 / 20), 10 ** (1 / 20)
# frequency by corner parameter, and scale of the arm's amplitude, in the order they are run
SWEEP = tuple((frequency, scale) for frequency in ("f0", "f_low", "f_high")
              for scale in (1.0, DB_DOWN, DB_UP, 0.5, 2.0))
RIPPLE_SETTLE = 150e-9
RIPPLE_SPAN = 20e-9
FILTER = (20.0, 0.4e-9)
DETECTOR_SETTLE = 300e-9
DETECTOR_SEGMENT = 30e-9
DETECTOR_STEP_DEG = 1.0
# the start bench: one buffer at f0 and the arm's amplitude from its operating point, read in the last
# SQUARE_CYCLES periods, which every squared output must fill with one full edge each
START = 300e-9
SQUARE_CYCLES = 95


def schedule(frequencies):
    """Start, end, frequency and scale of each segment of the sweep, with the frequencies in Hz by name."""
    segments, start = [], 0.0
    for index, (name, scale) in enumerate(SWEEP):
        end = start + (SETTLE if index == 0 else SEGMENT)
        segments.append({"start": start, "end": end, "frequency": frequencies[name], "name": name, "scale": scale})
        start = end
    return segments


def _pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def sweep_sources():
    """The envelope and the phase of the sweep's source as pwl points, the phase in terms of the corner's
    frequency parameters so that each segment's frequency is exact and the phase continuous."""
    segments = schedule({name: name for name in ("f0", "f_low", "f_high")})
    envelope = [(0.0, f"{segments[0]['scale']:.6f}")]
    phase = [(0.0, "0")]
    for previous, segment in zip(segments, segments[1:]):
        envelope.append((segment["start"], f"{previous['scale']:.6f}"))
        envelope.append((segment["start"] + RAMP, f"{segment['scale']:.6f}"))
    spent = {}
    for segment in segments:
        spent[segment["frequency"]] = spent.get(segment["frequency"], 0.0) + segment["end"] - segment["start"]
        terms = "+".join(f"{name}*{time:.6e}" for name, time in spent.items())
        phase.append((segment["end"], f"{{6.283185307179586*({terms})}}"))
    return _pwl(envelope), _pwl(phase), segments[-1]["end"]


def arm_gain(design, levels):
    """Peak at the buffer inputs (ia and qa) per volt of vin_pk: the Q arm's output at the design's drive."""
    return levels.buffer_pk / design["vin_pk"]


def render_benches(design, levels):
    """The sweep and ripple decks of the buffer."""
    environment = templates()
    envelope, phase, stop = sweep_sources()
    common = {"design_path": display_path(design["path"]), "gain": arm_gain(design, levels), "f0": design["f0"],
              "vddf_drop": design["vddf_drop"], "ib": IB, "r_source": R_SOURCE, "step": STEP}
    text = ", ".join(f"{name} x{scale:.3f}" for name, scale in SWEEP)
    sweep = environment.get_template("sibuf.sp.j2").render(
        common, envelope=envelope, phase=phase, stop=stop + STEP,
        schedule_text=f"{SETTLE * 1e9:g} ns then {SEGMENT * 1e9:g} ns a segment: {text}")
    ripple = environment.get_template("sibuf_ripple.sp.j2").render(
        common, ripple_start=RIPPLE_SETTLE + RIPPLE_SPAN, r_filter=FILTER[0], c_filter=FILTER[1],
        stop=RIPPLE_SETTLE + 3 * RIPPLE_SPAN + STEP)
    start = environment.get_template("sibuf_start.sp.j2").render(
        common, stop=START + STEP, cycles=SQUARE_CYCLES)
    return {"sibuf": sweep, "sibuf_ripple": ripple, "sibuf_start": start}


def detector_schedule(threshold):
    """L's lead over A in radians: just above the threshold while the loops settle, then just below it."""
    above = math.radians(threshold + DETECTOR_STEP_DEG)
    below = math.radians(threshold - DETECTOR_STEP_DEG)
    switch = DETECTOR_SETTLE
    points = [(0.0, f"{above:.9f}"), (switch, f"{above:.9f}"), (switch + 0.1e-9, f"{below:.9f}")]
    return _pwl(points), switch + DETECTOR_SEGMENT


def render_detector_bench(design, levels, threshold):
    """The detector's deck at the study's threshold."""
    branch_input, inductor = levels.nodes["n1"], levels.nodes["b1"]
    lead, stop = detector_schedule(threshold)
    skew = design["buffers"]["detector"]["skew_deg"]
    return templates().get_template("detector.sp.j2").render(
        design_path=display_path(design["path"]), threshold=threshold, threshold_rad=math.radians(threshold),
        shift={corner: -math.radians(value) for corner, value in skew.items()},
        skew_text=", ".join(f"{corner} {value:.2f} degrees" for corner, value in skew.items()),
        gain_a=abs(branch_input) / design["vin_pk"], gain_l=abs(inductor) / design["vin_pk"],
        omega_scale=2 * math.pi, lead=lead, f0=design["f0"], vddf_drop=design["vddf_drop"], ib=IB, r_a=R_SOURCE, r_l=R_SOURCE,
        step=STEP, stop=stop + STEP,
        schedule_text=(f"L leads A by the threshold plus {DETECTOR_STEP_DEG:g} degree for {DETECTOR_SETTLE * 1e9:g} ns, "
                       f"then by the threshold less {DETECTOR_STEP_DEG:g} degree for {DETECTOR_SEGMENT * 1e9:g} ns"))
