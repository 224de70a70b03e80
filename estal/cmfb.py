import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from estal import measure
from estal.runs import BenchError

# LOOP NAMES
# A loop is named after its load's node and the channel of the cell that holds the load.
NODES = {"xl1": "node1", "xl2": "node2", "xl3": "node3", "xl4": "node4", "xl5": "node5", "xl6": "node6",
         "xla": "vco_a", "xlb": "vco_b"}
CHANNELS = {"xint1i": "_i", "xint1q": "_q", "xleapi": "_i", "xleapq": "_q", "xvco": ""}
OPEN = "_open"  # suffix of a copy whose loads' sense inputs sit on nets of their own
# every load of the IP: nodes 1 to 6 of both channels and the VCO's two nodes
IP_LOOPS = {f"node{node}_{channel}" for node in range(1, 7) for channel in "iq"} | {"vco_a", "vco_b"}

# LOOP BREAKS
# Each loop is broken between its node and its load's sense inputs and read by Middlebrook's double
# injection: a voltage source in series, then a current into the break. An L-C break, which drives the
# sense inputs alone, left the node without their gates and read VCO node B 0.6 deg high at ff_cold.
SWEEP = "dec 20 10 1g"
# largest phase of the loop gain at the sweep's start, which is 0 deg for negative feedback
LOW_PHASE_LIMIT = 45.0


@dataclass
class Cell:
    name: str
    ports: list
    lines: list


@dataclass
class Loop:
    name: str
    node: tuple   # the node's two nets, named as at the top level
    sense: tuple  # the load's two sense inputs


def _names(line):
    """Names on a netlist line without its parameters and comment: instance, nets, cell or model."""
    return [item for item in line.split(";")[0].split() if "=" not in item]


def placed(deck, marker):
    """The deck's instances whose cell is named with marker at its end, as (instance, nets, cell)."""
    found = []
    for line in deck.splitlines():
        names = _names(line)
        if len(names) >= 3 and names[0].lower().startswith("x") and names[-1].endswith(marker):
            found.append((names[0], names[1:-1], names[-1][:-len(marker)]))
    return found


def cells(text):
    """Every subcircuit of a netlist by name; of two definitions the first is kept, as ngspice does."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if current:
                raise BenchError(f"subcircuit {current.name} has no .ends before {fields[1]}")
            current = Cell(fields[1], [item for item in fields[2:] if "=" not in item], [line])
        elif current:
            current.lines.append(line)
            if fields and fields[0].lower() == ".ends":
                found.setdefault(current.name, current)
                current = None
    if current:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return found


def instances(cell):
    """Name, nets and cell of every subcircuit instance in a cell, kit devices included."""
    found = []
    for line in cell.lines[1:-1]:
        names = _names(line)
        if len(names) >= 2 and names[0].lower().startswith("x"):
            found.append((names[0], names[1:-1], names[-1]))
    return found


def holds_loads(name, library):
    return any(child == "load" or (child in library and holds_loads(child, library))
               for _, _, child in instances(library[name]))


# OPEN COPIES

def _renamed(cell, renames):
    """Lines of a copy of a cell, with the cells in renames replaced by their copies."""
    lines = list(cell.lines)
    for index in (0, len(lines) - 1):
        lines[index] = re.sub(rf"(?<=\s){re.escape(cell.name)}(?=\s|$)", renames[cell.name], lines[index], count=1)
    for index, line in enumerate(lines[1:-1], 1):
        names = _names(line)
        if len(names) >= 2 and names[0].lower().startswith("x") and names[-1] in renames:
            lines[index] = re.sub(rf"(?<=\s){re.escape(names[-1])}(?=\s|$)", renames[names[-1]], line, count=1)
    return lines


def open_schematic(cell, renames):
    """A copy of a schematic cell whose loads sense nets of their own, and each load as
    (instance, node nets, sense nets)."""
    lines = _renamed(cell, renames)
    loads = []
    for index, line in enumerate(lines[1:-1], 1):
        names = _names(line)
        if len(names) < 2 or names[-1] != "load":
            continue
        instance, nets = names[0], names[1:-1]
        if len(nets) < 4 or nets[2:4] != nets[0:2]:
            raise BenchError(f"{instance} in {cell.name} does not sense its own node: {line}")
        sense = (f"{instance}_senp", f"{instance}_senn")
        fields = line.split()
        fields[3:5] = sense
        lines[index] = " ".join(fields)
        loads.append((instance, tuple(nets[0:2]), sense))
    return lines, loads


def open_extracted(cell, renames):
    """A copy of an extracted cell whose loads' sense devices have their gates on nets of their own,
    and each load as (instance path, node nets, sense nets).

    A sense device is the transistor with its drain at vdd and its source on the load's net t1 (the
    positive side) or t2; the extraction names that net after the load's path, e.g. xvco_xla_t1."""
    lines = _renamed(cell, renames)
    gates = {}
    for index, line in enumerate(lines[1:-1], 1):
        names = _names(line)
        if len(names) != 6 or "fet" not in names[5]:
            continue
        drain, gate, source = names[1:4]
        if source == "vdd":
            drain, source = source, drain
        match = re.fullmatch(r"(\w+)_t([12])", source)
        if drain != "vdd" or not match:
            continue
        path, side = match.group(1), "p" if match.group(2) == "1" else "n"
        gates.setdefault(path, {}).setdefault(side, set()).add(gate)
        fields = line.split()
        fields[2] = f"{path}_sen{side}"
        lines[index] = " ".join(fields)
    loads = []
    for path, sides in sorted(gates.items()):
        if set(sides) != {"p", "n"} or any(len(nets) != 1 for nets in sides.values()) or sides["p"] == sides["n"]:
            raise BenchError(f"the sense devices of {path} in {cell.name} are not one pair on one node: {sides}")
        loads.append((path, (*sides["p"], *sides["n"]), (f"{path}_senp", f"{path}_senn")))
    if not loads:
        raise BenchError(f"{cell.name} holds no load's sense devices")
    return lines, loads


def loop_name(path):
    """Name of a load's loop from its instance path, e.g. xchannels.xleapi.xl6 or xcore.xvco_xla."""
    parts = [part for piece in path for part in piece.split("_")]
    if len(parts) < 2 or parts[-1] not in NODES or parts[-2] not in CHANNELS:
        raise BenchError(f"no loop name for the load {'.'.join(path)}")
    return NODES[parts[-1]] + CHANNELS[parts[-2]]


def open_cells(netlist, top):
    """Copies of the cells under the deck's top-level instances, with every load's sense inputs on
    nets of their own, and every load's loop with its nets as the top level names them.

    netlist holds the cells; top lists (instance, nets, cell) of the deck's instances to open. A cell
    that instantiates no load is taken as extracted, and its sense devices are found by their nets.
    Every copy takes its cell's name with OPEN added."""
    library = cells(netlist)
    texts, loops = {}, []

    def walk(path, name, up):
        cell = library[name]
        below = [item for item in instances(cell)
                 if item[2] in library and item[2] != "load" and holds_loads(item[2], library)]
        renames = {name: name + OPEN} | {child: child + OPEN for _, _, child in below}
        opened = open_schematic if holds_loads(name, library) else open_extracted
        lines, loads = opened(cell, renames)
        texts.setdefault(name, "\n".join(lines))

        def top_name(net):
            return up(net) if net in cell.ports else ".".join(path + [net])

        for instance, node, sense in loads:
            loops.append(Loop(loop_name(path + [instance]), tuple(top_name(net) for net in node),
                              tuple(".".join(path + [net]) for net in sense)))
        for instance, nets, child in below:
            mapping = dict(zip(library[child].ports, nets))
            walk(path + [instance], child, lambda net, mapping=mapping: top_name(mapping[net]))

    for instance, nets, name in top:
        if name not in library:
            raise BenchError(f"the netlist holds no cell {name}")
        if len(nets) != len(library[name].ports):
            raise BenchError(f"{instance} gives {len(nets)} nets to {name}, which has {len(library[name].ports)} ports")
        mapping = dict(zip(library[name].ports, nets))
        walk([instance], name, lambda net, mapping=mapping: mapping[net])
    names = [loop.name for loop in loops]
    if len(set(names)) != len(names):
        raise BenchError(f"two loads share a loop name: {names}")
    return "\n\n".join(texts.values()) + "\n", loops


def require(loops, expected=IP_LOOPS):
    """The loops as found, when they are exactly the expected ones; a load missed in the extraction
    would otherwise drop its loop from the worst margin unseen."""
    names = {loop.name for loop in loops}
    if names != expected:
        raise BenchError(f"loops missing: {sorted(expected - names)}; loops not expected: {sorted(names - expected)}")
    return loops


# DECK LINES

def break_lines(loops):
    """Top-level elements of each loop's break, with both injections idle: per side, the voltage
    source from the node to the break, the 0 V source from the break to the sense input, and the
    current source into the break."""
    lines = []
    for loop in loops:
        lines.append(f"* BREAK OF {loop.name.upper()}")
        for side, node, sense in zip("pn", loop.node, loop.sense):
            lines.append(f"vv_{loop.name}_{side} j_{loop.name}_{side} {node} dc 0 ac 0")
            lines.append(f"vx_{loop.name}_{side} j_{loop.name}_{side} {sense} dc 0")
            lines.append(f"ii_{loop.name}_{side} 0 j_{loop.name}_{side} dc 0 ac 0")
    return "\n".join(lines)


def _injection(loop, kind, magnitude):
    return [f"alter @{kind}_{loop.name}_{side}[acmag] = {magnitude}" for side in "pn"]


def analysis_lines(loops):
    """Control lines that read each loop with its two injections in turn: the voltage ratio into
    loop_NAME_v.txt and the current ratio into loop_NAME_i.txt."""
    lines = ["save " + " ".join(f"v({net})" for loop in loops for net in loop.node + loop.sense)
             + " " + " ".join(f"i({kind}_{loop.name}_{side})" for loop in loops for kind in ("vv", "vx")
                              for side in "pn")]
    for loop in loops:
        name = loop.name
        voltage = (f"-(v({loop.node[0]}) + v({loop.node[1]})) / (v({loop.sense[0]}) + v({loop.sense[1]}))")
        current = f"(i(vv_{name}_p) + i(vv_{name}_n)) / (i(vx_{name}_p) + i(vx_{name}_n))"
        lines += [f"* LOOP {name.upper()}", *_injection(loop, "vv", 1), f"ac {SWEEP}", f"let ratio = {voltage}",
                  "let ratio_re = real(ratio)", "let ratio_im = imag(ratio)",
                  f"wrdata loop_{name}_v.txt ratio_re ratio_im", *_injection(loop, "vv", 0),
                  *_injection(loop, "ii", 1), f"ac {SWEEP}", f"let ratio = {current}",
                  "let ratio_re = real(ratio)", "let ratio_im = imag(ratio)",
                  f"wrdata loop_{name}_i.txt ratio_re ratio_im", *_injection(loop, "ii", 0)]
    return "\n".join("  " + line for line in lines)


def nodesets(text):
    """.nodeset lines for every node voltage that ngspice's print all gave as "name = value"."""
    lines = []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or "#" in name or "(" in name:
            continue
        try:
            volts = float(value)
        except ValueError as error:
            raise BenchError(f"unreadable operating point line: {line}") from error
        lines.append(f".nodeset v({name})={volts:.12g}")
    if not lines:
        raise BenchError("the operating point holds no node voltages")
    return "\n".join(lines) + "\n"


# MARGINS

def double_injection(voltage, current):
    """Loop gain from the ratios of Middlebrook's voltage and current injections."""
    voltage, current = np.asarray(voltage, dtype=complex), np.asarray(current, dtype=complex)
    return (voltage * current - 1) / (voltage + current + 2)


def margin(freq, gain):
    """Unity-gain frequency and phase margin of a common-mode loop's gain, which is real and above
    one at the sweep's start for negative feedback."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size < 2 or not np.all(np.isfinite(gain)):
        raise measure.MeasureError("the loop gain must hold finite values")
    low = np.degrees(np.angle(gain[0]))
    if abs(gain[0]) <= 1 or abs(low) > LOW_PHASE_LIMIT:
        raise measure.MeasureError(f"the loop gain starts at {abs(gain[0]):.3g} and {low:.1f} deg, "
                                   f"not above one near 0 deg as negative feedback")
    return measure.loop_margin(freq, gain)


def _ratio(folder, name):
    table = measure.read_table(Path(folder) / name)
    missing = [column for column in ("frequency", "ratio_re", "ratio_im") if column not in table]
    if missing:
        raise measure.MeasureError(f"{name} lacks {', '.join(missing)}")
    return table["frequency"], table["ratio_re"] + 1j * table["ratio_im"]


def margins(folder, names):
    """Unity-gain frequency and phase margin of each loop from its files loop_NAME_v.txt and
    loop_NAME_i.txt."""
    found = {}
    for name in names:
        freq, voltage = _ratio(folder, f"loop_{name}_v.txt")
        freq_current, current = _ratio(folder, f"loop_{name}_i.txt")
        if freq.size != freq_current.size or not np.allclose(freq, freq_current, rtol=1e-9):
            raise measure.MeasureError(f"the two injections of {name} are not on the same frequencies")
        found[name] = margin(freq, double_injection(voltage, current))
    if not found:
        raise measure.MeasureError("no loops to read")
    return found
