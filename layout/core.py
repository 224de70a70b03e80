import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# DEVICE TABLE
# Sizes in um as in cells/gm.spice, load.spice, gnl.spice, vco.spice and core.spice; the gm and
# load widths are per unit k. FINGER is the finger width that each kind of row aims at: a device
# is split into equal fingers in a count that keeps its pattern whole. The load cascodes take narrower
# fingers than the load sources, so that their row with its many tracks keeps every p diffusion within
# 15 um of a well tie (LU.3). A capacitor array has "units" equal units in each of its two halves.
GM_K = {"ga": 1, "gb": 1, "lin": 0.25, "gin": 1.005, "gt1": 1, "g21": 0.941}
LOAD_K = {"la": 1.6, "lb": 1, "l1": 2.946}
GM = {"pair": (12, 0.5), "degen": (4, 0.5), "cascode": (8, 0.25), "fixed": (2, 1), "tuned": (32, 1)}
LOAD = {"source": (240, 2), "cascode": (160, 1), "sink": (8, 4)}
LOAD_FIXED = {"sense": (2, 1), "tail": (1, 2), "pbias": (2, 2)}
GNL = {"pair": (16, 0.5), "steer": (16, 0.5), "fixed": (2, 1), "tuned": (16, 1)}
VCO = {"switch_n": (4, 0.15), "switch_p": (8, 0.35), "inv_p": (1, 0.15), "inv_n": (0.5, 0.15), "delay": (0.42, 2)}
CAPS = {"vco_a": (9.44, 4), "vco_b": (9.82, 4), "int1": (6.17, 4), "miller": (10, 1), "kick": (4, 1)}
FINGER = {"tail": 8, "pair": 6, "cascode": 8, "sink": 8, "pload": 20, "pcascode": 16}

# LAYERS (libs.tech/klayout/tech and sky130A.tech)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44))
MET2_LABEL = (69, 5)

# RULES IN NM (the drc section of sky130A.tech and sky130A_mr.drc)
GRID = 5
CUT, CUT_SPACE = 170, 170   # licon.1, licon.2; mcon is the same size
DIFF_CUT_ENC = 60           # licon.5c, along the finger
GATE_CUT_SPACE = 55         # licon.11
END_DIFF = 270              # poly.7 and licon.5a at an island end
ENDCAP = 130                # poly.8
HEAD = (-470, -300)         # gate contact, 0.3 um below diffusion (licon.14, licon.9)
HEAD_POLY = (-550, -220)    # licon.8a
HEAD_W = 270                # licon.8 on both sides
NPC_ENC = 100
IMPLANT_ENC = 125           # nsd.5a, psd.5a
LVTN_ENC = 180              # lvtn.4b
WELL_ENC = 180              # diff/tap.8, diff/tap.10
TAP_W = 410                 # tap contact plus licon.7 on both sides
TRACK_W, TRACK_PITCH = 260, 500   # met1 under via1 (via.4a), 0.24 um apart
RING_M1 = 300
SPINE_W, SPINE_PITCH = 300, 700   # met2 under via2 (via2.4, via2.5), 0.4 um apart
SPINE_END = 200
ISLAND_GAP, GROUP_GAP, KIND_GAP = 600, 1200, 1800   # the last clears lvtn.3a and lvtn.3b
ROW_GAP = 1000              # p tap to n well (diff/tap.11) between nfet and pfet rows
CAP_GAP = 1600              # capm.2b, and capm.11 to the next bottom plate
PLATE_ENC, PLATE_FOOT = 200, 500  # bottom plate around capm; its foot holds the plate's via2
TOP_PAD = 2200              # first met3 bus below a unit, capm.2b_a clear of its bottom plate
BUS_PITCH = 800


def nm(um):
    return GRID * round(um * 1000 / GRID)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def cuts(length, size, space, margin):
    """Offsets of the centres of as many cuts as fit along a length, margin kept at both ends."""
    n = max(1, (length - 2 * margin + space) // (size + space))
    start = GRID * ((length - n * size - (n - 1) * space) // (2 * GRID)) + size // 2
    return [start + i * (size + space) for i in range(n)]


def via(cell, x, y, *levels):
    for level in levels:
        layer, size = {"mcon": (MCON, CUT), "via1": (VIA1, 150), "via2": (VIA2, 200), "via3": (VIA3, 200)}[level]
        square(cell, layer, x, y, size)


# FINGERS AND PATTERNS
class Finger:
    def __init__(self, left, gate, right, width, length, kind):
        self.left, self.gate, self.right = left, gate, right
        self.width, self.length, self.kind = width, length, kind  # nm

    def flipped(self):
        return Finger(self.right, self.gate, self.left, self.width, self.length, self.kind)


def count(width, most, multiple):
    """Finger count: a multiple of the pattern, fingers near the row's width and at least 0.42 um."""
    n = multiple * max(1, round(width / (multiple * most)))
    while n > multiple and width / n < 0.42:
        n -= multiple
    return n


def run(n, left, gate, right, finger, length, kind):
    """n fingers of one device, alternating so that neighbours share diffusion."""
    fingers = []
    for i in range(n):
        fingers.append(Finger(left, gate, right, nm(finger), nm(length), kind) if i % 2 == 0
                       else Finger(right, gate, left, nm(finger), nm(length), kind))
    return fingers


def shared_source(a, b, source, width, length, kind, most):
    """Matched (drain, gate) pairs on one source: units of two fingers in ABBA order."""
    n = count(width, most, 4) if width / 4 >= 0.42 else 2
    fingers = []
    for unit in range(n):
        drain, gate = a if unit % 4 in (0, 3) else b
        fingers += run(2, source, gate, drain, width / n, length, kind)
    return fingers


def centroid(a, b, width, length, kind, most):
    """Matched (source, gate, drain) devices with their own sources: half of A, B, half of A."""
    n = count(width, most, 2)
    half = run(n // 2, *a, width / n, length, kind)
    return half + run(n, *b, width / n, length, kind) + [finger.flipped() for finger in reversed(half)]


def with_dummies(fingers):
    """A shorted finger at each end, its gate and far side on the end's own net."""
    first, last = fingers[0], fingers[-1]
    return ([Finger(first.left, first.left, first.left, first.width, first.length, first.kind)] + fingers
            + [Finger(last.right, last.right, last.right, last.width, last.length, last.kind)])


def one(left, gate, right, size, kind):
    return [Finger(left, gate, right, nm(size[0]), nm(size[1]), kind)]


# BLOCKS
def gm(name, inp, inn, outp, outn):
    k, net = GM_K[name], lambda inner: f"{name}.{inner}"
    s1, s2, d1, d2 = net("s1"), net("s2"), net("d1"), net("d2")
    width, length = GM["tuned"]
    tail = [with_dummies(shared_source((s1, "vtg"), (s2, "vtg"), "vss", width * k, length, "n", FINGER["tail"]))]
    width, length = GM["fixed"]
    tail.append(with_dummies(run(1, s1, "vbf", "vss", width * k, length, "n") + run(1, "vss", "vbf", s2, width * k, length, "n")))
    width, length = GM["pair"]
    pair = [with_dummies(centroid((s1, inp, d1), (s2, inn, d2), width * k, length, "n", FINGER["pair"]))]
    width, length = GM["degen"]
    n = count(width * k, FINGER["pair"], 1)
    cross = []
    for _ in range(n):
        cross += run(1, s1, inp, s2, width * k / n, length, "n") + run(1, s2, inn, s1, width * k / n, length, "n")
    pair.append(with_dummies(cross))
    width, length = GM["cascode"]
    cascode = [with_dummies(centroid((d1, "vbcn", outn), (d2, "vbcn", outp), width * k, length, "n", FINGER["cascode"]))]
    return {"tail": tail, "pair": pair, "cascode": cascode}


def load(name, outp, outn):
    k, net = LOAD_K[name], lambda inner: f"{name}.{inner}"
    y1, y2, cmg, t1, t2 = (net(inner) for inner in ("y1", "y2", "cmg", "t1", "t2"))
    width, length = LOAD["source"]
    source = [with_dummies(shared_source((y1, "vbp"), (y2, "vbp"), "vdd", width * k, length, "plvt", FINGER["pload"]))]
    width, length = LOAD["cascode"]
    cascode = [with_dummies(centroid((y1, "vbpc", outp), (y2, "vbpc", outn), width * k, length, "plvt", FINGER["pcascode"])),
               one(cmg, "vbpf", "vdd", LOAD_FIXED["pbias"], "p")]
    width, length = LOAD["sink"]
    sense = LOAD_FIXED["sense"]
    nfets = [with_dummies(shared_source((outp, cmg), (outn, cmg), "vss", width * k, length, "n", FINGER["sink"])),
             with_dummies(one("vdd", outp, t1, sense, "n") + one(t1, "vcm", cmg, sense, "n")
                          + one(cmg, "vcm", t2, sense, "n") + one(t2, outn, "vdd", sense, "n")),
             with_dummies(one(t1, "vbn", "vss", LOAD_FIXED["tail"], "n") + one("vss", "vbn", t2, LOAD_FIXED["tail"], "n"))]
    return {"source": source, "pcascode": cascode, "nfets": nfets}


def vco_extras():
    width, length = GNL["tuned"]
    n = count(width, FINGER["tail"], 2)
    tail = [with_dummies(run(n, "vss", "vtg", "gnl.sl", width / n, length, "n")), one("gnl.sl", "vbf", "vss", GNL["fixed"], "n")]
    width, length = GNL["pair"]
    pair = [with_dummies(shared_source(("vcon", "vcop"), ("vcop", "vcon"), "gnl.sc", width, length, "n", FINGER["pair"]))]
    width, length = GNL["steer"]
    n = count(width, FINGER["tail"], 2)
    pair.append(with_dummies(run(n, "gnl.sl", "vgx", "gnl.sc", width / n, length, "n")))
    switches = [one("vcop", "enb", "vcon", VCO["switch_n"], "nlvt"), one("bp", "enb", "bn", VCO["switch_n"], "nlvt"),
                one("enb", "en", "vss", VCO["inv_n"], "n"), one("end", "enb", "vss", VCO["delay"], "n"),
                one("endb", "end", "vss", VCO["delay"], "n")]
    inverters = [one("enb", "en", "vdd", VCO["inv_p"], "p"), one("end", "enb", "vdd", VCO["delay"], "p"),
                 one("endb", "end", "vdd", VCO["delay"], "p")]
    pswitches = [one("vcop", "en", "vcon", VCO["switch_p"], "plvt"), one("bp", "en", "bn", VCO["switch_p"], "plvt")]
    return {"tail": tail, "pair": pair, "cascode": switches, "pcascode": inverters, "pswitch": pswitches}


def array(kind, p, n):
    """Anti-parallel halves in ABBA order, each unit as (top plate, bottom plate, side)."""
    side, units = CAPS[kind]
    return [((p, n) if i % 4 in (0, 3) else (n, p)) + (side,) for i in range(2 * units)]


def halves(fingers):
    """A long source-shared pattern cut between units into two rows, each with its own dummies."""
    middle = len(fingers) // 4 * 2
    return [with_dummies(fingers[:middle]), with_dummies(fingers[middle:])]


def floorplan():
    """Transistor rows from the bottom up, each as (VCO groups, integrator 1 groups), and the MIM rows. The MIM rows
    sit right above the row of load cascodes, whose drains are the capacitors' nodes, and below the load sources."""
    vco = [gm("ga", "bp", "bn", "vcop", "vcon"), gm("gb", "vcop", "vcon", "bn", "bp"), gm("lin", "vcop", "vcon", "vcon", "vcop"),
           vco_extras()]
    integrator = [gm("gin", "inp", "inn", "n1p", "n1n"), gm("gt1", "n1p", "n1n", "n1n", "n1p"), gm("g21", "n2p", "n2n", "n1n", "n1p")]
    la, lb, l1 = load("la", "vcop", "vcon"), load("lb", "bp", "bn"), load("l1", "n1p", "n1n")
    side = lambda blocks, row: [group for block in blocks for group in block.get(row, [])]
    rows = [("n", side(vco, row), side(integrator, row)) for row in ("tail", "pair", "cascode")]
    rows.append(("n", la["nfets"] + lb["nfets"], l1["nfets"]))

    # each pfet switch sits beside the load cascodes whose drains are its nodes, to keep the node tracks short
    switch_a, switch_b = vco[3]["pswitch"]
    pcascode = la["pcascode"][:1] + [switch_a] + la["pcascode"][1:] + lb["pcascode"][:1] + [switch_b] + lb["pcascode"][1:]
    rows.append(("p", pcascode + vco[3]["pcascode"], l1["pcascode"]))
    first, second = halves(l1["source"][0][1:-1])
    sources = [("p", la["source"], [first]), ("p", lb["source"], [second])]

    # each group: its units, the nets with a bus below it, the nets with a bus above it
    miller, kick = CAPS["miller"][0], CAPS["kick"][0]
    node_a = (array("vco_a", "vcop", "vcon") + [("end", "vcop", kick), ("endb", "vcon", kick)], ["vcop", "end"], ["vcon", "endb"])
    miller_a = ([("vcop", "la.cmg", miller), ("vcon", "la.cmg", miller)], ["vcop", "la.cmg"], ["vcon"])
    node_b = (array("vco_b", "bp", "bn") + [("bp", "lb.cmg", miller), ("bn", "lb.cmg", miller)], ["bp", "lb.cmg"], ["bn"])
    node_1 = (array("int1", "n1p", "n1n") + [("n1p", "l1.cmg", miller), ("n1n", "l1.cmg", miller)], ["n1p", "l1.cmg"], ["n1n"])
    caps = [([node_a], [node_1]), ([miller_a, node_b], [])]
    return rows, caps, sources


# THE TWO SIDES OF EACH NODE PAIR, WHOSE LINES ARE KEPT APART
PARTNER = {a: b for pair in ("vcop vcon", "bp bn", "n1p n1n", "n2p n2n", "inp inn") for a, b in (pair.split(), pair.split()[::-1])}

PORTS = "inp inn n1p n1n n2p n2n en vcop vcon vcm vbf vtg vbcn vgx vbp vbpc vbpf vbn vdd vss".split()


# TRANSISTOR ROWS
class Island:
    """Fingers that share one strip of diffusion."""

    def __init__(self, fingers):
        self.fingers = fingers
        self.width, self.length, self.kind = fingers[0].width, fingers[0].length, fingers[0].kind
        self.space = max(300, 480 - self.length)  # so that the gate contacts of neighbours clear poly.2
        self.size = 2 * END_DIFF + len(fingers) * self.length + (len(fingers) - 1) * self.space

    def gates(self, x0):
        return [(x0 + END_DIFF + i * (self.length + self.space) + self.length // 2, finger.gate)
                for i, finger in enumerate(self.fingers)]

    def columns(self, x0):
        """Centre and net of each contact column: between gates, and at both ends."""
        nets = [self.fingers[0].left] + [finger.right for finger in self.fingers]
        xs = [x0 + END_DIFF - GATE_CUT_SPACE - CUT // 2]
        xs += [x0 + END_DIFF + i * (self.length + self.space) + self.length + self.space // 2 for i in range(len(self.fingers) - 1)]
        xs.append(x0 + self.size - END_DIFF + GATE_CUT_SPACE + CUT // 2)
        return list(zip(xs, nets))

    def draw(self, cell, x0, y0):
        rect(cell, DIFF, x0, y0, x0 + self.size, y0 + self.width)
        for x, _ in self.gates(x0):
            rect(cell, POLY, x - self.length // 2, y0 + HEAD_POLY[0], x - self.length // 2 + self.length, y0 + self.width + ENDCAP)
        for x, _ in self.columns(x0):
            for y in cuts(self.width, CUT, CUT_SPACE, DIFF_CUT_ENC):
                square(cell, LICON, x, y0 + y, CUT)


def islands(fingers):
    found = [[fingers[0]]]
    for finger in fingers[1:]:
        last = found[-1][-1]
        if (finger.left, finger.width, finger.length, finger.kind) == (last.right, last.width, last.length, last.kind):
            found[-1].append(finger)
        else:
            found.append([finger])
    return [Island(part) for part in found]


def packed(groups):
    """Islands of a side with their offsets from its start, and the side's length."""
    placed, x = [], 0
    for n, group in enumerate(groups):
        if n:
            x += GROUP_GAP if groups[n - 1][-1].kind == group[0].kind else KIND_GAP
        for m, island in enumerate(group):
            placed.append((island, x))
            x += island.size + (ISLAND_GAP if m < len(group) - 1 else 0)
    return placed, x


class Channel:
    """The met1 tracks beside a row: one per net, nets packed side by side where their spans are apart."""

    def __init__(self, points):
        self.points = points
        self.spans = {}
        for x, net in points:
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))

    def reach(self, net, x):
        low, high = self.spans[net]
        self.spans[net] = (min(low, x), max(high, x))

    def pack(self):
        """Tracks for the nets, never next to the other side of the same pair where their spans overlap."""
        self.track, ends = {}, []
        for net, (low, high) in sorted(self.spans.items(), key=lambda item: (item[1][0], item[0])):
            partner = PARTNER.get(net)
            near = []
            if partner in self.track:
                start, stop = self.spans[partner]
                if start < high + 2000 and low < stop + 2000:
                    near = [self.track[partner] - 1, self.track[partner] + 1]
            free = next((n for n, end in enumerate(ends) if end + 600 < low and n not in near), None)
            if free is None:
                free = len(ends) + (len(ends) in near)
                ends += [0] * (free + 1 - len(ends))
            ends[free] = high
            self.track[net] = free
        return len(ends)


class Row:
    def __init__(self, kind, left, right):
        self.kind = kind
        left, right = [islands(group) for group in left], [islands(group) for group in right]
        self.left, left_size = packed(left)
        self.right, right_size = packed(right)
        self.size = left_size + right_size + 2 * GROUP_GAP
        self.right_size = right_size
        self.wide = max(island.width for island, _ in self.left + self.right)

    def place(self, x0, x1):
        self.placed = [(island, x0 + x) for island, x in self.left]
        self.placed += [(island, x1 - self.right_size + x) for island, x in self.right]
        self.columns = [column for island, x in self.placed for column in island.columns(x)]
        self.heads = [(x, net, island.length) for island, xi in self.placed for x, net in island.gates(xi)]
        self.channels = [Channel([(x, net) for x, net, _ in self.heads]), Channel(self.columns)]

    def stack(self, y0):
        """Fix the row's height from its packed channels: diffusion bottom at y0, ring centres at low and high."""
        below, above = (channel.pack() for channel in self.channels)
        self.y0 = y0
        self.low = y0 - 1000 - (below - 1) * TRACK_PITCH - 600
        self.high = y0 + self.wide + 600 + (above - 1) * TRACK_PITCH + 600

    def height(self, side, net):
        track = self.channels[side].track[net]
        return self.y0 - 1000 - track * TRACK_PITCH if side == 0 else self.y0 + self.wide + 600 + track * TRACK_PITCH

    def draw(self, cell):
        y0 = self.y0
        for island, x in self.placed:
            island.draw(cell, x, y0)

        # gate contacts, joined by poly where neighbours share a gate
        heads = sorted(self.heads)
        for n, (x, net, length) in enumerate(heads):
            width = max(length, HEAD_W)
            rect(cell, POLY, x - width // 2, y0 + HEAD_POLY[0], x - width // 2 + width, y0 + HEAD_POLY[1])
            square(cell, LICON, x, y0 + sum(HEAD) // 2, CUT)
            if n + 1 < len(heads) and heads[n + 1][1] == net and heads[n + 1][0] - x < 2000:
                rect(cell, POLY, x, y0 + HEAD_POLY[0], heads[n + 1][0], y0 + HEAD_POLY[1])
        for part in (self.placed[:len(self.left)], self.placed[len(self.left):]):
            if not part:
                continue
            left, right = part[0][1], max(x + island.size for island, x in part)
            rect(cell, NPC, left, y0 + HEAD[0] - NPC_ENC, right, y0 + HEAD[1] + NPC_ENC)
            rect(cell, NSDM if self.kind == "n" else PSDM, left - IMPLANT_ENC, y0 - IMPLANT_ENC, right + IMPLANT_ENC,
                 y0 + self.wide + IMPLANT_ENC)

        # low threshold over each run of lvt islands
        runs = []
        for island, x in sorted(self.placed, key=lambda pair: pair[1]):
            if not island.kind.endswith("lvt"):
                continue
            if runs and x - runs[-1][1] < KIND_GAP:
                runs[-1][1] = x + island.size
            else:
                runs.append([x, x + island.size])
        for a, b in runs:
            rect(cell, LVTN, a - LVTN_ENC, y0 - LVTN_ENC, b + LVTN_ENC, y0 + self.wide + LVTN_ENC)

        # contact columns up to their tracks, gate contacts down to theirs
        for x, net in self.columns:
            rect(cell, LI, x - 85, y0 + DIFF_CUT_ENC - 80, x + 85, self.height(1, net) + 85)
            via(cell, x, self.height(1, net), "mcon")
        for x, net, _ in self.heads:
            rect(cell, LI, x - 85, self.height(0, net) - 85, x + 85, y0 + HEAD_POLY[1])
            via(cell, x, self.height(0, net), "mcon")
        for side, channel in enumerate(self.channels):
            for net, (low, high) in channel.spans.items():
                y = self.height(side, net)
                rect(cell, MET1, low - 200, y - TRACK_W // 2, high + 200, y + TRACK_W // 2)


def ring(cell, kind, x0, y0, x1, y1):
    """Tap ring on the centre lines x0..x1 by y0..y1, strapped in met1: substrate ties, or well ties in a p row."""
    half = TAP_W // 2
    for a, b, c, d in ((x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                       (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)):
        rect(cell, TAP, a, b, c, d)
        rect(cell, PSDM if kind == "n" else NSDM, a - IMPLANT_ENC, b - IMPLANT_ENC, c + IMPLANT_ENC, d + IMPLANT_ENC)
        along_x = d - b == TAP_W
        length = c - a if along_x else d - b
        for cut, space, layer in ((CUT, CUT_SPACE, LICON), (CUT, 220, MCON)):
            for offset in cuts(length - 2 * TAP_W, cut, space, 100):
                x, y = (a + TAP_W + offset, (b + d) // 2) if along_x else ((a + c) // 2, b + TAP_W + offset)
                square(cell, layer, x, y, cut)
        # straps end square on the ring's centre lines, so that the corners close without notches
        x, y = (a + c) // 2, (b + d) // 2
        if along_x:
            rect(cell, LI, x0 - 85, y - 85, x1 + 85, y + 85)
            rect(cell, MET1, x0 - RING_M1 // 2, y - RING_M1 // 2, x1 + RING_M1 // 2, y + RING_M1 // 2)
        else:
            rect(cell, LI, x - 85, y0 - 85, x + 85, y1 + 85)
            rect(cell, MET1, x - RING_M1 // 2, y0 - RING_M1 // 2, x + RING_M1 // 2, y1 + RING_M1 // 2)


# MIM UNIT
def mim(cell, x, y, side, strap, up, foot, head):
    """capm corner at x, y; bottom plate on met3, grown by foot below and head above where a via2 lands. The top
    plate is reached by a met4 strap at x strap, through two via3 near its lower edge (upper if up): a full met4
    plate would add its overlap with met3 to the extraction."""
    rect(cell, CAPM, x, y, x + side, y + side)
    rect(cell, MET3, x - PLATE_ENC, y - foot, x + side + PLATE_ENC, y + side + head)
    for height in (500, 900):
        square(cell, VIA3, strap, y + side - height if up else y + height, 200)


class Group:
    """MIM units in a line. Each net has a met3 bus below the line (low) or above it (high), so that the two nets
    of a pair never run side by side; a bottom plate joins the nearest bus of its side directly in met3."""

    def __init__(self, units, low, high):
        self.units = [(top, bottom, nm(side)) for top, bottom, side in units]
        self.low, self.high = low, high
        self.nets = low + high
        self.size = sum(side for *_, side in self.units) + CAP_GAP * (len(self.units) - 1)
        self.tall = max(side for *_, side in self.units)
        self.depth = TOP_PAD + (len(low) - 1) * BUS_PITCH + 200
        self.head = TOP_PAD + (len(high) - 1) * BUS_PITCH + 200

    def direct(self, net):
        return net in (self.low[0], self.high[0])

    def place(self, x0, spines):
        """Units from x0; a bottom plate whose bus is not the nearest one reaches it on a met2 stub."""
        self.x0, self.placed, x = x0, [], x0
        for top, bottom, side in self.units:
            stub = None if self.direct(bottom) else spines.take(x + 3 * side // 4, bottom, within=(x + side // 2 + 300, x + side - 300))
            self.placed.append((x, side, top, bottom, stub))
            x += side + CAP_GAP

    def span(self, net):
        """Span of the bus of a net before any drop joins it."""
        xs = [x + side // 4 for x, side, top, *_ in self.placed if top == net]
        xs += [stub.x if stub else x + 3 * side // 4 for x, side, _, bottom, stub in self.placed if bottom == net]
        return min(xs), max(xs)

    def plates(self):
        return [(x - PLATE_ENC, x + side + PLATE_ENC) for x, side, *_ in self.placed]

    def bus(self, net):
        if net in self.low:
            return self.y - TOP_PAD - self.low.index(net) * BUS_PITCH
        return self.y + self.tall + TOP_PAD + self.high.index(net) * BUS_PITCH

    def draw(self, cell, y):
        self.y = y
        spans = defaultdict(list)
        for x, side, top, bottom, stub in self.placed:
            strap, tap = x + GRID * (side // (4 * GRID)), x + GRID * (3 * side // (4 * GRID))
            up, down = top in self.high, bottom in self.high
            foot = PLATE_FOOT if stub and not down else PLATE_ENC
            head = PLATE_FOOT if stub and down else PLATE_ENC
            mim(cell, x, y, side, strap, up, foot, head)
            if up:
                rect(cell, MET4, strap - 300, y + side - 1200, strap + 300, self.bus(top) + 300)
            else:
                rect(cell, MET4, strap - 300, self.bus(top) - 300, strap + 300, y + 1200)
            via(cell, strap, self.bus(top), "via3")
            spans[top].append(strap)
            if stub:
                end = y + side + 300 if down else y - 300
                stub.low, stub.high = sorted((end, self.bus(bottom)))
                via(cell, stub.x, end, "via2")
                via(cell, stub.x, self.bus(bottom), "via2")
                spans[bottom].append(stub.x)
            else:
                edge = y + side if down else y
                rect(cell, MET3, tap - 300, edge, tap + 300, self.bus(bottom))
                spans[bottom].append(tap)
        return spans


# ROUTING
class Spine:
    """A met2 line: from channel first to channel last (-1 is the bottom edge), or between a MIM bus and a plate."""

    def __init__(self, x, net):
        self.x, self.net, self.channels, self.bus, self.low, self.high = x, net, None, None, None, None


class Spines:
    """Vertical met2 lines, each on a slot of its own across the core."""

    def __init__(self, x0, x1):
        self.x0, self.free, self.lines = x0, set(range((x1 - x0) // SPINE_PITCH)), []

    def take(self, x, net, within=None, avoid=(), spans=()):
        """The free slot nearest x, or with the least added track where the spans of the tracks that will reach
        it are given. Passing under a MIM plate to avoid counts as 3 um more, about what the plate adds."""
        slots = [s for s in self.free if not within or within[0] <= self.x0 + s * SPINE_PITCH <= within[1]]
        if not slots:
            raise ValueError(f"no free slot for {net} in {within}")
        at = lambda s: self.x0 + s * SPINE_PITCH
        under = lambda s: sum(low - SPINE_W // 2 < at(s) < high + SPINE_W // 2 for low, high in avoid)
        partner = [line.x for line in self.lines if line.net == PARTNER.get(net)]
        beside = lambda s: any(abs(at(s) - other) < 3 * SPINE_PITCH for other in partner)
        if spans:
            added = lambda s: sum(max(0, low - at(s)) + max(0, at(s) - high) for low, high in spans)
        else:
            added = lambda s: abs(at(s) - x)
        slot = min(slots, key=lambda s: (beside(s), added(s) + 3000 * under(s), s))
        self.free.discard(slot)
        self.lines.append(Spine(self.x0 + slot * SPINE_PITCH, net))
        return self.lines[-1]


def build():
    lower, cap_rows, upper = floorplan()
    rows = [Row(*row) for row in lower + upper]
    mim_rows = [[Group(*group) for group in left + right] for left, right in cap_rows]
    x0, x1 = 0, max([row.size for row in rows] + [sum(group.size + 4000 for group in groups) for groups in mim_rows]) + 4000
    cell = gdstk.Cell("core")
    spines = Spines(x0 + 1500, x1 - 1500)
    for row in rows:
        row.place(x0 + 2000, x1 - 2000)

    # MIM GROUPS, VCO ON THE LEFT AND INTEGRATOR 1 ON THE RIGHT, FIRST TAKING THEIR STUBS
    for (left, right), groups in zip(cap_rows, mim_rows):
        x = x0 + 2000
        for group in groups[:len(left)]:
            group.place(x, spines)
            x += group.size + 4000
        x = x1 - 2000
        for group in reversed(groups[len(left):]):
            x -= group.size
            group.place(x, spines)
            x -= 4000

    # CHANNELS FROM THE BOTTOM UP (GATES BELOW A ROW, SOURCES AND DRAINS ABOVE), AND WHERE EACH NET IS
    channels = [channel for row in rows for channel in row.channels]
    where = defaultdict(list)
    for n, channel in enumerate(channels):
        for net in channel.spans:
            where[net].append(n)

    def join(spine, first, last):
        """Reach the spine from its net's tracks in channels first..last."""
        spine.channels = (first, last)
        for n in range(max(first, 0), last + 1):
            if spine.net in channels[n].spans:
                channels[n].reach(spine.net, spine.x)

    # ONE DROP FROM EACH BUS TO ITS NET'S HIGHEST TRACK, BETWEEN THE PLATES THAT IT PASSES
    for n, groups in enumerate(mim_rows):
        below = [plate for passed in mim_rows[:n] for group in passed for plate in group.plates()]
        for group in groups:
            for net in group.nets:
                points = [x for x, other in channels[where[net][-1]].points if other == net]
                avoid = below + (group.plates() if net in group.high else [])
                spine = spines.take(sorted(points)[len(points) // 2], net, within=(group.x0 + 500, group.x0 + group.size - 500),
                                    avoid=avoid, spans=[channels[where[net][-1]].spans[net], group.span(net)])
                spine.bus = group
                join(spine, where[net][-1], where[net][-1])

    # SUPPLY SPINES EVERY 40 UM OR SO; THOSE THAT PASS THE MIM ROWS GO BETWEEN PLATES
    plates = [plate for groups in mim_rows for group in groups for plate in group.plates()]
    passing = lambda last: plates if last >= 2 * len(lower) else ()
    top_n = max(n for n, channel in enumerate(channels) if rows[n // 2].kind == "n")
    every = (x1 - x0) // 40000 + 1
    for n in range(every):
        x = x0 + (2 * n + 1) * (x1 - x0) // (2 * every)
        join(spines.take(x - 1000, "vss"), -1, top_n)
        join(spines.take(x + 1000, "vdd", avoid=plates), -1, len(channels) - 1)

    # A SPINE FOR EACH PORT AND EACH NET ON MORE THAN ONE CHANNEL
    for net in sorted(where, key=lambda net: (net not in PORTS, net)):
        if net in ("vss", "vdd") or (len(where[net]) < 2 and net not in PORTS):
            continue
        points = sorted(x for n in where[net] for x, other in channels[n].points if other == net)
        spine = spines.take(points[len(points) // 2], net, avoid=passing(where[net][-1]),
                            spans=[channels[n].spans[net] for n in where[net]])
        join(spine, -1 if net in PORTS else where[net][0], where[net][-1])

    # ROWS STACKED ON SHARED RING SIDES, EACH AS TALL AS ITS PACKED TRACKS, THE MIM ROWS BETWEEN
    rings, spans = [], defaultdict(list)
    for n, row in enumerate(rows):
        row.stack(0)
        if n == len(lower):
            y = rings[-1][2] + 2500
            for groups in mim_rows:
                y += max(group.depth for group in groups)
                for group in groups:
                    for net, xs in group.draw(cell, y).items():
                        spans[group, net] += xs
                y += max(group.tall + group.head for group in groups) + 1500
            row.stack(y + 1000 - row.low)
        elif n:
            gap = 0 if rows[n - 1].kind == row.kind else TAP_W + ROW_GAP
            row.stack(rings[-1][2] + gap - row.low)
        rings.append((row.kind, row.low, row.high))
        row.draw(cell)
    for kind, low, high in rings:
        ring(cell, kind, x0, low, x1, high)

    # ONE N-WELL OVER EACH RUN OF PFET ROWS
    wells = []
    for n, (kind, low, high) in enumerate(rings):
        if kind == "p" and n and rings[n - 1][0] == "p" and n != len(lower):
            wells[-1][1] = high
        elif kind == "p":
            wells.append([low, high])
    for low, high in wells:
        rect(cell, NWELL, x0 - TAP_W // 2 - WELL_ENC, low - TAP_W // 2 - WELL_ENC, x1 + TAP_W // 2 + WELL_ENC,
             high + TAP_W // 2 + WELL_ENC)
    edge = rings[0][1] - 1500

    # EVERY SPINE'S ENDS
    height = lambda n, net: rows[n // 2].height(n % 2, net)
    for spine in spines.lines:
        if spine.bus:
            spine.low, spine.high = height(spine.channels[0], spine.net), spine.bus.bus(spine.net)
            spans[spine.bus, spine.net].append(spine.x)
        elif spine.channels:
            first, last = spine.channels
            spine.low = edge if first < 0 else height(first, spine.net)
            spine.high = height(last, spine.net) if spine.net in channels[last].spans else rings[last // 2][2]
    for (group, net), xs in spans.items():
        y = group.bus(net)
        rect(cell, MET3, min(xs) - 400, y - 200, max(xs) + 400, y + 200)

    # VIAS WHERE A SPINE MEETS ITS NET: TRACKS, RINGS AND BUSES
    for spine in spines.lines:
        if spine.channels:
            first, last = spine.channels
            for n in range(max(first, 0), last + 1):
                if spine.net in channels[n].spans:
                    via(cell, spine.x, height(n, spine.net), "via1")
        if spine.net in ("vss", "vdd"):
            for kind, low, high in rings:
                for y in (low, high):
                    if kind == ("n" if spine.net == "vss" else "p") and spine.low <= y <= spine.high:
                        via(cell, spine.x, y, "via1")
        if spine.bus:
            via(cell, spine.x, spine.high, "via2")
        rect(cell, MET2, spine.x - SPINE_W // 2, spine.low - SPINE_END, spine.x + SPINE_W // 2, spine.high + SPINE_END)

    # PORT LABELS ON MET2 AT THE BOTTOM EDGE
    for net in PORTS:
        spine = next(spine for spine in spines.lines if spine.net == net and spine.low == edge)
        cell.add(gdstk.Label(net, (spine.x, edge), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    return cell


def main(argv):
    out = Path(argv[0] if argv else "build/gds/core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("core", unit=1e-9, precision=1e-9)
    cell = build()
    library.add(cell)
    library.write_gds(out)
    box = cell.bounding_box()
    print(f"wrote {out}: {(box[1][0] - box[0][0]) / 1000:.1f} x {(box[1][1] - box[0][1]) / 1000:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
