import argparse
import os
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [
    os.path.join(PDK, "libs.tech/klayout/python"),
    os.path.join(PDK, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev PCells)

STDCELL_GDS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LAYER_PROPERTIES = os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp")

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# GRID
PITCH_X = 1.5            # leaves 0.2 um of Metal1 space beside a finger via
SIDE_GAP = 1.5           # between the p and n column pairs, to keep bp and bn apart
PITCH_Y = 1.32
ROWS = 17                # active rows -17..17, dummy rows at +-18
CENTRE_Y = 0.15          # middle of row 0's channel

# UNIT PATTERN
# p and n are the sides, '.' is a dummy. Row -r is row r turned through 180 degrees,
# so every group is centred on the array. Segment rows put side p on the outer column
# pairs and side n on the inner ones.
SEGMENT_ROW = "ppnnnnpp"
BINARY_ROWS = {2: "ppnn....", 1: ".pn.....", 0: "...pn...", -1: ".....np.", -2: "....nnpp"}
FINGER_SIDE = {0: "p", 1: "n", 2: "n", 3: "p"}    # column pair -> side of its finger

# RING AND CHANNELS
RING_X = -2.22                       # centre of the left tap strip
TRACK_X, TRACK_PITCH = -3.0, 0.5     # first link track left of the ring
CELL_X = -8.6                        # left driver column
CELL_HEIGHT = 3.78
OUTPUT_VIA = (0.97, 2.4)             # on the inverter's Y, in cell coordinates
INPUT_LABEL = (0.47, 1.685)          # on the inverter's A


def column_x(column):
    return column * PITCH_X + SIDE_GAP * ((column >= 2) + (column >= 6))


CENTRE_X = (column_x(7) + 0.94) / 2


def finger_x(pair):
    return column_x(2 * pair) + 1.22


def group_of(row):
    k = abs(row)
    return {0: "b0", 1: "b1", 2: "b2"}.get(k, "t%d" % (k - 3))


def pattern_of(row):
    return BINARY_ROWS.get(row, SEGMENT_ROW) if abs(row) <= ROWS else "." * 8


RING_Y = (ROWS + 1) * PITCH_Y + 0.95    # tap strips at CENTRE_Y +- RING_Y
SPINE_Y = RING_Y + 0.8                  # bank node spines at CENTRE_Y +- SPINE_Y
VDD_Y = CENTRE_Y + SPINE_Y + 2.0


def pads_down(row):
    """Gate contacts below the row, or above it; rows face each other gate side to gate side."""
    return row == 0 or (row % 2 == 1) == (row > 0)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def mirror(x):
    return 2 * CENTRE_X - x


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, layer, text, x, y):
        shapes = self.cell.shapes(self.layout.layer(*TEXT[layer]))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_units(draw, unit):
    vias = {pair: set() for pair in FINGER_SIDE}
    spans, bands, gates = {}, {}, {}
    for row in range(-ROWS - 1, ROWS + 2):
        y0 = row * PITCH_Y
        down = pads_down(row)

        def at(local, y0=y0, down=down):
            # Local heights are drawn for a row with its gate contacts below.
            return y0 + local if down else y0 + 0.3 - local

        slots = "." + pattern_of(row) + "."
        bands[row] = (at(0.50), at(0.72))
        for column in range(-1, 9):
            x = column_x(column)
            side = slots[column + 1]
            draw.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y0))))
            gate_x = x + 0.47
            pair = column // 2
            direct = side != "." and FINGER_SIDE[pair] == side
            if not direct:
                draw.box(GATPOLY, x + 0.32, at(-0.42), x + 0.62, at(-0.12))
                draw.box(CONT, x + 0.39, at(-0.35), x + 0.55, at(-0.19))

            # DUMMY
            # Gate, source and drain are joined on the contact side and run sideways to the ring.
            if side == ".":
                draw.box(METAL1, x + 0.07, at(-0.38), x + 0.23, at(0.28))
                draw.box(METAL1, x + 0.71, at(-0.38), x + 0.87, at(0.28))
                draw.box(METAL1, x + 0.07, at(-0.38), x + 0.87, at(-0.16))
                if column == -1:
                    draw.box(METAL1, RING_X + 0.1, at(-0.38), x + 0.07, at(-0.16))
                elif column == 8:
                    draw.box(METAL1, x + 0.87, at(-0.38), mirror(RING_X + 0.1), at(-0.16))
                if column < 8 and slots[column + 2] == ".":
                    draw.box(METAL1, x + 0.87, at(-0.38), column_x(column + 1) + 0.07, at(-0.16))
                continue

            # ACTIVE UNIT
            draw.box(METAL1, x + 0.07, at(0.02), x + 0.23, at(0.72))
            draw.box(METAL1, x + 0.71, at(0.02), x + 0.87, at(0.72))
            span = spans.setdefault(row, [x + 0.07, x + 0.87])
            span[0], span[1] = min(span[0], x + 0.07), max(span[1], x + 0.87)
            if direct:
                gates[row, column] = (side, x, at)
                continue

            # A unit on the other side's columns reaches its own nearest finger on Metal3.
            pair = min((p for p, s in FINGER_SIDE.items() if s == side), key=lambda p: abs(finger_x(p) - gate_x))
            fx = finger_x(pair)
            draw.box(METAL1, x + 0.29, at(-0.42), x + 0.65, at(-0.16))
            draw.via(VIA1, gate_x, at(-0.27))
            draw.box(METAL2, x + 0.32, at(-0.52), x + 0.62, at(-0.02))
            draw.via(VIA2, gate_x, at(-0.27))
            draw.box(METAL3, min(gate_x, fx) - 0.145, at(-0.37), max(gate_x, fx) + 0.145, at(-0.17))
            vias[pair].add((VIA2, at(-0.27)))

        for start, end in dummy_runs(slots):
            assert start == -1 or end == 8, "dummy run in row %d reaches no ring" % row

    # GATE STUBS
    # Facing units of one side share one gate contact in the middle of their gap, on a poly
    # bridge between the two gates, so the bar to the finger stays clear of both rows'
    # source and drain contacts. A unit without such a partner has its own contact and stub.
    for (row, column), (side, x, at) in gates.items():
        pair = column // 2
        fx = finger_x(pair)
        x1, x2 = min(x + 0.34, fx - 0.145), max(x + 0.60, fx + 0.145)
        partner_row = row - 1 if pads_down(row) else row + 1
        partner = gates.get((partner_row, column))
        if partner and partner[0] == side and pads_down(partner_row) != pads_down(row):
            middle = ((row + partner_row) * PITCH_Y + 0.30) / 2
            draw.box(GATPOLY, x + 0.37, at(0.0), x + 0.57, middle)
            draw.box(GATPOLY, x + 0.32, middle - 0.15, x + 0.62, middle + 0.15)
            draw.box(CONT, x + 0.39, middle - 0.08, x + 0.55, middle + 0.08)
            draw.box(METAL1, x1, middle - 0.11, x2, middle + 0.11)
            vias[pair].add((VIA1, round(middle, 4)))
        else:
            draw.box(GATPOLY, x + 0.32, at(-0.42), x + 0.62, at(-0.12))
            draw.box(CONT, x + 0.39, at(-0.35), x + 0.55, at(-0.19))
            draw.box(METAL1, x1, at(-0.38), x2, at(-0.16))
            vias[pair].add((VIA1, round(at(-0.27), 4)))
    return vias, spans, bands


def dummy_runs(slots):
    runs, start = [], None
    for column in range(-1, 9):
        if slots[column + 1] == "." and start is None:
            start = column
        if slots[column + 1] != "." and start is not None:
            runs.append((start, column - 1))
            start = None
    if start is not None:
        runs.append((start, 8))
    return runs


def draw_bank_nodes(draw, vias):
    # bp comes in from the top and bn from the bottom, so the two spines stay apart.
    for side, port, sign in (("p", "bp", 1), ("n", "bn", -1)):
        spine = CENTRE_Y + sign * SPINE_Y
        pairs = [pair for pair, s in FINGER_SIDE.items() if s == side]
        for pair in pairs:
            fx = finger_x(pair)
            ends = [via_y for _, via_y in vias[pair]] + [spine]
            draw.box(METAL2, fx - 0.1, min(ends) - 0.145, fx + 0.1, max(ends) + 0.145)
            for layer, via_y in vias[pair]:
                draw.via(layer, fx, via_y)
            draw.via(VIA2, fx, spine)
        xs = [finger_x(pair) for pair in pairs]
        draw.box(METAL3, min(xs) - 0.15, spine - 0.15, max(xs) + 0.15, spine + 0.15)
        draw.label(METAL3, port, CENTRE_X, spine)

    # SHIELDS
    # vss lines between the p and n fingers take most of their mutual capacitance.
    middle = (column_x(1) + 0.94 + column_x(2)) / 2
    for x in (middle, mirror(middle)):
        draw.box(METAL2, x - 0.1, CENTRE_Y - RING_Y - 0.145, x + 0.1, CENTRE_Y + RING_Y + 0.145)
        for y in (CENTRE_Y - RING_Y, CENTRE_Y + RING_Y):
            draw.via(VIA1, x, y)


def draw_ring(draw, cuts):
    """Substrate tap ring around the dummies; cuts holds (side, y1, y2) where row wires pass."""
    bottom, top = CENTRE_Y - RING_Y, CENTRE_Y + RING_Y
    left, right = RING_X, mirror(RING_X)
    for x1, y1, x2, y2 in ((left, bottom, left, top), (right, bottom, right, top),
                           (left, bottom, right, bottom), (left, top, right, top)):
        draw.box(ACTIV, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        draw.box(PSD, x1 - 0.21, y1 - 0.21, x2 + 0.21, y2 + 0.21)

    # top and bottom strips, contacted along their length
    for y in (bottom, top):
        draw.box(METAL1, left - 0.1, y - 0.15, right + 0.1, y + 0.15)
        count = int((right - left - 1.0) / 0.5)
        for index in range(count + 1):
            x = snap(left + 0.5 + index * (right - left - 1.0) / count)
            draw.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # side strips, broken where a row wire crosses
    for side, x in (("left", left), ("right", right)):
        edges = [bottom]
        for _, y1, y2 in sorted(c for c in cuts if c[0] == side):
            edges += [y1, y2]
        edges.append(top)
        for y1, y2 in zip(edges[::2], edges[1::2]):
            draw.box(METAL1, x - 0.1, y1, x + 0.1, y2)
            count = int((y2 - y1 - 0.26) / 0.36)
            for index in range(count):
                y = y1 + 0.13 + 0.18 + index * 0.36
                if y + 0.13 <= y2:
                    draw.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw_drivers(draw, inverter, spans, bands):
    cuts = []
    ks = {"left": sorted(k for k in range(ROWS + 1) if k % 2 == 0),
          "right": sorted(k for k in range(ROWS + 1) if k % 2 == 1)}
    middle_out = [4, 5, 3, 6, 2, 7, 1, 8, 0]
    base = CENTRE_Y - 4.5 * CELL_HEIGHT
    for side, place in (("left", lambda x: x), ("right", mirror)):
        for rank, k in enumerate(ks[side]):
            group = group_of(k)
            track = place(TRACK_X - rank * TRACK_PITCH)

            # DRIVER
            slot = middle_out[rank]
            flip = slot % 2 == 1
            y0 = base + (slot + 1 if flip else slot) * CELL_HEIGHT
            transform = db.DTrans(
                {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0,
                 (True, False): db.DTrans.M90, (True, True): db.DTrans.R180}[(side == "right", flip)],
                db.DVector(place(CELL_X), y0))
            draw.cell.insert(db.DCellInstArray(inverter.cell_index(), transform))
            out = transform * db.DPoint(*OUTPUT_VIA)
            draw.via(VIA1, out.x, out.y)
            draw.box(METAL2, out.x - 0.12, out.y - 0.35, out.x + 0.12, out.y + 0.35)
            draw.via(VIA2, out.x, out.y)
            draw.box(METAL3, min(out.x, track) - 0.145, out.y - 0.1, max(out.x, track) + 0.145, out.y + 0.1)
            draw.via(VIA2, track, out.y)
            pin = transform * db.DPoint(*INPUT_LABEL)
            draw.label(METAL1, group, pin.x, pin.y)

            # ROW WIRES
            ends = [out.y]
            for row in sorted({k, -k}):
                y1, y2 = sorted(bands[row])
                start, end = spans[row]
                if side == "left":
                    draw.box(METAL1, track - 0.145, y1, end, y2)
                else:
                    draw.box(METAL1, start, y1, track + 0.145, y2)
                draw.via(VIA1, track, (y1 + y2) / 2)
                ends.append((y1 + y2) / 2)
                cuts.append((side, y1 - 0.18, y2 + 0.18))
            low, high = min(ends) - 0.145, max(max(ends) + 0.145, min(ends) + 0.6)
            draw.box(METAL2, track - 0.1, low, track + 0.1, high)

        # SUPPLY STRAPS
        # Rails alternate vss and vdd up the column, since every other cell is flipped.
        vss_x, vdd_x = place(CELL_X - 1.3), place(CELL_X - 0.7)
        for index in range(10):
            y = base + index * CELL_HEIGHT
            strap = vss_x if index % 2 == 0 else vdd_x
            draw.box(METAL1, place(CELL_X + 0.1), y - 0.22, strap + (0.25 if side == "right" else -0.25), y + 0.22)
            draw.via(VIA1, strap, y)
        ring_y = (CENTRE_Y - RING_Y, CENTRE_Y + RING_Y)
        for y in ring_y:
            draw.box(METAL1, place(RING_X), y - 0.15, vss_x + (0.25 if side == "right" else -0.25), y + 0.15)
            draw.via(VIA1, vss_x, y)
        draw.box(METAL2, vss_x - 0.15, ring_y[0] - 0.145, vss_x + 0.15, ring_y[1] + 0.145)
        draw.box(METAL2, vdd_x - 0.15, base + CELL_HEIGHT - 0.145, vdd_x + 0.15, VDD_Y + 0.145)
        draw.via(VIA2, vdd_x, VDD_Y)

    # SUPPLY LABELS
    draw.box(METAL3, CELL_X - 0.85, VDD_Y - 0.15, mirror(CELL_X - 0.85), VDD_Y + 0.15)
    draw.label(METAL3, "vdd", CENTRE_X, VDD_Y)
    draw.label(METAL1, "vss", CENTRE_X, CENTRE_Y + RING_Y)
    return cuts


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fine_array")
    draw = Drawing(layout, top)

    unit = layout.create_cell("nmos", "SG13_dev", {"w": "0.2u", "l": "0.2u", "ng": "1"})
    layout.read(STDCELL_GDS)
    inverter = layout.cell("sg13g2_inv_1")

    vias, spans, bands = draw_units(draw, unit)
    draw_bank_nodes(draw, vias)
    cuts = draw_drivers(draw, inverter, spans, bands)
    draw_ring(draw, cuts)

    # Only the array and the one kit cell it uses are kept.
    keep = {top.cell_index()} | set(top.called_cells())
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in keep]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    return layout


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 520, 560, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    arguments = parser.parse_args()
    layout = build()
    os.makedirs(os.path.dirname(arguments.gds) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(arguments.gds, options)
    if arguments.png:
        render(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
