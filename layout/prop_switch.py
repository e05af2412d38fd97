import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROW = 1.5
UNIT_L = 8.0
SWITCH_L = 0.13
ROW_UNITS = 16
GAP = 0.5
# unit positions in a row where a column of substrate ties splits it: a group of four units spans 34
# to 35.4 um between two ties, so no part of the array's N+ diffusion lies more than about 18 um from
# one, inside LU.b's 20 um; three groups of five or six would leave 25 um
TIE_BREAKS = (4, 8, 12)
TIE_W = 0.6  # one column of contacts, as in the tie beside the switches
TIE_SPACE = 0.6  # keeps the tie's pSD clear of the units' N+ diffusion and their end columns
TRACK = 0.41
SPARE_TRACKS = 7

UNITS = {"XMr": 370, "XMq1": 74, "XMb1": 74, "XMkbs": 148, "XMkrs": 148, "XMsb": 2, "XMhb": 1}
UNITS.update({f"XMs{k}": 2 ** (k + 1) for k in range(8)})
UNITS.update({f"XMh{k}": 2 ** k for k in range(8)})

# name, PCell, finger width, length, fingers, drain, gate, source; a number is extra space
ROW_NEAR = [
    ("XMlpb", "nmos", 2, 2, 15, "lsp", "nq2", "gnd"),
    ("XMlnb", "nmos", 2, 2, 15, "lsn", "nq2", "gnd"), 1.0,
    ("XMq4", "nmos", 2, 2, 1, "nq2", "nq2", "gnd"),
    ("XMlrb", "nmos", 2, 2, 1, "lsr", "nq2", "gnd"), 1.5,
    ("XMb4", "nmosHV", 1, 3, 1, "vbs", "vbs", "gnd"),
    ("XMlr", "nmosHV", 0.3, 0.5, 1, "vdda", "vdda", "lsr"),
    ("XMcr", "nmosHV", 2, 0.45, 1, "ncd", "lsr", "nht"),
    ("XMhk", "nmosHV", 2, 0.45, 2, "nht", "vbs", "nhk"),
    ("XMkb", "nmosHV", 2, 0.45, 2, "ncd", "vbs", "nkb"),
]
# mirror images of their partners, so that each follower and its sink face the steering pair
FLIPPED = {"XMlp", "XMlnb"}

# the feedthrough device sits at the centre of the steering pair, cascodes and return sink split around them
ROW_FAR = [
    ("XMlp", "nmosHV", 2, 0.5, 5, "vdda", "bb_p", "lsp"),
    ("XMsk_a", "nmosHV", 2, 0.45, 2, "ntail", "vbs", "nsk"),
    ("XMkr_a", "nmosHV", 2, 0.45, 1, "sum", "vbs", "nkr"),
    ("XMpd_a", "nmosHV", 2, 0.45, 1, "ndump", "lsn", "ntail"),
    ("XMpu_a", "nmosHV", 2, 0.45, 1, "sum", "lsp", "ntail"),
    ("XMpx", "nmosHV", 2, 0.45, 1, "sum", "lsn", "sum"),
    ("XMpu_b", "nmosHV", 2, 0.45, 1, "sum", "lsp", "ntail"),
    ("XMpd_b", "nmosHV", 2, 0.45, 1, "ndump", "lsn", "ntail"),
    ("XMkr_b", "nmosHV", 2, 0.45, 1, "sum", "vbs", "nkr"),
    ("XMsk_b", "nmosHV", 2, 0.45, 2, "ntail", "vbs", "nsk"),
    ("XMln", "nmosHV", 2, 0.5, 5, "vdda", "bb_n", "lsn"),
    ("XMdd", "nmosHV", 0.5, 0.45, 1, "vdda", "vdda", "ndump"), "nwell",
    ("XMm2c_a", "pmosHV", 4, 1, 1, "sum", "vcp", "nm2"),
    ("XMm1c_a", "pmosHV", 4, 1, 1, "ncd", "vcp", "nm1"),
    ("XMm1c_b", "pmosHV", 4, 1, 1, "ncd", "vcp", "nm1"),
    ("XMm2c_b", "pmosHV", 4, 1, 1, "sum", "vcp", "nm2"),
    ("XMm2_a", "pmosHV", 4, 4, 1, "nm2", "ncd", "vdda"),
    ("XMm1_a", "pmosHV", 4, 4, 1, "nm1", "ncd", "vdda"),
    ("XMm1_b", "pmosHV", 4, 4, 1, "nm1", "ncd", "vdda"),
    ("XMm2_b", "pmosHV", 4, 4, 1, "nm2", "ncd", "vdda"),
    ("XMb2", "pmosHV", 1, 4, 1, "vcp", "vcp", "vdda"),
    ("XMb3", "pmosHV", 1, 4, 1, "vbs", "vcp", "vdda"),
    ("XMq2", "pmosHV", 2, 2, 1, "nq1", "nq1", "vdda"),
    ("XMq3", "pmosHV", 2, 2, 1, "nq2", "nq1", "vdda"),
]
# preferred order, bottom up: the tail with empty tracks around it, the level-shifted pair with each
# line between two shields on the supply, and the summing node on top, where its lines from the far
# row stay short beside the gate lines of the pair
TRACKS = ["gnd", "nkb", "nhk", "nq1", "lsr", "nht", "ncd", "nq2", "vcp", "nm1", "nm2", "nsk", "nkr",
          "vbs", "vdda", "ndump", "ntail", "lower_shield", "lsp", "middle_shield", "lsn",
          "upper_shield", "sum"]
PAIR = ("lsp", "lsn")
SHIELDS = ("lower_shield", "middle_shield", "upper_shield")


def pitch(length):
    return length + 0.38


def via(cell, layer, x, y):
    kit.rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def thick_oxide(cell, x1, y1, x2, y2):
    kit.rect(cell, "ThickGateOx", x1, y1, x2, y2)


def tap(cell, kind, x1, y1, x2, y2):
    width, length = x2 - x1, y2 - y1
    if width <= length:
        kit.place(cell, kit.device(cell.layout(), kind, w=f"{width:.3f}u", l=f"{length:.3f}u"), x1, y1)
    else:
        strip = kit.device(cell.layout(), kind, w=f"{length:.3f}u", l=f"{width:.3f}u")
        kit.place(cell, strip, x2, y1, rotation=90)


class Metal3:
    """Metal3 shapes by net, checked for shorts and spacing before they are drawn."""

    def __init__(self):
        self.shapes = []

    def line(self, net, x, y1, y2, width=0.2):
        low, high = min(y1, y2), max(y1, y2)
        if high - low < 0.75:
            low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
        self.shapes.append((net, x - width / 2, low, x + width / 2, high))

    def box(self, net, x1, y1, x2, y2):
        self.shapes.append((net, x1, y1, x2, y2))

    def draw(self, cell):
        for i, (net_a, ax1, ay1, ax2, ay2) in enumerate(self.shapes):
            for net_b, bx1, by1, bx2, by2 in self.shapes[i + 1:]:
                apart = bx2 <= ax1 - 0.21 or ax2 <= bx1 - 0.21 or by2 <= ay1 - 0.21 or ay2 <= by1 - 0.21
                if net_a != net_b and not apart:
                    raise ValueError(f"Metal3 of {net_a} and {net_b} meet near ({ax1:.2f}, {ay1:.2f})")
            kit.rect(cell, "Metal3", ax1, ay1, ax2, ay2)


def columns(cell, x, y, width, length, fingers, down_even=True):
    """Source and drain columns of a PCell at (x, y), even ones down to the line below and odd ones up."""
    ends = {"down": [], "up": []}
    for i in range(fingers + 1):
        c = x + 0.07 + i * pitch(length)
        down = (i % 2 == 0) == down_even
        if down:
            kit.rect(cell, "Metal1", c, y - 0.495, c + 0.16, y + width)
            kit.rect(cell, "Metal1", c - 0.025, y - 0.495, c + 0.185, y - 0.205)
            via(cell, "Via1", c + 0.08, y - 0.35)
        else:
            kit.rect(cell, "Metal1", c, y, c + 0.16, y + width + 0.295)
            kit.rect(cell, "Metal1", c - 0.025, y + width + 0.005, c + 0.185, y + width + 0.295)
            via(cell, "Via1", c + 0.08, y + width + 0.15)
        ends["down" if down else "up"].append(c + 0.08)
    return ends


def gate_span(x, length, fingers):
    return x + 0.34, x + 0.34 + (fingers - 1) * pitch(length) + length


def mos(layout, name, pcell, width, length, fingers, tied=False):
    """A device in its own cell, with source and drain lines on Metal2 and the gate contact at its left.

    A tied device has its drains joined to the source line as well, and no source terminal.
    """
    cell = layout.create_cell(name)
    device = kit.device(layout, pcell, w=f"{width * fingers:.3f}u", l=f"{length:g}u", ng=fingers)
    kit.place(cell, device, 0, 0)
    ends = columns(cell, 0, 0, width, length, fingers)
    sources, drains = ends["down"], ends["up"]
    source_end = (drains if tied else sources)[-1] + 0.145
    kit.rect(cell, "Metal2", -0.5, -0.45, source_end, -0.25)
    drain_end = drains[-1] + (0.7 if len(drains) == 1 else 0.145)
    kit.rect(cell, "Metal2", drains[0] - 0.145, width + 0.05, drain_end, width + 0.25)
    via(cell, "Via2", drains[-1], width + 0.15)
    if tied:
        for c in drains:
            kit.rect(cell, "Metal1", c - 0.08, -0.495, c + 0.08, 0)
            kit.rect(cell, "Metal1", c - 0.105, -0.495, c + 0.105, -0.205)
            via(cell, "Via1", c, -0.35)
    else:
        via(cell, "Via2", sources[0], -0.35)

    gate_x = -0.6
    kit.rect(cell, "GatPoly", gate_x - 0.15, width + 0.07, gate_span(0, length, fingers)[1], width + 0.40)
    kit.rect(cell, "Cont", gate_x - 0.08, width + 0.17, gate_x + 0.08, width + 0.33)
    kit.rect(cell, "Metal1", gate_x - 0.145, width + 0.12, gate_x + 0.145, width + 0.44)
    via(cell, "Via1", gate_x, width + 0.25)
    kit.rect(cell, "Metal2", gate_x - 0.145, width - 0.2, gate_x + 0.145, width + 0.35)
    via(cell, "Via2", gate_x, width + 0.25)

    right = fingers * pitch(length) + 0.30
    if pcell == "pmosHV":
        kit.rect(cell, "pSD", gate_x - 0.3, -0.4, right + 0.18, width + 0.6)
    terminals = {"D": (drains[-1], width + 0.15), "G": (gate_x, width + 0.25)}
    if not tied:
        terminals["S"] = (sources[0], -0.35)
    return cell, terminals, right


# unit rows, bottom to top

def group_rows(k):
    """Rows of one binary weight: two steering rows to each companion row, every sink with its switch."""
    def split(name, units, drain, source, bias):
        rows = []
        while units > 0:
            n = min(units, ROW_UNITS)
            rows.append({"switch": (n, f"pg{k}", source),
                         "segments": [(name, n, drain, source)] + (bias if n < ROW_UNITS else [])})
            units -= n
        return rows

    steer = split(f"XMs{k}", 2 ** (k + 1), "nsk", f"nss{k}", [("XMsb", 2, "nsk", "gnd")] if k == 0 else [])
    comp = split(f"XMh{k}", 2 ** k, "nhk", f"nsh{k}", [("XMhb", 1, "nhk", "gnd")] if k == 0 else [])
    rows = []
    while steer or comp:
        rows += steer[:2] + comp[:1]
        steer, comp = steer[2:], comp[1:]
    return rows


def full(name, drain, count=1):
    return [{"segments": [(name, ROW_UNITS, drain, "gnd")]} for _ in range(count)]


def part(name, units, drain):
    return [{"segments": [(name, units, drain, "gnd")]}]


def unit_rows():
    # reference rows run between the weights and along both ends of the array
    rows = (full("dummy", "gnd") + full("XMr", "iref", 3)
            + full("XMkbs", "nkb", 9) + part("XMkbs", 4, "nkb")
            + full("XMq1", "nq1", 4) + part("XMq1", 10, "nq1")
            + full("XMr", "iref", 2) + group_rows(7) + full("XMr", "iref", 2)
            + group_rows(6) + group_rows(5) + full("XMr", "iref", 2))
    for k in (4, 3, 2, 1, 0):
        rows += group_rows(k)
    rows += (full("XMr", "iref", 2) + part("dummy", 2, "gnd")
             + part("XMb1", 10, "vcp") + full("XMb1", "vcp", 4)
             + part("XMkrs", 4, "nkr") + full("XMkrs", "nkr", 9)
             + full("XMr", "iref", 4) + full("dummy", "gnd"))

    # short rows are filled up with reference units
    counted = {}
    for row in rows:
        used = sum(segment[1] for segment in row["segments"])
        if used < ROW_UNITS:
            row["segments"].append(("XMr", ROW_UNITS - used, "iref", "gnd"))
        for name, n, _, _ in row["segments"]:
            counted[name] = counted.get(name, 0) + n
    for name, n in UNITS.items():
        if counted.get(name) != n:
            raise ValueError(f"{name} has {counted.get(name)} units instead of {n}")
    return rows


def unit_width(units):
    return units * pitch(UNIT_L) + 0.30


def row_pieces(row):
    """The row's segments split at the tie columns, each piece as (group, name, units, drain, source)."""
    pieces, start = [], 0
    ends = TIE_BREAKS + (ROW_UNITS,)
    for name, n, drain, source in row["segments"]:
        while n > 0:
            group = sum(start >= b for b in TIE_BREAKS)
            take = min(n, ends[group] - start)
            pieces.append((group, name, take, drain, source))
            start, n = start + take, n - take
    return pieces


def place_pieces(rows, x_units):
    """Each row's pieces with their left edges, every group starting at one x in all rows, and the tie
    columns' left edges, so that the columns run straight through the array."""
    rows = [row_pieces(row) for row in rows]
    starts, ties = [x_units], []
    for group in range(len(TIE_BREAKS)):
        width = max(sum(unit_width(p[2]) + GAP for p in pieces if p[0] == group) - GAP for pieces in rows)
        ties.append(starts[-1] + width + TIE_SPACE)
        starts.append(ties[-1] + TIE_W + TIE_SPACE)
    placed = []
    for pieces in rows:
        x = list(starts)
        row = []
        for piece in pieces:
            row.append((x[piece[0]],) + piece[1:])
            x[piece[0]] += unit_width(piece[2]) + GAP
        placed.append(row)
    return placed, ties


def switch_width(units):
    return units * pitch(SWITCH_L) + 0.30


def draw_array(layout, top):
    rows = unit_rows()

    # columns: ring, switch gates, switches, tie, drain bundle, units, drain bundle, reference gates, ring
    x_pg = 2.0
    x_switch = 2.6
    x_switch_end = x_switch + switch_width(ROW_UNITS)
    x_tie = x_switch_end + 0.45
    x_units = x_switch_end + 1.5
    left_nets = ["nsk", "nhk", "nq1", "vcp", "nkb", "nkr", "gnd"]
    left_x = {net: x_units + 0.8 + 0.45 * i for i, net in enumerate(left_nets)}
    placed, tie_columns = place_pieces(rows, x_units)
    row_end = max(x + unit_width(n) for row in placed for x, _, n, _, _ in row)
    x_right = row_end + 0.6
    right_x = {net: x_right + 0.3 + 0.45 * i for i, net in enumerate(["gnd", "nq1", "vcp", "nkb", "nkr"])}
    x_iref = x_right + 2.75
    x_ring = x_iref + 0.8
    switch_x = {"gnd": x_switch + 0.5, "nss": x_switch + 1.2, "nsh": x_switch + 1.9}

    switch_rows = {}
    for row in rows:
        if "switch" in row:
            node = row["switch"][2]
            switch_rows[node] = switch_rows.get(node, 0) + 1

    y0 = 2.6
    vias = {}
    pg_rows = {}
    iref_rows = []
    for j, row in enumerate(rows):
        y = y0 + j * ROW
        drain_lines, source_lines = [], []

        # switch, right against its sink
        if "switch" in row:
            n, gate, node = row["switch"]
            x = x_switch_end - switch_width(n)
            kit.place(top, kit.device(layout, "nmos", w=f"{0.5 * n:g}u", l=f"{SWITCH_L:g}u", ng=n), x, y)
            columns(top, x, y, 0.5, SWITCH_L, n, down_even=False)
            kit.rect(top, "GatPoly", x_pg - 0.15, y + 0.57, gate_span(x, SWITCH_L, n)[1], y + 0.90)
            kit.rect(top, "Cont", x_pg - 0.08, y + 0.655, x_pg + 0.08, y + 0.815)
            kit.rect(top, "Metal1", x_pg - 0.13, y + 0.585, x_pg + 0.13, y + 0.885)
            pg_rows.setdefault(gate, []).append(y)
            drain_lines.append(["gnd", x_switch, x_switch_end])
            source_lines.append([node, x_switch, x_switch_end])
            if switch_rows[node] > 1:
                vias.setdefault((node, switch_x[node[:3]]), []).append(y - 0.35)
            vias.setdefault(("gnd", switch_x["gnd"]), []).append(y + 0.65)

        # units
        gates = []
        for index, (x, name, n, drain, source) in enumerate(placed[j]):
            kit.place(top, kit.device(layout, "nmos", w=f"{0.5 * n:g}u", l=f"{UNIT_L:g}u", ng=n), x, y)
            ends = columns(top, x, y, 0.5, UNIT_L, n)
            gate = "gnd" if name == "dummy" else "iref"
            first, last = gate_span(x, UNIT_L, n)
            if gates and gates[-1][0] == gate:
                gates[-1][2] = last
            else:
                gates.append([gate, first, last, x])
            drains, sources = ends["up"], ends["down"]
            if drain_lines and drain_lines[-1][0] == drain:
                drain_lines[-1][2] = drains[-1] + 0.145
            else:
                low = x_units + 0.5 if index == 0 and drain in left_x else drains[0] - 0.145
                drain_lines.append([drain, low, drains[-1] + 0.145])
            if source_lines and source_lines[-1][0] == source:
                source_lines[-1][2] = sources[-1] + 0.145
            else:
                source_lines.append([source, sources[0] - 0.145, sources[-1] + 0.145])

        # drain and source lines, the last ones out to the right bundle
        for lines, dy in ((drain_lines, 0.65), (source_lines, -0.35)):
            net = lines[-1][0]
            if net in right_x:
                lines[-1][2] = right_x[net] + 0.145
            elif net == "iref":
                lines[-1][2] = x_iref + 0.145
            for net, low, high in lines:
                kit.rect(top, "Metal2", low, y + dy - 0.1, high, y + dy + 0.1)
                for bundle in (left_x, right_x, {"iref": x_iref}):
                    if net in bundle and low < bundle[net] - 0.1 and bundle[net] + 0.1 < high:
                        vias.setdefault((net, bundle[net]), []).append(y + dy)

        # gate straps
        for index, (gate, first, last, x_segment) in enumerate(gates):
            if gate == "iref":
                end = x_iref + 0.15 if index == len(gates) - 1 else last
                kit.rect(top, "GatPoly", first, y + 0.57, end, y + 0.77)
                if end > last:
                    kit.rect(top, "GatPoly", x_iref - 0.3, y + 0.57, end, y + 0.90)
                    kit.rect(top, "Cont", x_iref - 0.08, y + 0.655, x_iref + 0.08, y + 0.815)
                    iref_rows.append(y)
            else:
                # a dummy's gate ties to its own drain line
                kit.rect(top, "GatPoly", first, y + 0.57, last, y + 0.90)
                tie = x_segment + 0.34 + UNIT_L / 2
                kit.rect(top, "Cont", tie - 0.08, y + 0.67, tie + 0.08, y + 0.83)
                kit.rect(top, "Metal1", tie - 0.145, y + 0.545, tie + 0.145, y + 0.88)
                via(top, "Via1", tie, y + 0.65)

    # reference gate line, tied to the reference drain bundle in every row
    kit.rect(top, "Metal1", x_iref - 0.13, min(iref_rows) - 0.05, x_iref + 0.13, max(iref_rows) + 0.885)
    for y in iref_rows:
        via(top, "Via1", x_iref, y + 0.15)
        kit.rect(top, "Metal2", x_iref - 0.145, y - 0.03, x_iref + 0.35, y + 0.33)
        vias.setdefault(("iref", x_iref), []).append(y + 0.15)

    # switch gate lines, ports in order on the left edge
    for gate, ys in pg_rows.items():
        kit.rect(top, "Metal1", x_pg - 0.13, min(ys) + 0.585, x_pg + 0.13, max(ys) + 0.885)
        y = ys[len(ys) // 2] + 0.735
        via(top, "Via1", x_pg, y)
        kit.rect(top, "Metal2", 0, y - 0.1, x_pg + 0.145, y + 0.1)
        kit.label(top, "Metal2", gate, 0.1, y)

    # substrate ring, a tie between the switches and their sinks, and a column of ties through the units
    # at each break; a column's ties sit between the gate lines of two rows, which cross it on GatPoly,
    # and its Metal1 joins them to the ring
    y_bottom = y0 - 1.9
    y_ring_top = y0 + len(rows) * ROW - 0.1
    tap(top, "ptap1", 0.2, y_bottom, x_ring + 0.8, y_bottom + 0.8)
    tap(top, "ptap1", 0.2, y_ring_top, x_ring + 0.8, y_ring_top + 0.8)
    for x1, x2 in ((0.2, 1.0), (x_ring, x_ring + 0.8), (x_tie, x_tie + 0.6)):
        tap(top, "ptap1", x1, y_bottom + 1.3, x2, y_ring_top - 0.5)
        kit.rect(top, "Metal1", x1 + 0.15, y_bottom + 0.15, x2 - 0.15, y_ring_top + 0.65)
    for x1 in tie_columns:
        for j in range(len(rows)):
            y = y0 + j * ROW
            tap(top, "ptap1", x1, y - 0.45, x1 + TIE_W, y + 0.4)
        kit.rect(top, "Metal1", x1 + 0.15, y_bottom + 0.15, x1 + TIE_W - 0.15, y_ring_top + 0.65)

    # ground rail on the bottom edge
    y_rail = y_bottom + 0.4
    kit.rect(top, "Metal2", 0, y_bottom - 0.1, x_ring + 1.0, y_bottom + 0.9)
    for i in range(int(x_ring // 2)):
        via(top, "Via1", 1.0 + 2.0 * i, y_rail)
    kit.label(top, "Metal2", "gnd", 0.5, y_rail)
    for (net, x), ys in vias.items():
        if net == "gnd":
            ys.append(y_rail)
    return {"vias": vias, "left_x": left_x, "right_x": right_x, "x_iref": x_iref, "x_ring": x_ring,
            "y_ring_top": y_ring_top, "x_start": left_x["gnd"] + 1.5}


def slots(entries, x):
    """Each device of a row with the left edge of its place."""
    for entry in entries:
        if isinstance(entry, float):
            x += entry
        elif entry == "nwell":
            x += 2.5
            yield entry, x - 1.2
        else:
            yield entry, x - 0.15
            x += entry[4] * pitch(entry[3]) + 1.5 + GAP


def draw_row(layout, top, entries, x, y_gate, mirror, pins):
    """Devices in one row with their gate sides on y_gate, facing the channel."""
    spans = {}
    oxide = []
    for entry, left in slots(entries, x):
        if entry == "nwell":
            spans["nwell"] = left
            continue
        name, pcell, width, length, fingers, drain, gate, source = entry
        # the feedthrough device joins its source to its drain on the far side, because a line of sum
        # down beside its gate line would couple sum to lsn alone
        cell, terminals, right = mos(layout, name, pcell, width, length, fingers, tied=source == drain)
        flip = name in FLIPPED
        origin = left + right + 0.3 if flip else left + 1.05
        y_origin = y_gate + width if mirror else y_gate - width
        kit.place(top, cell, origin, y_origin, rotation=180 if flip else 0, mirror=mirror != flip)
        for pin, net in (("S", source), ("D", drain), ("G", gate)):
            if pin not in terminals:
                continue
            px, py = terminals[pin]
            pins.append((net, origin - px if flip else origin + px, y_origin - py if mirror else y_origin + py))

        # one thick oxide over neighbouring high-voltage devices, since TGO.e needs 0.86 um between two
        if pcell != "nmos":
            y1, y2 = (y_gate - 0.75, y_gate + width + 0.8) if mirror else (y_gate - width - 0.8, y_gate + 0.75)
            if oxide and left - oxide[-1][2] < 1.0:
                oxide[-1] = [oxide[-1][0], min(oxide[-1][1], y1), left + right + 1.35, max(oxide[-1][3], y2)]
            else:
                oxide.append([left, y1, left + right + 1.35, y2])
        if pcell == "pmosHV":
            spans["pmos_end"] = left + right + 1.35 + GAP
    for box in oxide:
        thick_oxide(top, *box)
    return spans


def track_order(rising, falling):
    """Channel tracks, bottom up, so that no line from below crosses one from above at the same place."""
    above = {net: set() for net in TRACKS}
    for low, x_low in rising:
        for high, x_high in falling:
            if low != high and abs(x_low - x_high) < 0.42:
                above[low].add(high)
    order = []
    while len([net for net in order if net]) < len(TRACKS):
        free = [net for net in TRACKS if net not in order
                and not any(net in above[other] for other in TRACKS if other not in order)]
        if not free:
            raise ValueError("channel tracks cannot be ordered")
        # two such lines on neighbouring tracks still come too close, so an empty track goes between
        crowded = order and order[-1] in above and free[0] in above[order[-1]]
        # the tail recharges through the up side after each edge, so its wiring capacitance shifts the
        # mean current and two empty tracks are kept on either side
        if order and "ntail" in (order[-1], free[0]):
            order += [None, None]
        elif crowded:
            order.append(None)
        order.append(free[0])
    if len(order) > len(TRACKS) + SPARE_TRACKS:
        raise ValueError("channel needs more spare tracks")
    return order


def free_slot(x, taken):
    """Middle of the gap of at least 1 um between channel lines that lies nearest to x."""
    taken = sorted(taken)
    middles = [(a + b) / 2 for a, b in zip(taken, taken[1:]) if b - a >= 1.0]
    return min(middles, key=lambda middle: abs(middle - x))


def build():
    layout, top = kit.new_layout("prop_switch")
    metal3 = Metal3()
    array = draw_array(layout, top)
    vias, x_ring = array["vias"], array["x_ring"]

    # periphery: the near row faces up and the far row down onto one channel
    near, far = [], []
    y_near = array["y_ring_top"] + 3.9
    draw_row(layout, top, ROW_NEAR, array["x_start"], y_near, False, near)
    y_channel = y_near + 0.9
    y_far = y_channel + TRACK * (len(TRACKS) + SPARE_TRACKS) + 0.6

    # the far row is shifted so that the feedthrough device sits over the gap between the follower sinks
    near_left = {entry[0]: left for entry, left in slots(ROW_NEAR, 0) if entry != "nwell"}
    far_left = {entry[0]: left for entry, left in slots(ROW_FAR, 0) if entry != "nwell"}
    x_far = array["x_start"] + near_left["XMlnb"] - GAP / 2 - far_left["XMpx"] - 1.05 - 0.565
    spans = draw_row(layout, top, ROW_FAR, x_far, y_far, True, far)
    if spans["pmos_end"] > x_ring - 1.0:
        raise ValueError("far row runs into the ring")
    y_strip = y_far + 5.3
    y_top = y_strip + 1.7
    x_vdda = spans["nwell"] - 0.4
    far.append(("vdda", x_vdda, y_strip + 0.5))
    via(top, "Via2", x_vdda, y_strip + 0.5)
    bundles = [(net, array["left_x"][net]) for net in ("nsk", "nhk")]
    bundles += [(net, array["right_x"][net]) for net in ("nq1", "vcp", "nkb", "nkr", "gnd")]
    falling = [(net, x) for net, x, _ in far if not net.startswith("bb")]

    # the pair rises from its sinks in the gaps beside the feedthrough device, where both lines cross
    # the same tracks, and each track of the pair spans both so that every far line crosses both
    taken = [x for _, x in falling] + [x for net, x, _ in near if net not in PAIR]
    jogs = {}
    for index, (net, x, y) in enumerate(near):
        if net in PAIR:
            slot = free_slot(x, taken)
            jogs[net] = (x, slot, y)
            near[index] = (net, slot, y)
    if len({slot for _, slot, _ in jogs.values()}) != len(PAIR):
        raise ValueError("the pair has no two gaps to rise in")
    rising = [(net, x) for net, x, _ in near] + bundles
    track_y = {net: y_channel + TRACK * i for i, net in enumerate(track_order(rising, falling)) if net}
    pins = near + far

    # channel
    reach = {}
    landed = []
    for net, x in bundles:
        vias[(net, x)].append(track_y[net])
        reach[net] = (x, x)
        landed.append((net, x))
    ports = {}
    for net, x, y in pins:
        if net.startswith("bb"):
            ports[net] = (x, y)
            continue
        ty = track_y[net]
        metal3.line(net, x, y + (0.145 if y > ty else -0.145), ty - 0.145 if y > ty else ty + 0.145)
        # lines of one net from both sides can land almost on one spot, where a single via serves both
        if not any(net == other and abs(x - placed) < 0.4 for other, placed in landed):
            via(top, "Via2", x, ty)
            landed.append((net, x))
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for net, (x, slot, y) in jogs.items():
        metal3.box(net, min(x, slot) - 0.145, y - 0.145, max(x, slot) + 0.145, y + 0.145)
    pair_low = min(reach[net][0] for net in PAIR)
    pair_high = max(reach[net][1] for net in PAIR)
    for net in PAIR:
        reach[net] = (pair_low, pair_high)
    # the summing track spans the pair too, so that every far line of the pair crosses it
    reach["sum"] = (min(reach["sum"][0], pair_low), reach["sum"][1])

    # shields tied to the supply lines that drop past both ends of the pair
    supply = [x for net, x, y in far if net == "vdda" and y < y_strip]
    shield_low = max(x for x in supply if x < pair_low - 0.5)
    shield_high = min(x for x in supply if x > pair_high + 0.5)
    for shield in SHIELDS:
        reach[shield] = (shield_low, shield_high)
        for x in (shield_low, shield_high):
            via(top, "Via2", x, track_y[shield])
    if min(track_y[shield] for shield in SHIELDS) < track_y["vdda"]:
        raise ValueError("the supply track lies above a shield")
    for net, (low, high) in reach.items():
        kit.rect(top, "Metal2", low - 0.15, track_y[net] - 0.1, high + 0.15, track_y[net] + 0.1)

    # array bundles
    for (net, x), ys in vias.items():
        for y in ys:
            via(top, "Via2", x, y)
        low = 0 if net == "iref" else min(ys) - 0.145
        metal3.line(net, x, low, max(ys) + 0.145)
    kit.label(top, "Metal3", "iref", array["x_iref"], 0.2)

    # follower inputs as a pair on the top edge
    (x_p, y_p), (x_n, y_n) = (ports["bb_p"], ports["bb_n"])
    y_jog = y_top - 0.5
    metal3.line("bb_p", x_p, y_p - 0.145, y_top)
    metal3.line("bb_n", x_n, y_n - 0.145, y_jog + 0.1)
    metal3.box("bb_n", x_p + 2.0 - 0.1, y_jog - 0.1, x_n + 0.1, y_jog + 0.1)
    metal3.line("bb_n", x_p + 2.0, y_jog - 0.1, y_top)
    kit.label(top, "Metal3", "bb_p", x_p, y_top - 0.2)
    kit.label(top, "Metal3", "bb_n", x_p + 2.0, y_top - 0.2)

    # summing node straight up on Metal4 to the top edge, which faces the ring, beside the first gate of
    # the up side, where it offsets the sum lines that the far row puts beside the gates on lsn
    x_gate = min(x for net, x, y in far if net == "lsp" and abs(y - y_far + 0.25) < 0.01)
    x_sum = (x_gate + max(x for _, x, _ in far if x < x_gate)) / 2
    y_sum = track_y["sum"]
    via(top, "Via2", x_sum, y_sum)
    metal3.box("sum", x_sum - 0.145, y_sum - 0.3, x_sum + 0.145, y_sum + 0.3)
    via(top, "Via3", x_sum, y_sum)
    kit.rect(top, "Metal4", x_sum - 0.15, y_sum - 0.145, x_sum + 0.15, y_top)
    kit.label(top, "Metal4", "sum", x_sum, y_top - 0.2)
    metal3.draw(top)

    # well, taps and the supply rail on the top edge
    x_nwell, x_nwell_end = spans["nwell"], spans["pmos_end"] + 0.6
    kit.rect(top, "NWell", x_nwell, y_far - 0.9, x_nwell_end, y_strip + 1.4)
    tap(top, "ntap1", x_nwell + 0.6, y_strip, x_nwell_end - 0.6, y_strip + 1.0)
    tap(top, "ptap1", 0.2, y_strip + 0.1, x_nwell - 1.2, y_strip + 0.9)
    tap(top, "ptap1", x_nwell_end + 1.2, y_strip + 0.1, x_ring + 0.8, y_strip + 0.9)
    for x in (0.2, x_ring):
        kit.rect(top, "Metal1", x + 0.15, array["y_ring_top"] + 0.15, x + 0.65, y_strip + 0.75)
    kit.rect(top, "Metal2", 0, y_strip - 0.1, x_ring + 1.0, y_strip + 1.1)
    for i in range(int((x_nwell_end - x_nwell - 2.0) // 2) + 1):
        via(top, "Via1", x_nwell + 1.0 + 2.0 * i, y_strip + 0.5)
    kit.label(top, "Metal2", "vdda", 0.5, y_strip + 0.5)
    return layout


kit.write(build(), out)  # noqa: F821
