import sys

import klayout.db as db

# integration capacitor, as in the schematic
N_CAP = 10
CAP_W = 70.4
CAP_COLS = 5
# dummy ring: strips of unit length, narrower than a unit to save area
RING_W = 10.0
# translinear units, one finger a unit: an 8 um finger falls in another model bin,
# with 16% more pfet current than the 32 um schematic device at the same gate voltage
UNIT_W = 32
UNIT_L = 1
FINGER = UNIT_W
# n unit at l=4, whose drain conductance is a fifth of the 32/1 device's
N_W = 16
N_L = 4
# divider pairs, two n units
PAIR_W = 2 * N_W
# precharge pair, ten units
PRE_W = 320
PRE_WN = 10 * N_W
# p half of the C+ cell
CP_WP = 32

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "m3.label": (70, 5),
}

# unit mos: diffusion ends, gap between islands
SD = 0.6
GAP = 0.6
HEAD = 0.8
# guard ring: clearance, tap width
RING_GAP = 1.2
RW = 0.5
# met2 tracks above each row, met3 trunks in the channel on the left
TRACK = 1.2
TRUNK = 2.0
# mim: gap between units, met3 plate margin
CAP_GAP = 3.0
PLATE = 4.0

D = ("dummy", FINGER, UNIT_L)
DN = ("dummy", N_W, N_L)
# a tap strip across the row, so no diffusion is 15 um from a tap (LU.2, LU.3)
T = ("tap",)


def weave(pattern, *devices, finger=FINGER):
    """Fingers in the order of pattern, letter a for the first device, b for the next, t a tap strip."""
    for i, (w, *_) in enumerate(devices):
        assert pattern.count("abcd"[i]) * finger == w
    return [T if c == "t" else (finger,) + devices["abcd".index(c)][1:] for c in pattern]


# rows from the bottom: (kind, ring net, devices as (w, l, d, g, s) or D)
# divider pairs abba between dummies, then the divider followers, the cascodes and the switches
n_quads = ([DN] + weave("abba", (PAIR_W, N_L, "ba", "ba", "sa"), (PAIR_W, N_L, "da", "x", "sa"), finger=N_W) +
           [DN, T, DN] + weave("abba", (PAIR_W, N_L, "bb", "bb", "sb"), (PAIR_W, N_L, "db", "x2", "sb"), finger=N_W) +
           [DN, T,
            (1, 8, "sa", "da", "vss"), (1, 8, "sb", "db", "vss"),
            (8, 2, "d", "vcn", "an"), (8, 2, "d", "vcn", "qm"),
            (0.42, 1, "gn", "pre", "pq"), (0.42, 1, "gp", "pre", "pq"), (0.42, 1, "vout", "pre", "pq"),
            (0.42, 1, "gn", "preb", "vss"), (0.42, 1, "preb", "pre", "vss")])


def pairs(*devices, finger=FINGER):
    """Unit halves by twos, a unit beside the one it is matched to in its loop."""
    return sum((weave("ab", *devices[i:i + 2], finger=finger) for i in range(0, len(devices), 2)), [])


# the precharge unit centred in the ten of the wide one
PRE = "bbbtbbabbtbbb"
# unit halves next to the channel, precharge beyond them
n_units = ([DN] +
           pairs((N_W, N_L, "vout", "ba", "vbn"), (N_W, N_L, "x", "x", "vbn"),
                 (N_W, N_L, "x", "vin", "vbn"), (N_W, N_L, "an", "vout", "vbn"), finger=N_W) + [T] +
           pairs((N_W, N_L, "x2", "x2", "vbn"), (N_W, N_L, "y", "bb", "vbn"),
                 (N_W, N_L, "b", "b", "vbn"), (N_W, N_L, "qm", "b", "vbn"), finger=N_W) + [T] +
           weave(PRE, (N_W, N_L, "pq", "pq", "vbn"), (PRE_WN, N_L, "pq", "gn", "vbn"), finger=N_W) + [DN])
# the quadrant references and the y mirror in one common-centroid group
p_units = ([D] +
           pairs((UNIT_W, UNIT_L, "x", "x", "vbp"), (UNIT_W, UNIT_L, "x2", "x", "vbp"),
                 (UNIT_W, UNIT_L, "x", "vin", "vbp"), (CP_WP, UNIT_L, "b", "vout", "vbp")) + [T] +
           weave("abcdba",
                 (2 * UNIT_W, UNIT_L, "ba", "vq", "vbp"), (2 * UNIT_W, UNIT_L, "bb", "vq", "vbp"),
                 (UNIT_W, UNIT_L, "y", "y", "vbp"), (UNIT_W, UNIT_L, "vout", "y", "vbp")) + [T] +
           weave(PRE, (UNIT_W, UNIT_L, "pq", "pq", "vbp"), (PRE_W, UNIT_L, "pq", "gp", "vbp")) + [D])
# denominator copies, common centroid, then their cascodes interleaved
p_mirror = [("dummy", 8, 8)] + [(8, 8, "dm", "d", "vdd"), (8, 8, "am", "d", "vdd"), (8, 8, "bm", "d", "vdd"),
                                (8, 8, "bm", "d", "vdd"), (8, 8, "am", "d", "vdd"), (8, 8, "dm", "d", "vdd")] + [
           ("dummy", 8, 8)] + [(8, 1, "d", "d", "dm"), (8, 1, "da", "d", "am"), (8, 1, "db", "d", "bm")] * 4 + [
           ("dummy", 8, 1),
           (0.42, 1, "gp", "pre", "vdd"), (0.42, 1, "preb", "pre", "vdd")]
ROWS = [("n", "vss", n_quads), ("n", "vss", n_units), ("p", "vbp", p_units), ("p", "vdd", p_mirror)]
TRUNKS = ["vss", "vdd", "vbp", "vbn", "vq", "vcn", "pre", "vin", "vout", "pq", "gn", "gp", "preb",
          "ba", "bb", "x", "x2", "y", "b", "an", "qm", "d", "da", "db"]
# in-loop nets on the tracks nearest the devices, for short stubs
NEAR = ["x", "ba", "bb", "x2", "y", "sa", "sb", "b", "an", "qm", "d", "da", "db", "dm", "am", "bm"]
PORTS = ["vdd", "vss", "vin", "vout", "vq", "vbn", "vbp", "vcn", "pre"]

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("rutin_integrator")


def um(v):
    return int(round(v * 200)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))


def cut(layer, cx, cy, size):
    box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def column(y0, y1, size, pitch, margin):
    """Centres of cuts along a span, evenly spread."""
    n = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
    first = (y0 + y1) / 2 - (n - 1) * pitch / 2
    return [first + i * pitch for i in range(n)]


def mos(x, y, kind, w, l, nets, ring):
    """One finger at diffusion corner (x, y); gives the met1 stubs of s, g, d, or ties a dummy to the ring."""
    lx = 2 * SD + l
    box("diff", x, y, x + lx, y + w)
    box("nsdm" if kind == "n" else "psdm", x - 0.3, y - 0.2, x + lx + 0.3, y + w + 0.13)
    box("poly", x + SD, y - 0.2, x + SD + l, y + w + HEAD)
    stubs = []
    for side, cx in (("s", x + 0.3), ("d", x + lx - 0.3)):
        cuts = column(y, y + w, 0.17, 0.34, 0.12)
        for cy in cuts:
            cut("licon", cx, cy, 0.17)
        ly0, ly1 = cuts[0] - 0.165, cuts[-1] + 0.165
        if nets is None:
            box("li", cx - 0.165, ring[1] - RW + 0.085, cx + 0.165, ly1)
            continue
        box("li", cx - 0.165, ly0, cx + 0.165, ly1)
        # met1 from the top of the diffusion only: li carries the pA, and less stub beside stub
        ly0 = max(ly0, ly1 - 0.7)
        for cy in column(ly0, ly1, 0.17, 0.36, 0.0):
            cut("mcon", cx, cy, 0.17)
        stubs.append((nets[side], cx, ly0 - 0.07))
    gx = x + SD + l / 2
    gy = y + w + 0.435
    xs = (gx - 0.17, gx + 0.17)
    for cx in xs:
        cut("licon", cx, gy, 0.17)
    box("npc", min(xs) - 0.185, gy - 0.185, max(xs) + 0.185, gy + 0.185)
    box("li", min(min(xs), gx) - 0.165, gy - 0.165, max(max(xs), gx) + 0.165, gy + 0.165)
    if nets is None:
        box("li", gx - 0.165, gy, gx + 0.165, ring[3] + RW - 0.085)
    else:
        cut("mcon", gx, gy, 0.17)
        stubs.append((nets["g"], gx, gy - 0.2))
    return stubs


def ring_of(kind, x0, y0, x1, y1):
    """Tap ring around an inner box, contacted on li all round."""
    implant = "psdm" if kind == "n" else "nsdm"
    sides = [(x0 - RW, y0 - RW, x1 + RW, y0), (x0 - RW, y1, x1 + RW, y1 + RW),
             (x0 - RW, y0, x0, y1), (x1, y0, x1 + RW, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box("tap", sx0, sy0, sx1, sy1)
        box(implant, sx0 - 0.13, sy0 - 0.13, sx1 + 0.13, sy1 + 0.13)
        horizontal = sx1 - sx0 > sy1 - sy0
        grow = 0 if horizontal else RW
        box("li", sx0 + 0.085, sy0 - grow + 0.085, sx1 - 0.085, sy1 + grow - 0.085)
        for c in column(sx0, sx1, 0.17, 1.0, 0.3) if horizontal else column(sy0 + RW, sy1 - RW, 0.17, 1.0, 0.3):
            cut("licon", c if horizontal else (sx0 + sx1) / 2, (sy0 + sy1) / 2 if horizontal else c, 0.17)
    # met1 on the three sides that no stub crosses, so the ring is tied all round
    box("m1", x0 - RW / 2 - 0.2, y0 - RW / 2 - 0.2, x0 - RW / 2 + 0.2, y1 + RW / 2)
    box("m1", x0 - RW / 2 - 0.2, y0 - RW / 2 - 0.2, x1 + RW / 2 + 0.2, y0 - RW / 2 + 0.2)
    box("m1", x1 + RW / 2 - 0.2, y0 - RW / 2 - 0.2, x1 + RW / 2 + 0.2, y1)
    for cx in column(x0 - RW, x1 + RW, 0.17, 1.0, 0.3):
        cut("mcon", cx, y0 - RW / 2, 0.17)
    for cy in column(y0, y1, 0.17, 1.0, 0.3):
        cut("mcon", x0 - RW / 2, cy, 0.17)
        cut("mcon", x1 + RW / 2, cy, 0.17)
    if kind == "p":
        box("nwell", x0 - RW - 0.5, y0 - RW - 0.5, x1 + RW + 0.5, y1 + RW + 0.5)


trunk_x = {net: 1.0 + i * TRUNK for i, net in enumerate(TRUNKS)}
x_row = 1.0 + len(TRUNKS) * TRUNK + 1.0
vias = {net: [] for net in TRUNKS}
y = 0.0
right = 0.0
for kind, ring_net, devices in ROWS:
    ix0 = x_row + RW
    iy0 = y + RW
    base = iy0 + RING_GAP + 0.2
    x = ix0 + RING_GAP + 0.3
    tallest = 0.0
    places = []
    strips = []
    for device in devices:
        if device == T:
            strips.append(x + 0.1)
            x += 0.1 + RW + 1.1
            continue
        if device[0] == "dummy":
            w, l, nets = device[1], device[2], None
        else:
            w, l = device[0], device[1]
            nets = dict(zip("dgs", device[2:]))
        places.append((x, w, l, nets))
        tallest = max(tallest, w + HEAD)
        x += 2 * SD + l + GAP
    ix1 = x - GAP + 0.3 + RING_GAP
    iy1 = base + tallest + RING_GAP
    ring = (ix0, iy0, ix1, iy1)
    stubs = [(ring_net, ix0 - RW / 2, iy1 + RW / 2 - 0.2)]
    cut("mcon", ix0 - RW / 2, iy1 + RW / 2, 0.17)
    for px, w, l, nets in places:
        stubs += mos(px, base, kind, w, l, nets, ring)
    ring_of(kind, *ring)
    for sx in strips:
        box("tap", sx, iy0, sx + RW, iy1)
        box("psdm" if kind == "n" else "nsdm", sx - 0.13, iy0, sx + RW + 0.13, iy1)
        box("li", sx + 0.085, iy0 - RW + 0.085, sx + RW - 0.085, iy1 + RW - 0.085)
        for cy in column(iy0, iy1, 0.17, 1.0, 0.3):
            cut("licon", sx + RW / 2, cy, 0.17)

    order = list(dict.fromkeys([ring_net] + [net for net in NEAR + TRUNKS if any(s[0] == net for s in stubs)]))
    track_y = {net: iy1 + RW + 1.2 + i * TRACK for i, net in enumerate(order)}
    for net, cx, sy in stubs:
        ty = track_y[net]
        box("m1", cx - 0.2, sy, cx + 0.2, ty + 0.2)
        cut("via", cx, ty, 0.15)
    for net, ty in track_y.items():
        xs = [cx for n, cx, _ in stubs if n == net]
        x0 = trunk_x[net] if net in trunk_x else min(xs)
        box("m2", x0 - 0.3, ty - 0.2, max(xs) + 0.3, ty + 0.2)
        if net in trunk_x:
            vias[net].append(ty)
    right = max(right, ix1 + RW)
    y = max(track_y.values()) + 2.5

# mim array over a common vss plate, dummy strips all round
rows = (N_CAP + CAP_COLS - 1) // CAP_COLS
my0 = y + 3.0
mx0 = 0.0
ring0 = PLATE
core_x0 = mx0 + ring0 + RING_W + CAP_GAP
core_y0 = my0 + ring0 + RING_W + CAP_GAP
core_x1 = core_x0 + CAP_COLS * CAP_W + (CAP_COLS - 1) * CAP_GAP
core_y1 = core_y0 + rows * CAP_W + (rows - 1) * CAP_GAP
mx1 = core_x1 + CAP_GAP + RING_W + PLATE
my1 = core_y1 + CAP_GAP + RING_W + PLATE
box("m3", mx0, my0, mx1, my1)


def unit(x0, y0, x1, y1):
    """A unit contacted along one met4 strip: met4 over the whole top plate would add
    its area cap to the vss plate in Magic, 4.3 pF on vout, though capm shields it."""
    box("capm", x0, y0, x1, y1)
    cy = (y0 + y1) / 2
    box("m4", x0 + 0.5, cy - 0.6, x1 - 0.5, cy + 0.6)
    for cx in column(x0, x1, 0.2, 2.0, 1.5):
        cut("via3", cx, cy, 0.2)


def dummy(x0, y0, x1, y1, side):
    """A dummy strip whose top plate drops to the vss plate on its outer side."""
    box("capm", x0, y0, x1, y1)
    box("m4", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)
    for cx in column(x0, x1, 0.2, 5.0, 1.5):
        for cy in column(y0, y1, 0.2, 5.0, 1.5):
            cut("via3", cx, cy, 0.2)
    if side in "bt":
        ey = y0 - 1.2 if side == "b" else y1 + 1.2
        box("m4", x0 + 0.5, min(ey - 0.8, y0 + 1), x1 - 0.5, max(ey + 0.8, y1 - 1))
        for cx in column(x0, x1, 0.2, 5.0, 1.5):
            cut("via3", cx, ey, 0.2)
    else:
        ex = x0 - 1.2 if side == "l" else x1 + 1.2
        box("m4", min(ex - 0.8, x0 + 1), y0 + 0.5, max(ex + 0.8, x1 - 1), y1 - 0.5)
        for cy in column(y0, y1, 0.2, 5.0, 1.5):
            cut("via3", ex, cy, 0.2)


pitch = CAP_W + CAP_GAP
for r in range(rows):
    for c in range(CAP_COLS):
        ux, uy = core_x0 + c * pitch, core_y0 + r * pitch
        if r * CAP_COLS + c < N_CAP:
            unit(ux, uy, ux + CAP_W, uy + CAP_W)
            if c + 1 < CAP_COLS and r * CAP_COLS + c + 1 < N_CAP or c == 0:
                box("m4", ux + CAP_W - 1, uy + CAP_W / 2 - 0.6, ux + pitch + 1, uy + CAP_W / 2 + 0.6)
        else:
            dummy(ux, uy, ux + CAP_W, uy + CAP_W, "t")
for c in range(CAP_COLS):
    ux = core_x0 + c * pitch
    dummy(ux, core_y0 - CAP_GAP - RING_W, ux + CAP_W, core_y0 - CAP_GAP, "b")
    dummy(ux, core_y1 + CAP_GAP, ux + CAP_W, core_y1 + CAP_GAP + RING_W, "t")
for r in range(rows):
    uy = core_y0 + r * pitch
    dummy(core_x0 - CAP_GAP - RING_W, uy, core_x0 - CAP_GAP, uy + CAP_W, "l")
    dummy(core_x1 + CAP_GAP, uy, core_x1 + CAP_GAP + RING_W, uy + CAP_W, "r")
for cx in (core_x0 - CAP_GAP - RING_W, core_x1 + CAP_GAP):
    for cy in (core_y0 - CAP_GAP - RING_W, core_y1 + CAP_GAP):
        dummy(cx, cy, cx + RING_W, cy + RING_W, "b" if cy < core_y0 else "t")

# vout joins the rows between the first two columns and leaves on met4 down to its trunk
gx = core_x0 + CAP_W + CAP_GAP / 2
vy = my0 - 2.0
box("m4", gx - 0.5, vy - 0.5, gx + 0.5, core_y0 + (rows - 1) * pitch + CAP_W / 2 + 0.6)
box("m4", trunk_x["vout"] - 0.5, vy - 0.5, gx + 0.5, vy + 0.5)
cut("via3", trunk_x["vout"], vy, 0.2)
vias["vout"].append(vy)

for net, tys in vias.items():
    tx = trunk_x[net]
    y0, y1 = min(tys) - 0.3, max(tys) + 0.3
    if net == "vss":
        y1 = my0 + 1.0
    box("m3", tx - 0.25, y0, tx + 0.25, y1)
    for ty in tys:
        cut("via2" if ty != vy or net != "vout" else "via3", tx, ty, 0.2)
    if net in PORTS:
        top.shapes(ly.layer(*LAYERS["m3.label"])).insert(db.Text(net, um(tx), um(y0 + 0.3)))

ly.write(sys.argv[1])
