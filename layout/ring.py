import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = ["Via1", "Via2", "Via3", "Via4"]

layout, top = kit.new_layout("ring")

# rows and lanes, in um from the gnd rail
Y_NMOS = 2.0
Y_TAIL_REF = 10.33
Y_PULL_MID = 8.6
Y_BASE_A, Y_BASE_B = 12.1, 13.9
Y_PAIR = 15.5
Y_OUT_P, Y_OUT_N = 17.9, 19.5
Y_CLAMP = 23.46
Y_LIFT_P, Y_LIFT_N = Y_CLAMP + 2.2, Y_CLAMP + 3.2
Y_TIE = 27.3
Y_SINK = 29.5
Y_RING_P, Y_RING_N = 16.3, 19.5
Y_FEEDBACK_P, Y_FEEDBACK_N = 14.6, 17.4
Y_DIVIDER_P, Y_DIVIDER_N = 29.0, 35.0
Y_OUTPUT_P, Y_OUTPUT_N = 12.6, 8.0
Y_BIAS_D, Y_PULL_GATE, Y_BIAS_U, Y_CMFB = 34.5, 35.3, 36.1, 36.9
Y_PMOS = 38.0
Y_DRAIN = Y_PMOS + 0.35
Y_VDDA = 49.2

COLUMNS = [-10.65, -3.55, 3.55, 10.65]
BIAS_WIDTH = 46.0
STAGE_WIDTH = 48.0
X_SENSE, X_LIFT = 23.0, 20.6
BUFFER_WIDTH = 50.0
X_BUFFER = BIAS_WIDTH + 3 * STAGE_WIDTH
WIDTH = X_BUFFER + BUFFER_WIDTH


def box(name, x1, y1, x2, y2):
    kit.rect(top, name, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def wire(metal, x1, y1, x2, y2, width=0.2):
    half = width / 2
    box(METAL[metal - 1], min(x1, x2) - half, min(y1, y2) - half,
        max(x1, x2) + half, max(y1, y2) + half)


def riser(x, y_from, y_to, from_metal=2, to_metal=2):
    """A Metal3 riser from a line on one metal to a line on another."""
    via(x, y_from, min(from_metal, 3), max(from_metal, 3))
    wire(3, x, y_from, x, y_to)
    via(x, y_to, min(to_metal, 3), max(to_metal, 3))


def via(x, y, low, high):
    for level in range(low, high):
        box(CUT[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            half = 0.155 if metal == 1 else 0.2
            box(METAL[metal - 1], x - half, y - half, x + half, y + half)


def top_via(x, y):
    """TopMetal1 down to Metal3, beside a MIM."""
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    via(x, y, 3, 5)


def um(value):
    return f"{value:g}u"


def shapes_of(cell, name):
    found = []
    for shape in cell.shapes(kit.layer(layout, name)).each():
        found.append(shape.dbbox())
    return sorted(found, key=lambda b: b.left)


class Mos:
    """A kit MOS with its gate strapped on one side and its fingers reachable by via."""

    def __init__(self, pcell, w, l, ng, x, y, gate="top", flip=False):
        cell = kit.device(layout, pcell, w=um(w), l=um(l), ng=str(ng))
        kit.place(top, cell, x, y)
        self.x, self.y, self.finger_width, self.gate_side = x, y, w / ng, gate
        strips = [b.center().x + x for b in shapes_of(cell, "Metal1") if b.height() > 0.3]
        if not strips:
            strips = [b.center().x + x for b in shapes_of(cell, "Metal1")]
        self.strips = strips[::-1] if flip else strips
        self.fingers = [(b.left + x, b.right + x) for b in shapes_of(cell, "GatPoly")]
        self.right = x + max(b.right for b in shapes_of(cell, "Activ"))
        self.y_gate = y + self.finger_width + 0.33 if gate == "top" else y - 0.33
        self._strap()

    def _strap(self):
        left, right = self.fingers[0][0], self.fingers[-1][1]
        base = self.y + self.finger_width + 0.18 if self.gate_side == "top" else self.y - 0.48
        box("GatPoly", left, base, right, base + 0.3)
        box("Metal1", left, base + 0.02, right, base + 0.28)
        for x1, x2 in self.fingers:
            middle = (x1 + x2) / 2
            box("Cont", middle - 0.08, base + 0.07, middle + 0.08, base + 0.23)

    def finger(self, index):
        x1, x2 = self.fingers[index]
        return (x1 + x2) / 2

    def role(self, name):
        return self.strips[0::2] if name == "s" else self.strips[1::2]

    def bar(self, name, y):
        xs = self.role(name)
        for x in xs:
            via(x, y, 1, 2)
        wire(2, min(xs), y, max(xs), y)
        return min(xs), max(xs)

    def tie(self, name, y_to):
        """Fingers of one role run straight on Metal1 into a rail."""
        for x in self.role(name):
            edge = self.y if y_to < self.y else self.y + self.finger_width
            box("Metal1", x - 0.08, edge, x + 0.08, y_to)

    def gate_via(self, index):
        return self.gate_via_at(self.finger(index))

    def gate_via_at(self, x):
        via(x, self.y_gate, 1, 2)
        return x


def bridge_gates(left, right):
    box("Metal1", left.fingers[-1][0], left.y_gate - 0.13, right.fingers[0][1], left.y_gate + 0.13)


NPN = kit.device(layout, "npn13G2", Nx=1)


def npn(x, y, mirror=False):
    kit.place(top, NPN, x, y, mirror=mirror)
    side = -1 if mirror else 1
    return y + side * 1.13, y - side * 1.14


def stub(x, y_from, y_to):
    box("Metal1", x - 0.155, y_from, x + 0.155, y_to)


def resistor(pcell, w, l, x, y, rotation=0):
    cell = kit.device(layout, pcell, w=um(w), l=um(l), b="0")
    kit.place(top, cell, x, y, rotation=rotation)
    if rotation:
        return (x + 0.28, y + w / 2), (x - l - 0.28, y + w / 2)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def cap(w, l, x, y):
    kit.place(top, kit.device(layout, "cmim", w=um(w), l=um(l)), x, y)


def ptap(x, y, w, l):
    kit.place(top, kit.device(layout, "ptap1", w=um(w), l=um(l)), x, y)


def tie_bridge(x1, y1, x2, y2):
    """Joins abutting ties on Metal1 and merges their pSD across the Activ gap."""
    box("Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def ring_stage(cx, side_in=-1):
    """One CML stage about its centre line; the p side is drawn on the left.

    The base lines reach out to the side (-1 left, 1 right) where the input lanes come in.
    """
    tail = Mos("nmos", 64, 2, 8, cx - 9.67, Y_NMOS)
    tail.tie("s", 0.5)
    tail.bar("d", Y_NMOS + 8 - 0.35)
    tail.gate_via(0)
    tail.gate_via(7)

    # pair A1 B1 B2 A2, bases below and collectors above
    outer, inner = (COLUMNS[0], COLUMNS[3]), (COLUMNS[1], COLUMNS[2])
    for dx in COLUMNS:
        y_collector, y_base = npn(cx + dx, Y_PAIR)
        y_line = Y_BASE_A if dx in outer else Y_BASE_B
        stub(cx + dx, y_line - 0.155, y_base + 0.12)
        via(cx + dx, y_line, 1, 2)
    wire(2, cx + COLUMNS[0], Y_PAIR, cx + COLUMNS[3], Y_PAIR)
    wire(3, cx, Y_NMOS + 8 - 0.35, cx, Y_PAIR)
    via(cx, Y_NMOS + 8 - 0.35, 2, 3)
    via(cx, Y_PAIR, 2, 3)
    for y_line in (Y_BASE_A, Y_BASE_B):
        wire(2, cx + side_in * 19.0, y_line, cx - side_in * COLUMNS[3], y_line)

    # clamps flipped onto the pair, so one Metal1 stub joins the collectors of a column
    for dx in COLUMNS:
        y_collector, y_base = npn(cx + dx, Y_CLAMP, mirror=True)
        stub(cx + dx, Y_PAIR + 1.01, Y_CLAMP - 1.01)
        via(cx + dx, Y_OUT_P if dx in inner else Y_OUT_N, 1, 2)
        y_lift = Y_LIFT_P if dx in inner else Y_LIFT_N
        stub(cx + dx, y_base - 0.12, y_lift + 0.155)
        via(cx + dx, y_lift, 1, 2)

        # each clamp emitter drops straight onto the opposite output line
        y_emitter = Y_OUT_P if dx in outer else Y_OUT_N
        riser(cx + dx, Y_CLAMP, y_emitter)

    # output lines drawn to equal length, the p and n halves mirrored
    wire(2, cx - X_SENSE, Y_OUT_P, cx + COLUMNS[3], Y_OUT_P)
    wire(2, cx + COLUMNS[0], Y_OUT_N, cx + X_SENSE, Y_OUT_N)
    wire(2, cx - X_LIFT, Y_LIFT_P, cx + COLUMNS[3], Y_LIFT_P)
    wire(2, cx + COLUMNS[0], Y_LIFT_N, cx + X_LIFT, Y_LIFT_N)
    for side, y_out in ((-1, Y_OUT_P), (1, Y_OUT_N)):
        via(cx + side * 16, y_out, 2, 3)
        wire(3, cx + side * 16, y_out, cx + side * 16, Y_DRAIN)

    # substrate ring around the npn rows
    for side in (-1, 1):
        x = cx + side * 15.0 - 0.5
        ptap(x, 1.3, 1, Y_TIE - 1.6)
        tie_bridge(x, 0.5, x + 1, 1.6)
        box("Metal1", x + 0.08, Y_TIE - 0.5, x + 0.92, Y_TIE + 0.9)
    ptap(cx - 14.2, Y_TIE, 28.4, 1)
    box("Metal1", cx - 15.42, Y_TIE + 0.08, cx + 15.42, Y_TIE + 0.92)

    # common-mode sense, clamp lift resistors and the lift current sinks
    # the 27 um sense resistors stand at the stage edges, beside the npn rows and the loads
    for side, y_out, y_lift in ((-1, Y_OUT_P, Y_LIFT_P), (1, Y_OUT_N, Y_LIFT_N)):
        low, high = resistor("rhigh", 1, 27, cx + side * X_SENSE - 0.5, y_out + 0.28)
        via(*low, 1, 2)
        via(*high, 1, 2)
        wire(2, high[0], high[1], high[0], Y_CMFB)

        low, high = resistor("rhigh", 2, 11.17, cx + side * X_LIFT - 1.0, y_out + 0.28)
        via(*low, 1, 2)
        via(*high, 1, 2)
        wire(2, high[0], y_lift, high[0], high[1])
        x_drain = cx + side * 19.77
        via(x_drain, high[1], 2, 3)
        wire(2, high[0], high[1], x_drain, high[1])
        wire(3, x_drain, high[1], x_drain, Y_PMOS + 2.0)

        sink = Mos("nmosHV", 4, 1, 1, cx + side * 11.16 - 0.84, Y_SINK, flip=side > 0)
        sink.tie("s", Y_TIE + 0.7)
        x_drain = sink.role("d")[0]
        via(x_drain, Y_SINK + 1.75, 1, 2)
        wire(2, x_drain, Y_SINK + 1.75, cx + side * 16, Y_SINK + 1.75)
        via(cx + side * 16, Y_SINK + 1.75, 2, 3)
        x_gate = sink.gate_via(0)
        wire(2, x_gate, sink.y_gate, x_gate, Y_BIAS_D)
    wire(2, cx - X_SENSE, Y_CMFB, cx + X_SENSE, Y_CMFB)

    # lift and slew capacitors over the clamp row
    cap(8, 8, cx - 13.6, 19.9)
    cap(8, 8, cx + 5.6, 19.9)
    cap(4.62, 4.62, cx - 2.31, 23.9 - 2.31)
    for side in (-1, 1):
        top_via(cx + side * 16, 23.9)
        box("TopMetal1", cx + side * 16.82, 23.08, cx + side * 13.28, 24.72)
        via(cx + side * 9, 28.2, 3, 5)
        y_lift = Y_LIFT_P if side < 0 else Y_LIFT_N
        wire(3, cx + side * 9, y_lift, cx + side * 9, 28.2)
        via(cx + side * 9, y_lift, 2, 3)
    box("TopMetal1", cx - 5.92, 23.08, cx - 1.79, 24.72)
    via(cx, 21.2, 4, 5)
    wire(4, cx, 21.2, cx, Y_OUT_N)
    via(cx, Y_OUT_N, 2, 4)

    # loads under the vdda rail, mirrored about the common-mode source XMO
    box("NWell", cx - 21.92, Y_PMOS - 0.62, cx + 21.92, Y_VDDA + 1.0)
    for side in (-1, 1):
        flip = side > 0

        def at(x_inner, width):
            return cx + x_inner if side < 0 else cx - x_inner - width

        lift = Mos("pmosHV", 8, 1, 2, at(-21.3, 3.06), Y_PMOS, gate="bottom", flip=flip)
        sense = Mos("pmosHV", 40, 0.5, 8, at(-17.34, 7.34), Y_PMOS, gate="bottom", flip=flip)
        pull = Mos("pmosHV", 36, 0.5, 8, at(-9.1, 7.34), Y_PMOS, gate="bottom", flip=flip)
        inner_finger = -1 if side < 0 else 0
        for device, lane in ((lift, Y_BIAS_U), (sense, Y_CMFB), (pull, Y_PULL_GATE)):
            device.tie("s", Y_VDDA + 0.5)
            x = device.gate_via(inner_finger)
            riser(x, device.y_gate, lane)
        x_drain = lift.role("d")[0]
        via(x_drain, Y_PMOS + 2.0, 1, 3)
        sense.bar("d", Y_DRAIN)
        pull.bar("d", Y_DRAIN)
        wire(2, cx + side * 17.2, Y_DRAIN, cx + side * 1.9, Y_DRAIN)
        via(cx + side * 16, Y_DRAIN, 2, 3)

    source = Mos("pmosHV", 2, 1, 1, cx - 0.84, Y_PMOS, gate="bottom")
    source.tie("s", Y_VDDA + 0.5)
    x = source.gate_via(0)
    riser(x, source.y_gate, Y_BIAS_U)
    x_drain = source.role("d")[0]
    riser(x_drain, Y_PMOS + 1.0, Y_CMFB, 1, 2)


def stage_input(cx, y_a, y_b, metal, side_in=-1):
    droppers = ((cx + side_in * 17.2, y_a, Y_BASE_A), (cx + side_in * 19.0, y_b, Y_BASE_B))
    for x, y_lane, y_line in droppers:
        riser(x, y_line, y_lane, 2, metal)


def tap(x, y_line, y_lane, metal):
    riser(x, y_line, y_lane, 2, metal)


def bus(x1, x2, y_p, y_n, metal):
    """A p and n pair drawn over the same span, so both halves carry the same wire."""
    wire(metal, x1, y_p, x2, y_p)
    wire(metal, x1, y_n, x2, y_n)


def output_buffer(x0, y0, x_drop_a, x_drop_b, y_lane_a, y_lane_b, metal, x_iref, names):
    """Six emitters interleaved A B A B A B over their tail, loads above."""
    centre = x0 + 25.5
    if y0 > 0:
        ptap(x0 + 3.3, y0, 44.4, 1)
        tie_bridge(x0 + 2.0, y0, x0 + 49.0, y0 + 1.0)
    tail = Mos("nmos", 60, 1, 12, centre - 8.43, y0 + Y_NMOS)
    tail.tie("s", y0 + 0.5)
    tail.bar("d", y0 + Y_NMOS + 4.65)
    for index in (0, 11):
        tail.gate_via(index)
    wire(2, min(x_iref, centre - 8.0), tail.y_gate, max(x_iref, centre + 8.0), tail.y_gate)
    riser(x_iref, tail.y_gate, 5.0, 2, 4)

    y_row = y0 + 12.0
    y_line_a, y_line_b = y0 + 8.5, y0 + 10.4
    y_col_a, y_col_b = y_row + 2.0, y_row + 3.7
    columns = [7.1 * (i - 2.5) for i in range(6)]
    for i, dx in enumerate(columns):
        y_collector, y_base = npn(centre + dx, y_row)
        via(centre + dx, y_row, 2, 3)
        y_line = y_line_a if i % 2 == 0 else y_line_b
        stub(centre + dx, y_line - 0.155, y_base + 0.12)
        via(centre + dx, y_line, 1, 2)
        y_col = y_col_a if i % 2 == 0 else y_col_b
        stub(centre + dx, y_collector - 0.12, y_col + 0.155)
        via(centre + dx, y_col, 1, 2)
    wire(3, centre + columns[0], y_row, centre + columns[-1], y_row)
    wire(3, centre, y0 + Y_NMOS + 4.65, centre, y_row)
    via(centre, y0 + Y_NMOS + 4.65, 2, 3)
    x_start = min(x_drop_a, x_drop_b)
    for y_line in (y_line_a, y_line_b):
        wire(2, x_start, y_line, centre + columns[-1], y_line)
    for x, y_lane, y_line in ((x_drop_a, y_lane_a, y_line_a), (x_drop_b, y_lane_b, y_line_b)):
        riser(x, y_line, y_lane, 2, metal)
    name_p, name_n = names
    wire(2, centre + columns[0], y_col_a, WIDTH, y_col_a)
    wire(2, centre + columns[0], y_col_b, WIDTH, y_col_b)
    kit.label(top, "Metal2", name_n, WIDTH - 0.3, y_col_a)
    kit.label(top, "Metal2", name_p, WIDTH - 0.3, y_col_b)

    # load resistors on the collector lines, common-mode resistor across their top
    y_top = None
    for side, y_col in ((-1, y_col_b), (1, y_col_a)):
        low, high = resistor("rppd", 2, 1.7, centre + side * 3.0 - 1.0, y_row + 5.0)
        via(*low, 1, 3)
        wire(3, low[0], low[1], low[0], y_col)
        via(low[0], y_col, 2, 3)
        via(*high, 1, 2)
        y_top = high[1]
    supply, common = resistor("rppd", 2, 5.9, centre + 3.0, y_top + 0.9, rotation=90)
    via(*common, 1, 2)
    wire(2, common[0], common[1], common[0], y_top)
    wire(2, common[0], y_top, centre + 3.0, y_top)
    via(*supply, 1, 2)
    return supply


def diode_pad(device, y_pad, end=0):
    """A drain finger wired on Metal2 to the gate strap beside it."""
    x_drain = device.role("d")[end]
    via(x_drain, y_pad, 1, 2)
    x_gate = device.gate_via(end)
    wire(2, x_drain, y_pad, x_drain, device.y_gate)
    wire(2, x_gate, device.y_gate, x_drain, device.y_gate, width=0.4)
    return x_gate


# rails
ptap(0.2, 0.0, WIDTH - 0.4, 1)
kit.place(top, kit.device(layout, "ntap1", w=um(WIDTH - 1.6), l="1u"), 0.8, Y_VDDA)
box("NWell", 0.0, Y_VDDA - 0.5, WIDTH, Y_VDDA + 1.24)
box("Metal1", 0.4, 0.1, WIDTH - 0.4, 0.9)
box("Metal1", 1.0, Y_VDDA + 0.1, WIDTH - 1.0, Y_VDDA + 0.9)
kit.label(top, "Metal1", "gnd", 1.0, 0.5)
kit.label(top, "Metal1", "vdda", 1.0, Y_VDDA + 0.5)

# bias: pmos mirror row under vdda, nmos row on gnd, the VBE/R loop between
box("NWell", 0.18, Y_PMOS - 0.62, 42.8, Y_VDDA)
summing = Mos("pmosHV", 120, 1, 12, 0.8, Y_PMOS, gate="bottom")
reference = Mos("pmosHV", 60, 1, 6, 18.56, Y_PMOS, gate="bottom")
pull_gate = Mos("pmosHV", 20, 0.5, 4, 28.04, Y_PMOS, gate="bottom")
vbe_load = Mos("pmosHV", 4, 1, 1, 32.76, Y_PMOS, gate="bottom")
vbe_collector = Mos("pmosHV", 4, 1, 1, 35.34, Y_PMOS, gate="bottom")
bias_up = Mos("pmosHV", 4, 1, 1, 37.92, Y_PMOS, gate="bottom")
bias_down = Mos("pmosHV", 4, 1, 1, 40.5, Y_PMOS, gate="bottom")
for device in (summing, reference, pull_gate, vbe_load, vbe_collector, bias_up, bias_down):
    device.tie("s", Y_VDDA + 0.5)
bridge_gates(summing, reference)
bridge_gates(vbe_load, vbe_collector)
bridge_gates(bias_up, bias_down)

summing.bar("d", Y_DRAIN)
wire(2, 0.0, Y_DRAIN, summing.right, Y_DRAIN)
x = summing.gate_via(0)
wire(2, x, summing.y_gate, x, Y_DRAIN)
kit.label(top, "Metal2", "sum", 0.2, Y_DRAIN)

reference.bar("d", Y_DRAIN)
via(22.85, Y_DRAIN, 2, 3)
wire(3, 22.85, Y_DRAIN, 22.85, Y_NMOS + 4.65)

pull_gate.bar("d", Y_DRAIN)
x = diode_pad(pull_gate, Y_DRAIN)
riser(x, pull_gate.y_gate, Y_PULL_GATE)

x = diode_pad(vbe_load, Y_PMOS + 2.0)
riser(x, vbe_load.y_gate, 30.0)

x_col = vbe_collector.role("d")[0]
riser(x_col, Y_PMOS + 2.0, 25.6, 1, 2)

x = diode_pad(bias_up, Y_PMOS + 2.0)
riser(x, bias_up.y_gate, Y_BIAS_U)

x = bias_down.role("d")[0]
riser(x, Y_PMOS + 2.0, Y_BIAS_D, 1, 2)

# nmos row: input mirror, VBE/R follower, lift sink reference, tail reference cascodes
bias_in = Mos("nmos", 1, 1, 1, 0.8, Y_NMOS)
vbe_sink = Mos("nmos", 1, 1, 1, 3.38, Y_NMOS)
lift_copy = Mos("nmos", 0.4, 2, 1, 5.96, Y_NMOS)
follower = Mos("nmos", 10, 0.5, 2, 9.54, Y_NMOS)
sink_ref = Mos("nmosHV", 2, 1, 1, 13.1, Y_NMOS)
cascode = Mos("nmosHV", 80, 0.5, 16, 15.68, Y_NMOS)
cascode_copy = Mos("nmosHV", 80, 0.5, 16, 30.96, Y_NMOS)
box("ThickGateOx", 12.83, Y_NMOS - 0.52, 45.61, Y_NMOS + 5.52)
for device in (bias_in, vbe_sink, lift_copy, sink_ref):
    device.tie("s", 0.5)
bridge_gates(bias_in, vbe_sink)
bridge_gates(cascode, cascode_copy)

x = diode_pad(bias_in, Y_NMOS + 0.5)
wire(2, 0.0, bias_in.y_gate, x, bias_in.y_gate)
kit.label(top, "Metal2", "iref", 0.2, bias_in.y_gate)
x = bias_in.role("d")[0]
via(x, bias_in.y_gate, 2, 4)
wire(4, x, bias_in.y_gate, x, 5.0)
wire(4, x, 5.0, X_BUFFER + 25.5 + 20.4, 5.0)

x = vbe_sink.role("d")[0]
riser(x, Y_NMOS + 0.5, 30.0, 1, 2)
wire(2, x, 30.0, 33.6, 30.0)

x = lift_copy.gate_via(0)
riser(x, lift_copy.y_gate, Y_TAIL_REF)
x_copy = lift_copy.role("d")[0]
via(x_copy, Y_NMOS + 0.2, 1, 2)
wire(2, x_copy, Y_NMOS + 0.2, x_copy, Y_NMOS + 2.5)
x = follower.role("d")[0]
via(x, Y_NMOS + 2.5, 1, 2)
wire(2, x_copy, Y_NMOS + 2.5, x, Y_NMOS + 2.5)
riser(x_copy, Y_NMOS + 2.5, Y_BIAS_U)

follower.bar("s", Y_NMOS + 0.35)
x = follower.gate_via(0)
riser(x, follower.y_gate, 25.6)
x = follower.role("s")[-1]
riser(x, Y_NMOS + 0.35, 15.2)

x_drain = sink_ref.role("d")[0]
via(x_drain, Y_NMOS + 1.0, 1, 2)
x = sink_ref.gate_via(0)
wire(2, x_drain, Y_NMOS + 1.0, x_drain, sink_ref.y_gate)
wire(2, x, sink_ref.y_gate, x_drain, sink_ref.y_gate)
riser(x, sink_ref.y_gate, Y_BIAS_D)

cascode.bar("s", Y_NMOS + 0.35)
cascode.bar("d", Y_NMOS + 4.65)
diode_pad(cascode, Y_NMOS + 4.65, -1)
via(22.85, Y_NMOS + 4.65, 2, 3)
riser(16.5, Y_NMOS + 0.35, Y_TAIL_REF)

cascode_copy.bar("s", Y_NMOS + 0.35)
cascode_copy.bar("d", Y_NMOS + 4.65)
riser(31.5, Y_NMOS + 0.35, Y_PULL_MID, 2, 4)
riser(44.0, Y_NMOS + 4.65, Y_PULL_GATE)

# VBE reference npn inside its own ties, compensation cap over it
npn(24.0, 21.0)
stub(24.0, 21.0 + 1.13, 25.6 + 0.155)
via(24.0, 25.6, 1, 2)
stub(24.0, 15.2 - 0.155, 21.0 - 1.14)
via(24.0, 15.2, 1, 2)
for x in (19.2, 27.8):
    ptap(x, 16.0, 1, 10)
wire(2, 19.7, 17.0, 28.3, 17.0)
via(19.7, 17.0, 1, 2)
wire(2, 24.0, 21.0, 28.3, 21.0)
via(28.3, 21.0, 1, 4)
via(28.3, 17.0, 1, 3)
via(28.3, 0.5, 1, 3)
wire(3, 28.3, 0.5, 28.3, 33.08)
cap(5, 5, 21.5, 18.5)
top_via(24.0, 25.6)
via(24.0, 25.6, 2, 3)
box("TopMetal1", 23.18, 23.0, 24.82, 25.6)
via(26.8, 21.0, 4, 5)
wire(4, 26.8, 21.0, 28.3, 21.0)

low, high = resistor("rhigh", 1, 19.3, 33.0, 13.5)
via(*low, 1, 2)
wire(2, low[0], low[1], low[0], 15.2)
via(*high, 1, 2)
wire(2, 28.3, high[1], high[0], high[1])
via(28.3, high[1], 2, 3)
wire(2, 11.45, 15.2, low[0], 15.2)
wire(2, x_col, 25.6, 10.13, 25.6)

# ring: three stages drawn alike in a row
# XMN and XMNP sit between the tails they set, in their row and orientation.
centres = [BIAS_WIDTH + STAGE_WIDTH * (k + 0.5) for k in range(3)]
# stage 1 takes its inputs on the right, so the feedback stops short of it
for k, cx in enumerate(centres):
    ring_stage(cx, 1 if k == 0 else -1)
for x0, diode in ((BIAS_WIDTH + STAGE_WIDTH, True), (BIAS_WIDTH + 2 * STAGE_WIDTH, False)):
    reference_copy = Mos("nmos", 16, 2, 2, x0 - 2.55, Y_NMOS)
    reference_copy.tie("s", 0.5)
    reference_copy.bar("d", Y_NMOS + 8 - 0.35)
    reference_copy.gate_via(0)
    reference_copy.gate_via(1)
    if diode:
        wire(2, x0, Y_NMOS + 8 - 0.35, x0, Y_TAIL_REF)
    else:
        riser(x0, Y_NMOS + 8 - 0.35, Y_PULL_MID, 2, 4)

# dummies at the tail row ends, every terminal on gnd
for x, side in ((centres[0] - 13.25, -1), (centres[2] + 10.57, 1)):
    dummy = Mos("nmos", 8, 2, 1, x, Y_NMOS)
    dummy.tie("s", 0.5)
    dummy.tie("d", 0.5)
    x_edge = x - 0.35 if side < 0 else x + 2.68 + 0.35
    box("Metal1", x_edge - 0.15, 0.5, x_edge + 0.15, dummy.y_gate + 0.13)
    box("Metal1", min(x_edge, dummy.fingers[0][0]), dummy.y_gate - 0.13,
        max(x_edge, dummy.fingers[0][1]), dummy.y_gate + 0.13)

wire(2, 7.3, Y_TAIL_REF, centres[2] + 9.67, Y_TAIL_REF)
wire(4, 31.5, Y_PULL_MID, BIAS_WIDTH + 2 * STAGE_WIDTH, Y_PULL_MID)
wire(2, 13.94, Y_BIAS_D, centres[2] + 11.16, Y_BIAS_D)
wire(2, 28.63, Y_PULL_GATE, centres[2] + 2.35, Y_PULL_GATE)
wire(2, 8.49, Y_BIAS_U, centres[2] + 19.08, Y_BIAS_U)

# stage outputs: next stage and divider buffer on Metal4, feedback and output buffer on Metal5
# the low lanes over the pair and tail rows keep the base droppers short. The p and n lanes of a
# pair lie microns apart with a lane of the other layer between them, because coupling inside a
# pair loads the ring twice over. Each pair is tapped where its output lines come nearest, which
# for the p line is in the right half of its stage.
for k in (0, 1):
    cx = centres[k]
    bus(cx + 7.1, centres[k + 1] - 17.2, Y_RING_P, Y_RING_N, 4)
    tap(cx + 7.1, Y_OUT_P, Y_RING_P, 4)
    tap(cx + 16, Y_OUT_N, Y_RING_N, 4)
    stage_input(centres[k + 1], Y_RING_P, Y_RING_N, 4)
cx = centres[2]
bus(centres[0] + 17.2, cx - 7.1, Y_FEEDBACK_P, Y_FEEDBACK_N, 5)
tap(cx - 16, Y_OUT_P, Y_FEEDBACK_P, 5)
tap(cx - 7.1, Y_OUT_N, Y_FEEDBACK_N, 5)
stage_input(centres[0], Y_FEEDBACK_N, Y_FEEDBACK_P, 5, 1)
bus(centres[1] + 7.1, X_BUFFER + 4.0, Y_OUTPUT_P, Y_OUTPUT_N, 5)
tap(centres[1] + 7.1, Y_OUT_P, Y_OUTPUT_P, 5)
tap(centres[1] + 16, Y_OUT_N, Y_OUTPUT_N, 5)
bus(cx + 7.1, X_BUFFER + 1.6, Y_DIVIDER_P, Y_DIVIDER_N, 4)
tap(cx + 7.1, Y_OUT_P, Y_DIVIDER_P, 4)
tap(cx + 16, Y_OUT_N, Y_DIVIDER_N, 4)

# buffers: output buffer on the gnd rail, divider buffer above it, both right of stage 3
for x in (X_BUFFER + 2.0, X_BUFFER + 48.0):
    ptap(x, 1.3, 1, 45.0)
    tie_bridge(x, 0.5, x + 1, 1.6)
supply = output_buffer(X_BUFFER, 0.0, X_BUFFER + 2.4, X_BUFFER + 4.0, Y_OUTPUT_P, Y_OUTPUT_N, 5,
                       X_BUFFER + 25.5 - 9.0, ("out_p", "out_n"))
via(*supply, 1, 2)
x_strap = X_BUFFER + 25.5 + 21.5
wire(2, supply[0], supply[1], x_strap, supply[1])
riser(x_strap, supply[1], Y_VDDA + 0.5, 2, 1)
supply = output_buffer(X_BUFFER, 23.5, X_BUFFER + 0.8, X_BUFFER + 1.6, Y_DIVIDER_P, Y_DIVIDER_N, 4,
                       X_BUFFER + 25.5 + 20.4, ("div_p", "div_n"))
via(*supply, 1, 2)
wire(2, supply[0], supply[1], supply[0], Y_VDDA + 0.5)
via(supply[0], Y_VDDA + 0.5, 1, 2)

kit.write(layout, out)
