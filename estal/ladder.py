import numpy as np

G_PROTOTYPE = [0.5176, 1.4142, 1.9319, 1.9319, 1.4142, 0.5176]
MIM_UNIT_UM2 = 784.0
# node parasitics in MIM area (about 2 fF/um2): Miller capacitors and gm inputs, and the VGA on node 6
PARASITIC_UM2 = 60.0
VGA_UM2 = 125.0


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


if __name__ == "__main__":
    scale = scaled_nodes()
    gm, drive = state_matrix(scale)
    print("unscaled peaks dB", np.round(node_peaks_db(np.ones(6)), 2))
    print("scale", np.round(scale, 3))
    print("scaled peaks dB", np.round(node_peaks_db(scale), 2))
    print("input gm k", round(float(drive[0]), 3))
    for k in range(6):
        row = {j + 1: round(float(gm[k, j]), 3) for j in range(6) if gm[k, j] != 0}
        load = abs(drive[0]) * (k == 0) + sum(abs(v) for v in row.values())
        area = G_PROTOTYPE[k] * (MIM_UNIT_UM2 + PARASITIC_UM2) - PARASITIC_UM2 - VGA_UM2 * (k == 5)
        side = np.sqrt(area / 2)
        print(f"node {k + 1}: gm from {row}  load k {load:.3f}  split MIM {side:.2f} um square x2")
