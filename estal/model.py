import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from estal import figures, ladder, measure

F_REF = figures.F_REF
OMEGA_REF = 2 * math.pi * F_REF
BOLTZMANN = 1.380649e-23
# the tuned bench's tones, so that model and transistors share its cutoff
TONES = figures.TUNED_TONES[:-1]
F_STOP = figures.TUNED_TONES[-1]
HD3_FREQUENCY = 2e6
HD3_INPUT = 0.1  # peak of 200 mVppd differential
NOISE_BAND = (100e3, 10e6)
CUTOFF_WINDOW = (9.5e6, 10.5e6)
IQ_FREQUENCIES = np.linspace(1e6, 8e6, 29)
IQ_POINTS = (5e6, 8e6)
THREE_SIGMA_SHARE = 99.73  # percent of a normal distribution within 3 sigma of its mean

# MIXER-LIKE SOURCE, EACH SIDE
SOURCE_R = 1e3
SOURCE_C = 1e-12

# The load's two Miller capacitors do not scale with k, so they are the fixed part of a node. Their side
# is the load's parameter miller, which the unit cells of the block runs leave at this default.
MILLER_SIDE = ladder.MILLER_SIDE
CELL_POSITIONS = {"gm": 9, "load": 12}  # subcircuit name after the instance name and its nets
KICK_SIDE = 4.0

NODES = ["n1", "n2", "n3", "n4", "n5", "n6"]
CHANNELS = 2
VCO_NODES = ["a", "b"]

BLOCK_COLUMNS = [
    "vtune", "gm_us", "gm_k08_us", "gm_k125_us", "gm_re_us", "gm_im_us", "g_node_us", "g_gm_out_us", "c_node_ff",
    "c_gm_out_ff", "c_gm_in_ff", "c_regulator_ff", "c_slicer_ff", "c_sense_ff", "c_mim10_ff", "c_mim20_ff",
    "df_40m", "df_80m", "df_120m", "df_160m", "h3_40m_ua", "h3_80m_ua", "h3_120m_ua", "h3_160m_ua",
    "gm_noise_100k", "gm_noise_1m", "gm_noise_10m", "load_noise_100k", "load_noise_1m", "load_noise_10m"]
NOISE_POINTS = np.array([100e3, 1e6, 10e6])
HARMONIC_AMPLITUDES = np.array([0.04, 0.08, 0.12, 0.16])
MISMATCH_KEYS = ["sigma_gm", "sigma_mim10", "instances"]


class ModelError(ValueError):
    pass


# NETLISTS

@dataclass
class Netlist:
    gm: list = field(default_factory=list)     # (name, input node, output node, sign, k)
    loads: dict = field(default_factory=dict)  # node: k
    millers: dict = field(default_factory=dict)  # node: side of its load's Miller capacitors
    mims: dict = field(default_factory=dict)   # node: list of sides


def node_name(net):
    """Node of a net of a differential pair: n1p -> n1, outp -> n6, inp -> in, bp -> b."""
    base = net.split(".")[-1]
    if base[-1] not in "pn":
        raise ModelError(f"net {net} is not one side of a pair")
    base = base[:-1]
    return {"out": "n6", "in": "in"}.get(base, base)


def _side(net):
    return 1 if net.split(".")[-1].endswith("p") else -1


def parse_cells(text, netlist=None, rename=None):
    """gm, load and MIM instances of the subcircuits in text, by node."""
    netlist = netlist or Netlist()
    rename = rename or {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.":
            continue
        fields = line.split()
        kind = fields[0].lower()
        params = dict(re.findall(r"(\w+)=([^\s]+)", line))
        names = [item for item in fields if "=" not in item]
        if kind.startswith("x") and names[-1] in CELL_POSITIONS and len(names) - 1 != CELL_POSITIONS[names[-1]]:
            raise ModelError(f"{names[-1]} instance with {len(names) - 2} nets: {line}")
        try:
            if len(fields) >= 10 and fields[9] == "gm" and kind.startswith("x"):
                source, target = node_name(fields[1]), node_name(fields[3])
                sign = _side(fields[1]) * _side(fields[3])
                netlist.gm.append((fields[0], rename.get(source, source), rename.get(target, target), sign,
                                   float(params.get("k", 1))))
            elif len(fields) >= 13 and fields[12] == "load" and kind.startswith("x"):
                node = rename.get(node_name(fields[1]), node_name(fields[1]))
                netlist.loads[node] = float(params.get("k", 1))
                netlist.millers[node] = float(params.get("miller", MILLER_SIDE))
            elif len(fields) >= 4 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
                # kick and Miller capacitors join a node to another net, not the two sides of a node
                if fields[1][-1] not in "pn" or fields[2][-1] not in "pn":
                    continue
                node = node_name(fields[1])
                if node != node_name(fields[2]):
                    raise ModelError(f"{fields[0]} joins two nodes")
                side = float(params["w"])
                if abs(float(params["l"]) - side) > 1e-9:
                    raise ModelError(f"{fields[0]} is not square")
                netlist.mims.setdefault(rename.get(node, node), []).append(side)
        except (KeyError, ValueError) as error:
            raise ModelError(f"unreadable instance line: {line}") from error
    return netlist


def channel_count(core):
    """Integrators 1 that the core instantiates, one a channel."""
    count = 0
    for line in core.splitlines():
        fields = [item for item in line.split(";")[0].split() if "=" not in item]
        if fields and fields[0].lower().startswith("x") and fields[-1] == "int1":
            count += 1
    return count


def read_cells(root):
    """One channel of the filter (integrator 1 and leapfrog) and the VCO, as drawn in the schematics."""
    root = Path(root)
    try:
        core = (root / "cells" / "core.spice").read_text()
        first = (root / "cells" / "int1.spice").read_text()
        leapfrog = (root / "cells" / "leapfrog.spice").read_text()
        vco = (root / "cells" / "vco.spice").read_text()
    except OSError as error:
        raise ModelError(f"cannot read the cells: {error}") from error
    if channel_count(core) != CHANNELS:
        raise ModelError(f"the core holds {channel_count(core)} integrators 1, not {CHANNELS}")
    filter_cells = parse_cells(leapfrog, parse_cells(first))
    vco_cells = parse_cells(vco, rename={"n6": "a"})
    check_cells(filter_cells, NODES, inputs=["in"])
    check_cells(vco_cells, VCO_NODES)
    return filter_cells, vco_cells


def check_cells(netlist, nodes, inputs=()):
    for name, source, target, _, _ in netlist.gm:
        if source not in list(nodes) + list(inputs) or target not in nodes:
            raise ModelError(f"{name} joins {source} to {target}, outside the nodes {nodes}")
    for node in nodes:
        if node not in netlist.loads or node not in netlist.mims:
            raise ModelError(f"node {node} has no load or no MIM")


# BLOCK PARAMETERS

def read_blocks(path):
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    missing = [name for name in BLOCK_COLUMNS if name not in table]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    if table["vtune"].size < 4:
        raise ModelError(f"{path} has {table['vtune'].size} tuning points, needs 4")
    return table


def read_mismatch(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError(line)
            values[name.strip()] = float(value)
        except ValueError as error:
            raise ModelError(f"unreadable line in {path}: {line}") from error
    missing = [key for key in MISMATCH_KEYS if key not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    if values["sigma_gm"] < 0 or values["sigma_mim10"] < 0 or values["instances"] < 8:
        raise ModelError(f"{path} holds a negative sigma or too few instances")
    return values


def harmonics(vd, idiff, amplitudes=HARMONIC_AMPLITUDES):
    """First harmonic over the small-signal Gm, and third-harmonic current, A, of a sine of each peak
    amplitude into a gm whose characteristic is idiff(vd)."""
    vd, idiff = np.asarray(vd, float), np.asarray(idiff, float)
    if vd.size < 9 or vd.size != idiff.size or np.any(np.diff(vd) <= 0):
        raise ModelError("the gm's sweep is too short, unequal or not increasing")
    if vd[0] > -max(amplitudes) or vd[-1] < max(amplitudes):
        raise ModelError(f"the gm's sweep {vd[0]}..{vd[-1]} V does not cover {max(amplitudes)} V")
    curve = interpolate.CubicSpline(vd, idiff)
    slope = float(curve(0.0, 1))
    if not slope > 0:
        raise ModelError("the gm's sweep does not rise through zero")
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    first, third = [], []
    for amplitude in amplitudes:
        current = curve(amplitude * np.cos(phase))
        first.append(2 * np.mean(current * np.cos(phase)) / amplitude / slope)
        third.append(2 * np.mean(current * np.cos(3 * phase)))
    return np.array(first), np.array(third)


def noise_terms(density):
    """White and flicker parts of a current density, A2/Hz and A2, from its values at NOISE_POINTS."""
    power = np.asarray(density, float) ** 2
    if np.all(power == 0):
        return 0.0, 0.0
    if np.any(power <= 0) or power.size != NOISE_POINTS.size:
        raise ModelError(f"noise densities {density} are not {NOISE_POINTS.size} positive values")
    basis = np.stack([np.ones(3), 1 / NOISE_POINTS], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(basis / power[:, None], np.ones(3), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


@dataclass
class Unit:
    """Unit cells at one tuning voltage, SI units."""
    gm: float
    delay: float       # excess phase of the gm as a delay
    g_gm_out: float
    g_load: float
    c_gm_out: float
    c_load: float      # the load's part that scales with k
    c_fixed: float     # Miller capacitors
    c_gm_in: float
    c_regulator: float
    c_slicer: float
    c_sense: float
    mim_area: float    # F/um2
    mim_grow: float    # um added to each side
    first: tuple       # large-signal Gm over small-signal Gm at HARMONIC_AMPLITUDES
    third: tuple       # third-harmonic current at HARMONIC_AMPLITUDES, A
    gm_noise: tuple    # white A2/Hz, flicker A2 of a unit gm's differential-mode output current
    load_noise: tuple
    scale_k08: float = 1.0   # Gm / (k Gm of the unit) at k 0.8 and 1.25
    scale_k125: float = 1.0

    def mim(self, side):
        return self.mim_area * (side + self.mim_grow) ** 2

    def miller(self, side=MILLER_SIDE):
        """Differential capacitance of a load's two Miller capacitors of this side."""
        return self.c_fixed + (self.mim(side) - self.mim(MILLER_SIDE)) / 2

    def size_factor(self, k):
        """Gm of a cell of drawn size k, in units: a parabola in k through the block runs at 0.8, 1 and 1.25."""
        k = abs(k)
        low = (self.scale_k08 - 1) / (0.8 - 1)
        high = (self.scale_k125 - 1) / (1.25 - 1)
        curvature = (high - low) / (1.25 - 0.8)
        return k * (1 + (k - 1) * (low + curvature * (k - 0.8)))

    def large_signal(self, amplitude):
        """Describing function of the unit gm for a sine of this peak, over its small-signal Gm."""
        return float(np.interp(amplitude, np.concatenate(([0], HARMONIC_AMPLITUDES)),
                               np.concatenate(([1], self.first))))

    def cubic(self, amplitude):
        """Third-harmonic current over the cube of the peak, A/V3, so that a phasor V gives cubic * V**3."""
        return float(np.interp(amplitude, HARMONIC_AMPLITUDES, np.asarray(self.third) / HARMONIC_AMPLITUDES ** 3))


def mim_terms(c10, c20):
    root10, root20 = math.sqrt(c10), math.sqrt(c20)
    area = ((root20 - root10) / 10.0) ** 2
    return area, root10 / math.sqrt(area) - 10.0


class Blocks:
    """Block parameters over the tuning window, interpolated."""

    def __init__(self, table):
        self.vtune = table["vtune"]
        self.table = table
        self.splines = {name: interpolate.CubicSpline(self.vtune, table[name])
                        for name in BLOCK_COLUMNS[1:]}

    def __call__(self, vtune):
        value = {name: float(spline(vtune)) for name, spline in self.splines.items()}
        area, grow = mim_terms(value["c_mim10_ff"] * 1e-15, value["c_mim20_ff"] * 1e-15)
        gm = value["gm_us"] * 1e-6
        phase = math.atan2(value["gm_im_us"], value["gm_re_us"])
        c_fixed = area * (MILLER_SIDE + grow) ** 2 / 2
        c_node, c_gm_out = value["c_node_ff"] * 1e-15, value["c_gm_out_ff"] * 1e-15

        def noise(prefix):
            # a cell's differential-mode current is half the difference that the block run reads
            return noise_terms([value[f"{prefix}_noise_{point}"] / 2 for point in ("100k", "1m", "10m")])

        return Unit(
            gm=gm, delay=-phase / OMEGA_REF,
            g_gm_out=value["g_gm_out_us"] * 1e-6, g_load=(value["g_node_us"] - value["g_gm_out_us"]) * 1e-6,
            c_gm_out=c_gm_out, c_load=c_node - c_gm_out - c_fixed, c_fixed=c_fixed,
            c_gm_in=value["c_gm_in_ff"] * 1e-15, c_regulator=value["c_regulator_ff"] * 1e-15,
            c_slicer=value["c_slicer_ff"] * 1e-15, c_sense=value["c_sense_ff"] * 1e-15,
            mim_area=area, mim_grow=grow,
            first=tuple(value[f"df_{name}"] for name in ("40m", "80m", "120m", "160m")),
            third=tuple(value[f"h3_{name}_ua"] * 1e-6 for name in ("40m", "80m", "120m", "160m")),
            gm_noise=noise("gm"), load_noise=noise("load"),
            scale_k08=value["gm_k08_us"] / 0.8 / value["gm_us"], scale_k125=value["gm_k125_us"] / 1.25 / value["gm_us"])


# CIRCUIT

@dataclass
class Circuit:
    """Linear network of a set of integrator nodes: i = (jwC + g) v - G(jw) v."""
    nodes: list
    cap: np.ndarray
    conductance: np.ndarray
    gm: np.ndarray          # nodes x (nodes + inputs), delay-free
    delay: float
    inputs: list = field(default_factory=list)
    noise_white: np.ndarray = None
    noise_flicker: np.ndarray = None
    cubic: np.ndarray = None  # like gm, in units of the unit cell, for the third harmonic
    unit: "Unit" = None
    source_tau: float = 0.0   # pole of the source resistance with the input's capacitance

    def matrix(self, omega):
        count = len(self.nodes)
        transfer = self.gm[:, :count] * np.exp(-1j * omega * self.delay)
        return np.diag(1j * omega * self.cap + self.conductance) - transfer

    def drive(self, omega):
        return self.gm[:, len(self.nodes):] * np.exp(-1j * omega * self.delay)


def drawn_wiring():
    """Capacitance beside the devices, F: the drawn core's wiring (node 1 and the core's part of node 2),
    the leapfrog's estimated wire loads on nodes 3 to 6, and the VGA input on node 6."""
    wire = np.full(len(NODES), ladder.WIRE * 1e-15)
    wire[0] = ladder.WIRE_NODE_1 * 1e-15
    wire[1] = ladder.WIRE_NODE_2_CORE * 1e-15
    wire[-1] += ladder.VGA * 1e-15
    return wire


def filter_circuit(unit, cells, gm_scale=None, cap_scale=None, wire=None, source_impedance=(SOURCE_R, SOURCE_C)):
    """The leapfrog as drawn, at one tuning point. gm_scale maps instance names to factors, cap_scale nodes."""
    gm_scale = gm_scale or {}
    cap_scale = cap_scale or {}
    wire = drawn_wiring() if wire is None else np.asarray(wire, float)
    count = len(NODES)
    columns = NODES + ["in"]
    gm = np.zeros((count, count + 1))
    cubic = np.zeros_like(gm)
    output_units = np.zeros(count)
    input_units = np.zeros(count + 1)
    for name, source, target, sign, k in cells.gm:
        row, column = NODES.index(target), columns.index(source)
        factor = unit.size_factor(k) * gm_scale.get(name, 1.0)
        gm[row, column] += sign * unit.gm * factor
        cubic[row, column] += sign * factor
        output_units[row] += k
        input_units[column] += k

    cap = np.zeros(count)
    conductance = np.zeros(count)
    noise_white = np.zeros(count)
    noise_flicker = np.zeros(count)
    for index, node in enumerate(NODES):
        load = cells.loads[node]
        mim = sum(unit.mim(side) for side in cells.mims[node]) * cap_scale.get(node, 1.0)
        miller = unit.miller(cells.millers.get(node, MILLER_SIDE))
        cap[index] = (mim + miller + unit.c_load * load + unit.c_gm_out * output_units[index]
                      + unit.c_gm_in * input_units[index] + wire[index])
        conductance[index] = unit.g_load * load + unit.g_gm_out * output_units[index]
        noise_white[index] = unit.gm_noise[0] * output_units[index] + unit.load_noise[0] * load
        noise_flicker[index] = unit.gm_noise[1] * output_units[index] + unit.load_noise[1] * load
    resistance, capacitance = source_impedance
    tau = resistance * (capacitance + 2 * unit.c_gm_in * input_units[-1])
    return Circuit(NODES, cap, conductance, gm, unit.delay, ["in"], noise_white, noise_flicker, cubic, unit, tau)


def vco_wiring(unit):
    """Capacitance of the VCO's nodes beside its integrators, F: the kick capacitors (to inverters),
    the shorting switches and the drawn core's wiring."""
    return {"a": unit.mim(KICK_SIDE) / 2 + (ladder.SHORTING_SWITCH + ladder.WIRE_VCO_A) * 1e-15,
            "b": (ladder.SHORTING_SWITCH + ladder.WIRE_VCO_B) * 1e-15}


def vco_loads(unit, cells, gm_scale=(1.0, 1.0), cap_scale=(1.0, 1.0), amplitude=0.0):
    """Capacitance and conductance of nodes A and B, and the gm from B to A and from A to B."""
    extra = vco_wiring(unit)
    extra["a"] += unit.c_regulator + unit.c_slicer + unit.c_sense
    cap, conductance, gm = {}, {}, {}
    for node, scale in zip(VCO_NODES, cap_scale):
        load = cells.loads[node]
        outputs = sum(k for _, _, target, _, k in cells.gm if target == node)
        inputs = sum(k for _, source, _, _, k in cells.gm if source == node)
        mim = sum(unit.mim(side) for side in cells.mims[node]) * scale
        miller = unit.miller(cells.millers.get(node, MILLER_SIDE))
        cap[node] = (mim + miller + unit.c_load * load + unit.c_gm_out * outputs
                     + unit.c_gm_in * inputs + extra[node])
        conductance[node] = unit.g_load * load + unit.g_gm_out * outputs
    for (name, source, target, sign, k), scale in zip(sorted(cells.gm), gm_scale):
        gm[target] = sign * unit.gm * unit.size_factor(k) * unit.large_signal(amplitude) * scale
    return cap, conductance, gm


def vco_mismatch(unit, cells, omega, gm_scale=(1.0, 1.0), cap_scale=(1.0, 1.0), amplitude=0.0):
    """Imaginary part of the admittance that node A needs for a steady oscillation at omega.

    The regulator sets node A's conductance so that the loop oscillates with its amplitude steady,
    so only the reactive part of the condition constrains the frequency; it is zero at lock."""
    cap, conductance, gm = vco_loads(unit, cells, gm_scale, cap_scale, amplitude)
    loop = gm["a"] * gm["b"] * np.exp(-2j * omega * unit.delay)
    needed = loop / (1j * omega * cap["b"] + conductance["b"])
    return omega * cap["a"] - needed.imag


def lock_vtune(blocks, cells, gm_scale=(1.0, 1.0), cap_scale=(1.0, 1.0), amplitude=0.0):
    grid = blocks.vtune
    values = [vco_mismatch(blocks(v), cells, OMEGA_REF, gm_scale, cap_scale, amplitude) for v in grid]
    change = np.nonzero(np.diff(np.sign(values)) != 0)[0]
    if change.size == 0:
        raise ModelError(f"the VCO model reaches {F_REF / 1e6} MHz nowhere in vtune {grid[0]}..{grid[-1]} V")
    low, high = grid[change[0]], grid[change[0] + 1]
    return optimize.brentq(lambda v: vco_mismatch(blocks(v), cells, OMEGA_REF, gm_scale, cap_scale, amplitude),
                           low, high, xtol=1e-7)


def vco_frequency(unit, cells, amplitude=0.0):
    """Frequency of the VCO model at one tuning point."""
    return optimize.brentq(lambda w: vco_mismatch(unit, cells, w, amplitude=amplitude),
                           0.2 * OMEGA_REF, 5 * OMEGA_REF) / (2 * math.pi)


# FILTER FIGURES

def source_pole(circuit, omega):
    return 1 / (1 + 1j * omega * circuit.source_tau)


def response(circuit, freq):
    """Output over the source's differential voltage."""
    result = []
    for f in np.atleast_1d(freq):
        omega = 2 * math.pi * f
        nodes = np.linalg.solve(circuit.matrix(omega), circuit.drive(omega)[:, 0])
        result.append(nodes[-1] * source_pole(circuit, omega))
    return np.array(result)


def cutoff_tones(circuit):
    """-3.01 dB point among the tones of the tuned bench, as estal/measure.py reads them."""
    amplitudes = np.abs(response(circuit, TONES))
    return measure.fc_from_tones(TONES, amplitudes, 0)


def cutoff_exact(circuit, ref=1e6, drop_db=3.01):
    ref_db = 20 * np.log10(abs(response(circuit, ref)[0]))

    def excess(f):
        return 20 * np.log10(abs(response(circuit, f)[0])) - ref_db + drop_db

    return optimize.brentq(excess, 2 * ref, 40 * ref, xtol=1.0)


def attenuation_db(circuit):
    low, high = np.abs(response(circuit, [1e6, F_STOP]))
    return 20 * math.log10(low / high)


def hd3_dbc(circuit, amplitude=HD3_INPUT, freq=HD3_FREQUENCY):
    """Third harmonic from each gm's cubic term, driven by the linear node amplitudes."""
    omega = 2 * math.pi * freq
    source = amplitude * source_pole(circuit, omega)
    nodes = np.linalg.solve(circuit.matrix(omega), circuit.drive(omega)[:, 0] * source)
    phasors = np.concatenate((nodes, [source]))
    cubes = np.array([circuit.unit.cubic(abs(phasor)) * phasor ** 3 for phasor in phasors])
    injected = (circuit.cubic * np.exp(-3j * omega * circuit.delay)) @ cubes
    third = np.linalg.solve(circuit.matrix(3 * omega), injected)
    if abs(third[-1]) == 0 or abs(nodes[-1]) == 0:
        raise ModelError("the output's fundamental or third harmonic is exactly zero")
    return 20 * math.log10(abs(third[-1]) / abs(nodes[-1]))


def output_noise(circuit, temperature, band=NOISE_BAND, points=200):
    """Integrated output noise, Vrms, of the node currents and the source resistors."""
    freq = np.geomspace(band[0], band[1], points)
    density = []
    for f in freq:
        omega = 2 * math.pi * f
        transfer = np.linalg.inv(circuit.matrix(omega))[-1]
        power = np.sum(np.abs(transfer) ** 2 * (circuit.noise_white + circuit.noise_flicker / f))
        source = 4 * BOLTZMANN * (temperature + 273.15) * 2 * SOURCE_R
        gain = abs(response(circuit, f)[0])
        density.append(math.sqrt(power + source * gain ** 2))
    return measure.integrated_noise(freq, density, *band)


# WHOLE MODEL

@dataclass
class Result:
    vtune: float
    unit_gm_us: float
    cutoff_mhz: float
    atten_db: float
    hd3_dbc: float
    noise_uvrms: float


def tuned(blocks, filter_cells, vco_cells, temperature, amplitude=0.0):
    vtune = lock_vtune(blocks, vco_cells, amplitude=amplitude)
    unit = blocks(vtune)
    circuit = filter_circuit(unit, filter_cells)
    return Result(vtune=vtune, unit_gm_us=unit.gm * 1e6, cutoff_mhz=cutoff_tones(circuit) / 1e6,
                  atten_db=attenuation_db(circuit), hd3_dbc=hd3_dbc(circuit),
                  noise_uvrms=output_noise(circuit, temperature) * 1e6)


def mim_sigma(unit, side, sigma_mim10, count):
    """Relative sigma of a node of count units of a side, from that of a 10 um unit (1/sqrt(area))."""
    return sigma_mim10 * (10 + unit.mim_grow) / (side + unit.mim_grow) / math.sqrt(count)


def yield_samples(blocks, filter_cells, vco_cells, mismatch, samples=1000, seed=1, amplitude=0.0):
    """Tuned cutoff of each sample, Hz, each with its own VCO and filter draws."""
    rng = np.random.default_rng(seed)
    center = lock_vtune(blocks, vco_cells, amplitude=amplitude)
    nominal = blocks(center)
    sigma_gm, sigma_mim = mismatch["sigma_gm"], mismatch["sigma_mim10"]
    vco_gm = sorted(vco_cells.gm)

    # Each sample's lock point is found on a fine grid of tuning points near the nominal one, which is
    # wide enough for seven sigma of the VCO's own draws.
    grid = center + np.linspace(-0.1, 0.1, 81)
    grid = grid[(grid >= blocks.vtune[0]) & (grid <= blocks.vtune[-1])]
    units = [blocks(v) for v in grid]

    cutoffs = np.empty(samples)
    for sample in range(samples):
        gm_scale = tuple(1 + sigma_gm / math.sqrt(k) * rng.standard_normal() for _, _, _, _, k in vco_gm)
        cap_scale = tuple(1 + mim_sigma(nominal, np.mean(vco_cells.mims[node]), sigma_mim,
                                        len(vco_cells.mims[node])) * rng.standard_normal()
                          for node in VCO_NODES)
        values = np.array([vco_mismatch(unit, vco_cells, OMEGA_REF, gm_scale, cap_scale, amplitude)
                           for unit in units])
        change = np.nonzero(np.diff(np.sign(values)) != 0)[0]
        if change.size == 0:
            raise ModelError(f"sample {sample}: the VCO model reaches {F_REF / 1e6} MHz nowhere near vtune {center} V")
        index = change[0]
        share = values[index] / (values[index] - values[index + 1])
        vtune = grid[index] + share * (grid[index + 1] - grid[index])
        filter_gm = {name: 1 + sigma_gm / math.sqrt(abs(k)) * rng.standard_normal()
                     for name, _, _, _, k in filter_cells.gm}
        filter_cap = {node: 1 + mim_sigma(nominal, np.mean(filter_cells.mims[node]), sigma_mim,
                                          len(filter_cells.mims[node])) * rng.standard_normal()
                      for node in NODES}
        cutoffs[sample] = cutoff_tones(filter_circuit(blocks(vtune), filter_cells, filter_gm, filter_cap))
    return cutoffs


def yield_pct(cutoffs, window=CUTOFF_WINDOW):
    cutoffs = np.asarray(cutoffs, float)
    if cutoffs.size == 0 or not np.all(np.isfinite(cutoffs)):
        raise ModelError("no finite cutoffs to judge")
    inside = (cutoffs >= window[0]) & (cutoffs <= window[1])
    return 100.0 * np.count_nonzero(inside) / cutoffs.size


def error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"transistor figure {transistors} is not positive")
    return abs(model - transistors) / transistors * 100


# I/Q MATCHING

def channel_draw(rng, unit, cells, mismatch):
    """Gm factors of each cell and capacitance factors of each node of one channel."""
    sigma_gm, sigma_mim = mismatch["sigma_gm"], mismatch["sigma_mim10"]
    gm_scale = {name: 1 + sigma_gm / math.sqrt(abs(k)) * rng.standard_normal() for name, _, _, _, k in cells.gm}
    cap_scale = {node: 1 + mim_sigma(unit, np.mean(cells.mims[node]), sigma_mim,
                                      len(cells.mims[node])) * rng.standard_normal()
                 for node in NODES}
    return gm_scale, cap_scale


def iq_difference(unit, cells, draw_i, draw_q, freq=IQ_FREQUENCIES, **options):
    """Gain (dB) and phase (deg) of the I channel less those of the Q channel at each frequency."""
    response_i = response(filter_circuit(unit, cells, *draw_i, **options), freq)
    response_q = response(filter_circuit(unit, cells, *draw_q, **options), freq)
    ratio = response_i / response_q
    return 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))


def iq_samples(unit, cells, mismatch, samples=1000, seed=1, freq=IQ_FREQUENCIES):
    """I/Q gain and phase differences of samples pairs of channels at one tuning point, samples x freq.

    Both channels share vtg, so the VCO's own draws move them together and are left out."""
    rng = np.random.default_rng(seed)
    gain = np.empty((samples, len(freq)))
    phase = np.empty_like(gain)
    for sample in range(samples):
        draw_i = channel_draw(rng, unit, cells, mismatch)
        draw_q = channel_draw(rng, unit, cells, mismatch)
        gain[sample], phase[sample] = iq_difference(unit, cells, draw_i, draw_q, freq)
    return gain, phase


def iq_figures(gain, phase, freq=IQ_FREQUENCIES, points=IQ_POINTS):
    """3 sigma of the I/Q differences at each point, and the 99.73rd percentile of each sample's largest
    difference over the band, which is 3 sigma for a normal spread."""
    gain, phase, freq = np.atleast_2d(gain), np.atleast_2d(phase), np.asarray(freq, float)
    if gain.shape != phase.shape or gain.shape[1] != freq.size or gain.shape[0] < 2:
        raise ModelError(f"I/Q samples of shapes {gain.shape} and {phase.shape} do not fit {freq.size} frequencies")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(phase))):
        raise ModelError("I/Q samples hold values that are not finite")
    figures = {}
    for point in points:
        index = np.nonzero(np.isclose(freq, point, rtol=1e-9))[0]
        if index.size != 1:
            raise ModelError(f"no I/Q frequency at {point / 1e6:g} MHz")
        name = f"{point / 1e6:g}m"
        figures[f"iq_gain_3sigma_{name}_db"] = 3 * float(np.std(gain[:, index[0]], ddof=1))
        figures[f"iq_phase_3sigma_{name}_deg"] = 3 * float(np.std(phase[:, index[0]], ddof=1))
    figures["iq_gain_max_3sigma_db"] = float(np.percentile(np.abs(gain).max(axis=1), THREE_SIGMA_SHARE))
    figures["iq_phase_max_3sigma_deg"] = float(np.percentile(np.abs(phase).max(axis=1), THREE_SIGMA_SHARE))
    return figures
