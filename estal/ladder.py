import numpy as np

G_PROTOTYPE = [0.5176, 1.4142, 1.9319, 1.9319, 1.4142, 0.5176]

# Total differential capacitance of a VCO node, fF. Every filter node k gets g_k times this, times
# FILTER_TRIM, which corrects the residual ratio of the filter's cutoff to the VCO's frequency that the
# tuned bench prints (fc_ratio, 0.987 to 0.995 over the corners with no trim).
C_UNIT = 1800.0
FILTER_TRIM = 0.99

# DIFFERENTIAL CAPACITANCE OF EACH DEVICE GROUP, FF
# From bench/blocks/ladder.sp at tt, each group biased as in the filter near the lock current.
# A node's gm outputs and its load have the same size k, and together they give UNIT_NODE + UNIT_PER_K * k
# (the constant is mostly the load's two Miller capacitors).
UNIT_NODE = 106.5
UNIT_PER_K = 44.6
GM_INPUT = 72.3
VCO_NODE_A = 176.0  # unit gm output and a load of 1.6
REGULATOR = 52.8
SLICER = 17.4
AMPLITUDE_SENSE = 24.6
KICK = 17.2  # half of a 4 um MIM to the kick inverter
SHORTING_SWITCH = 3.0  # off transmission gate of cells/vco.spice, 2.98 fF by the method of bench/blocks/ladder.sp at tt
WIRE = 2.5
# Drawn core, from its extraction at tt (signoff extract, build/extracted/core.spice): the extracted less the
# schematic differential capacitance of each node at 10 MHz. That is the wiring less the drain junctions that
# shared diffusion saves. They replace WIRE on the VCO nodes and node 1, and add the core's part to node 2.
# The transmission gates that short the VCO's nodes added 2.4 fF (A) and 2.1 fF (B) of wiring after the
# sides were drawn, 0.13% of a node, which the drawn sides do not follow.
WIRE_VCO_A = 32.3
WIRE_VCO_B = 36.9
WIRE_NODE_1 = 5.8
WIRE_NODE_2_CORE = 3.0
VGA = 250.0

# A gm cell's Gm grows a little faster than its size k, because its degeneration device is narrow:
# Gm = k (1 + GM_SLOPE (k - 1)) units (bench/blocks/ladder.sp, gm_slope, at tt).
GM_SLOPE = 0.021

# MIM: area and perimeter terms of cap_mim_m3_1, fF/um2 and fF/um
MIM_AREA = 2.0
MIM_PERIMETER = 0.15
UNITS_PER_HALF = 4

# Side of the loads' two Miller capacitors, um, which UNIT_NODE counts. The load of the output node, whose
# common mode the VGA input loads, and that of VCO node B, the only one at k 1, have larger ones for
# their common-mode loops. Each adds half its extra capacitance to its node.
MILLER_SIDE = 10.0
MILLER_SIDE_OUTPUT = 14.0
MILLER_SIDE_VCO_B = 12.0



def state_matrix(scale):
    """Node k integrates +x[k-1] and -x[k+1]; nodes 1 and 6 are terminated; the input gm is doubled."""
    count = len(G_PROTOTYPE)
    gm = np.zeros((count, count))
    for k in range(count):
        if k > 0:
            gm[k, k - 1] = scale[k] / scale[k - 1]
        if k < count - 1:
            gm[k, k + 1] = -scale[k] / scale[k + 1]
    gm[0, 0] -= 1.0
    gm[-1, -1] -= 1.0
    drive = np.zeros(count)
    drive[0] = 2.0 * scale[0]
    return gm, drive


def node_gains(scale, omega):
    gm, drive = state_matrix(scale)
    cap = np.diag(G_PROTOTYPE)
    return np.array([np.linalg.solve(1j * w * cap - gm, drive) for w in omega])


def node_peaks_db(scale, omega=np.linspace(0.01, 2.0, 4000)):
    return 20 * np.log10(np.abs(node_gains(scale, omega)).max(axis=0))


def scaled_nodes():
    """Scale nodes 1 to 4 by their unscaled peaks, so each peaks near 0 dB."""
    peaks = node_peaks_db(np.ones(6))
    return np.array([10 ** (-p / 20) if k < 4 else 1.0 for k, p in enumerate(peaks)])


def drawn(k):
    """Size to draw for a Gm of k units."""
    k = abs(k)
    return (GM_SLOPE - 1 + np.sqrt((1 - GM_SLOPE) ** 2 + 4 * GM_SLOPE * k)) / (2 * GM_SLOPE)


def filter_parasitics(gm, drive):
    """Each node: outputs and load of the gm cells that feed it, inputs of the gm cells that read it."""
    count = len(G_PROTOTYPE)
    loads = np.abs(gm).sum(axis=1) + np.abs(drive)
    inputs = np.abs(gm).sum(axis=0)
    wire = np.full(count, WIRE)
    wire[0] = WIRE_NODE_1
    wire[1] += WIRE_NODE_2_CORE
    parasitic = UNIT_NODE + UNIT_PER_K * loads + GM_INPUT * inputs + wire
    parasitic[-1] += VGA + (mim_capacitance(MILLER_SIDE_OUTPUT) - mim_capacitance(MILLER_SIDE)) / 2
    return loads, parasitic[:count]


def vco_parasitics():
    node_a = VCO_NODE_A + REGULATOR + GM_INPUT + SLICER + AMPLITUDE_SENSE + KICK + SHORTING_SWITCH + WIRE_VCO_A
    node_b = (UNIT_NODE + UNIT_PER_K + GM_INPUT + SHORTING_SWITCH + WIRE_VCO_B
              + (mim_capacitance(MILLER_SIDE_VCO_B) - mim_capacitance(MILLER_SIDE)) / 2)
    return node_a, node_b


def mim_capacitance(side):
    """Capacitance of one square MIM of a side, fF."""
    return MIM_AREA * side * side + 4 * MIM_PERIMETER * side


def unit_side(total_mim):
    """Side of one square MIM unit, um, for a split capacitor of 2 x UNITS_PER_HALF units."""
    unit = total_mim / (2 * UNITS_PER_HALF)
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return (-b + np.sqrt(b * b + 4 * a * unit)) / (2 * a)


if __name__ == "__main__":
    scale = scaled_nodes()
    gm, drive = state_matrix(scale)
    print("unscaled peaks dB", np.round(node_peaks_db(np.ones(6)), 2))
    print("scale", np.round(scale, 3))
    print("scaled peaks dB", np.round(node_peaks_db(scale), 2))
    print("input gm k", round(float(drive[0]), 3), "drawn", round(float(drawn(drive[0])), 3))
    loads, parasitic = filter_parasitics(gm, drive)
    for k in range(6):
        row = {j + 1: round(float(gm[k, j]), 3) for j in range(6) if gm[k, j] != 0}
        sizes = {j + 1: round(float(drawn(gm[k, j])), 3) for j in range(6) if gm[k, j] != 0}
        mim = G_PROTOTYPE[k] * C_UNIT * FILTER_TRIM - parasitic[k]
        load = sum(sizes.values()) + (drawn(drive[0]) if k == 0 else 0)
        print(f"node {k + 1}: gm from {row}, drawn {sizes}  load k {load:.3f}  parasitic {parasitic[k]:.0f} fF  "
              f"MIM {mim:.0f} fF  unit side {unit_side(mim):.2f} um")
    for name, parasitic in zip(("A", "B"), vco_parasitics()):
        mim = C_UNIT - parasitic
        print(f"VCO node {name}: parasitic {parasitic:.0f} fF  MIM {mim:.0f} fF  unit side {unit_side(mim):.2f} um")
