"""The macro's output deck: the DOUT register, its driver and the clock path of the slice, and its benches."""

from __future__ import annotations

import dataclasses
import itertools
from pathlib import Path

from ugram import arcs, macro
from ugram.kit import Kit, KitError
from ugram.macro import Instance, MacroError

VARIANTS = ("hd",)

PORTS = ("CLK", "D", "OE_B", "DOUT", "VPWR", "VGND")

# slice nets that are ports of the deck
PORT_NETS = {"CLK": "CLK", "selected": "D", "OE_B": "OE_B", "DOUT[0]": "DOUT"}
OUTPUT_NET = "DOUT[0]"

CLOCK_NETS = ("clki", "pre_b")

# the deck stands for the slice in a read of this address, with DIN[0] and WE low
READ_ADDRESS = 0

# a level counts as a rail within this share of the supply
RAIL = 0.01

# the net of the DOUT register's output, which drives ebufn_2 A
DRIVER_INPUT = "dout_q"

# CLK to DOUT passes clkbuf_4 and ebufn_2 besides the register, so its runs settle this much longer
SETTLE_EXTRA = 1e-9


def deck_name(variant: str) -> str:
    return f"ugram_output_{variant}"


def read_inputs() -> dict[str, int]:
    """Levels of the slice inputs other than CLK and OE_B in a read of READ_ADDRESS."""
    levels = {f"ADDR[{bit}]": READ_ADDRESS >> bit & 1 for bit in range(4)}
    levels.update({"DIN[0]": 0, "WE": 0})
    return levels


def settled(function: str, inputs: dict[str, int | None]) -> int | None:
    """Value of a function whose unknown inputs (None) may take either level, or None where they matter."""
    unknown = [name for name, level in inputs.items() if level is None]
    values = set()
    for levels in itertools.product((0, 1), repeat=len(unknown)):
        values.add(arcs.evaluate(function, {**inputs, **dict(zip(unknown, levels))}))
    return values.pop() if len(values) == 1 else None


def read_levels() -> dict[str, int]:
    """Level of every slice net that holds still around the clock edges of a read of READ_ADDRESS.

    The registers hold what the inputs give them, and the bit lines stand at VPWR, where precharge
    leaves them. Nets that follow CLK or the stored data have no level.
    """
    levels: dict[str, int] = read_inputs()
    levels.update({f"{side}_{column}": 1 for side in ("bl", "blb") for column in range(macro.COLUMNS)})
    instances = macro.periphery()
    while True:
        found = {}
        for instance in instances:
            spec = arcs.CELLS[instance.cell]
            if spec.enable is not None:
                continue
            for output, function in spec.outputs.items():
                net = instance.pins[output]
                if net in levels:
                    continue
                if spec.clock is not None:
                    value = levels.get(instance.pins[spec.next_state])
                else:
                    value = settled(function, {pin: levels.get(instance.pins[pin]) for pin in spec.inputs})
                if value is not None:
                    found[net] = value
        if not found:
            return levels
        levels.update(found)


def _nets(instance: Instance, kind: str) -> set[str]:
    spec = arcs.CELLS.get(instance.cell)
    if spec is None:
        raise MacroError(f"{instance.name}: ugram has no description of kit cell {instance.cell}")
    pins = spec.inputs if kind == "inputs" else list(spec.outputs)
    return {instance.pins[pin] for pin in pins}


def select(loads: bool = True) -> tuple[list[Instance], list[Instance]]:
    """The slice's kit cells in the deck: the clock path and output, and the cells that load their outputs.

    The first list holds every cell with an input on CLKI or PRE_B, the cells that drive those nets and
    the output driver. Where loads is set, the second holds every other cell with an input on a net
    that a cell of the first list drives.
    """
    periphery = macro.periphery()
    clock = set(CLOCK_NETS)
    core = [instance for instance in periphery
            if _nets(instance, "inputs") & clock or _nets(instance, "outputs") & (clock | {OUTPUT_NET})]
    if not loads:
        return core, []
    driven = set().union(*(_nets(instance, "outputs") for instance in core))
    extra = [instance for instance in periphery
             if instance not in core and _nets(instance, "inputs") & driven]
    return core, extra


def array_instances(nets: set[str]) -> list[tuple[str, list[str], str]]:
    """Instances of the slice's array (name, nodes, subcircuit) with a node on one of the nets."""
    found = []
    for line in macro.array():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name, nodes, subckt = words[0], words[1:-1], words[-1]
        if set(nodes) & nets:
            found.append((name, nodes, subckt))
    return found


def assemble(kit: Kit, title: str, ports: tuple[str, ...], port_nets: dict[str, str],
             groups: list[tuple[str, list[Instance], bool]], array_nets: set[str], levels: dict[str, int],
             heading: list[str]) -> str:
    """A self-contained deck of some of the slice's cells, with the kit and project subcircuits it uses.

    Each group is (label, instances, is_load). A load keeps its own outputs open. Slice nets in
    port_nets become the ports of the subcircuit, and every net that no cell of the deck drives is
    tied to the rail of its level.
    """
    try:
        cells_text = (macro.DECKS / macro.CELLS).read_text()
    except OSError as error:
        raise MacroError(f"cannot read {macro.DECKS / macro.CELLS}: {error}") from error
    project = macro.project_subckts(cells_text)

    outputs = set().union(*(_nets(instance, "outputs") for _, instances, is_load in groups if not is_load
                            for instance in instances))
    driven = set(port_nets) | outputs
    arrays = array_instances(array_nets)
    ties: dict[str, str] = {}

    def connect(where: str, net: str) -> str:
        if net in port_nets:
            return port_nets[net]
        if net in ("VPWR", "VGND") or net in driven:
            return net
        if net not in levels:
            raise MacroError(f"{where} is on {net}, which has no driver in the deck and no level in a read "
                             f"of address {READ_ADDRESS}")
        ties[net] = "VPWR" if levels[net] else "VGND"
        return ties[net]

    body: list[str] = []
    used: list[str] = []
    for group, instances, is_load in groups:
        if instances:
            body.append(f"* {group}")
        for instance in instances:
            full = kit.full_name(instance.cell)
            try:
                kit_ports = kit.subckt_ports(full)
            except KitError as error:
                raise MacroError(f"kit cell {full} of {instance.name}: {error}") from error
            expected = set(instance.pins) | set(macro.SUPPLIES)
            if set(kit_ports) != expected:
                raise MacroError(f"kit cell {full} has ports {' '.join(kit_ports)}, but the deck connects "
                                 f"{' '.join(sorted(expected))}")
            own = arcs.CELLS[instance.cell].outputs
            nodes = []
            for port in kit_ports:
                if port in macro.SUPPLIES:
                    nodes.append(macro.SUPPLIES[port])
                elif is_load and port in own:
                    nodes.append(f"{instance.name}_{port.lower()}")
                elif port in own:
                    nodes.append(port_nets.get(instance.pins[port], instance.pins[port]))
                else:
                    nodes.append(connect(f"{instance.name}.{port}", instance.pins[port]))
            body.append(f"{instance.name} {' '.join(nodes)} {full}")
            if full not in used:
                used.append(full)

    body.append("* array cells on those nets, with the bit lines at VPWR")
    subckts = []
    for name, nodes, subckt in arrays:
        if subckt not in project:
            raise MacroError(f"{name} is an instance of {subckt}, which {macro.CELLS} does not define")
        body.append(f"{name} {' '.join(connect(f'{name} node {index + 1}', net) for index, net in enumerate(nodes))} "
                    f"{subckt}")
        if subckt not in subckts:
            subckts.append(subckt)
    macro.check_bins(kit, {name: project[name] for name in subckts})

    lines = [f"* {line}" for line in heading]
    lines.append(f"* nets without a driver in the deck are tied to their levels in a read of address {READ_ADDRESS}")
    for rail in ("VGND", "VPWR"):
        lines.append(f"* to {rail}: {' '.join(sorted(net for net, tied in ties.items() if tied == rail))}")
    lines.append("")
    for full in used:
        lines.append(kit.subckt_text(full).rstrip("\n"))
        lines.append("")
    for name in subckts:
        lines.append(project[name])
        lines.append("")
    lines.append(f".subckt {title} {' '.join(ports)}")
    lines += body
    lines.append(f".ends {title}")
    return "\n".join(lines) + "\n"


def deck_text(kit: Kit, variant: str = "hd", loads: bool = True) -> str:
    """The self-contained output deck of one variant, with the kit and project subcircuits it uses."""
    if variant not in VARIANTS:
        raise MacroError(f"ugram has no output deck for variant {variant!r}; known: {', '.join(VARIANTS)}")
    if kit.library != f"sky130_fd_sc_{variant}":
        raise MacroError(f"the {variant} output deck takes its cells from sky130_fd_sc_{variant}, not {kit.library}")
    core, extra = select(loads)
    outputs = set().union(*(_nets(instance, "outputs") for instance in core))
    array_nets = set(CLOCK_NETS) | (outputs - {OUTPUT_NET} if loads else set())
    title = deck_name(variant)
    heading = [f"{title}: the DOUT register, its driver and the clock path of {macro.slice_name(variant)}",
               f"generated by ugram.output_deck from {kit.spice_netlist()} and decks/{macro.CELLS}; not edited by hand"]
    groups = [("clock path and output", core, False),
              ("loads on their outputs, each with its own outputs open", extra, True)]
    return assemble(kit, title, PORTS, PORT_NETS, groups, array_nets, read_levels(), heading)


def write_deck(kit: Kit, path: Path, variant: str = "hd", loads: bool = True) -> Path:
    text = deck_text(kit, variant, loads)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# benches on the deck

_jobs = itertools.count()


def deck_corner(corner: arcs.Corner, deck_path: Path, variant: str = "hd") -> arcs.Corner:
    """The corner with the deck's subcircuit added to the netlists that its benches read."""
    path = Path(deck_path)
    if not path.is_file():
        raise MacroError(f"no output deck at {path}")
    return dataclasses.replace(corner, netlists={**corner.netlists, deck_name(variant): path})


def register(corner: arcs.Corner, deck_path: Path, variant: str = "hd") -> arcs.Register:
    """CLK to DOUT as a register bench, with the driver enabled for the whole run."""
    return arcs.Register(deck_corner(corner, deck_path, variant), deck_name(variant), clock="CLK", data="D",
                         output="DOUT", fixed={"OE_B": 0}, settle_extra=SETTLE_EXTRA)


def driver(corner: arcs.Corner, deck_path: Path, variant: str = "hd") -> arcs.ThreeState:
    """OE_B to DOUT as a three-state bench, whose data reaches ebufn_2 A through the DOUT register."""
    return arcs.ThreeState(deck_corner(corner, deck_path, variant), deck_name(variant), enable="OE_B", data="D",
                           output="DOUT", clock="CLK")


def clock_to_dout(corner: arcs.Corner, deck_path: Path, points: list[tuple[float, float]],
                  step_scale: float = 1.0, variant: str = "hd") -> list[dict[str, float]]:
    """CLK to DOUT on the output deck at each (clock slew, load) point, in seconds.

    Each entry holds cell_rise, cell_fall, rise_transition and fall_transition. step_scale
    multiplies the corner's own time step.
    """
    scaled = dataclasses.replace(corner, step_scale=corner.step_scale * step_scale)
    bench = register(scaled, deck_path, variant)
    results = bench.clock_to_output(f"{deck_name(variant)}.clock_to_dout.{next(_jobs)}", points)
    return [{key: values[key] for key in arcs.DELAY_TABLES} for values in results]


def dout_capacitance(corner: arcs.Corner, deck_path: Path, slew: float, load: float,
                     variant: str = "hd") -> list[dict]:
    """DOUT with the driver off, with the DOUT register holding 0 and then 1."""
    bench_corner = deck_corner(corner, deck_path, variant)
    probe = ("driver_input", f"x0.{DRIVER_INPUT}")
    entries = arcs.pin_capacitance(bench_corner, deck_name(variant), "DOUT", ["OE_B", "D"], [], load, [slew],
                                   states=[{"OE_B": 1, "D": level} for level in (0, 1)],
                                   name=f"{deck_name(variant)}.DOUT.capacitance.{next(_jobs)}", clock="CLK",
                                   probes=[probe])
    for entry in entries:
        check_rail(corner, entry["probes"]["driver_input"], entry["state"]["D"],
                   f"{deck_name(variant)} DOUT capacitance with D at {entry['state']['D']}: ebufn_2 A")
    return entries


def check_rail(corner: arcs.Corner, value: float, level: int, where: str) -> None:
    """A node that a register sets must stand at the rail of its level."""
    if level not in (0, 1):
        raise MacroError(f"{where}: a logic level is 0 or 1, not {level!r}")
    if not isinstance(value, float) or abs(value - level * corner.vdd) > RAIL * corner.vdd:
        raise MacroError(f"{where} is at {value!r} V instead of {level * corner.vdd:.2f} V, so the register "
                         f"did not take the data")
