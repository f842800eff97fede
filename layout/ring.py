#!/usr/bin/env python3
"""tdc_ring layout: four narrow stages in the folded order 0 1 3 2 above a row of eight phase buffers."""

import contextlib
import math
import pathlib

import gdstk

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN, LABEL = 2, 25

# device sizes (analog/tdc_ring.spice): total width in um, fingers, and length where it is not 0.13
STARVE_P, STARVE_N = (45, 15), (30, 10)
GATE_P, GATE_N = (30, 10), (20, 8)
DIFFUSION_P, DIFFUSION_N = (15, 5), (10, 4)
MAIN_P, MAIN_N = (7.5, 3), (5, 2)
MAIN_P_A0, MAIN_N_B0 = (9.75, 3), (6.5, 2)
KEEPER_P, KEEPER_N = (1.5, 1), (1, 1)
HOLD = (0.3, 1)
FIRST_P, FIRST_N = (1, 1), (1.2, 1)
SECOND_P, SECOND_N = (2.5, 2), (1.25, 2)  # one finger each in the schematic, folded about a shared drain
LOAD_P, LOAD_N = (2.4, 1), (1.8, 1)
KICK_P, KICK_N = (10.0, 8, 0.3), (6.25, 5, 0.3)  # one finger each in the schematic, folded to fit the buffer row
DUMMY, MAIN_DUMMY, BUFFER_DUMMY = (6, 2), (0.6, 2), (1, 1)

# rules and pitches, um
GRID = 0.005
LENGTH = 0.13
DIFFUSION = 0.38    # contacted diffusion between two gates (Cnt.a, Cnt.f)
FINGER = LENGTH + DIFFUSION
OUTER = 0.15        # Activ edge to the centre of an outer contact column
ENDCAP = 0.18       # Gat.c
STRAP = 0.3         # poly strap height
COLUMN = 0.22       # Metal1 over a diffusion column or a gate jumper
WIRE = 0.2          # Metal2 to Metal4
CUT, VIA_CUT = 0.16, 0.19
END = 0.145         # wire end beyond a via centre (M2.c1)
ROW = 0.41          # Metal2 to Metal4 track pitch
TAP = 0.85          # rail centre to the Activ edge on the rail side
RAIL = 0.6          # half height of a Metal1 rail
SPACE = 0.3         # Activ to Activ between devices
STRAPS = 0.5        # two facing poly straps, centre to centre
GAP = 0.9           # PMOS to NMOS main straps, centre to centre
DRAIN = 0.45        # contacted length of an output drain


def span(size):
    return 2 * OUTER + size[1] * ((*size, LENGTH)[2] + DIFFUSION)


def deepest(*sizes):
    return max(size[0] / size[1] for size in sizes)


# Floorplan, um. A stage is drawn here with its a half on the left. Stage 0 is placed mirrored, so
# that the hold gated by en sits at the left edge where en comes in; the other stages are not.
PITCH = 8.7
SLOT = {0: 0, 1: 1, 3: 2, 2: 3}
MIRRORED = {0: True, 1: False, 2: False, 3: False}
HOLD_LEFT = SPACE / 2
MAIN_LEFT = HOLD_LEFT + span(HOLD) + SPACE
KEEPER_LEFT = MAIN_LEFT + span(MAIN_P) + SPACE
INPUT = MAIN_LEFT + 0.34 + LENGTH / 2 + FINGER  # input jumper, on the last gate the two main straps share
SPINE = 3.3                            # output spine, beside the keepers, in the a half
PHASE_PITCH = PITCH / 2                # phase wires run down at this pitch, each buffer left of its own
CENTRE = PITCH / 2                     # p strap
N_STRAP_X = 0.5                        # n strap, over the holds
X0_STRAP, Y0_STRAP = 2.7, 7.7          # stage 0 only, clear of its input drops
MAIN_DEEPEST = deepest(MAIN_P, MAIN_P_A0, MAIN_N, MAIN_N_B0, KEEPER_P, HOLD)
STARVE_DEEPEST = deepest(STARVE_P, STARVE_N, GATE_P, GATE_N, DIFFUSION_P, DIFFUSION_N)
OUTER_TRACK = STARVE_DEEPEST - 0.2     # shared node track of the starve rows, on their strap side
INPUT_PAD = 0.28                       # depth of the first buffer gate's contact, under the VSS rail
BUFFER_DEEPEST_N = max(deepest(SECOND_N, LOAD_N, KICK_N), FIRST_N[0] + INPUT_PAD + 0.32)
BUFFER_DEEPEST_P = deepest(FIRST_P, SECOND_P, LOAD_P, KICK_P)
PHASE = {"b0": 0, "a1": 1, "b2": 2, "a3": 3, "a0": 4, "b1": 5, "a2": 6, "b3": 7}

# Metal2 track depths in the main rows, whose devices hang from the gap: the output drains next to
# the gap, the shared node above them, and x0 or y0 above that.
NODE, SHARED, GATED = MAIN_DEEPEST - 0.15, MAIN_DEEPEST - 1.25, MAIN_DEEPEST - 2.35

# Stage-to-stage links: source node, target input, Metal5 track. The a links run over the PMOS
# main row and the b links over the NMOS main row. Links on one side that overlap take different
# tracks, and the pairs that run side by side over a whole stage pitch (a1 to a2 with a2 to a3,
# b1 to b2 with b2 to b3) are two tracks apart. A link and its complement never both take
# track 0, so they are at least 4.4 um apart. The two feedback links both take track 1.
LINKS = [("a0", "a1", 2), ("b0", "b1", 2), ("a1", "a2", 2), ("b1", "b2", 0),
         ("a2", "a3", 0), ("b2", "b3", 2), ("a3", "b0", 1), ("b3", "a0", 1)]
LINK_TRACKS = [0.0, 1.5, 3.0]  # beyond the output drain track
LINK_LEVEL = 5
SHORTEST = 13.0   # a shorter link gets a tail behind its source, to even out the node loads

top = gdstk.Cell("tdc_ring")
tracks = {}
axes = []


def snap(value):
    return round(value / GRID) * GRID


def place(x):
    for about in reversed(axes):
        if about is not None:
            x = 2 * about - x
    return x


@contextlib.contextmanager
def mirrored(about):
    """Draw mirrored about x = about, or as placed when about is None."""
    axes.append(about)
    yield
    axes.pop()


def box(layer, x0, y0, x1, y1):
    x0, x1 = place(x0), place(x1)
    corner = (snap(min(x0, x1)), snap(min(y0, y1)))
    other = (snap(max(x0, x1)), snap(max(y0, y1)))
    top.add(gdstk.rectangle(corner, other, layer=layer[0], datatype=layer[1]))


def via(level, x, y):
    box(VIA[level], x - VIA_CUT / 2, y - VIA_CUT / 2, x + VIA_CUT / 2, y + VIA_CUT / 2)


def stretch(low, high, least=0.75):
    """A wire end to end, long enough for the minimum area (M2.d)."""
    low, high = low - END, high + END
    short = max(0, least - (high - low)) / 2
    return low - short, high + short


def horizontal(level, y, x0, x1, width=WIRE):
    x0, x1 = stretch(min(x0, x1), max(x0, x1))
    box(METAL[level], x0, y - width / 2, x1, y + width / 2)


def vertical(level, x, y0, y1, width=WIRE):
    y0, y1 = stretch(min(y0, y1), max(y0, y1))
    box(METAL[level], x - width / 2, y0, x + width / 2, y1)


def jumper(x, y0, y1):
    box(METAL[1], x - COLUMN / 2, min(y0, y1), x + COLUMN / 2, max(y0, y1))


def stub(x, strap_y, row_y):
    """Metal1 from a gate strap to a Metal2 row, with its via."""
    toward = 1 if row_y > strap_y else -1
    jumper(x, strap_y, row_y + toward * END)
    via(1, x, row_y)


def reach(key, y, x):
    tracks.setdefault((key, y), []).append(place(x))


def on_track(key, y, x):
    reach(key, y, x)
    via(1, x, y)


def label(level, text, x, y, half_width, half_height):
    number = METAL[level][0]
    box((number, PIN), x - half_width, y - half_height, x + half_width, y + half_height)
    top.add(gdstk.Label(text, (snap(place(x)), snap(y)), layer=number, texttype=LABEL))


class Row:
    """A row of devices whose rail side is at rail_edge and which grows away from its rail (sign -1 grows up)."""

    def __init__(self, rail_edge, sign, deepest, rail):
        self.rail_edge, self.sign, self.deepest, self.rail = rail_edge, sign, deepest, rail
        self.strap = self.y(deepest + ENDCAP + STRAP / 2)

    def y(self, depth):
        return self.rail_edge - self.sign * depth


def transistor(row, left, size, first, second, gate="gap", track_of=None, hang=False):
    """Fingers with their gates strapped on the gap or the rail side, or left bare. Columns alternate
    first, second, and track_of gives the Metal2 track depth of each drain or source net. A hanging
    device has its Activ against the gap side of the row instead of the rail side. Returns the gate centres."""
    total, fingers, length = (*size, LENGTH)[:3]
    width, pitch = total / fingers, length + DIFFUSION
    right = left + 2 * OUTER + fingers * pitch
    near = row.deepest - width if hang else 0
    far = near + width
    y = row.y
    box(ACTIV, left, y(near), right, y(far))
    gates = [left + 0.34 + length / 2 + n * pitch for n in range(fingers)]

    ends = {"gap": (near - ENDCAP, row.deepest + ENDCAP + STRAP), "rail": (-ENDCAP - STRAP, far + ENDCAP)}
    low, high = ends.get(gate, (near - ENDCAP, far + ENDCAP))
    for x in gates:
        box(GATPOLY, x - length / 2, y(low), x + length / 2, y(high))
    if gate in ends:
        strap = row.deepest + ENDCAP if gate == "gap" else -ENDCAP - STRAP
        box(GATPOLY, gates[0] - 0.15, y(strap), gates[-1] + 0.15, y(strap + STRAP))
        for x in gates:
            box(CONT, x - CUT / 2, y(strap + 0.07), x + CUT / 2, y(strap + 0.23))
        # A rail strap reaches over to its rail columns, or it would leave a notch beside them (M1.b).
        # A lone gate's strap is widened to the minimum Metal1 area (M1.d), and a gap strap takes a via at its ends.
        outer = pitch / 2 + COLUMN / 2
        if gate == "gap":
            reach = [0.2, 0.2] if fingers == 1 else [0.15, 0.15]
        else:
            reach = [outer if net == row.rail else 0.13 for net in (first, (first, second)[fingers % 2])]
        box(METAL[1], gates[0] - reach[0], y(strap + 0.02), gates[-1] + reach[1], y(strap + 0.28))

    for n in range(fingers + 1):
        x, net = left + OUTER + n * pitch, (first, second)[n % 2]
        depth = track_of.get(net) if track_of else None
        if net == row.rail:
            low, high = -0.3, far - 0.02
        elif not hang:
            low, high = near, max(far - 0.02, 0.45, 0 if depth is None else depth + END)
        elif depth is None:
            low, high = near + 0.02, far
        elif depth > far - 0.3:
            # Output drains are contacted at their gap end only, clear of the source columns beside them.
            low, high = min(depth - END, far - DRAIN), far
        else:
            low = min(near + 0.02, depth - END)
            high = max(depth + END, near + 0.3, low + 0.41)
        box(METAL[1], x - COLUMN / 2, y(low), x + COLUMN / 2, y(high))
        contacts(x, max(near + 0.07, low + 0.05), min(far - 0.07, high - 0.05), y)
        if depth is not None:
            on_track((row.rail, net), y(depth), x)
    return gates


def contacts(x, low, high, y):
    """A column of contacts between two depths, at least 0.34 apart."""
    room = high - low - CUT
    cuts = max(1, int(room / 0.34 + 1e-9) + 1)
    step = math.floor(room / (cuts - 1) / GRID + 1e-6) * GRID if cuts > 1 else 0
    start = low + snap((room - (cuts - 1) * step) / 2) + CUT / 2
    for m in range(cuts):
        box(CONT, x - CUT / 2, y(start + m * step - CUT / 2), x + CUT / 2, y(start + m * step + CUT / 2))


# rows, from the gap between the main rows outwards
P_STRAP, N_STRAP = GAP / 2, -GAP / 2
main_p = Row(P_STRAP + STRAP / 2 + ENDCAP + MAIN_DEEPEST, 1, MAIN_DEEPEST, "VDDA")
gating_p = Row(main_p.y(-2 * TAP), -1, STARVE_DEEPEST, "VDDA")
starve_p = Row(gating_p.strap + STRAPS + STRAP / 2 + ENDCAP + STARVE_DEEPEST, 1, STARVE_DEEPEST, "VDDA")
main_n = Row(N_STRAP - STRAP / 2 - ENDCAP - MAIN_DEEPEST, -1, MAIN_DEEPEST, "VSS")
buffer_n = Row(main_n.y(-2 * TAP), 1, BUFFER_DEEPEST_N, "VSS")
BUFFER_GAP = buffer_n.strap - ROW
buffer_p = Row(buffer_n.strap - 2 * ROW - ENDCAP - STRAP / 2 - BUFFER_DEEPEST_P, -1, BUFFER_DEEPEST_P, "VDDA")
# The NMOS starve row sits on top, over the PMOS starve row, so that the buffers can sit right
# under the NMOS main row.
VBP, EN_B = starve_p.strap, gating_p.strap
EN = starve_p.y(-TAP) + RAIL + 0.18 + END
VBN = EN + ROW
shared_n = Row(VBN + STRAP / 2 + ENDCAP + STARVE_DEEPEST, 1, STARVE_DEEPEST, "VSS")
WELL_TOP = VBN - 0.3
TOP, BOTTOM = shared_n.y(-TAP) + RAIL, buffer_p.y(-TAP) - RAIL
RAILS = {"VDDA": [starve_p.y(-TAP), main_p.y(-TAP), buffer_p.y(-TAP)], "VSS": [shared_n.y(-TAP), main_n.y(-TAP)]}
# left edge 3.58 um beyond the kick capacitors: the buffer dummies, the port labels and risers
LEFT, RIGHT = -3.58 - span(KICK_P), 4 * PITCH + 2.1


def origin(k):
    return SLOT[k] * PITCH


def local_x(node, x):
    """World x of a place in the node's half, given as in the a half of an unmirrored stage."""
    k = int(node[1])
    x = x if node[0] == "a" else PITCH - x
    return origin(k) + (PITCH - x if MIRRORED[k] else x)


def spine_x(node):
    return local_x(node, SPINE)


def input_x(node):
    return local_x(node, INPUT)


def tap_x(node):
    """The phase wire leaves the left output of a stage at its spine, and the right one a half pitch on."""
    left = spine_x(node) < origin(int(node[1])) + CENTRE
    return origin(int(node[1])) + SPINE + (0 if left else PHASE_PITCH)


def stage(k):
    x = origin(k)
    p, n, a, b = f"p{k}", f"n{k}", f"a{k}", f"b{k}"
    source_p, source_n = ("x0", "y0") if k == 0 else (p, n)
    tracks_p = {a: NODE, b: NODE, p: SHARED, "x0": GATED}
    tracks_n = {a: NODE, b: NODE, n: SHARED, "y0": GATED}
    with mirrored(x + CENTRE if MIRRORED[k] else None):
        # shared starve devices, and the gating devices of stage 0 or their diffusion twins
        gates = transistor(starve_p, x + SPACE / 2, STARVE_P, "VDDA", p, track_of={p: OUTER_TRACK})
        for gate in gates[2:-1:4]:
            on_track("vbp", VBP, gate)
        gates = transistor(shared_n, x + SPACE / 2, STARVE_N, "VSS", n, track_of={n: OUTER_TRACK})
        for gate in gates[2:-1:4]:
            on_track("vbn", VBN, gate)
        twin = x + 1.5 * SPACE + span(STARVE_N)
        if k == 0:
            gates = transistor(gating_p, x + SPACE / 2, GATE_P, p, "x0", track_of={p: 0.15, "x0": 0.56})
            for gate in gates[2:-1:4]:
                on_track("en_b", EN_B, gate)
            gates = transistor(shared_n, twin, GATE_N, n, "y0", track_of={n: OUTER_TRACK, "y0": OUTER_TRACK - ROW})
            for gate in gates[2:-1:4]:
                stub(gate, VBN, EN)
                on_track("en", EN, gate)
        else:
            transistor(gating_p, x + CENTRE - span(DIFFUSION_P) / 2, DIFFUSION_P, p, p, gate="rail", track_of={p: 0.15})
            transistor(shared_n, twin, DIFFUSION_N, n, n, gate="rail", track_of={n: OUTER_TRACK})

        # the two halves, hold, main inverter and keeper, the b half a mirror image of the a half
        for out, other in ((a, b), (b, a)):
            with mirrored(x + CENTRE if out == b else None):
                inner_p = source_p if out == a else p
                inner_n = source_n if out == b else n
                hold_p = "gap" if out == "b0" else "rail"
                hold_n = "gap" if out == "a0" else "rail"
                gates = transistor(main_p, x + HOLD_LEFT, HOLD, "VDDA", out, gate=hold_p, track_of=tracks_p, hang=True)
                if hold_p == "gap":
                    on_track("en", P_STRAP, gates[0])
                transistor(main_n, x + HOLD_LEFT, HOLD, "VSS", out, gate=hold_n, track_of=tracks_n, hang=True)
                main_p_size = MAIN_P_A0 if out == "a0" else MAIN_P
                main_n_size = MAIN_N_B0 if out == "b0" else MAIN_N
                transistor(main_p, x + MAIN_LEFT, main_p_size, out, inner_p, track_of=tracks_p, hang=True)
                transistor(main_n, x + MAIN_LEFT, main_n_size, inner_n, out, track_of=tracks_n, hang=True)
                jumper(x + INPUT, P_STRAP, N_STRAP)
                gates = transistor(main_p, x + KEEPER_LEFT, KEEPER_P, out, p, track_of=tracks_p, hang=True)
                transistor(main_n, x + KEEPER_LEFT, KEEPER_N, out, n, track_of=tracks_n, hang=True)
                jumper(gates[0], P_STRAP, N_STRAP)

                # The other output reaches this keeper's gate along a strap row: a along the PMOS
                # straps and b along the NMOS straps, the whole gap apart.
                row = P_STRAP if other == a else N_STRAP
                reach(other + " keeper", row, x + PITCH - SPINE)
                on_track(other + " keeper", row, gates[0])

        # shared node straps
        for strap_x, rows, net in ((CENTRE, [(main_p, SHARED), (gating_p, 0.15), (starve_p, OUTER_TRACK)], p),
                                   (N_STRAP_X, [(main_n, SHARED), (shared_n, OUTER_TRACK)], n),
                                   (X0_STRAP, [(main_p, GATED), (gating_p, 0.56)], "x0"),
                                   (Y0_STRAP, [(main_n, GATED), (shared_n, OUTER_TRACK - ROW)], "y0")):
            if net in ("x0", "y0") and k:
                continue
            heights = [row.y(depth) for row, depth in rows]
            vertical(3, x + strap_x, min(heights), max(heights))
            for row, y in zip((row for row, _ in rows), heights):
                via(2, x + strap_x, y)
                reach((row.rail, net), y, x + strap_x)


def spine(node, top_y):
    """The node's Metal3 spine across both main rows and its keeper crossing, and its phase wire down to the buffer."""
    x, tap, low = spine_x(node), tap_x(node), main_n.y(NODE)
    vertical(3, x, top_y, low)
    for y in (main_p.y(NODE), P_STRAP if node[0] == "a" else N_STRAP, low):
        via(2, x, y)
    vertical(3, tap, low, buffer_n.y(INPUT_PAD))
    via(2, tap, low)


def buffer(node):
    """Two inverters and the prescaler clock load, drawn leftwards from the node's phase wire."""
    k = PHASE[node]
    m, ph = f"m{k}", f"ph{k}"
    x = tap_x(node)

    # The first inverter has one bare poly gate through both rows, contacted above its NMOS and to
    # the left, clear of its VSS column, so the phase wire ends under the VSS rail instead of
    # running on down to the buffer gap.
    left = x - span(FIRST_N) / 2
    transistor(buffer_n, left, FIRST_N, m, "VSS", gate="none", hang=True)
    transistor(buffer_p, left, FIRST_P, m, "VDDA", gate="none", hang=True)
    box(GATPOLY, x - LENGTH / 2, buffer_p.y(BUFFER_DEEPEST_P), x + LENGTH / 2, buffer_n.y(BUFFER_DEEPEST_N))
    pad = buffer_n.y(INPUT_PAD)
    box(GATPOLY, x - 0.45, pad - 0.15, x + LENGTH / 2, pad + 0.15)
    box(CONT, x - 0.3 - CUT / 2, pad - CUT / 2, x - 0.3 + CUT / 2, pad + CUT / 2)
    box(METAL[1], x - 0.48, pad - 0.15, x - 0.17, pad + 0.15)
    via(1, x - 0.325, pad)
    horizontal(2, pad, x - 0.325, x)
    via(2, x, pad)
    turn = left - SPACE / 2
    for row, depth in ((buffer_n, BUFFER_DEEPEST_N - FIRST_N[0] / 2), (buffer_p, BUFFER_DEEPEST_P - FIRST_P[0] / 2)):
        via(1, left + OUTER, row.y(depth))
        horizontal(2, row.y(depth), turn, left + OUTER)
    vertical(2, turn, buffer_n.y(BUFFER_DEEPEST_N - FIRST_N[0] / 2), buffer_p.y(BUFFER_DEEPEST_P - FIRST_P[0] / 2))

    # second inverter and load, gates strapped in the buffer gap
    gates, turns, right = [], [turn], left - SPACE
    for size_n, size_p, out in ((SECOND_N, SECOND_P, ph), (LOAD_N, LOAD_P, None)):
        fingers = size_n[1]
        left = right - span(size_n)
        if out is None:
            tied = "rail" if k == 0 else "gap"
            transistor(buffer_n, left, size_n, "VSS", "VSS", gate=tied)
            transistor(buffer_p, left, size_p, "VDDA", "VDDA", gate=tied)
        else:
            # an odd count has its drain on the left, an even count between rail columns
            order = (out, "rail") if fingers % 2 else ("rail", out)
            transistor(buffer_n, left, size_n, *("VSS" if net == "rail" else net for net in order))
            transistor(buffer_p, left, size_p, *("VDDA" if net == "rail" else net for net in order))
            drains = [left + OUTER + n * FINGER for n in range(fingers % 2 == 0, fingers + 1, 2)]
            turn = left - SPACE / 2
            for row in (buffer_n, buffer_p):
                for drain in drains:
                    via(1, drain, row.y(0.15))
                horizontal(2, row.y(0.15), turn, drains[-1])
            vertical(2, turn, buffer_n.y(0.15), buffer_p.y(0.15))
            turns.append(turn)
        gates.append((left + right) / 2)
        right = left - SPACE
    # ph0 drives the prescaler itself, so its load is tied off and its stub ends open
    wired = gates if k else gates[:1]
    for gate in wired:
        jumper(gate, buffer_n.strap, buffer_p.strap)
    for turn, gate in zip(turns, gates):
        horizontal(2, BUFFER_GAP, turn, gate)
        if gate in wired:
            via(1, gate, BUFFER_GAP)

    # output to the port
    out_x, out_y = turns[1], buffer_p.y(0.15 + ROW)
    via(2, out_x, out_y)
    box(METAL[3], out_x - WIRE / 2, BOTTOM, out_x + WIRE / 2, out_y + END)
    label(3, ph, out_x, BOTTOM + 0.2, WIRE / 2, 0.2)


def links():
    """A Metal5 link from each output to the next stage's input jumper, over the main row of its own side."""
    lengths, tops = {}, {}
    for source, target, track in LINKS:
        side = 1 if source[0] == "a" else -1
        start, end = (spine_x if side > 0 else tap_x)(source), input_x(target)
        y = side * (main_p.y(NODE) + LINK_TRACKS[track])
        land = P_STRAP if side > 0 else N_STRAP
        length = abs(end - start) + abs(y - land) + max(0, y - main_p.y(NODE))
        tail = max(0, SHORTEST - length)
        horizontal(LINK_LEVEL, y, start - math.copysign(tail, end - start), end)
        vertical(3, end, y, land)
        for level in range(3, LINK_LEVEL):
            for x in (start, end):
                via(level, x, y)
                if level > 3:
                    vertical(level, x, y, y)
        via(2, end, land)
        horizontal(2, land, end, end)
        via(1, end, land)
        tops[source] = max(y, main_p.y(NODE))
        lengths[source] = length + tail
    return lengths, tops


def kick(left):
    """The bias kick capacitors at the left end of the buffer row, reached from the bias and enable rows."""
    pitch = KICK_N[2] + DIFFUSION
    gates_n = transistor(buffer_n, left, KICK_N, "vbn", "vbn")
    gates_p = transistor(buffer_p, left, KICK_P, "vbp", "vbp")
    ends = {}
    for net, row, fingers in (("vbn", buffer_n, KICK_N[1]), ("vbp", buffer_p, KICK_P[1])):
        y = row.y(0.15)
        columns = [left + OUTER + n * pitch for n in range(fingers + 1)]
        for x in columns:
            via(1, x, y)
        ends[net] = (y, columns[-1])
    ends["en_b"] = (buffer_n.strap, (gates_n[0] + gates_n[1]) / 2)
    ends["en"] = (buffer_p.strap, gates_p[1])
    via(1, *reversed(ends["en_b"]))
    via(1, *reversed(ends["en"]))

    rows = {"vbn": [VBN], "en_b": [EN_B], "vbp": [VBP], "en": [EN, P_STRAP]}
    risers = {}
    for n, net in enumerate(rows):
        x = risers[net] = LEFT + 2.3 + 0.5 * n
        y, far = ends[net]
        horizontal(2, y, x, far)
        vertical(3, x, max(rows[net]), y)
        via(2, x, y)
        for row_y in rows[net]:
            via(2, x, row_y)
            reach(net, row_y, x)

    # The hold of a0, at the far end of stage 0, takes en_b straight down from the gating row at
    # the stage edge, clear of the keeper crossings and links in the gap.
    gate = local_x("a0", HOLD_LEFT + span(HOLD) / 2)
    edge = origin(0) + PITCH - 0.05
    vertical(3, edge, EN_B, N_STRAP)
    via(2, edge, EN_B)
    reach("en_b", EN_B, edge)
    via(2, edge, N_STRAP)
    horizontal(2, N_STRAP, edge, gate)
    via(1, gate, N_STRAP)


def dummies(row, left, size, hang=False):
    transistor(row, left, size, row.rail, row.rail, gate="rail", hang=hang)


def rail(centre, name):
    """Metal1 rail over a tap across the whole cell."""
    box(METAL[1], LEFT, centre - RAIL, RIGHT, centre + RAIL)
    box(ACTIV, LEFT + 0.3, centre - 0.25, RIGHT - 0.3, centre + 0.25)
    if name == "VSS":
        box(PSD, LEFT + 0.27, centre - 0.28, RIGHT - 0.27, centre + 0.28)
    for n in range(int((RIGHT - LEFT - 0.8) / 0.36)):
        x = LEFT + 0.48 + n * 0.36
        box(CONT, x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2)


def supplies():
    for name, centres in RAILS.items():
        for centre in centres:
            rail(centre, name)
    # Metal3 straps at both ends join the rails of each supply
    for name, inset in (("VDDA", 0.45), ("VSS", 1.5)):
        for x in (LEFT + inset, RIGHT - inset):
            for y in RAILS[name]:
                for dx in (-0.21, 0.21):
                    for dy in (-0.21, 0.21):
                        via(1, x + dx, y + dy)
                        via(2, x + dx, y + dy)
                box(METAL[2], x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            box(METAL[3], x - 0.4, min(RAILS[name]) - 0.4, x + 0.4, max(RAILS[name]) + 0.4)
    label(1, "VDDA", LEFT + 2.5, RAILS["VDDA"][0], 0.5, 0.4)
    label(1, "VSS", LEFT + 2.5, RAILS["VSS"][1], 0.5, 0.4)

    box(NWELL, LEFT, 0, RIGHT, WELL_TOP)
    for row in (starve_p, gating_p, main_p):
        box(PSD, LEFT, row.y(-0.3), RIGHT, row.y(row.deepest + 0.3))
    box(NWELL, LEFT, BOTTOM, RIGHT, BUFFER_GAP)
    box(PSD, LEFT, buffer_p.y(-0.3), RIGHT, buffer_p.y(BUFFER_DEEPEST_P + 0.3))


def draw():
    for k in range(4):
        stage(k)
    lengths, tops = links()
    for node in PHASE:
        spine(node, tops[node])
        buffer(node)

    # tied-off dummies at both ends of each row
    overhang = 1.5 * SPACE + span(STARVE_N) + span(GATE_N) - PITCH  # stage 0's gating NMOS
    for row, size, hang in ((starve_p, DUMMY, False), (gating_p, DUMMY, False), (main_p, MAIN_DUMMY, True),
                            (main_n, MAIN_DUMMY, True), (shared_n, DUMMY, False)):
        first = -SPACE / 2 - (overhang if row is shared_n else 0)
        dummies(row, first - SPACE - span(size), size, hang)
        dummies(row, 4 * PITCH + SPACE / 2, size, hang)
    high = max(tap_x(node) for node in PHASE) + span(FIRST_N) / 2 + SPACE
    extent = span(FIRST_N) + span(SECOND_N) + span(LOAD_N) + 2 * SPACE
    low = min(tap_x(node) for node in PHASE) + span(FIRST_N) / 2 - extent - SPACE
    kick(low - span(KICK_P))
    for row in (buffer_n, buffer_p):
        dummies(row, low - span(KICK_P) - SPACE - span(BUFFER_DUMMY), BUFFER_DUMMY)
        dummies(row, high, BUFFER_DUMMY)
    supplies()

    # Metal2 tracks, and the bias and enable rows that come in from the left edge as ports
    ports = {"vbp": VBP, "en_b": EN_B, "en": P_STRAP, "vbn": VBN}
    for (key, y), xs in tracks.items():
        low = LEFT + END if ports.get(key) == y else min(xs)
        horizontal(2, y, low, max(xs))
    for name, y in ports.items():
        label(2, name, LEFT + 0.2, y, 0.2, WIRE / 2)
    return lengths


if __name__ == "__main__":
    lengths = draw()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    path = pathlib.Path(__file__).resolve().parent.parent / "build" / "layout" / "tdc_ring.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"width_um {x1 - x0:.3f} height_um {y1 - y0:.3f} area_um2 {(x1 - x0) * (y1 - y0):.1f}")
    print("link lengths um " + " ".join(f"{node} {length:.2f}" for node, length in lengths.items()))
