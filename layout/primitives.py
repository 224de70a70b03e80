"""The kit's layers and rules and the small pieces that every drawn block of ESTAL is built from: a row of
transistor fingers on one strip of diffusion, a MIM unit, a poly resistor, a via stack and a tap ring."""

import gdstk

# LAYERS (libs.tech/klayout/tech and sky130A.tech)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, RPM, POLYRES = (93, 44), (94, 20), (125, 44), (86, 20), (66, 13)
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

# P+ POLY RESISTOR (sky130A.tech: the xhrpoly and xpc types, their cifinput and the res_high_po device)
# Magic reads a body where poly.res (66/13) covers poly under rpm, psdm and npc; a head is the poly beyond it,
# and extracts l as the body's length, since the head takes 0.08 um of the marker into its contact.
RES_HEAD = 2080             # licon slot of 0.19 by 2 um (licon.1b, licon.1c) and 0.08 um of poly beyond it
RES_SLOT = (190, 2000)
RES_LI_ENC = 80             # li.5 at the slot's ends
RES_RPM, RES_PSDM, RES_NPC = 200, 110, 95   # rpm.3 and the enclosures that Magic writes
RES_RPM_W = 1270            # rpm.1a
RES_PITCH = 1000            # legs 0.65 um apart, over poly.2 for precision resistors (0.21 um)
RES_MARGIN = 400            # poly end to the island's end: rpm.2 (0.84 um) to a neighbour's rpm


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


# TRANSISTOR FINGER ROW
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


# P+ POLY RESISTOR
class Resistor:
    """A sky130_fd_pr__res_high_po from a to b, drawn as equal legs along the row, stacked and joined in series in
    li at alternate ends; LVS adds the legs up. It stands in a row as an island does: its first end, on the
    lowest leg, is reached from the channel below, and its last end, on the highest leg, from the one above."""

    kind = "r"

    def __init__(self, a, b, width, length, legs):
        self.a, self.b, self.legs = a, b, legs
        self.length, self.leg = nm(width), nm(length / legs)
        self.width = (legs - 1) * RES_PITCH + self.length
        self.size = 2 * RES_MARGIN + 2 * RES_HEAD + self.leg

    def ends(self, x0):
        """Centres of the left and right heads."""
        return x0 + RES_MARGIN + RES_HEAD // 2, x0 + self.size - RES_MARGIN - RES_HEAD // 2

    def gates(self, x0):
        return [(self.ends(x0)[0], self.a)]

    def columns(self, x0):
        return [(self.ends(x0)[self.legs % 2], self.b)]

    def draw(self, cell, x0, y0):
        left, right = x0 + RES_MARGIN, x0 + self.size - RES_MARGIN
        heads = ((left, left + RES_HEAD + RES_LI_ENC), (right - RES_HEAD - RES_LI_ENC, right))
        for n in range(self.legs):
            low = y0 + n * RES_PITCH
            rect(cell, POLY, left, low, right, low + self.length)
            rect(cell, POLYRES, left + RES_HEAD, low, right - RES_HEAD, low + self.length)
            middle = low + self.length // 2
            for start in (left + RES_HEAD - RES_SLOT[1], right - RES_HEAD):
                rect(cell, LICON, start, middle - RES_SLOT[0] // 2, start + RES_SLOT[1], middle + RES_SLOT[0] // 2)
            for a, b in heads:
                rect(cell, LI, a, low, b, low + self.length)
            if n + 1 < self.legs:
                a, b = heads[1 - n % 2]
                rect(cell, LI, a, low, b, low + RES_PITCH + self.length)
        for layer, grow in ((RPM, RES_RPM), (PSDM, RES_PSDM), (NPC, RES_NPC)):
            extra = max(0, RES_RPM_W - self.width - 2 * grow) // (2 * GRID) * GRID if layer == RPM else 0
            rect(cell, layer, left - grow, y0 - grow - extra, right + grow, y0 + self.width + grow + extra)


# TAP RING
def ring(cell, kind, x0, y0, x1, y1):
    """Tap ring on the centre lines x0..x1 by y0..y1, strapped in met1: substrate ties, or well ties in a p row."""
    half = TAP_W // 2
    for a, b, c, d in ((x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                       (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)):
        rect(cell, TAP, a, b, c, d)
        rect(cell, NSDM if kind == "p" else PSDM, a - IMPLANT_ENC, b - IMPLANT_ENC, c + IMPLANT_ENC, d + IMPLANT_ENC)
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
