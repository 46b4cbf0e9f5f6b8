"""Measurements of each arc kind on a kit cell, or on a subcircuit of another netlist."""

from __future__ import annotations

import itertools
import re
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from ugram import bisect, liberty, ngspice, pulse, table
from ugram.kit import Kit, netlist_ports
from ugram.results import Table, Timing

POWER_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

MAX_STEP = 20e-12

# settling time after an input edge: a floor, a share of the ramp and a time per farad of load
SETTLE_FLOOR = 0.3e-9
SETTLE_RAMPS = 0.5
SETTLE_PER_FARAD = 30e-12 / 1e-15

# the run-length calibration of a combinational arc: a first run at the largest load and slew settles
# within this time per farad, and the output's tail lasts this many transitions past its delay
CALIBRATION_PER_FARAD = 300e-12 / 1e-15
TAIL_TRANSITIONS = 3.0
SETTLE_MARGIN = 1.5

# an output counts as settled within this share of the supply
SETTLED = 0.01

EDGES = ("rise", "fall")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ArcError(Exception):
    pass


def node(port: str) -> str:
    """The bench node of a subcircuit port: supplies by POWER_NETS, buses without brackets (ADDR[0] is addr0)."""
    if port in POWER_NETS:
        return POWER_NETS[port]
    name = port.lower().replace("[", "").replace("]", "")
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
        raise ArcError(f"port {port!r} has no bench node name")
    return name


@dataclass
class Corner:
    """What every bench of one characterisation run shares."""

    kit: Kit
    models: str = "tt"
    liberty_corner: str = "tt_025C_1v80"
    vdd: float = 1.8
    temp: float = 25.0
    header_text: str = ""
    liberty: dict = field(default_factory=dict)
    step_scale: float = 1.0
    # subcircuits that are not kit cells, by name, each with the netlist file that holds it
    netlists: dict[str, Path] = field(default_factory=dict)

    @classmethod
    def open(cls, kit: Kit, models: str = "tt", liberty_corner: str = "tt_025C_1v80") -> "Corner":
        liberty = kit.liberty_header(liberty_corner)
        conditions = liberty["operating_conditions"]
        return cls(kit=kit, models=models, liberty_corner=liberty_corner,
                   vdd=float(conditions["voltage"]), temp=float(conditions["temperature"]),
                   header_text=kit.corner_header(models), liberty=liberty)

    def threshold(self, name: str) -> float:
        return float(self.liberty[name]) / 100 * self.vdd

    @property
    def derate(self) -> float:
        return float(self.liberty["slew_derate_from_library"])

    def ramp(self, slew: float, edge: str = "rise") -> float:
        """Full 0 to 100% time of a straight ramp whose threshold portion lasts slew times the derate."""
        lower = float(self.liberty[f"slew_lower_threshold_pct_{edge}"])
        upper = float(self.liberty[f"slew_upper_threshold_pct_{edge}"])
        return slew * self.derate / ((upper - lower) / 100)

    def context(self, cell: str) -> dict:
        if cell in self.netlists:
            full = cell
            netlist = Path(self.netlists[cell]).resolve()
            ports = netlist_ports(netlist, cell)
        else:
            full = self.kit.full_name(cell)
            netlist = self.kit.spice_netlist()
            ports = self.kit.subckt_ports(full)
        nodes = [node(port) for port in ports]
        signals = [name for port, name in zip(ports, nodes) if port not in POWER_NETS]
        if len(set(signals)) != len(signals):
            raise ArcError(f"{full}: ports {' '.join(ports)} share a bench node name")
        return {
            "cell": full,
            "header": self.header_text,
            "netlist": str(netlist),
            "temp": self.temp,
            "vdd": self.vdd,
            "connections": " ".join(nodes),
            "ports": ports,
        }


# logic

def evaluate(function: str, values: dict[str, int]) -> int:
    """Value of a Liberty function expression for 0/1 inputs."""
    if not re.fullmatch(r"[A-Za-z_0-9!&|^() ]+", function):
        raise ArcError(f"function {function!r} holds a character outside Liberty's logic operators")
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    expression = expression.replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", expression)) - {"not", "and", "or"}
    missing = names - values.keys()
    if missing:
        raise ArcError(f"function {function!r} uses {sorted(missing)} without a value")
    for name in names:
        if values[name] not in (0, 1):
            raise ArcError(f"input {name} of {function!r} is {values[name]!r}, not 0 or 1")
    try:
        return int(bool(eval(expression, {"__builtins__": {}}, {name: bool(values[name]) for name in names})))
    except SyntaxError as error:
        raise ArcError(f"function {function!r} is garbled: {error.msg}") from error


@dataclass
class SideState:
    levels: dict[str, int]
    sense: str

    @property
    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.levels.items())

    @property
    def label(self) -> str:
        return "_".join(f"{name}{level}" for name, level in self.levels.items())


def side_states(function: str, pin: str, inputs: list[str]) -> list[SideState]:
    """Every state of the other inputs in which the pin steers the output."""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        assignment = dict(zip(others, levels))
        low = evaluate(function, {**assignment, pin: 0})
        high = evaluate(function, {**assignment, pin: 1})
        if low != high:
            states.append(SideState(assignment, "positive_unate" if high else "negative_unate"))
    if not states:
        raise ArcError(f"{pin} never steers {function!r}")
    return states


# combinational arcs

def settle_time(corner: Corner, slew: float, load: float, per_farad: float = SETTLE_PER_FARAD) -> float:
    return SETTLE_FLOOR + SETTLE_RAMPS * corner.ramp(slew) + per_farad * load


def combinational_point(corner: Corner, slew: float, load: float, sense: str,
                        per_farad: float = SETTLE_PER_FARAD) -> dict:
    ramp = max(corner.ramp(slew, "rise"), corner.ramp(slew, "fall"))
    settle = settle_time(corner, slew, load, per_farad)
    first = 0.1e-9
    second = first + ramp + settle
    tstop = second + ramp + settle
    positive = sense == "positive_unate"
    return {
        "slew": slew,
        "load": load,
        "pwl": pwl(corner, 0, [(first + ramp / 2, "rise"), (second + ramp / 2, "fall")], slew),
        "t_rise": first if positive else second,
        "t_fall": second if positive else first,
        "t_second": second,
        "tstop": tstop,
        "tmax": min(MAX_STEP, slew * corner.derate / 10) * corner.step_scale,
        "per_farad": per_farad,
    }


def combinational_context(corner: Corner, cell: str, pin: str, output: str, state: SideState,
                          fixed: dict[str, int] | None = None) -> dict:
    positive = state.sense == "positive_unate"
    rise_from = "rise" if positive else "fall"
    fall_from = "fall" if positive else "rise"
    context = corner.context(cell)
    context.update(
        pin=node(pin),
        output=node(output),
        sides=[(node(name), corner.vdd * level) for name, level in {**(fixed or {}), **state.levels}.items()],
        rise_from=rise_from,
        fall_from=fall_from,
        rise_trigger=corner.threshold(f"input_threshold_pct_{rise_from}"),
        fall_trigger=corner.threshold(f"input_threshold_pct_{fall_from}"),
        output_rise_threshold=corner.threshold("output_threshold_pct_rise"),
        output_fall_threshold=corner.threshold("output_threshold_pct_fall"),
        slew_rise_lower=corner.threshold("slew_lower_threshold_pct_rise"),
        slew_rise_upper=corner.threshold("slew_upper_threshold_pct_rise"),
        slew_fall_lower=corner.threshold("slew_lower_threshold_pct_fall"),
        slew_fall_upper=corner.threshold("slew_upper_threshold_pct_fall"),
    )
    return context


COMBINATIONAL_MEASURES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                          "settle_first", "settle_last"]


def _check_settled(corner: Corner, job: str, point: dict, values: dict, positive: bool) -> None:
    first_level = corner.vdd if positive else 0.0
    last_level = corner.vdd - first_level
    for name, level in (("settle_first", first_level), ("settle_last", last_level)):
        if abs(values[name] - level) > SETTLED * corner.vdd:
            raise ArcError(
                f"{job}: output at {values[name]:.4f} V instead of {level:.2f} V at the end of a phase "
                f"(slew {point['slew']:.4g} s, load {point['load']:.4g} F); the run is too short"
            )


def run_edges(corner: Corner, name: str, deck: str, context: dict, points: list[dict],
              measures: list[str], transitions: tuple[str, ...] = ("rise_transition", "fall_transition")
              ) -> list[dict]:
    """Runs points whose output makes a rising and a falling edge, and again at a twelfth of the faster
    edge wherever that edge was shorter than ten time steps, so that the step rule holds for the output too.

    The points are updated in place with the step they were finally run at.
    """
    results = ngspice.run(ngspice.Job(name, deck, context, points, measures))
    for attempt in range(3):
        redo = [index for index, (point, values) in enumerate(zip(points, results))
                if min(values[key] for key in transitions) < 10 * point["tmax"]]
        if not redo:
            return results
        if attempt == 2:
            raise ArcError(f"{name}: time step still above a tenth of the output edge")
        for index in redo:
            fastest = min(results[index][key] for key in transitions)
            points[index] = dict(points[index], tmax=fastest / 12 * corner.step_scale)
        again = ngspice.run(ngspice.Job(f"{name}.fine{attempt}", deck, context, [points[i] for i in redo], measures))
        for index, values in zip(redo, again):
            results[index] = values
    return results


def run_combinational(corner: Corner, name: str, context: dict, points: list[dict], positive: bool) -> list[dict]:
    """Runs delay points, and again at a finer step where an output edge is faster than ten steps."""
    results = run_edges(corner, name, "combinational.sp.j2", context, points, COMBINATIONAL_MEASURES)
    for point, values in zip(points, results):
        _check_settled(corner, name, point, values, positive)
        if min(values[key] for key in DELAY_TABLES if "transition" in key) <= 0:
            raise ArcError(f"{name}: non-positive transition at slew {point['slew']}, load {point['load']}")
        for key in ("rise_transition", "fall_transition"):
            values[key] = values[key] / corner.derate
    return results


def settle_rate(corner: Corner, load: float, values: list[dict[str, float]]) -> float:
    """Settling time per farad that covers the slowest output edge of a calibration run at load.

    The edge has settled a tail of TAIL_TRANSITIONS transitions after its
    delay, and the rate keeps SETTLE_MARGIN over what that needs.
    """
    if load <= 0:
        raise ArcError(f"a run-length calibration needs a positive load, not {load}")
    needed = 0.0
    for entry in values:
        edges = [edge for edge in EDGES if f"cell_{edge}" in entry]
        if not edges:
            raise ArcError(f"a calibration run gave no delay: {sorted(entry)}")
        for edge in edges:
            delay, transition = entry[f"cell_{edge}"], entry[f"{edge}_transition"] * corner.derate
            if transition <= 0:
                raise ArcError(f"a calibration run gave a non-positive {edge} transition ({transition})")
            needed = max(needed, delay + TAIL_TRANSITIONS * transition)
    if not values:
        raise ArcError("a run-length calibration needs at least one run")
    return max(SETTLE_PER_FARAD, SETTLE_MARGIN * needed / load)


def calibrate_settle(corner: Corner, cell: str, pin: str, output: str, states: list["SideState"],
                     contexts: list[dict], slew: float, load: float) -> float:
    """Settling rate of an arc from one long run per side state at the largest slew and load."""
    values = []
    for state, context in zip(states, contexts):
        spec = combinational_point(corner, slew, load, state.sense, CALIBRATION_PER_FARAD)
        name = f"{cell}.{pin}.{output}.{state.label or 'only'}.calibration"
        values += run_combinational(corner, name, context, [spec], state.sense == "positive_unate")
    return settle_rate(corner, load, values)


@dataclass
class ArcResult:
    timings: list[Timing]
    refined: table.Refined
    states: list[SideState]
    settle_per_farad: float = SETTLE_PER_FARAD


def slowest(values: dict[str, float], labels: list[str]) -> dict[str, float]:
    """Per output edge, the delay of the slowest state and that state's transition."""
    merged = {}
    for edge in EDGES:
        worst = max(labels, key=lambda label: values[f"{label}.cell_{edge}"])
        merged[f"cell_{edge}"] = values[f"{worst}.cell_{edge}"]
        merged[f"{edge}_transition"] = values[f"{worst}.{edge}_transition"]
    return merged


def combinational_arc(corner: Corner, cell: str, pin: str, output: str, function: str,
                      inputs: list[str], slews: list[float], loads: list[float],
                      rounds: int = 3, fixed: dict[str, int] | None = None) -> ArcResult:
    """Delay tables of one input to one output; fixed holds pins outside the function, such as an enable."""
    if fixed and set(fixed) & set(inputs):
        raise ArcError(f"{cell}: pins {sorted(set(fixed) & set(inputs))} are both fixed and inputs of {function!r}")
    states = side_states(function, pin, inputs)
    labels = [state.label or "only" for state in states]
    contexts = [combinational_context(corner, cell, pin, output, state, fixed) for state in states]
    per_farad = calibrate_settle(corner, cell, pin, output, states, contexts, max(slews), max(loads))
    counter = itertools.count()

    def measure(points: list[tuple[float, float]]) -> list[dict[str, float]]:
        batch = next(counter)
        merged: list[dict[str, float]] = [{} for _ in points]
        for state, label, context in zip(states, labels, contexts):
            specs = [combinational_point(corner, slew, load, state.sense, per_farad) for slew, load in points]
            name = f"{cell}.{pin}.{output}.{label}.{batch}"
            results = run_combinational(corner, name, context, specs, state.sense == "positive_unate")
            for entry, values in zip(merged, results):
                entry.update({f"{label}.{key}": values[key] for key in DELAY_TABLES})
        if len(states) > 1:
            for entry in merged:
                entry.update(slowest(entry, labels))
        else:
            for entry in merged:
                entry.update({key: entry[f"{labels[0]}.{key}"] for key in DELAY_TABLES})
        return merged

    refined = table.refine(measure, list(slews), list(loads), table.within_delay(), rounds=rounds)

    def tables(prefix: str) -> dict[str, Table]:
        return {key: _table(refined, f"{prefix}{key}", "input_net_transition", "total_output_net_capacitance")
                for key in DELAY_TABLES}

    timings = []
    if len(states) > 1:
        for state, label in zip(states, labels):
            timings.append(Timing(related_pin=pin, timing_type="combinational", timing_sense=state.sense,
                                  when=state.when, tables=tables(f"{label}.")))
        senses = {state.sense for state in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        timings.append(Timing(related_pin=pin, timing_type="combinational", timing_sense=sense,
                              tables=tables("")))
    else:
        timings.append(Timing(related_pin=pin, timing_type="combinational", timing_sense=states[0].sense,
                              tables=tables("")))
    return ArcResult(timings, refined, states, per_farad)


# waveforms

# ramps closer than this in time count as touching, so that no two PWL points share a printed time
TOUCHING = 1e-15

def pwl(corner: Corner, initial: int, events: list[tuple], slew: float) -> str:
    """PWL text of a ramped signal; each event is (time of its 50% point, edge) or (time, edge, slew).

    Ramps that overlap, as in a pulse shorter than its own edges, meet in a
    triangle, so that the 50% points stay where the events put them.
    """
    level = corner.vdd * initial
    pairs = [(0.0, level)]
    previous = 0.0
    for event in events:
        time, edge = event[0], event[1]
        if edge not in EDGES:
            raise ArcError(f"unknown edge {edge!r}")
        ramp = corner.ramp(event[2] if len(event) > 2 else slew, edge)
        if time - ramp / 2 <= 0:
            raise ArcError(f"the {edge} event at {time:.4g} s starts before time zero")
        if time <= previous:
            raise ArcError(f"the {edge} event at {time:.4g} s does not follow the one at {previous:.4g} s")
        previous = time
        target = corner.vdd if edge == "rise" else 0.0
        if (edge == "rise") == (level > corner.vdd / 2):
            raise ArcError(f"a {edge} event at {time:.4g} s starts from {level:.2f} V")
        start, end = time - ramp / 2, time + ramp / 2
        if start <= 0:
            raise ArcError(f"the {edge} event at {time:.4g} s starts before time zero")
        last_time, last_level = pairs[-1]
        if start > last_time + TOUCHING:
            pairs += [(start, level), (end, target)]
        elif start >= last_time - TOUCHING:
            # the ramp starts where the previous one ends
            pairs.append((end, target))
        else:
            # meet the previous ramp where the two lines cross
            before_time, before_level = pairs[-2]
            previous_slope = (last_level - before_level) / (last_time - before_time)
            slope = (target - level) / ramp
            meet = ((target - slope * end) - (before_level - previous_slope * before_time)) / (previous_slope - slope)
            if not before_time < meet < end:
                raise ArcError(f"events at {last_time:.4g} s and {time:.4g} s leave no pulse")
            pairs[-1] = (meet, before_level + previous_slope * (meet - before_time))
            pairs.append((end, target))
        level = target
    return " ".join(f"{ngspice.number(t)} {ngspice.number(v)}" for t, v in pairs)


def fixed_sides(corner: Corner, ports: list[str], fixed: dict[str, int], taken: tuple[str, ...]
                ) -> list[tuple[str, float]]:
    """Bench nodes and voltages of inputs held at a fixed logic level."""
    sides = []
    for name, level in fixed.items():
        if name not in ports or name in POWER_NETS:
            raise ArcError(f"a fixed level on {name}, which is not an input port ({' '.join(ports)})")
        if name in taken:
            raise ArcError(f"{name} is driven by the bench and cannot also be held at a fixed level")
        if level not in (0, 1):
            raise ArcError(f"a fixed level is 0 or 1, not {level!r} on {name}")
        sides.append((node(name), corner.vdd * level))
    return sides


# registers

CAPTURE = 0.9          # share of the swing that a captured output must pass
PUSH_OUT = 1.1         # allowed clock-to-output, as a multiple of the settled one
MARGIN = 0.2e-9        # data settled this long before and after the edges it must not disturb
SETTLED_DATA = 1e-9    # data settled this long before the edges of the clock-to-output bench
SETTING_SLEW = 0.1e-9  # slew of the edges that only set a register up before a measured edge
SHARP_SLEW = 0.01e-9   # slew of a data edge that must fit inside a short clock phase
LOW_EXTRA = 0.3e-9     # low phase before a test edge, beyond the clock ramp
START = 0.1e-9

REGISTER_MEASURES = ["cell_rise", "rise_transition", "rise_reference", "cell_fall", "fall_transition",
                     "fall_reference", "settle_first", "settle_last"]
CAPTURE_MEASURES = ["before", "at_deadline", "low_after", "high_after"]


@dataclass
class Reference:
    rise: float
    fall: float
    rise_transition: float
    fall_transition: float


@dataclass
class Register:
    """A flip-flop captured on the rising edge of clock, with data and one output."""

    corner: Corner
    cell: str
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    references: dict = field(default_factory=dict)
    # other inputs held at a logic level for the whole run, such as an output enable
    fixed: dict[str, int] = field(default_factory=dict)
    # run length added after each edge, for a register whose output follows the clock through other cells
    settle_extra: float = 0.0
    # least time from the end of the setting pulse's fall to the start of the test edge; a register behind a
    # clock path needs that path settled from the setting pulse before the edge that is measured
    clock_gap: float = LOW_EXTRA

    def context(self, mode: str) -> dict:
        corner = self.corner
        context = corner.context(self.cell)
        context.update(
            mode=mode,
            clock=node(self.clock),
            data=node(self.data),
            output=node(self.output),
            sides=fixed_sides(corner, context["ports"], self.fixed, (self.clock, self.data, self.output)),
            clock_threshold=corner.threshold("input_threshold_pct_rise"),
            output_rise_threshold=corner.threshold("output_threshold_pct_rise"),
            output_fall_threshold=corner.threshold("output_threshold_pct_fall"),
            slew_rise_lower=corner.threshold("slew_lower_threshold_pct_rise"),
            slew_rise_upper=corner.threshold("slew_upper_threshold_pct_rise"),
            slew_fall_lower=corner.threshold("slew_lower_threshold_pct_fall"),
            slew_fall_upper=corner.threshold("slew_upper_threshold_pct_fall"),
            capture_rise=CAPTURE * corner.vdd,
            capture_fall=(1 - CAPTURE) * corner.vdd,
        )
        return context

    def settle(self, clock_slew: float, load: float) -> float:
        return settle_time(self.corner, clock_slew, load) + self.settle_extra

    def step(self, *slews: float) -> float:
        return min(MAX_STEP, min(slews) * self.corner.derate / 10) * self.corner.step_scale

    # clock to output

    def clock_to_output_point(self, clock_slew: float, load: float) -> dict:
        """Two measured rising clock edges, the first capturing a 1 and the second a 0.

        The edges that only set the register up are fast, so that a slow
        clock slew does not stretch the whole run.
        """
        ramp = self.corner.ramp(clock_slew)
        fast = self.corner.ramp(SETTING_SLEW)
        settle = self.settle(clock_slew, load)
        output_settle = SETTLE_FLOOR + SETTLE_PER_FARAD * load + self.settle_extra
        first = START + fast / 2
        first_fall = first + fast + output_settle
        data_rise = first_fall + fast + SETTLED_DATA
        rise_edge = data_rise + fast / 2 + SETTLED_DATA + ramp / 2
        rise_fall = rise_edge + settle + fast
        data_fall = rise_fall + fast + SETTLED_DATA
        fall_edge = data_fall + fast / 2 + SETTLED_DATA + ramp / 2
        clock = [(first, "rise", SETTING_SLEW), (first_fall, "fall", SETTING_SLEW), (rise_edge, "rise"),
                 (rise_fall, "fall", SETTING_SLEW), (fall_edge, "rise")]
        data = [(data_rise, "rise"), (data_fall, "fall")]
        return {
            "slew": clock_slew,
            "load": load,
            "clock_pwl": pwl(self.corner, 0, clock, clock_slew),
            "data_pwl": pwl(self.corner, 0, data, SETTING_SLEW),
            "t_rise": rise_edge - ramp / 2,
            "t_fall": fall_edge - ramp / 2,
            "tstop": fall_edge + ramp / 2 + settle,
            "tmax": self.step(clock_slew, SETTING_SLEW),
        }

    def clock_to_output(self, name: str, points: list[tuple[float, float]]) -> list[dict]:
        specs = [self.clock_to_output_point(slew, load) for slew, load in points]
        results = run_edges(self.corner, name, "register.sp.j2", self.context("clock_to_output"), specs,
                            REGISTER_MEASURES)
        for spec, values in zip(specs, results):
            _check_settled(self.corner, name, spec, values, True)
            for key in ("rise_transition", "fall_transition"):
                values[key] = values[key] / self.corner.derate
            self.references[(spec["slew"], spec["load"])] = Reference(
                values["rise_reference"], values["fall_reference"], values["rise_transition"],
                values["fall_transition"])
        return results

    def reference(self, clock_slew: float, load: float) -> "Reference":
        """Clock to 90% of the output swing, and the output edges, with data settled long before."""
        key = (clock_slew, load)
        if key not in self.references:
            self.clock_to_output(f"{self.cell}.reference.{len(self.references)}", [key])
        return self.references[key]

    def references_for(self, clock_slews: list[float], load: float) -> None:
        missing = sorted({slew for slew in clock_slews if (slew, load) not in self.references})
        if missing:
            self.clock_to_output(f"{self.cell}.reference.{len(self.references)}",
                                 [(slew, load) for slew in missing])

    # capture tests

    def capture_point(self, test: str, edge: str, clock_slew: float, data_slew: float, value: float,
                      load: float, other: float | None = None) -> dict:
        """One run of a capture test at a setup or hold time, a pulse width or a period, of value seconds.

        The test edge of the clock has its 50% point at time zero before the
        waveforms are shifted to start after START. The output must move to
        its new value at the test edge in every test. other is the phase that
        a pulse test sets before its pulse, and the high phase of a period.
        """
        corner = self.corner
        clock_ramp = corner.ramp(clock_slew)
        data_ramp = corner.ramp(data_slew)
        fast = corner.ramp(SETTING_SLEW)
        # the output's own cells in a deck slow its settling as a capacitor would
        settle = SETTLE_FLOOR + SETTLE_PER_FARAD * load + self.settle_extra
        high = fast + settle
        latest_first = -clock_ramp / 2 - self.clock_gap - fast / 2 - high

        if test == "setup":
            new = 1 if edge == "rise" else 0
            data = [(-value, edge)]
            first = min(latest_first, -value - data_ramp / 2 - MARGIN - fast / 2)
            clock = [(first, "rise", SETTING_SLEW), (first + high, "fall", SETTING_SLEW), (0.0, "rise")]
            last_event = max(clock_ramp / 2, -value + data_ramp / 2)
        elif test == "hold":
            # the late data edge runs away from the value captured at the test edge
            new = 0 if edge == "rise" else 1
            early = "fall" if edge == "rise" else "rise"
            # the early edge comes in the low phase before the test edge, so that the master
            # latch holds the new value for MARGIN before the late edge starts
            change = min(-clock_ramp / 2 - MARGIN - fast / 2, value - data_ramp / 2 - MARGIN - fast / 2)
            data = [(change, early, SETTING_SLEW), (value, edge)]
            first = min(latest_first, change - fast - MARGIN - high)
            clock = [(first, "rise", SETTING_SLEW), (first + high, "fall", SETTING_SLEW), (0.0, "rise")]
            last_event = max(clock_ramp / 2, value + data_ramp / 2)
        elif test == "pulse_high" and other is not None:
            # the low phase before the pulse lasts other, with the data set up in the high phase before it
            new = 1 if edge == "rise" else 0
            change = -other - clock_ramp / 2 - MARGIN - fast / 2
            data = [(change, edge, SETTING_SLEW)]
            first = min(change - fast - MARGIN, -other - clock_ramp / 2 - settle - fast / 2)
            clock = [(first, "rise", SETTING_SLEW), (-other, "fall"), (0.0, "rise"), (value, "fall")]
            last_event = value + clock_ramp / 2
        elif test == "pulse_high":
            new = 1 if edge == "rise" else 0
            change = -clock_ramp / 2 - MARGIN - fast / 2
            data = [(change, edge, SETTING_SLEW)]
            first = min(latest_first, change - fast - MARGIN)
            clock = [(first, "rise", SETTING_SLEW), (first + high, "fall", SETTING_SLEW), (0.0, "rise"),
                     (value, "fall")]
            last_event = value + clock_ramp / 2
        elif test == "pulse_low" and other is not None:
            # the high phase before the pulse lasts other, and its rising edge captures the old value;
            # the data moves half way through that high phase with a sharp edge
            new = 1 if edge == "rise" else 0
            # the data edge must lie between the 50% points of the set high phase
            if other <= corner.ramp(SHARP_SLEW):
                raise ArcError(f"a high phase of {other:.4g} s leaves no room for a data edge inside it")
            before = -value - other
            change = before + other / 2
            data = [(change, edge, SHARP_SLEW)]
            first = -value - other - clock_ramp / 2 - LOW_EXTRA - fast / 2 - high
            clock = [(first, "rise", SETTING_SLEW), (first + high, "fall", SETTING_SLEW), (before, "rise"),
                     (-value, "fall"), (0.0, "rise")]
            last_event = clock_ramp / 2
        elif test == "pulse_low":
            new = 1 if edge == "rise" else 0
            change = -value - clock_ramp / 2 - MARGIN - fast / 2
            data = [(change, edge, SETTING_SLEW)]
            first = min(-value - clock_ramp / 2 - settle - fast / 2, change - fast - MARGIN)
            clock = [(first, "rise", SETTING_SLEW), (-value, "fall"), (0.0, "rise")]
            last_event = clock_ramp / 2
        elif test == "period":
            # one whole period before the test edge and the high phase after it, with the data moving
            # half way through the first high phase as in the low pulse after a set high phase
            new = 1 if edge == "rise" else 0
            if other is None or not 0 < other < value:
                raise ArcError(f"a period of {value:.4g} s needs a high phase inside it, not {other!r}")
            if other <= corner.ramp(SHARP_SLEW):
                raise ArcError(f"a high phase of {other:.4g} s leaves no room for a data edge inside it")
            before = -value
            change = before + other / 2
            data = [(change, edge, SHARP_SLEW)]
            first = before - clock_ramp / 2 - LOW_EXTRA - fast / 2 - high
            clock = [(first, "rise", SETTING_SLEW), (first + high, "fall", SETTING_SLEW), (before, "rise"),
                     (before + other, "fall"), (0.0, "rise"), (other, "fall")]
            last_event = other + clock_ramp / 2
        else:
            raise ArcError(f"unknown capture test {test}")
        if other is not None and test not in ("pulse_high", "pulse_low", "period"):
            raise ArcError(f"a {test} test has no other phase to set")

        reference = self.reference(clock_slew, load)
        deadline = PUSH_OUT * (reference.rise if new else reference.fall)
        output_edge = reference.rise_transition if new else reference.fall_transition
        tstop = max(deadline, last_event) + settle
        shift = START + fast / 2 - first
        slews = [clock_slew, SETTING_SLEW, output_edge] + ([data_slew] if test in ("setup", "hold") else [])
        if (test == "pulse_low" and other is not None) or test == "period":
            slews.append(SHARP_SLEW)
        return {
            "test": test,
            "edge": edge,
            "new": new,
            "clock_slew": clock_slew,
            "data_slew": data_slew,
            "value": value,
            "load": load,
            "clock_pwl": pwl(corner, 0, [(t + shift, *rest) for t, *rest in clock], clock_slew),
            "data_pwl": pwl(corner, 1 - new, [(t + shift, *rest) for t, *rest in data], data_slew),
            "t_edge": shift - clock_ramp / 2,
            "t_deadline": shift + deadline,
            "tstop": shift + tstop,
            "tmax": self.step(*slews),
        }

    def captured(self, spec: dict, values: dict) -> bool:
        vdd = self.corner.vdd
        high, low = CAPTURE * vdd, (1 - CAPTURE) * vdd
        old_ok = values["before"] <= low if spec["new"] else values["before"] >= high
        if not old_ok:
            raise ArcError(
                f"{self.cell} {spec['test']} {spec['edge']}: output at {values['before']:.3f} V before the test edge, "
                f"so the bench did not set the register (clock slew {spec['clock_slew']:.4g} s, "
                f"data slew {spec['data_slew']:.4g} s, value {spec['value']:.4g} s)"
            )
        if spec["new"]:
            return values["at_deadline"] >= high and values["low_after"] >= high
        return values["at_deadline"] <= low and values["high_after"] <= low

    def capture(self, name: str, specs: list[dict]) -> list[bool]:
        job = ngspice.Job(name, "register.sp.j2", self.context("capture"), specs, CAPTURE_MEASURES)
        results = ngspice.run(job)
        return [self.captured(spec, values) for spec, values in zip(specs, results)]


# pin capacitance

CAPACITANCE_MEASURES = ["charge_rise", "charge_fall"]

# A clocked bench gives its clock pin one fast rising edge at START, so that the registers behind it hold
# their data, and the measured edges come this long after the end of that edge's ramp.
REGISTER_SETTLE = 1e-9


def register_lead(corner: Corner, clock: str | None) -> float:
    """Time by which a clocked bench's measured edges follow those of a bench without a clock."""
    return 0.0 if clock is None else corner.ramp(SETTING_SLEW) + REGISTER_SETTLE


def setting_clock(corner: Corner) -> str:
    """PWL text of the clock of a clocked bench: low, then one fast rising edge."""
    return pwl(corner, 0, [(START + corner.ramp(SETTING_SLEW) / 2, "rise")], SETTING_SLEW)


def capacitance_point(corner: Corner, slew: float, levels: dict[str, int], settle: float,
                      lead: float = 0.0) -> dict:
    ramp = corner.ramp(slew)
    rise = lead + START + ramp / 2
    fall = rise + ramp + settle
    fastest = min(slew, SETTING_SLEW) if lead else slew
    return {
        "slew": slew,
        "levels": dict(levels),
        "sides": [(node(name), corner.vdd * level) for name, level in levels.items()],
        "pwl": pwl(corner, 0, [(rise, "rise"), (fall, "fall")], slew),
        "t_rise": lead + START,
        "t_fall": fall - ramp / 2,
        "tstop": fall + ramp / 2 + settle,
        "tmax": min(MAX_STEP, fastest * corner.derate / 10) * corner.step_scale,
    }


def capacitance_job(corner: Corner, cell: str, pin: str, sides: list[str], outputs: list[str],
                    load: float, slews: list[float], states: list[dict[str, int]] | None = None,
                    name: str | None = None, clock: str | None = None,
                    initial: list[tuple[str, float]] = (), probes: list[tuple[str, str]] = ()) -> ngspice.Job:
    """The ngspice job of pin_capacitance, whose points are every slew by every state of the side inputs.

    Where clock is given, that pin gets one fast rising edge before the measured edges. Initial holds
    node voltages for .ic, and each probe (measure name, node) is the node's voltage at the start of the
    measured rising edge.
    """
    if states is None:
        states = [dict(zip(sides, levels)) for levels in itertools.product((0, 1), repeat=len(sides))]
    for state in states:
        if set(state) != set(sides):
            raise ArcError(f"{cell} {pin}: a state sets {sorted(state)}, not the side inputs {sorted(sides)}")
    if clock is not None and clock in (pin, *sides, *outputs):
        raise ArcError(f"{cell}: the clock {clock} of a capacitance bench is also its pin, a side or an output")
    lead = register_lead(corner, clock)
    settle = settle_time(corner, max(slews), load) + 1e-9
    specs = [capacitance_point(corner, slew, state, settle, lead) for slew in slews for state in states]
    context = corner.context(cell)
    context.update(pin=node(pin), sides=[node(side) for side in sides],
                   outputs=[node(output) for output in outputs], load=load,
                   clock=node(clock) if clock is not None else None,
                   clock_pwl=setting_clock(corner) if clock is not None else None,
                   initial=list(initial), probes=list(probes))
    return ngspice.Job(name or f"{cell}.{pin}.capacitance", "capacitance.sp.j2", context, specs,
                       CAPACITANCE_MEASURES + [probe for probe, _ in probes])


def capacitance_entries(corner: Corner, job: ngspice.Job, results: list[dict]) -> list[dict]:
    """Rise and fall capacitance of every point of a capacitance job, with its probes where it has any."""
    out = []
    for spec, values in zip(job.points, results, strict=True):
        rise = -values["charge_rise"] / corner.vdd
        fall = values["charge_fall"] / corner.vdd
        if rise <= 0 or fall <= 0:
            raise ArcError(f"{job.context['cell']} {job.context['pin']}: charge of the wrong sign "
                           f"({rise:.4g} F rising, {fall:.4g} F falling)")
        entry = {"slew": spec["slew"], "state": spec["levels"], "rise": rise, "fall": fall}
        if job.context["probes"]:
            entry["probes"] = {probe: values[probe] for probe, _ in job.context["probes"]}
        out.append(entry)
    return out


def pin_capacitance(corner: Corner, cell: str, pin: str, sides: list[str], outputs: list[str],
                    load: float, slews: list[float], states: list[dict[str, int]] | None = None,
                    name: str | None = None, clock: str | None = None,
                    initial: list[tuple[str, float]] = (), probes: list[tuple[str, str]] = ()) -> list[dict]:
    """Charge that the driving source delivers over each edge, divided by the swing.

    Every state of the side inputs is run, and each entry of the result holds
    the rise and fall capacitance of one slew and one state.
    """
    job = capacitance_job(corner, cell, pin, sides, outputs, load, slews, states, name, clock, initial, probes)
    return capacitance_entries(corner, job, ngspice.run(job))


# three-state arcs

ENABLE_MEASURES = ["start", "delay", "transition", "settled"]
DISABLE_MEASURES = ["enabled", "delay", "remaining"]

# a driver counts as off once its current into the held output falls to this share of the enabled current
DISABLED_SHARE = 0.1

# the level at which a source holds the output during a disable run, as a share of the supply
HOLD_SHARE = 0.5

# run length after the enable pin's ramp in a disable run
DISABLE_SETTLE = 1e-9

# the switch that holds a clocked enable run's output at the other rail opens this long before the measured edge
HOLD_RELEASE = 0.1e-9


@dataclass
class ThreeState:
    """A three-state driver whose output is off while the enable pin is high, with one data input.

    Where clock is given, data reaches the driver through a register, which takes it at one fast
    clock edge before the measured edge.
    """

    corner: Corner
    cell: str
    enable: str
    data: str
    output: str
    clock: str | None = None

    @property
    def lead(self) -> float:
        return register_lead(self.corner, self.clock)

    def step(self, slew: float) -> float:
        fastest = slew if self.clock is None else min(slew, SETTING_SLEW)
        return min(MAX_STEP, fastest * self.corner.derate / 10) * self.corner.step_scale

    def context(self, mode: str, data_level: int, hold_share: float = HOLD_SHARE) -> dict:
        corner = self.corner
        context = corner.context(self.cell)
        clocked = self.clock is not None
        if clocked and self.clock in (self.enable, self.data, self.output):
            raise ArcError(f"{self.cell}: the clock {self.clock} is also the enable, data or output pin")
        context.update(mode=mode, enable=node(self.enable), data=node(self.data), output=node(self.output),
                       data_level=corner.vdd * data_level, clock=node(self.clock) if clocked else None)
        if clocked:
            release = START + self.lead - HOLD_RELEASE
            context.update(clock_pwl=setting_clock(corner),
                           release_pwl=pwl(corner, 1, [(release, "fall")], SETTING_SLEW))
        if mode == "enable":
            edge = "rise" if data_level else "fall"
            lower = corner.threshold(f"slew_lower_threshold_pct_{edge}")
            upper = corner.threshold(f"slew_upper_threshold_pct_{edge}")
            context.update(edge=edge, start_level=corner.vdd * (1 - data_level),
                           enable_trigger=corner.threshold("input_threshold_pct_fall"),
                           output_threshold=corner.threshold(f"output_threshold_pct_{edge}"),
                           slew_first=lower if data_level else upper, slew_second=upper if data_level else lower)
        elif mode == "disable":
            if not 0 < hold_share < 1:
                raise ArcError(f"a disable run holds the output between the rails, not at {hold_share} of the supply")
            # the driver sources current into the held output while data is high, and sinks it while low
            context.update(hold_level=corner.vdd * hold_share, share=DISABLED_SHARE,
                           enable_trigger=corner.threshold("input_threshold_pct_rise"),
                           current_edge="fall" if data_level else "rise")
        else:
            raise ArcError(f"unknown three-state bench mode {mode!r}")
        return context

    def enable_point(self, slew: float, load: float, per_farad: float = SETTLE_PER_FARAD) -> dict:
        corner = self.corner
        ramp = corner.ramp(slew, "fall")
        settle = settle_time(corner, slew, load, per_farad)
        start = self.lead + START
        return {
            "slew": slew,
            "load": load,
            "pwl": pwl(corner, 1, [(start + ramp / 2, "fall")], slew),
            "t_edge": start,
            "tstop": start + ramp + settle,
            "tmax": self.step(slew),
        }

    def disable_point(self, slew: float) -> dict:
        corner = self.corner
        ramp = corner.ramp(slew, "rise")
        start = self.lead + START
        return {
            "slew": slew,
            "pwl": pwl(corner, 0, [(start + ramp / 2, "rise")], slew),
            "t_edge": start,
            "tstop": start + ramp + DISABLE_SETTLE,
            "tmax": self.step(slew),
        }

    def enable_values(self, name: str, points: list[tuple[float, float]],
                      per_farad: float = SETTLE_PER_FARAD) -> list[dict[str, float]]:
        """Enable delay and transition of the output rising (data high) and falling (data low) at each point."""
        merged: list[dict[str, float]] = [{} for _ in points]
        for data_level, edge in ((1, "rise"), (0, "fall")):
            specs = [self.enable_point(slew, load, per_farad) for slew, load in points]
            job = f"{name}.{edge}"
            results = run_edges(self.corner, job, "three_state.sp.j2", self.context("enable", data_level), specs,
                                ENABLE_MEASURES, transitions=("transition",))
            start = self.corner.vdd * (1 - data_level)
            final = self.corner.vdd * data_level
            for spec, values, entry in zip(specs, results, merged):
                where = f"{job}: slew {spec['slew']:.4g} s, load {spec['load']:.4g} F"
                if abs(values["start"] - start) > SETTLED * self.corner.vdd:
                    raise ArcError(f"{where}: output at {values['start']:.4f} V instead of {start:.2f} V "
                                   f"before the enable edge, so the load did not hold the other rail")
                if abs(values["settled"] - final) > SETTLED * self.corner.vdd:
                    raise ArcError(f"{where}: output at {values['settled']:.4f} V instead of {final:.2f} V "
                                   f"at the end of the run; the run is too short")
                if values["transition"] <= 0:
                    raise ArcError(f"{where}: non-positive transition {values['transition']}")
                entry[f"cell_{edge}"] = values["delay"]
                entry[f"{edge}_transition"] = values["transition"] / self.corner.derate
        return merged

    def disable_values(self, name: str, slews: list[float], hold_share: float = HOLD_SHARE
                       ) -> list[dict[str, float]]:
        """Time from the enable pin's threshold until the driver's current falls to DISABLED_SHARE.

        cell_rise is the output leaving a driven 0 (data low) and cell_fall
        leaving a driven 1 (data high), as Liberty's 0 to Z and 1 to Z.
        """
        merged: list[dict[str, float]] = [{} for _ in slews]
        for data_level, quantity in ((0, "cell_rise"), (1, "cell_fall")):
            specs = [self.disable_point(slew) for slew in slews]
            job = f"{name}.{quantity}"
            results = ngspice.run(ngspice.Job(job, "three_state.sp.j2",
                                              self.context("disable", data_level, hold_share), specs,
                                              DISABLE_MEASURES))
            for spec, values, entry in zip(specs, results, merged):
                where = f"{job}: slew {spec['slew']:.4g} s"
                enabled = values["enabled"]
                if (enabled > 0) != bool(data_level) or enabled == 0:
                    raise ArcError(f"{where}: enabled current {enabled:.4g} A has the wrong sign for data "
                                   f"{'high' if data_level else 'low'}, so the driver does not drive the output")
                if abs(values["remaining"]) >= DISABLED_SHARE * abs(enabled):
                    raise ArcError(f"{where}: {values['remaining']:.4g} A still flows at the end of the run, "
                                   f"against {enabled:.4g} A enabled; the driver did not turn off")
                entry[quantity] = values["delay"]
        return merged


def enable_settle(driver: ThreeState, slews: list[float], loads: list[float]) -> float:
    """Settling rate of the enable arc from one long run of each edge at the largest slew and load."""
    calibration = driver.enable_values(f"{driver.cell}.{driver.enable}.enable.calibration",
                                       [(max(slews), max(loads))], CALIBRATION_PER_FARAD)
    return settle_rate(driver.corner, max(loads), calibration)


def three_state_enable_table(driver: ThreeState, slews: list[float], loads: list[float],
                             rounds: int = 3) -> tuple[Timing, object, float]:
    """three_state_enable of the enable pin, refined on both axes like a combinational arc."""
    per_farad = enable_settle(driver, slews, loads)
    counter = itertools.count()

    def measure(points: list[tuple[float, float]]) -> list[dict[str, float]]:
        return driver.enable_values(f"{driver.cell}.{driver.enable}.enable.{next(counter)}", points, per_farad)

    refined = table.refine(measure, list(slews), list(loads), table.within_delay(), rounds=rounds)
    tables = {key: _table(refined, key, "input_net_transition", "total_output_net_capacitance")
              for key in DELAY_TABLES}
    timing = Timing(related_pin=driver.enable, timing_type="three_state_enable", timing_sense="negative_unate",
                    tables=tables)
    return timing, refined, per_farad


def flat_table(table_1d: Table, loads: list[float]) -> Table:
    """A table by slew alone, repeated across the load axis."""
    if table_1d.index_2:
        raise ArcError("only a table by slew alone can be spread across load")
    return Table(index_1=list(table_1d.index_1), index_2=list(loads),
                 values=[[float(value)] * len(loads) for value in table_1d.values],
                 variable_1=table_1d.variable_1, variable_2="total_output_net_capacitance",
                 added_1=list(table_1d.added_1), misses=list(table_1d.misses),
                 added_by_round=list(table_1d.added_by_round), probes=dict(table_1d.probes))


def zero_table(slew: float) -> Table:
    """A scalar table of zero, the transition of an output that has no edge of its own."""
    return Table(index_1=[slew], index_2=[], values=[0.0])


def three_state_disable_table(driver: ThreeState, slews: list[float], loads: list[float],
                              rounds: int = 3) -> tuple[Timing, object]:
    """three_state_disable of the enable pin, refined by slew and flat across load."""
    counter = itertools.count()

    def measure(points: list[tuple[float, None]]) -> list[dict[str, float]]:
        return driver.disable_values(f"{driver.cell}.{driver.enable}.disable.{next(counter)}",
                                     [point[0] for point in points])

    refined = table.refine(measure, list(slews), [], table.within_delay(), rounds=rounds)
    tables = {key: flat_table(_table(refined, key, "input_net_transition", ""), loads)
              for key in ("cell_rise", "cell_fall")}
    tables["rise_transition"] = zero_table(slews[0])
    tables["fall_transition"] = zero_table(slews[0])
    timing = Timing(related_pin=driver.enable, timing_type="three_state_disable", timing_sense="positive_unate",
                    tables=tables)
    return timing, refined


def set_capacitance(pin, entries: list[dict]) -> None:
    """Rise and fall capacitance of a pin, each the largest over the states of the other pins."""
    if not entries:
        raise ArcError(f"pin {pin.name} has no capacitance runs")
    pin.rise_capacitance = max(entry["rise"] for entry in entries)
    pin.fall_capacitance = max(entry["fall"] for entry in entries)
    pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
    pin.capacitance_states = {
        "_".join(f"{k}{v}" for k, v in entry["state"].items()) + f".{edge}": entry[edge]
        for entry in entries for edge in EDGES
    }


# constraint and pulse-width searches

CONSTRAINT_SLEWS = [0.01e-9, 0.05e-9, 0.15e-9, 0.5e-9, 1.5e-9]
CONSTRAINT_BOUND = 2.5e-12

# half width of the first bracket of a search that starts from an interpolated guess
GUESS_SPREAD = 10e-12

# passing and failing ends of every search, in seconds
SEARCH = {
    "setup": (1.0e-9, -0.5e-9),
    "hold": (0.5e-9, -1.0e-9),
    "pulse_high": (4.0e-9, 1e-12),
    "pulse_low": (4.0e-9, 1e-12),
    "period_low": (4.0e-9, 1e-12),
}

# pulses searched inside a clock period, whose other phase is given
IN_PERIOD = ("period_high", "period_low")

# The long other phase of a pulse searched inside a period lasts its own width plus this. In trials of
# dfxtp_1 at 0.01 and 0.05 ns the low width that a period needs grew with the high phase before it
# (130.7 ps after 103 ps high and 131.6 ps after 150 ps or more at 0.05 ns) and stopped growing from
# about 150 ps.
LONG_PHASE = 0.3e-9


# the passing end of a period search, as a multiple of the sum of the written widths; after a low
# phase at its minimum the high pulse of dfxtp_1 was seen to need about 1.5 times its own
PERIOD_REACH = 3.0


def resolution(test: str):
    if test in ("setup", "hold"):
        return bisect.fixed_resolution(5e-12)
    return bisect.relative_resolution(5.0, 2e-12)


@dataclass
class Search:
    """One bisection of a capture test.

    other is the phase that a pulse test sets before its pulse. A pulse searched inside a period
    (period_high, period_low) holds the other phase of that period in other, and each width tried
    runs as a period of the width plus that phase. A period search gives its split and the written
    high and low widths at its clock slew, from which each period tried gets its phases, and its
    own passing and failing ends.
    """

    test: str
    edge: str
    clock_slew: float
    data_slew: float
    other: float | None = None
    split: str | None = None
    widths: tuple[float, float] | None = None
    ends: tuple[float, float] | None = None

    def run(self, value: float) -> tuple[str, float, float | None]:
        """The capture test, its value and its other phase for one value of the search."""
        if self.test == "period":
            if self.split is None or self.widths is None:
                raise ArcError(f"a period search at {self.clock_slew:.4g} s needs a split and the written widths")
            return "period", value, pulse.split_phases(self.split, value, *self.widths)[0]
        if self.test in IN_PERIOD:
            if self.other is None:
                raise ArcError(f"a {self.test} search at {self.clock_slew:.4g} s needs the other phase of its period")
            return "period", value + self.other, value if self.test == "period_high" else self.other
        return self.test, value, self.other


def run_searches(register: Register, name: str, searches: list[Search], load: float,
                 guesses: list[float | None] | None = None,
                 spread: float | list[float] = GUESS_SPREAD,
                 rivals: list[list[int]] | None = None,
                 floors: list[float | None] | None = None) -> list[bisect.Bracket]:
    register.references_for([search.clock_slew for search in searches], load)
    counter = itertools.count()

    def points(search: Search, value: float) -> list[dict]:
        test, run_value, other = search.run(value)
        if search.test == "period":
            return period_points(register, search.edge, search.clock_slew, run_value, other, load)
        return [register.capture_point(test, search.edge, search.clock_slew, search.data_slew, run_value, load,
                                       other)]

    # a period passes where all its runs capture
    def evaluate(items: list[tuple[int, float]]) -> list[bool]:
        groups = [points(searches[i], value) for i, value in items]
        outcomes = iter(register.capture(f"{name}.{next(counter)}", [spec for group in groups for spec in group]))
        return [all([next(outcomes) for _ in group]) for group in groups]

    ends = []
    for search in searches:
        if search.ends is not None:
            ends.append(search.ends)
        elif search.test in SEARCH:
            ends.append(SEARCH[search.test])
        else:
            raise ArcError(f"{name}: a {search.test} search needs its own ends")
    tests = {search.test for search in searches}
    if len(tests) != 1:
        raise ArcError(f"{name}: one search run holds one kind of test, not {sorted(tests)}")
    return bisect.bisect(evaluate, ends, resolution(tests.pop()), guesses=guesses, spread=spread, rivals=rivals,
                         floors=floors)


def probe_summary(refined, quantity: str) -> dict:
    """Probe counts and the largest probe error of the last pass, for the report."""
    mine = [probe for probe in refined.probes if probe["quantity"] == quantity]
    last = max((probe["round"] for probe in mine), default=0)
    final = [probe for probe in mine if probe["round"] == last]
    errors = [abs(probe["measured"] - probe["interpolated"]) for probe in final if probe["measured"] is not None]
    relative = [abs(probe["measured"] - probe["interpolated"]) / abs(probe["measured"])
                for probe in final if probe["measured"] not in (None, 0.0)]
    return {
        "probes": len(mine),
        "measured": sum(probe["measured"] is not None for probe in mine),
        "bracket_tests": sum(probe["measured"] is None for probe in mine),
        "final_pass": len(final),
        "final_misses": sum(not probe["ok"] for probe in final),
        "largest_error": max(errors, default=None),
        "largest_relative_error": max(relative, default=None),
        "simulated_points": refined.simulated,
    }


def _table(refined, quantity: str, variable_1: str, variable_2: str, brackets=None) -> Table:
    values = refined.values[quantity]
    if refined.index_2:
        rows = [[float(value) for value in row] for row in values]
    else:
        rows = [float(value) for value in values]
    return Table(index_1=list(refined.index_1), index_2=list(refined.index_2), values=rows,
                 variable_1=variable_1, variable_2=variable_2,
                 added_1=sorted(set(refined.index_1) - set(refined.initial_1)),
                 added_2=sorted(set(refined.index_2) - set(refined.initial_2)),
                 brackets=brackets,
                 misses=[dict(miss) for miss in refined.misses if miss.get("quantity") == quantity],
                 added_by_round=[[list(first), list(second)] for first, second in refined.added_by_round],
                 probes=probe_summary(refined, quantity))


def clock_to_output_table(register: Register, slews: list[float], loads: list[float], rounds: int = 3) -> tuple[Timing, object]:
    counter = itertools.count()

    def measure(points: list[tuple[float, float]]) -> list[dict[str, float]]:
        results = register.clock_to_output(f"{register.cell}.{register.clock}.{register.output}.{next(counter)}",
                                           points)
        return [{key: values[key] for key in DELAY_TABLES} for values in results]

    refined = table.refine(measure, list(slews), list(loads), table.within_delay(), rounds=rounds)
    tables = {key: _table(refined, key, "input_net_transition", "total_output_net_capacitance")
              for key in DELAY_TABLES}
    return Timing(related_pin=register.clock, timing_type="rising_edge", timing_sense="non_unate",
                  tables=tables), refined


def constraint_values(register: Register, name: str, test: str, points: list[tuple[float, float]],
                      load: float, expected: list[dict[str, float]] | None = None,
                      spread: float = GUESS_SPREAD) -> tuple[list[dict[str, float]], dict]:
    """Setup or hold by rise and fall of data at each (clock slew, data slew) point.

    The Liberty value is the passing end of each bracket. Where expected
    values are given, each search starts from a bracket around its own.
    """
    searches = [Search(test, edge, clock_slew, data_slew) for edge in EDGES for clock_slew, data_slew in points]
    guesses = None
    if expected is not None:
        guesses = [guess[f"{edge}_constraint"] for edge in EDGES for guess in expected]
    found = run_searches(register, name, searches, load, guesses, spread)
    brackets = {(search.edge, search.clock_slew, search.data_slew): bracket
                for search, bracket in zip(searches, found)}
    half = len(points)
    values = [{"rise_constraint": found[i].passing, "fall_constraint": found[half + i].passing}
              for i in range(half)]
    return values, brackets


def constraint_table(register: Register, test: str, clock_slews: list[float], data_slews: list[float],
                     load: float, rounds: int = 3,
                     start: Callable[[tuple[float, float]], dict[str, float]] | None = None) -> tuple[Timing, object]:
    """Setup or hold of data against the rising clock, by rise and fall of data.

    Where start is given, each search of the grid starts from a bracket around start(point), the
    rise_constraint and fall_constraint that a like register has there, and steps out where it must.
    """
    counter = itertools.count()
    brackets: dict[tuple[str, float, float], bisect.Bracket] = {}

    def measure(points: list[tuple[float, float]], expected: list[dict[str, float]] | None = None
                ) -> list[dict[str, float]]:
        if expected is None and start is not None:
            expected = [start(point) for point in points]
        values, found = constraint_values(register, f"{register.cell}.{test}.{next(counter)}", test, points, load,
                                          expected)
        brackets.update(found)
        return values

    passing, failing = SEARCH[test]
    toward_pass = 1.0 if passing > failing else -1.0

    def check(items: list[tuple[tuple[float, float], dict[str, float]]]) -> list[dict[str, bool]]:
        runs = []
        for (clock_slew, data_slew), expected in items:
            for edge in EDGES:
                value = expected[f"{edge}_constraint"]
                for side in (1.0, -1.0):
                    runs.append(register.capture_point(test, edge, clock_slew, data_slew,
                                                       value + side * toward_pass * CONSTRAINT_BOUND, load))
        outcomes = iter(register.capture(f"{register.cell}.{test}.check.{next(counter)}", runs))
        flags = []
        for _ in items:
            flag = {}
            for edge in EDGES:
                safe, unsafe = next(outcomes), next(outcomes)
                flag[f"{edge}_constraint"] = safe and not unsafe
            flags.append(flag)
        return flags

    refined = table.refine(measure, list(clock_slews), list(data_slews),
                           table.within_absolute(CONSTRAINT_BOUND), rounds=rounds, check=check)
    tables = {}
    for edge in EDGES:
        pairs = [[[brackets[(edge, c, d)].passing, brackets[(edge, c, d)].failing] for d in refined.index_2]
                 for c in refined.index_1]
        tables[f"{edge}_constraint"] = _table(refined, f"{edge}_constraint", "related_pin_transition",
                                              "constrained_pin_transition", brackets=pairs)
    timing = Timing(related_pin=register.clock, timing_type=f"{test}_rising", tables=tables)
    return timing, refined


def pulse_width_values(register: Register, name: str, clock_slews: list[float], load: float,
                       expected: list[dict[str, float]] | None = None,
                       spread: Callable[[float], float] | None = None) -> tuple[list[dict[str, float]], dict]:
    """Least low and high pulse widths of the clock at each clock slew.

    Each width is the largest of three searches. The first holds the other phase long. The other two
    run the pulse inside a clock period, whose other phase lasts that phase's width from the first
    search (or the clock's full ramp where that is longer) plus LONG_PHASE, or plus its bound as held
    gives it. Each search is the larger of the captures of a 1 and a 0. Where expected widths are
    given, every search of a width starts from a bracket of spread(width) on each side of it.
    """
    if expected is not None and spread is None:
        raise ArcError(f"{name}: pulse widths started from expected values need a spread")
    half = len(clock_slews)

    def worst(test: str, quantity: str, job: str, others: list[float] | None = None,
              ends: tuple[float, float] | None = None, floors: list[float] | None = None) -> list[bisect.Bracket]:
        searches = [Search(test, edge, slew, SETTING_SLEW, None if others is None else others[i], ends=ends)
                    for edge in EDGES for i, slew in enumerate(clock_slews)]
        # only the larger edge at each slew is written, so the other stops once it is surely shorter
        rivals = [[half + i] for i in range(half)] + [[i] for i in range(half)]
        below = None if floors is None else [floors[i] for _ in EDGES for i in range(half)]
        if expected is None:
            found = run_searches(register, job, searches, load, rivals=rivals, floors=below)
        else:
            guesses = [expected[i][quantity] for _ in EDGES for i in range(half)]
            found = run_searches(register, job, searches, load, guesses, [spread(guess) for guess in guesses],
                                 rivals=rivals, floors=below)
        return [larger(found[i], found[half + i]) for i in range(half)]

    # the other phase held long
    alone = {"fall_constraint": worst("pulse_low", "fall_constraint", f"{name}.pulse_low"),
             "rise_constraint": worst("pulse_high", "rise_constraint", f"{name}.pulse_high")}

    # inside a period
    # The high search fails at twice the ramp of the sharp data edge, which must fit inside the first
    # high phase.
    ramps = [pulse.full_ramp(register.corner, slew) for slew in clock_slews]
    own = {quantity: [max(bracket.passing, ramp) for bracket, ramp in zip(brackets, ramps)]
           for quantity, brackets in alone.items()}
    high_ends = (SEARCH["pulse_high"][0], 2 * register.corner.ramp(SHARP_SLEW))
    # a search inside a period that falls below the tested failing end of the search alone is not the largest
    floors = {quantity: [bracket.failing for bracket in brackets] for quantity, brackets in alone.items()}
    inside = []
    for label, other in (("long", lambda width: width + LONG_PHASE), ("short", held)):
        phases = {quantity: [other(width) for width in widths] for quantity, widths in own.items()}
        inside.append({
            "fall_constraint": worst("period_low", "fall_constraint", f"{name}.period_low.{label}",
                                     phases["rise_constraint"], floors=floors["fall_constraint"]),
            "rise_constraint": worst("period_high", "rise_constraint", f"{name}.period_high.{label}",
                                     phases["fall_constraint"], high_ends, floors=floors["rise_constraint"])})

    brackets: dict[tuple[str, float], bisect.Bracket] = {}
    values: list[dict[str, float]] = [{} for _ in clock_slews]
    for quantity in ("fall_constraint", "rise_constraint"):
        for i, slew in enumerate(clock_slews):
            chosen = alone[quantity][i]
            for found in inside:
                chosen = larger(chosen, found[quantity][i])
            if chosen.beaten_by is not None:
                raise ArcError(f"{name}: a search that was stopped as the shorter was taken as the largest")
            brackets[(quantity, slew)] = chosen
            values[i][quantity] = chosen.passing
    return values, brackets


def held(width: float) -> float:
    """The short other phase of a pulse searched inside a period, which is that phase's width plus its bound.

    A phase at its width from the first search lies on its own capture threshold. In trials of
    dfxtp_1 at a 0.01 ns clock slew, a period whose low phase lasted the low width found with the
    high phase held long captured no 0 with any high phase up to 4 ns, because after a whole high
    phase the low phase needs about 1 ps more.
    """
    return width + pulse.bound(width)


def larger(first: bisect.Bracket, second: bisect.Bracket) -> bisect.Bracket:
    """The bracket with the longer passing end, the first on a tie."""
    return second if second.passing > first.passing else first


def pulse_width_table(register: Register, clock_slews: list[float], load: float, rounds: int = 3
                      ) -> tuple[Timing, pulse.Widths]:
    """min_pulse_width of the clock: rise_constraint is the high pulse and fall_constraint the low.

    Each entry is the larger of the functional minimum and the clock's full ramp at its slew, and
    the slews where the two meet join the index. Probes are measured in full.
    """
    counter = itertools.count()
    brackets: dict[tuple[str, float], bisect.Bracket] = {}

    def measure(slews: list[float], expected: list[dict[str, float]] | None = None) -> list[dict[str, float]]:
        values, found = pulse_width_values(register, f"{register.cell}.pulse.{next(counter)}", slews, load)
        brackets.update(found)
        return values

    found = pulse.refine_widths(measure, list(clock_slews), lambda slew: pulse.full_ramp(register.corner, slew),
                                rounds)
    refined = found.refined
    tables = {}
    for quantity in ("rise_constraint", "fall_constraint"):
        pairs = [[brackets[(quantity, c)].passing, brackets[(quantity, c)].failing] for c in refined.index_1]
        tables[quantity] = _table(refined, quantity, "related_pin_transition", "", brackets=pairs)
        tables[quantity].ramp_set = [found.ramp_set(quantity, c) for c in refined.index_1]
        tables[quantity].meets = list(found.meets)
    return Timing(related_pin=register.clock, timing_type="min_pulse_width", tables=tables), found


def period_values(register: Register, name: str, clock_slews: list[float], widths: list[tuple[float, float]],
                  load: float, expected: list[float] | None = None,
                  spread: Callable[[float], float] | None = None) -> list[pulse.Period]:
    """The least period of the clock at each clock slew, searched at the three splits of the written widths.

    widths holds the written high and low pulse widths at each slew, and each period tried is split
    from them as pulse.split_phases gives it and runs as period_points gives it. A clock at the sum
    of the widths has the same phases at every split, so it is run once, and where it captures a 1
    and a 0 it is the period at every split.
    Elsewhere each split that fails there is bisected between that sum and PERIOD_REACH times it,
    unless an expected period is given, from which each search then starts with a bracket of
    spread(period) on each side. A clock at the largest split is then run at every other split, and
    one that fails there is an error.
    """
    if len(widths) != len(clock_slews):
        raise ArcError(f"{name}: {len(widths)} pairs of widths for {len(clock_slews)} clock slews")
    if expected is not None and (spread is None or len(expected) != len(clock_slews)):
        raise ArcError(f"{name}: periods started from expected values need one per slew and a spread")
    register.references_for(clock_slews, load)

    # a clock at the sum of the widths
    sums = [high + low for high, low in widths]
    keys = [(slew, edge) for slew in clock_slews for edge in EDGES]
    at_sum = dict(zip(keys, capture_periods(register, f"{name}.sum", [
        (slew, edge, total, high) for slew, (high, _), total in zip(clock_slews, widths, sums) for edge in EDGES],
        load)))

    # every split and edge that fails at the sum
    searches, guesses = [], []
    for i, (slew, pair, total) in enumerate(zip(clock_slews, widths, sums)):
        for split in pulse.SPLITS:
            for edge in EDGES:
                if not at_sum[(slew, edge)]:
                    searches.append(Search("period", edge, slew, SETTING_SLEW, split=split, widths=pair,
                                           ends=(PERIOD_REACH * total, total)))
                    guesses.append(None if expected is None else expected[i])
    found = []
    if searches:
        if expected is None:
            found = run_searches(register, f"{name}.split", searches, load)
        else:
            found = run_searches(register, f"{name}.split", searches, load, guesses,
                                 [spread(guess) for guess in guesses])
    by_search = {(search.clock_slew, search.split, search.edge): bracket for search, bracket in zip(searches, found)}

    periods = []
    for slew, pair, total in zip(clock_slews, widths, sums):
        values, brackets = {}, {}
        for split in pulse.SPLITS:
            own = [by_search[(slew, split, edge)] for edge in EDGES if (slew, split, edge) in by_search]
            worst = max(own, key=lambda bracket: bracket.passing, default=None)
            values[split] = total if worst is None else worst.passing
            brackets[split] = worst
        periods.append(pulse.Period(pair, values, brackets))
    confirm_period(register, f"{name}.largest", clock_slews, periods, by_search, load)
    return periods


def confirm_period(register: Register, name: str, clock_slews: list[float], periods: list[pulse.Period],
                   by_search: dict[tuple[float, str, str], bisect.Bracket], load: float) -> None:
    """Runs a clock at the largest split of each slew at every split and edge not yet run at that period.

    A split that passed at a shorter period is not taken to pass at a longer one, because the written
    period must work at every split.
    """
    runs = []
    for slew, period in zip(clock_slews, periods):
        for split in pulse.SPLITS:
            for edge in EDGES:
                bracket = by_search.get((slew, split, edge))
                passed = period.value == sum(period.widths) if bracket is None else bracket.passing == period.value
                if not passed:
                    runs.append((slew, period, split, edge))
    outcomes = capture_periods(register, name, [
        (slew, edge, period.value, pulse.split_phases(split, period.value, *period.widths)[0])
        for slew, period, split, edge in runs], load)
    failed = [(slew, period, split, edge) for (slew, period, split, edge), passed in zip(runs, outcomes)
              if not passed]
    if failed:
        slew, period, split, edge = failed[0]
        new = "a 1" if edge == "rise" else "a 0"
        raise ArcError(f"{name}: a clock of {period.value:.6g} s at {slew:.4g} s, the period of the split "
                       f"{period.split}, does not capture {new} at the split {split}, which passed at "
                       f"{period.values[split]:.6g} s")


def period_works(register: Register, name: str, runs: list[tuple[float, float, tuple[float, float]]],
                 load: float) -> list[bool]:
    """Whether a clock of each (slew, period, written widths) captures a 1 and a 0 at all three splits."""
    register.references_for([slew for slew, _, _ in runs], load)
    outcomes = capture_periods(register, name, [
        (slew, edge, period, pulse.split_phases(split, period, *pair)[0])
        for slew, period, pair in runs for split in pulse.SPLITS for edge in EDGES], load)
    size = len(pulse.SPLITS) * len(EDGES)
    return [all(outcomes[i * size:(i + 1) * size]) for i in range(len(runs))]


def period_points(register: Register, edge: str, clock_slew: float, period: float, high: float,
                  load: float) -> list[dict]:
    """The capture runs of a clock of this period and high phase.

    The period test runs the clock with a whole period before the test edge. A clock that was
    stopped high or low and starts again at this period gives the two others, the high pulse after
    a low phase of the period and the low pulse after a high phase of it, each with the phase
    before held long.
    """
    low = period - high
    return [register.capture_point("period", edge, clock_slew, SETTING_SLEW, period, load, high),
            register.capture_point("pulse_high", edge, clock_slew, SETTING_SLEW, high, load, low),
            register.capture_point("pulse_low", edge, clock_slew, SETTING_SLEW, low, load, high)]


def capture_periods(register: Register, name: str, clocks: list[tuple[float, str, float, float]],
                    load: float) -> list[bool]:
    """Whether each (clock slew, edge, period, high phase) captures in all its runs, in one job."""
    groups = [period_points(register, edge, slew, period, high, load) for slew, edge, period, high in clocks]
    if not groups:
        return []
    outcomes = iter(register.capture(name, [spec for group in groups for spec in group]))
    return [all([next(outcomes) for _ in group]) for group in groups]


def period_table(register: Register, widths: Timing, load: float, rounds: int = 3
                 ) -> tuple[Timing, pulse.Widths, dict[float, pulse.Period]]:
    """minimum_period of the clock, searched at each slew of its min_pulse_width group and refined by slew.

    The written widths at a slew off the pulse-width index are interpolated, as STA looks them up.
    A probe passes where its interpolation plus the bound works at every split and its
    interpolation minus the bound fails at one or more, and one whose shorter side lies at or
    below the sum of the widths needs only the first.
    """
    high_table, low_table = widths.tables["rise_constraint"], widths.tables["fall_constraint"]
    counter = itertools.count()
    periods: dict[float, pulse.Period] = {}

    def written(slew: float) -> tuple[float, float]:
        return (table.interpolate(high_table.index_1, [], high_table.values, slew),
                table.interpolate(low_table.index_1, [], low_table.values, slew))

    def measure(slews: list[float], expected: list[dict[str, float]] | None = None) -> list[dict[str, float]]:
        guesses = None if expected is None else [entry["rise_constraint"] for entry in expected]
        found = period_values(register, f"{register.cell}.period.{next(counter)}", slews,
                              [written(slew) for slew in slews], load, guesses,
                              None if expected is None else pulse.bound)
        periods.update(zip(slews, found))
        return [{"rise_constraint": period.value, "fall_constraint": period.value} for period in found]

    def check(runs: list[tuple[float, str, float]]) -> list[bool]:
        # both tables hold the period, so each (slew, period) is run once
        unique = list(dict.fromkeys((slew, value) for slew, _, value in runs))
        outcomes = period_works(register, f"{register.cell}.period.check.{next(counter)}",
                                [(slew, value, written(slew)) for slew, value in unique], load)
        verdict = dict(zip(unique, outcomes))
        return [verdict[(slew, value)] for slew, _, value in runs]

    found = pulse.refine_widths(measure, list(high_table.index_1), lambda slew: sum(written(slew)),
                                rounds, check)
    refined = found.refined
    tables = {}
    for quantity in ("rise_constraint", "fall_constraint"):
        entries = [periods[slew] for slew in refined.index_1]
        pairs = [[entry.value, None if entry.set_by_widths else entry.brackets[entry.split].failing]
                 for entry in entries]
        tables[quantity] = _table(refined, quantity, "related_pin_transition", "", brackets=pairs)
        tables[quantity].ramp_set = [entry.set_by_widths for entry in entries]
        tables[quantity].splits = [entry.split for entry in entries]
    # rise_constraint and fall_constraint both hold the period, which OpenSTA looks up at the clock's slew
    timing = Timing(related_pin=register.clock, timing_type="minimum_period", tables=tables)
    return timing, found, periods


# cells

@dataclass
class CellSpec:
    """A kit cell as ugram characterises it: its logic and which pins are which."""

    name: str
    inputs: list[str]
    outputs: dict[str, str]
    clock: str | None = None
    next_state: str | None = None
    enable: str | None = None


CELLS = {
    "mux2_1": CellSpec("mux2_1", ["A0", "A1", "S"], {"X": "(A0&!S) | (A1&S)"}),
    "dfxtp_1": CellSpec("dfxtp_1", ["CLK", "D"], {"Q": "IQ"}, clock="CLK", next_state="D"),
    "nor3_1": CellSpec("nor3_1", ["A", "B", "C"], {"Y": "!A&!B&!C"}),
    "nand2_1": CellSpec("nand2_1", ["A", "B"], {"Y": "!A | !B"}),
    "inv_1": CellSpec("inv_1", ["A"], {"Y": "!A"}),
    "clkbuf_4": CellSpec("clkbuf_4", ["A"], {"X": "A"}),
    "clkbuf_8": CellSpec("clkbuf_8", ["A"], {"X": "A"}),
    "clkinv_8": CellSpec("clkinv_8", ["A"], {"Y": "!A"}),
    "ebufn_2": CellSpec("ebufn_2", ["A", "TE_B"], {"Z": "A"}, enable="TE_B"),
}

# the fourth of the kit's seven slews for pin capacitance, and the fourth load of the output for constraints
CAPACITANCE_SLEW_INDEX = 3
CONSTRAINT_LOAD_INDEX = 3


def characterise(corner: Corner, name: str, rounds: int = 3) -> "Cell":
    from ugram.results import Cell, Pin

    spec = CELLS.get(name)
    if spec is None:
        raise ArcError(f"ugram has no description of cell {name}; known cells: {sorted(CELLS)}")
    before = dict(ngspice.TOTALS)
    kit = corner.kit
    full = kit.full_name(name)
    output = next(iter(spec.outputs))
    slews, loads = kit.table_index(corner.liberty_corner, full, output)
    seconds = liberty.time_scale(corner.liberty["time_unit"])
    farads = liberty.capacitance_scale(corner.liberty["capacitive_load_unit"])
    slews = [slew * seconds for slew in slews]
    loads = [load * farads for load in loads]
    pins: list[Pin] = []
    notes = []

    if spec.enable is not None:
        data_inputs = [pin for pin in spec.inputs if pin != spec.enable]
        if len(data_inputs) != 1:
            raise ArcError(f"{full}: a three-state driver needs one data input, not {data_inputs}")
        output_pin = Pin(name=output, direction="output", function=spec.outputs[output], three_state=spec.enable,
                         max_capacitance=max(loads))
        result = combinational_arc(corner, full, data_inputs[0], output, spec.outputs[output], data_inputs,
                                   slews, loads, rounds, fixed={spec.enable: 0})
        output_pin.timing.extend(result.timings)
        driver = ThreeState(corner, full, enable=spec.enable, data=data_inputs[0], output=output)
        timing, _, per_farad = three_state_enable_table(driver, slews, loads, rounds)
        output_pin.timing.append(timing)
        notes.append(f"{spec.enable} to {output} enable: runs settle {per_farad * 1e-15 / 1e-12:.1f} ps per fF")
        timing, _ = three_state_disable_table(driver, slews, loads, rounds)
        output_pin.timing.append(timing)

        # the output with the driver off, the largest over the data states
        entries = pin_capacitance(corner, full, output, [spec.enable, data_inputs[0]], [], loads[0],
                                  [slews[CAPACITANCE_SLEW_INDEX]],
                                  states=[{spec.enable: 1, data_inputs[0]: level} for level in (0, 1)])
        set_capacitance(output_pin, entries)
        others = spec.inputs
    elif spec.clock is None:
        output_pin = Pin(name=output, direction="output", function=spec.outputs[output], max_capacitance=max(loads))
        for pin in spec.inputs:
            result = combinational_arc(corner, full, pin, output, spec.outputs[output], spec.inputs,
                                       slews, loads, rounds)
            output_pin.timing.extend(result.timings)
            notes.append(f"{pin} to {output}: runs settle {result.settle_per_farad * 1e-15 / 1e-12:.1f} ps per fF "
                         f"of load, from a run at {max(loads) / 1e-15:.1f} fF")
        others = spec.inputs
    else:
        register = Register(corner, full, clock=spec.clock, data=spec.next_state, output=output)
        output_pin = Pin(name=output, direction="output", function="IQ", max_capacitance=max(loads))
        timing, _ = clock_to_output_table(register, slews, loads, rounds)
        output_pin.timing.append(timing)
        load = loads[CONSTRAINT_LOAD_INDEX]
        data_pin = Pin(name=spec.next_state, direction="input", max_transition=max(slews))
        for test in ("setup", "hold"):
            timing, _ = constraint_table(register, test, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, load, rounds)
            data_pin.timing.append(timing)
        clock_pin = Pin(name=spec.clock, direction="input", clock=True, max_transition=max(slews))
        widths, _ = pulse_width_table(register, CONSTRAINT_SLEWS, load, rounds)
        period, _, _ = period_table(register, widths, load, rounds)
        clock_pin.timing += [widths, period]
        pins += [clock_pin, data_pin]
        others = spec.inputs

    # pin capacitance, the largest over the states of the other inputs
    capacitance_slew = slews[CAPACITANCE_SLEW_INDEX]
    by_name = {pin.name: pin for pin in pins}
    for pin_name in spec.inputs:
        pin = by_name.get(pin_name)
        if pin is None:
            pin = Pin(name=pin_name, direction="input", max_transition=max(slews))
            pins.append(pin)
            by_name[pin_name] = pin
        sides = [other for other in others if other != pin_name]
        entries = pin_capacitance(corner, full, pin_name, sides, [output], loads[0], [capacitance_slew])
        set_capacitance(pin, entries)

    spent = {key: ngspice.TOTALS[key] - before[key] for key in before}
    notes.append(f"{spent['points']} points in {spent['jobs']} jobs and {spent['runs']} ngspice runs; "
                 f"{spent['retries']} points ran again at half the step after 'timestep too small'"
                 f"{ngspice.reused(spent)}")

    order = {pin: index for index, pin in enumerate(spec.inputs)}
    pins.sort(key=lambda pin: order.get(pin.name, -1))
    pins.append(output_pin)
    return Cell(name=full, area=kit.cell_area(full), pins=pins,
                ff={"clocked_on": spec.clock, "next_state": spec.next_state} if spec.clock else None,
                notes=notes)
