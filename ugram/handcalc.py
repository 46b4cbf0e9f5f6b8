"""Hand calculation of the capacitance of a cell pin from the devices on it and the kit's BSIM4 model cards."""

from __future__ import annotations

import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ugram.kit import Kit, KitError

# constants as BSIM4 4.5 takes them
EPS0 = 8.85418e-12
EPSSI = 1.03594e-10
CHARGE = 1.60219e-19
KBOQ = 8.617087e-5

RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|mil|[tgkmunpf])?[a-z]*"
                    r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>[-+*/(),]))", re.I)
_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*")

# gauss and agauss take their mean, because the kit scales them by Monte Carlo switches that are zero here
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "min": min, "max": max,
             "gauss": lambda mean, *rest: mean, "agauss": lambda mean, *rest: mean}

BISECTIONS = 60


class HandError(Exception):
    pass


# SPICE numbers and expressions

def spice_number(text: str) -> float:
    match = _TOKEN.fullmatch(text.strip())
    if not match or match["number"] is None:
        raise ValueError(f"{text!r} is not a number")
    return float(match["number"]) * SUFFIXES.get((match["suffix"] or "").lower(), 1.0)


def evaluate(text: str, lookup) -> float:
    """Value of a parameter text: a number or an arithmetic expression, in braces or not."""
    source = text.replace("{", "(").replace("}", ")").rstrip()
    pieces, position = [], 0
    while position < len(source):
        match = _TOKEN.match(source, position)
        if not match or match.end() == position:
            raise ValueError(f"unexpected {source[position:].strip()[:20]!r}")
        if match["number"] is not None:
            pieces.append(repr(spice_number(match.group())))
        elif match["name"]:
            # a prefix keeps names such as as (source area) clear of Python's keywords
            pieces.append("p_" + match["name"].lower())
        else:
            pieces.append(match["operator"])
        position = match.end()
    try:
        tree = ast.parse(" ".join(pieces), mode="eval")
    except SyntaxError:
        raise ValueError("does not parse") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Div):
                if right == 0:
                    raise ValueError("divides by zero")
                return left / right
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}[type(node.op)]
        if isinstance(node, ast.Name):
            return lookup(node.id[2:])
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id[2:] in FUNCTIONS \
                and not node.keywords:
            return float(FUNCTIONS[node.func.id[2:]](*(walk(argument) for argument in node.args)))
        raise ValueError(f"holds {ast.unparse(node)!r}, which is outside plain arithmetic")

    return walk(tree)


def pairs(text: str) -> dict[str, str]:
    """Name and value text of each name = value pair, where a value runs up to the next name."""
    matches = list(_PAIR.finditer(text))
    lead = text[:matches[0].start()] if matches else text
    if lead.strip():
        raise KitError(f"{lead.strip()!r} is not a name = value pair")
    ends = [match.start() for match in matches[1:]] + [len(text)]
    return {match[1].lower(): text[match.end():end].strip() for match, end in zip(matches, ends)}


class Scope:
    """Parameters of one level (the model library, a device wrapper), evaluated on first use."""

    def __init__(self, texts: dict[str, str], where: str, parent: Scope | None = None):
        self.texts, self.where, self.parent = texts, where, parent
        self.values: dict[str, float] = {}
        self.busy: set[str] = set()

    def __call__(self, name: str, user: str | None = None) -> float:
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            if self.parent is None:
                raise KitError(f"{user or self.where}: parameter {name} is not defined")
            return self.parent(name, user)
        if name in self.busy:
            raise KitError(f"{self.where}: parameter {name} refers to itself")
        self.busy.add(name)
        user = f"{self.where}: {name} = {self.texts[name]!r}"
        try:
            self.values[name] = evaluate(self.texts[name], lambda other: self(other, user))
        except ValueError as error:
            raise KitError(f"{self.where}: parameter {name} = {self.texts[name]!r} is garbled: {error}") from None
        finally:
            self.busy.discard(name)
        return self.values[name]


# model files

@dataclass
class Statement:
    path: Path
    line: int
    text: str

    @property
    def where(self) -> str:
        return f"{self.path}:{self.line}"


def statements(path: Path) -> list[Statement]:
    """Statements of a SPICE file, with continuation lines joined and comments removed."""
    joined: list[Statement] = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1].text += " " + line[1:]
        else:
            joined.append(Statement(path, number, line.strip()))
    return joined


@dataclass
class Card:
    """One bin of a device model, whose braces are evaluated in the scope of its wrapper."""

    name: str
    polarity: int
    texts: dict[str, str]
    scope: Scope
    where: str
    values: dict[str, float] = field(default_factory=dict, repr=False)

    def value(self, name: str, default: float | None = None) -> float:
        if name not in self.texts:
            if default is None:
                raise KitError(f"{self.where}: model {self.name} has no parameter {name}")
            return default
        if name not in self.values:
            self.values[name] = Scope({name: self.texts[name]}, f"{self.where} (model {self.name})",
                                      self.scope)(name)
        return self.values[name]

    def binned(self, name: str, leff: float, weff: float, default: float | None = None) -> float:
        """Value at one size, with the length, width and product terms of BSIM4 binning."""
        unit = 1e-6 if self.value("binunit", 1.0) == 1 else 1.0
        return (self.value(name, default) + self.value("l" + name, 0.0) * unit / leff
                + self.value("w" + name, 0.0) * unit / weff
                + self.value("p" + name, 0.0) * unit * unit / (leff * weff))


def bin_contains(low: float, high: float, value: float) -> bool:
    """low <= value < high, where equal means within the error of a decimal in binary."""
    def same(first: float, second: float) -> bool:
        return abs(first - second) <= 1e-9 * max(abs(first), abs(second))
    return (value > low or same(value, low)) and value < high and not same(value, high)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict[str, str]


# BSIM4 length and width reductions, each with its length, width and product terms and their exponents
REDUCTIONS = {
    "dl": ("lint", "ll", "lw", "lwl", "lln", "lwn"),
    "dw": ("wint", "wl", "ww", "wwl", "wln", "wwn"),
    "dlc": ("dlc", "llc", "lwc", "lwlc", "lln", "lwn"),
    "dwc": ("dwc", "wlc", "wwc", "wwlc", "wln", "wwn"),
}


@dataclass
class Transistor:
    """A device of the cell with its bin and its geometry in metres, as the kit's wrapper passes them."""

    device: Device
    card: Card
    length: float
    width: float
    areas: dict[str, float]
    perimeters: dict[str, float]
    delvto: float

    @property
    def polarity(self) -> int:
        return self.card.polarity

    def reduction(self, kind: str) -> float:
        base, by_length, by_width, by_product, length_power, width_power = REDUCTIONS[kind]
        length = (self.length + self.card.value("xl", 0.0)) ** self.card.value(length_power, 1.0)
        width = (self.width + self.card.value("xw", 0.0)) ** self.card.value(width_power, 1.0)
        return (self.card.value(base) + self.card.value(by_length, 0.0) / length
                + self.card.value(by_width, 0.0) / width + self.card.value(by_product, 0.0) / (length * width))

    def effective(self, kind: str) -> float:
        drawn = self.length + self.card.value("xl", 0.0) if kind.startswith("dl") \
            else self.width + self.card.value("xw", 0.0)
        return drawn - 2 * self.reduction(kind)

    @property
    def leff(self) -> float:
        return self.effective("dl")

    @property
    def weff(self) -> float:
        return self.effective("dw")

    @property
    def weff_cv(self) -> float:
        return self.effective("dwc")

    @property
    def weff_cj(self) -> float:
        dwc = self.card.value("dwc")
        return self.weff_cv + 2 * dwc - 2 * self.card.value("dwj", dwc)

    @property
    def oxide(self) -> float:
        """Gate oxide capacitance of the channel, coxe times the C-V width and length, in farads."""
        coxe = self.card.value("epsrox") * EPS0 / self.card.value("toxe")
        return coxe * self.weff_cv * self.effective("dlc")

    def parameter(self, name: str, default: float | None = None) -> float:
        return self.card.binned(name, self.leff, self.weff, default)


class Models:
    """Device wrappers and global parameters of one section of the kit's model library."""

    def __init__(self, kit: Kit, section: str = "tt"):
        self.section = section
        header = kit.corner_header(section).splitlines()
        texts: dict[str, str] = {}
        for line in header:
            if line.startswith(".param "):
                texts.update(pairs(line[len(".param "):]))
        self.scale = 1.0
        self.wrappers: dict[str, list[list[Statement]]] = {}
        self.cards: dict[tuple[Path, int], dict[str, str]] = {}
        seen: set[Path] = set()
        for line in header:
            if line.startswith(".include "):
                self._read(Path(line.split(None, 1)[1]), texts, seen)
        self.globals = Scope(texts, f"section {section} of {kit.models_lib()}")

    def _read(self, path: Path, texts: dict[str, str], seen: set[Path]) -> None:
        if path in seen:
            return
        if not path.is_file():
            raise KitError(f"included file {path} does not exist")
        seen.add(path)
        body: list[Statement] | None = None
        for statement in statements(path):
            words = statement.text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                body = [statement]
                self.wrappers.setdefault(words[1].lower(), []).append(body)
            elif keyword == ".ends":
                body = None
            elif body is not None:
                body.append(statement)
            elif keyword == ".include":
                self._read(Path(os.path.normpath(path.parent / words[1].strip("\"'"))), texts, seen)
            elif keyword == ".param":
                texts.update(pairs(statement.text[len(words[0]):]))
            elif keyword in (".option", ".options"):
                scale = re.search(r"\bscale\s*=\s*(\S+)", statement.text, re.I)
                if scale:
                    self.scale = spice_number(scale[1])

    def transistor(self, device: Device) -> Transistor:
        bodies = self.wrappers.get(device.model.lower(), [])
        if len(bodies) != 1:
            state = "no" if not bodies else f"{len(bodies)} definitions of"
            raise KitError(f"{state} device model {device.model} in the files of section {self.section} "
                           f"({device.name})")
        body = bodies[0]
        where = body[0].where

        # wrapper parameters, overridden by the instance
        header = body[0].text.split(None, 2)
        rest = header[2].replace("params:", " ") if len(header) > 2 else ""
        first = _PAIR.search(rest)
        texts = pairs(rest[first.start():]) if first else {}
        for statement in body[1:]:
            if statement.text.split()[0].lower() == ".param":
                texts.update(pairs(statement.text.split(None, 1)[1]))
        texts.update(device.parameters)
        scope = Scope(texts, f"{where} ({device.name})", self.globals)
        for name in ("nf", "mult"):
            if name in texts and scope(name) != 1:
                raise HandError(f"{device.name}: {name} = {scope(name):g} is not handled")

        elements = [statement for statement in body[1:] if statement.text[0].lower() == "m"]
        if len(elements) != 1:
            raise KitError(f"{where}: {device.model} holds {len(elements)} transistors, not one")
        words = elements[0].text.split()
        model, instance = words[5].lower(), pairs(" ".join(words[6:]))

        def given(name: str) -> float:
            if name not in instance:
                return 0.0
            user = f"{elements[0].where}: {name} = {instance[name]!r}"
            try:
                return evaluate(instance[name], lambda other: scope(other, user))
            except ValueError as error:
                raise KitError(f"{elements[0].where}: {name} = {instance[name]!r} is garbled: {error}") from None

        length, width = given("l") * self.scale, given("w") * self.scale
        cards = []
        for statement in body[1:]:
            words = statement.text.split()
            if words[0].lower() != ".model" or not words[1].lower().startswith(model + "."):
                continue
            if words[2].lower() not in ("nmos", "pmos"):
                raise KitError(f"{statement.where}: model {words[1]} is of type {words[2]}, not nmos or pmos")
            key = (statement.path, statement.line)
            if key not in self.cards:
                self.cards[key] = pairs(" ".join(words[3:]))
            card = Card(words[1].lower(), 1 if words[2].lower() == "nmos" else -1, self.cards[key], scope,
                        statement.where)
            if bin_contains(card.value("lmin"), card.value("lmax"), length) \
                    and bin_contains(card.value("wmin"), card.value("wmax"), width):
                cards.append(card)
        if len(cards) != 1:
            found = ", ".join(card.name for card in cards) or "none"
            raise KitError(f"{where}: {len(cards)} bins of {model} hold L {length:.6g} m and W {width:.6g} m "
                           f"({device.name}; {found})")
        return Transistor(device, cards[0], length, width,
                          areas={"drain": given("ad") * self.scale ** 2, "source": given("as") * self.scale ** 2},
                          perimeters={"drain": given("pd") * self.scale, "source": given("ps") * self.scale},
                          delvto=given("delvto"))


def cell_devices(kit: Kit, cell: str) -> list[Device]:
    name = kit.full_name(cell)
    path = kit.spice_netlist()
    inside, devices = False, []
    for statement in statements(path):
        words = statement.text.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends" and inside:
            return devices
        elif inside:
            if not words[0].upper().startswith("X") or len(words) < 6 or "=" in "".join(words[1:6]):
                raise KitError(f"{statement.where}: element {words[0]} of {name} is not a four-terminal device")
            devices.append(Device(words[0], *words[1:6], parameters=pairs(" ".join(words[6:]))))
    raise KitError(f"{path}: no subcircuit {name}")


# device terms

def threshold(transistor: Transistor, source_bulk: float, temp: float) -> float:
    """Threshold magnitude at zero drain bias and a reverse source-bulk bias, in volts.

    The static terms of the BSIM4 threshold: vth0 and delvto, lateral doping
    (lpe0), body effect (k1, k2, lpeb), short-channel roll-off (dvt0, dvt1,
    dvt2), narrow width (k3, k3b, w0) and temperature (kt1, kt1l, kt2). The
    narrow-short term dvt0w and the pocket term dvtp0 are left out.
    """
    card, parameter = transistor.card, transistor.parameter
    tnom = card.value("tnom", 27.0) + 273.15
    thermal = KBOQ * tnom
    gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2.0 * thermal))
    doping = parameter("ndep")
    phi = thermal * math.log(doping / intrinsic) + parameter("phin", 0.0) + 0.4
    oxide_ratio = card.value("toxe") / card.value("toxm", card.value("toxe"))
    leff, weff = transistor.leff, transistor.weff

    k1 = parameter("k1")
    lateral = k1 * oxide_ratio * (math.sqrt(1 + parameter("lpe0", 0.0) / leff) - 1) * math.sqrt(phi)
    body = ((k1 * oxide_ratio * math.sqrt(phi + source_bulk) - k1 * math.sqrt(phi))
            * math.sqrt(1 + parameter("lpeb", 0.0) / leff) + parameter("k2") * oxide_ratio * source_bulk)

    depletion = math.sqrt(2 * EPSSI / (CHARGE * doping * 1e6)) * math.sqrt(phi + source_bulk)
    factor = math.sqrt(EPSSI / (card.value("epsrox") * EPS0) * card.value("toxe"))
    characteristic = factor * math.sqrt(depletion) * (1 - parameter("dvt2", 0.0) * source_bulk)
    exponent = math.exp(parameter("dvt1") * leff / characteristic)
    built_in = thermal * math.log(parameter("nsd") * doping / intrinsic ** 2)
    roll_off = parameter("dvt0") * exponent / (exponent - 1) ** 2 * (built_in - phi)

    narrow = ((parameter("k3") - parameter("k3b", 0.0) * source_bulk) * card.value("toxe") * phi
              / (weff + parameter("w0", 0.0)))
    temperature = ((parameter("kt1", 0.0) + parameter("kt1l", 0.0) / leff - parameter("kt2", 0.0) * source_bulk)
                   * ((temp + 273.15) / tnom - 1))
    return (transistor.polarity * (parameter("vth0") + transistor.delvto)
            + lateral + body - roll_off + narrow + temperature)


def overlap(transistor: Transistor, side: str) -> float:
    """Gate overlap and fringing capacitance of one side, with cgsl or cgdl counted in full."""
    letter = side[0]
    return (transistor.card.value(f"cg{letter}o") + transistor.parameter("cf")
            + transistor.parameter(f"cg{letter}l", 0.0)) * transistor.weff_cv


# bottom, sidewall and gate-edge sidewall junction parameters, by source-side name
JUNCTIONS = (("cjs", "mjs", "pbs", "tcj", "tpb"),
             ("cjsws", "mjsws", "pbsws", "tcjsw", "tpbsw"),
             ("cjswgs", "mjswgs", "pbswgs", "tcjswg", "tpbswg"))


def junction_charge(transistor: Transistor, side: str, low: float, high: float, bulk: float,
                    temp: float) -> float:
    """Charge of the junctions of one side while its node moves between two voltages, in coulombs.

    BSIM4 4.5 keeps a junction component in reverse bias only where its
    zero-bias capacitance is positive. Where the wrapper passes ad, as, pd and
    ps as zero, the area term vanishes and permod 1 makes the sidewall
    perimeter negative, so only the gate-edge sidewall remains.
    """
    card = transistor.card

    def side_value(name: str) -> float:
        # drain-side values default to the source side, as in BSIM4
        drain_name = name[:-1] + "d"
        if side == "drain" and drain_name in card.texts:
            return card.value(drain_name)
        return card.value(name)

    perimeter = transistor.perimeters[side]
    if card.value("permod", 1.0) == 1:
        perimeter -= transistor.weff_cj
    sizes = (transistor.areas[side], perimeter, transistor.weff_cj)
    delta = temp - card.value("tnom", 27.0)
    reverse = sorted(transistor.polarity * (voltage - bulk) for voltage in (low, high))
    if reverse[0] < -1e-9:
        raise HandError(f"{transistor.device.name}: {side} junction forward-biased by {-reverse[0]:.3g} V")

    charge = 0.0
    for (capacitance, grading, potential, capacitance_slope, potential_slope), size in zip(JUNCTIONS, sizes):
        zero_bias = side_value(capacitance) * (1 + card.value(capacitance_slope, 0.0) * delta) * size
        if zero_bias <= 0:
            continue
        mj = side_value(grading)
        pb = side_value(potential) - card.value(potential_slope, 0.0) * delta
        stored = [pb * zero_bias * ((1 + bias / pb) ** (1 - mj) - 1) / (1 - mj) for bias in reverse]
        charge += stored[1] - stored[0]
    return charge


# pin with its driver off

@dataclass
class Term:
    device: str
    node: str
    kind: str
    capacitance: float


@dataclass
class Estimate:
    terms: list[Term]
    swings: dict[str, tuple[float, float]]
    thresholds: dict[str, float]

    @property
    def total(self) -> float:
        return sum(term.capacitance for term in self.terms)

    def by_kind(self) -> dict[str, float]:
        kinds: dict[str, float] = {}
        for term in self.terms:
            kinds[term.kind] = kinds.get(term.kind, 0.0) + term.capacitance
        return kinds


def conducts(transistor: Transistor, levels: dict[str, int]) -> bool:
    return levels.get(transistor.device.gate) == (1 if transistor.polarity > 0 else 0)


def switch_levels(transistors: list[Transistor], levels: dict[str, int], pin: str) -> dict[str, int]:
    """Logic level of every node that a rail or an input reaches through conducting devices."""
    known = dict(levels)
    changed = True
    while changed:
        changed = False
        for transistor in transistors:
            if not conducts(transistor, known):
                continue
            device = transistor.device
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near not in known or far == pin:
                    continue
                if far not in known:
                    known[far] = known[near]
                    changed = True
                elif known[far] != known[near]:
                    raise HandError(f"{device.name} joins {near} at {known[near]} and {far} at {known[far]}")
    return known


def follow_span(transistor: Transistor, levels: dict[str, int], vdd: float, temp: float) -> tuple[float, float]:
    """Range of the pin's swing over which a conducting device takes its other node along.

    The node follows until the gate drive falls to the threshold at the
    node's own source-bulk bias, so an nfet passes 0 up to that point and a
    pfet passes VDD down to it.
    """
    device = transistor.device
    gate, bulk = levels[device.gate] * vdd, levels[device.bulk] * vdd
    if transistor.polarity > 0:
        def drive(voltage: float) -> float:
            return gate - voltage - threshold(transistor, voltage - bulk, temp)
        low, high = 0.0, gate
    else:
        def drive(voltage: float) -> float:
            return voltage - gate - threshold(transistor, bulk - voltage, temp)
        low, high = gate, vdd
    if drive(low if transistor.polarity > 0 else high) <= 0:
        raise HandError(f"{device.name} is off over the whole swing although its gate {device.gate} is at "
                        f"{gate:.2f} V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if (drive(middle) > 0) == (transistor.polarity > 0):
            low = middle
        else:
            high = middle
    stop = (low + high) / 2
    return (0.0, stop) if transistor.polarity > 0 else (stop, vdd)


def joined_span(spans: list[tuple[float, float]], node: str) -> tuple[float, float]:
    """Union of the ranges over which the devices to a node take it along; a gap between them fails."""
    ordered = sorted(spans)
    reach = ordered[0][1]
    for low, high in ordered[1:]:
        if low > reach:
            raise HandError(f"{node} follows the pin up to {reach:.3f} V and again from {low:.3f} V, "
                            "with a floating stretch between")
        reach = max(reach, high)
    return ordered[0][0], reach


def off_capacitance(corner, cell: str, pin: str, levels: dict[str, int], models: Models | None = None) -> Estimate:
    """Capacitance of a pin whose driver is off, as the charge of a swing from 0 to VDD over VDD.

    Every device terminal on the pin, or on a node that a conducting device
    joins to the pin, adds its gate overlap and fringing charge and its
    junction charge over the voltage range that its node covers. A device that
    joins such a node to the pin adds its inversion charge, coxe times the
    C-V width and length times the gate drive above threshold at the start of
    the swing. The node stops following where the drive falls to the
    threshold, although in simulation it creeps further by subthreshold
    current, and the oxide capacitance is taken without the charge-centroid
    and surface-potential reductions of capmod 2.
    """
    if pin in levels:
        raise HandError(f"{pin} is the swinging pin and takes no level")
    models = models or Models(corner.kit, corner.models)
    vdd, temp = corner.vdd, corner.temp
    transistors = [models.transistor(device) for device in cell_devices(corner.kit, cell)]
    known = switch_levels(transistors, {**RAILS, **levels}, pin)

    # nodes that follow the pin through conducting devices
    links: dict[str, list[Transistor]] = {}
    for transistor in transistors:
        device = transistor.device
        ends = {device.drain, device.source}
        if pin in ends and device.gate not in known:
            raise HandError(f"gate {device.gate} of {device.name} on {pin} has no level")
        if pin not in ends or not conducts(transistor, known):
            continue
        if ends == {pin}:
            raise HandError(f"{device.name} has both ends on {pin}, which is not handled")
        other = (ends - {pin}).pop()
        if other in known:
            raise HandError(f"{device.name} joins {pin} to {other} at level {known[other]}, so the driver is on")
        links.setdefault(other, []).append(transistor)
    swings = {pin: (0.0, vdd)}
    for node, joined in links.items():
        swings[node] = joined_span([follow_span(transistor, known, vdd, temp) for transistor in joined], node)
    for transistor in transistors:
        device = transistor.device
        ends = {device.drain, device.source}
        if ends & set(links) and device.gate not in known:
            raise HandError(f"gate {device.gate} of {device.name} has no level")
        if ends & set(links) and pin not in ends and conducts(transistor, known):
            raise HandError(f"{device.name} carries {pin} on to a second node, which is not handled")

    terms, thresholds = [], {}
    for transistor in transistors:
        device = transistor.device
        bulk = known[device.bulk] * vdd
        for side, node in (("drain", device.drain), ("source", device.source)):
            if node not in swings:
                continue
            low, high = swings[node]
            if device.gate not in swings:
                terms.append(Term(device.name, node, "overlap", overlap(transistor, side) * (high - low) / vdd))
            terms.append(Term(device.name, node, "junction",
                              junction_charge(transistor, side, low, high, bulk, temp) / vdd))

        # inversion charge of a device that joins a node to the pin, from the rail end of the swing
        if pin in (device.drain, device.source) and conducts(transistor, known):
            gate = known[device.gate] * vdd
            end = 0.0 if transistor.polarity > 0 else vdd
            thresholds[device.name] = threshold(transistor, transistor.polarity * (end - bulk), temp)
            drive = transistor.polarity * (gate - end) - thresholds[device.name]
            terms.append(Term(device.name, "channel", "channel", transistor.oxide * max(drive, 0.0) / vdd))
    return Estimate(terms, swings, thresholds)
