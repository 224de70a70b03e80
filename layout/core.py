import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from primitives import (BUS_PITCH, CAP_GAP, CUT, DIFF_CUT_ENC, GRID, GROUP_GAP, HEAD, HEAD_POLY, HEAD_W, IMPLANT_ENC, ISLAND_GAP,
                        KIND_GAP, LI, LICON, LVTN, LVTN_ENC, MET1, MET2, MET2_LABEL, MET3, MET4, NPC, NPC_ENC, NSDM, NWELL,
                        PLATE_ENC, PLATE_FOOT, POLY, PSDM, ROW_GAP, SPINE_END, SPINE_PITCH, SPINE_W, TAP_W,
                        TOP_PAD, TRACK_PITCH, TRACK_W, WELL_ENC, Resistor, centroid, count, islands, mim, nm,
                        one, rect, ring, run, shared_source, square, via, with_dummies)

# DEVICE TABLE
# Sizes in um as in cells/gm.spice, load.spice, gnl.spice, vco.spice, agc.spice and int1.spice; the gm and
# load widths are per unit k. FINGER is the finger width that each kind of row aims at: a device
# is split into equal fingers in a count that keeps its pattern whole. The load cascodes take narrower
# fingers than the load sources, so that their row with its many tracks keeps every p diffusion within
# 15 um of a well tie (LU.3). A capacitor array has "units" equal units in each of its two halves. A resistor
# is split into legs of at most RES_LEG um in series. The phase-lead capacitor across each gm cell's degeneration is
# a square MIM whose side at k 1 is GM["lead"] and grows with the square root of k.
GM_K = {"ga": 1, "gb": 1, "lin": 0.25, "gin": 1.006, "gt1": 1, "g21": 0.936}
LOAD_K = {"la": 1.6, "lb": 1, "l1": 2.942}
GM = {"pair": (24, 1), "degen": (8, 1), "cascode": (8, 0.25), "fixed": (2, 1), "tuned": (64, 2), "lead": 6.4}
LOAD = {"source": (240, 2), "cascode": (160, 1), "sink": (8, 4)}
LOAD_FIXED = {"sense": (2, 1), "tail": (1, 2), "pbias": (2, 2)}
GNL = {"pair": (16, 0.5), "steer": (16, 0.5), "fixed": (2, 1), "tuned": (32, 2)}
VCO = {"switch_n": (4, 0.15), "switch_p": (8, 0.35), "inv_p": (1, 0.15), "inv_n": (0.5, 0.15), "delay": (0.42, 2)}
AGC = {"rectifier": (20, 0.5), "rectifier_tail": (4, 8), "reference_tail": (2.96, 8), "mirror": (4, 8), "ota_tail": (0.8, 2),
       "ota_pair": (16, 4), "hold": (1, 0.15), "sense": (0.35, 90), "zero": (0.35, 54)}
CAPS = {"vco_a": (9.22, 4), "vco_b": (9.51, 4), "int1": (5.60, 4), "miller": (10, 1), "miller_b": (12, 1), "kick": (4, 1),
        "ripple": (20, 1), "agc_zero": (30, 1)}
FINGER = {"tail": 8, "pair": 6, "cascode": 8, "sink": 8, "pload": 20, "pcascode": 16}
RES_LEG = 30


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
    lead = ([(s1, s2, GM["lead"] * math.sqrt(k))], [s1], [s2], True)
    return {"tail": tail, "pair": pair, "cascode": cascode, "lead": lead}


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



def agc():
    """The amplitude loop: rectifier and reference pairs with their tails, the OTA's pair, mirror and tail, the
    start switch, the two common-mode resistors and the zero's resistor."""
    width, length = AGC["rectifier"]
    rectifier = shared_source(("vdd", "vcop"), ("vdd", "vcon"), "agc.rs", width, length, "n", FINGER["pair"])
    # the reference pair (two devices in parallel) in two halves around the rectifier, at its finger width
    half = run(len(rectifier) // 2, "agc.rr", "agc.cm", "vdd", 2 * width / len(rectifier), length, "n")
    tails = []
    for drain, key in (("agc.rs", "rectifier_tail"), ("agc.rr", "reference_tail")):
        width, length = AGC[key]
        n = count(width, FINGER["tail"], 2)
        tails += run(n, "vss", "vbn", drain, width / n, length, "n")
    width, length = AGC["mirror"]
    mirror = (run(1, "agc.ma", "agc.ma", "vss", width / 2, length, "n") + run(2, "vss", "agc.ma", "vgx", width / 2, length, "n")
              + run(1, "vss", "agc.ma", "agc.ma", width / 2, length, "n"))
    width, length = AGC["ota_pair"]
    pair = shared_source(("agc.ma", "agc.rr"), ("vgx", "agc.rs"), "agc.ot", width, length, "plvt", FINGER["pcascode"])
    pfets = [with_dummies(pair), one("agc.ot", "vbpf", "vdd", AGC["ota_tail"], "p"), one("vdd", "en", "vgx", AGC["hold"], "p")]
    legs = lambda length: -(-length // RES_LEG)
    resistors = [[Resistor(a, b, *AGC[key], legs(AGC[key][1]))]
                 for a, b, key in (("vcop", "agc.cm", "sense"), ("vcon", "agc.cm", "sense"), ("vgx", "agc.vc", "zero"))]
    return {"resistor": resistors, "nfets": [with_dummies(tails), with_dummies(half + rectifier + half), with_dummies(mirror)],
            "pfets": pfets}


def vco_floorplan():
    """The VCO block's transistor rows from the bottom up, its MIM rows and its load sources, each row centred on
    the block. The amplitude loop's resistors, nfets and pfets come first, each kind in a row of its own, so that
    the VCO's devices stand in the middle of the block, as far from one integrator 1 as from the other. The MIM
    rows sit right above the row of load cascodes, whose drains are the capacitors' nodes, and below the load
    sources. The first of them holds the gm cells' lead capacitors, each over its own cell."""
    vco = [gm("ga", "bp", "bn", "vcop", "vcon"), gm("gb", "vcop", "vcon", "bn", "bp"), gm("lin", "vcop", "vcon", "vcon", "vcop"),
           vco_extras()]
    amplitude = agc()
    la, lb = load("la", "vcop", "vcon"), load("lb", "bp", "bn")
    side = lambda row: [group for block in vco for group in block.get(row, [])]
    rows = [("r", amplitude["resistor"]), ("n", amplitude["nfets"])]
    rows += [("n", side(row)) for row in ("tail", "pair", "cascode")]
    rows += [("n", la["nfets"] + lb["nfets"]), ("p", amplitude["pfets"])]

    # each pfet switch sits beside the load cascodes whose drains are its nodes, to keep the node tracks short
    switch_a, switch_b = vco[3]["pswitch"]
    pcascode = la["pcascode"][:1] + [switch_a] + la["pcascode"][1:] + lb["pcascode"][:1] + [switch_b] + lb["pcascode"][1:]
    rows.append(("p", pcascode + vco[3]["pcascode"]))
    sources = [("p", la["source"]), ("p", lb["source"])]

    # each group: its units, the nets with a bus below it, the nets with a bus above it
    miller, kick = CAPS["miller"][0], CAPS["kick"][0]
    node_a = (array("vco_a", "vcop", "vcon") + [("end", "vcop", kick), ("endb", "vcon", kick)], ["vcop", "end"], ["vcon", "endb"])
    miller_a = ([("vcop", "la.cmg", miller), ("vcon", "la.cmg", miller)], ["vcop", "la.cmg"], ["vcon"])
    miller_b = CAPS["miller_b"][0]
    node_b = (array("vco_b", "bp", "bn") + [("bp", "lb.cmg", miller_b), ("bn", "lb.cmg", miller_b)], ["bp", "lb.cmg"], ["bn"])
    ripple, zero = CAPS["ripple"][0], CAPS["agc_zero"][0]
    loop = ([("agc.rs", "vss", ripple), ("agc.vc", "vss", zero), ("agc.rr", "vss", ripple)], ["agc.rs", "agc.vc", "agc.rr"], ["vss"])
    caps = [[block["lead"] for block in vco[:3]], [node_a], [miller_a, node_b], [loop]]
    return rows, caps, sources


def integrator_floorplan():
    """Integrator 1's transistor rows, its MIM row and its load sources, in the same order as the VCO's."""
    blocks = [gm("gin", "inp", "inn", "n1p", "n1n"), gm("gt1", "n1p", "n1n", "n1n", "n1p"), gm("g21", "n2p", "n2n", "n1n", "n1p")]
    l1 = load("l1", "n1p", "n1n")
    rows = [("n", [group for block in blocks for group in block.get(row, [])]) for row in ("tail", "pair", "cascode")]
    rows += [("n", l1["nfets"]), ("p", l1["pcascode"])]
    first, second = halves(l1["source"][0][1:-1])
    sources = [("p", [first]), ("p", [second])]
    miller = CAPS["miller"][0]
    node_1 = (array("int1", "n1p", "n1n") + [("n1p", "l1.cmg", miller), ("n1n", "l1.cmg", miller)], ["n1p", "l1.cmg"], ["n1n"])
    return rows, [[block["lead"] for block in blocks], [node_1]], sources


# THE TWO SIDES OF EACH NODE PAIR, WHOSE LINES ARE KEPT APART
PARTNER = {a: b for pair in ("vcop vcon", "bp bn", "n1p n1n", "n2p n2n", "inp inn") for a, b in (pair.split(), pair.split()[::-1])}

# PORTS OF THE CORE; EACH BLOCK'S PORTS, WITH ITS LOCAL NAMES FOR INTEGRATOR 1
PORTS = "inip inin n1ip n1in n2ip n2in inqp inqn n1qp n1qn n2qp n2qn en vcop vcon vgx vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss".split()
SHARED = "vcm vbf vtg vbcn vbp vbpc vbpf vbn vdd vss".split()
VCO_PORTS = "en vcop vcon vgx".split() + SHARED
INTEGRATOR_PORTS = "inp inn n1p n1n n2p n2n".split() + SHARED
BLOCK_GAP = 5000            # n-well to n-well (nwell.2a) with room to spare
BUS_W, CORE_BUS_PITCH = 600, 1200


def channel_net(net, channel):
    """The core's name of a net of integrator 1 in channel i or q: n1p becomes n1ip."""
    return net if net in SHARED else net[:-1] + channel + net[-1]


# TRANSISTOR AND RESISTOR ROWS
def packed(groups):
    """Islands of a row with their offsets from its start, and the row's length."""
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
    """Islands of one kind (n, p, or r for resistors) in a row, with a met1 channel below and one above it."""

    def __init__(self, kind, groups):
        self.kind = kind
        self.ring = "p" if kind == "p" else "n"  # well ties under pfets, substrate ties under nfets and resistors
        parts = lambda group: group if isinstance(group[0], Resistor) else islands(group)
        self.islands, self.length = packed([parts(group) for group in groups])
        self.size = self.length + 2 * GROUP_GAP
        self.wide = max(island.width for island, _ in self.islands)

    def place(self, x0, x1):
        """Islands centred between x0 and x1."""
        start = x0 + GRID * ((x1 - x0 - self.length) // (2 * GRID))
        self.placed = [(island, start + x) for island, x in self.islands]
        self.columns = [column for island, x in self.placed for column in island.columns(x)]
        self.tops = {x: island.width for island, xi in self.placed for x, _ in island.columns(xi)}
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
        if self.kind != "r":
            self.draw_gates(cell)

        # contact columns up to their tracks, gate contacts down to theirs; a resistor's ends from its heads
        for x, net in self.columns:
            start = y0 + self.tops[x] - 170 if self.kind == "r" else y0 + DIFF_CUT_ENC - 80
            rect(cell, LI, x - 85, start, x + 85, self.height(1, net) + 85)
            via(cell, x, self.height(1, net), "mcon")
        for x, net, _ in self.heads:
            end = y0 + 170 if self.kind == "r" else y0 + HEAD_POLY[1]
            rect(cell, LI, x - 85, self.height(0, net) - 85, x + 85, end)
            via(cell, x, self.height(0, net), "mcon")
        for side, channel in enumerate(self.channels):
            for net, (low, high) in channel.spans.items():
                y = self.height(side, net)
                rect(cell, MET1, low - 200, y - TRACK_W // 2, high + 200, y + TRACK_W // 2)

    def draw_gates(self, cell):
        """Gate contacts, gate and source-drain implants, and low threshold over the lvt islands."""
        y0 = self.y0

        # gate contacts, joined by poly where neighbours share a gate
        heads = sorted(self.heads)
        for n, (x, net, length) in enumerate(heads):
            width = max(length, HEAD_W)
            rect(cell, POLY, x - width // 2, y0 + HEAD_POLY[0], x - width // 2 + width, y0 + HEAD_POLY[1])
            square(cell, LICON, x, y0 + sum(HEAD) // 2, CUT)
            if n + 1 < len(heads) and heads[n + 1][1] == net and heads[n + 1][0] - x < 2000:
                rect(cell, POLY, x, y0 + HEAD_POLY[0], heads[n + 1][0], y0 + HEAD_POLY[1])
        left, right = self.placed[0][1], max(x + island.size for island, x in self.placed)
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



# MIM GROUPS
class Group:
    """MIM units in a line. Each net has a met3 bus below the line (low) or above it (high), so that the two nets
    of a pair never run side by side; a bottom plate joins the nearest bus of its side directly in met3."""

    def __init__(self, units, low, high, local=False):
        self.units = [(top, bottom, nm(side)) for top, bottom, side in units]
        self.low, self.high, self.local = low, high, local  # a local group sits over the devices of its nets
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




def block(name, floorplan, ports):
    """Draw one block in a cell of its own: its rows, MIM rows, rings and wells, and a met2 spine for each of its
    ports down to its bottom edge at y 0. Returns the cell, its width and the (x, net) of those spines."""
    lower, cap_rows, upper = floorplan
    rows = [Row(*row) for row in lower + upper]
    mim_rows = [[Group(*group) for group in groups] for groups in cap_rows]
    x0, x1 = 0, max([row.size for row in rows] + [sum(group.size + 4000 for group in groups) for groups in mim_rows]) + 4000
    cell = gdstk.Cell(name)
    spines = Spines(x0 + 1500, x1 - 1500)
    for row in rows:
        row.place(x0 + 2000, x1 - 2000)

    # CHANNELS FROM THE BOTTOM UP (GATES BELOW A ROW, SOURCES AND DRAINS ABOVE), AND WHERE EACH NET IS
    channels = [channel for row in rows for channel in row.channels]
    where = defaultdict(list)
    for n, channel in enumerate(channels):
        for net in channel.spans:
            where[net].append(n)

    def centre(group):
        points = sorted(x for net in group.nets for x, other in channels[where[net][-1]].points if other == net)
        return points[len(points) // 2]

    # MIM GROUPS IN A LINE CENTRED ON THE BLOCK, FIRST TAKING THEIR STUBS; LOCAL ONES OVER THEIR OWN DEVICES
    for groups in mim_rows:
        if all(group.local for group in groups):
            x = x0 + 2000
            for group in sorted(groups, key=centre):
                x = max(x, GRID * ((centre(group) - group.size // 2) // GRID))
                group.place(x, spines)
                x += group.size + 4000
            continue
        length = sum(group.size for group in groups) + 4000 * (len(groups) - 1)
        x = x0 + GRID * ((x1 - x0 - length) // (2 * GRID))
        for group in groups:
            group.place(x, spines)
            x += group.size + 4000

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
    top_n = max(n for n, channel in enumerate(channels) if rows[n // 2].ring == "n")
    every = (x1 - x0) // 40000 + 1
    for n in range(every):
        x = x0 + (2 * n + 1) * (x1 - x0) // (2 * every)
        join(spines.take(x - 1000, "vss"), -1, top_n)
        join(spines.take(x + 1000, "vdd", avoid=plates), -1, len(channels) - 1)

    # A SPINE FOR EACH PORT AND EACH NET ON MORE THAN ONE CHANNEL
    for net in sorted(where, key=lambda net: (net not in ports, net)):
        if net in ("vss", "vdd") or (len(where[net]) < 2 and net not in ports):
            continue
        points = sorted(x for n in where[net] for x, other in channels[n].points if other == net)
        spine = spines.take(points[len(points) // 2], net, avoid=passing(where[net][-1]),
                            spans=[channels[n].spans[net] for n in where[net]])
        join(spine, -1 if net in ports else where[net][0], where[net][-1])
    missing = set(ports) - {spine.net for spine in spines.lines if spine.channels and spine.channels[0] < 0}
    if missing:
        raise ValueError(f"block {name} has no devices on its ports {sorted(missing)}")

    # ROWS STACKED ON SHARED RING SIDES, EACH AS TALL AS ITS PACKED TRACKS, THE MIM ROWS BETWEEN; BOTTOM EDGE AT 0
    rings, spans = [], defaultdict(list)
    for n, row in enumerate(rows):
        if n == 0:
            row.stack(0)
            row.stack(1500 + TAP_W // 2 - row.low)
        elif n == len(lower):
            y = rings[-1][2] + 2500
            for groups in mim_rows:
                y += max(group.depth for group in groups)
                for group in groups:
                    for net, xs in group.draw(cell, y).items():
                        spans[group, net] += xs
                y += max(group.tall + group.head for group in groups) + 1500
            row.stack(0)
            row.stack(y + 1000 - row.low)
        else:
            gap = 0 if rows[n - 1].ring == row.ring else TAP_W + ROW_GAP
            row.stack(0)
            row.stack(rings[-1][2] + gap - row.low)
        rings.append((row.ring, row.low, row.high))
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

    # EVERY SPINE'S ENDS
    height = lambda n, net: rows[n // 2].height(n % 2, net)
    for spine in spines.lines:
        if spine.bus:
            spine.low, spine.high = height(spine.channels[0], spine.net), spine.bus.bus(spine.net)
            spans[spine.bus, spine.net].append(spine.x)
        elif spine.channels:
            first, last = spine.channels
            spine.low = 0 if first < 0 else height(first, spine.net)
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
    return cell, x1, [(spine.x, spine.net) for spine in spines.lines if spine.channels and spine.channels[0] < 0]


def build():
    """Integrator 1 of Q, the VCO with its amplitude loop, integrator 1 of I, from left to right on one bottom edge.
    The two integrators are one drawing and its mirror image, at the same distance from the VCO. Below the edge
    a met3 bus for each net that the blocks share joins their spines, and every port goes on to the core's
    bottom edge, where it is labelled."""
    middle, middle_w, middle_ends = block("vco", vco_floorplan(), VCO_PORTS)
    side, side_w, side_ends = block("int1", integrator_floorplan(), INTEGRATOR_PORTS)
    origin = {"q": 0, "vco": side_w + BLOCK_GAP, "i": side_w + 2 * BLOCK_GAP + middle_w}
    core = gdstk.Cell("core")
    core.add(gdstk.Reference(side, (origin["q"] + side_w, 0), rotation=math.pi, x_reflection=True))
    core.add(gdstk.Reference(middle, (origin["vco"], 0)))
    core.add(gdstk.Reference(side, (origin["i"], 0)))
    core.flatten()
    ends = [(origin["vco"] + x, net) for x, net in middle_ends]
    ends += [(origin["i"] + x, channel_net(net, "i")) for x, net in side_ends]
    ends += [(origin["q"] + side_w - x, channel_net(net, "q")) for x, net in side_ends]

    # BUSES OF THE SHARED NETS, THEN EVERY PORT DOWN TO THE EDGE; A SHARED NET LEAVES FROM THE VCO'S SPINE NEAREST
    # THE MIDDLE
    centre = origin["vco"] + middle_w // 2
    bus = {net: -SPINE_END - 1000 - n * CORE_BUS_PITCH for n, net in enumerate(SHARED)}
    edge = bus[SHARED[-1]] - 1500
    leaving = {net: min((x for x, other in middle_ends if other == net), key=lambda x: abs(origin["vco"] + x - centre))
               + origin["vco"] for net in SHARED}
    for net in SHARED:
        xs = [x for x, other in ends if other == net]
        rect(core, MET3, min(xs) - 400, bus[net] - BUS_W // 2, max(xs) + 400, bus[net] + BUS_W // 2)
        for x in xs:
            via(core, x, bus[net], "via2")
            rect(core, MET2, x - SPINE_W // 2, bus[net] - SPINE_END, x + SPINE_W // 2, 0)
    for x, net in ends:
        if net not in SHARED or x == leaving[net]:
            rect(core, MET2, x - SPINE_W // 2, edge - SPINE_END, x + SPINE_W // 2, 0)
    for net in PORTS:
        x = leaving[net] if net in SHARED else next(x for x, other in ends if other == net)
        core.add(gdstk.Label(net, (x, edge), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    return core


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
