#!/usr/bin/env python3
"""Unit capacitor array layout"""

import os
import sys

import gdstk

CELL = "alkir_cdac_array"
GDS = "build/layout/alkir_cdac_array.gds"
PNG = "doc/alkir_cdac_array_layout.png"

MET2, VIA2, MET3, VIA3 = (69, 20), (69, 44), (70, 20), (70, 44)
MET4, VIA4, MET5, CAPM = (71, 20), (71, 44), (72, 20), (89, 44)
PIN, TEXT = 16, 5

# Unit: 2.5 um capm on a met3 plate 0.14 larger above and below and 0.5 at the
# sides, where a dummy ties its top to its plate
CAP = 2.5
PLATE_W, PLATE_H = CAP + 1.0, CAP + 0.28
ROWS, COLUMNS = 4, 32

# Channel right of each column, offsets from the plate edge: a VSSA shield
# under the plate edge, the two lanes of this column, a VSSA shield and the left
# lane of the next column, and a shield under the next plate edge.  The units
# reach their lanes through met3 stubs over the edge shields.
LANE = 0.28
MESH, GAP = 0.4, 1.23
EDGE = 0.9
NEAR = EDGE + 0.28
FAR = NEAR + 0.42
SHIELD = FAR + 0.5 + MESH / 2
CHANNEL = SHIELD + MESH / 2 + 0.5 + NEAR
LEFT = CHANNEL - NEAR
PITCH_X = PLATE_W + CHANNEL

# A VSSA met3 mesh runs 1.23 um from every plate, between rows and along the
# channels, because the thick met3 plates of neighbouring units would couple
# about 0.2 fF edge to edge and tie taps of one subbank together.
PITCH_Y = PLATE_H + 2 * GAP + MESH

# Track region below the array: met4 tracks between VSSA lines over a VSSA met3 plane
LINE, LINE_PITCH = 0.4, 0.9
BUS, BUS_PITCH, NECK = 1.6, 6.4, 1.2

# Column pairs (c, 31 - c) from the array edge inwards.  A pair holds taps 1
# and 4 or taps 2 and 3 of one subbank, and MSBa and MSBb pairs of the same
# taps sit side by side.  Taps 1 and 4 join their pieces across the array, so
# their pairs lie innermost to keep every tap track short.
PAIRS = ["CH", "CH", "CH", "CH",
         ("A_A", 2), ("B_A", 2), ("A_B", 2), ("B_B", 2), ("L_C", 2), ("L_D", 2),
         ("A_A", 1), ("B_A", 1), ("A_B", 1), ("B_B", 1), ("L_C", 1), ("L_D", 1)]

# Tops whose buses run over the array, each in the gap above the given row.
# These are the gaps next to the dummy rows, which no other top crosses, and
# a bus there costs a fraction of one beside the array with its necks.
GAP_BUSES = {"TOP_A_A": -1, "TOP_L_D": ROWS - 1}
TOPS = ["HREF", "TOP_A_A", "TOP_A_B", "TOP_B_A", "TOP_B_B", "TOP_L_C", "TOP_L_D"]


def moves_held_charge(first, second):
    """True for the tops of A_A or B_A against a top of another bank.

    The top of A_A or B_A floats from its share until its own conversion while
    the other MSB bank and the LSB bank convert, so coupling to their tops
    moves the held charge, by about 0.08% of DC gain per fF in array_taps.  In
    the other pairs, HREF included, array_taps finds no such effect.
    """
    if "HREF" in (first, second):
        return False
    return bool({first, second} & {"TOP_A_A", "TOP_B_A"}) and first[4] != second[4]


def top_of(column):
    entry = PAIRS[min(column, COLUMNS - 1 - column)]
    return "HREF" if entry == "CH" else "TOP_" + entry[0]


def snap(value):
    return round(value / 0.005) * 0.005


def plate_x(column):
    return column * PITCH_X


def plate_y(row):
    return row * PITCH_Y


def taps():
    """Each tap: subbank, tap number, column with rows 0 and 3, column with rows 1 and 2."""
    result = []
    for pair, entry in enumerate(PAIRS):
        if entry == "CH":
            continue
        subbank, first = entry
        second = 5 - first
        result.append((subbank, first, pair, COLUMNS - 1 - pair))
        result.append((subbank, second, COLUMNS - 1 - pair, pair))
    return result


def history_columns():
    return [c for c in range(COLUMNS) if PAIRS[min(c, COLUMNS - 1 - c)] == "CH"]


def history_lanes(column):
    """Lanes of the CH units of one column, drawn like a tap 1 or 4 or a tap 2 or 3.

    H lies on the bottom plates of CH, and each column of CH is wired like one
    tap, so that H carries eight tap nets' wiring and the share ratio holds
    like for like.  Its pieces are joined at the switches, as a tap's are.
    """
    left, near, far = (column, "left"), (column, "near"), (column, "far")
    if column % 2:
        return [("H", [left, near]), ("H", [far])]
    return [("H", [near, far]), ("H", [left])]


def tap_lanes(subbank, tap, outer, inner):
    """Lanes (column, side) of each piece net; the piece on the track comes first."""
    name = f"BOT_{subbank}"
    left, near, far = (outer, "left"), (inner, "near"), (inner, "far")
    if tap == 1:
        return [(name + "1", [left, near]), (name + "2", [far])]
    if tap in (2, 3):
        first = 2 * tap - 1
        return [(name + str(first + 1), [near, far]), (name + str(first), [left])]
    if subbank == "L_D":
        return [(name + "8", [left]), (name + "7", [near]), (name + "9", [far])]
    return [(name + "8", [left, near]), (name + "7", [far])]


def check_placement():
    """Fail unless every tap, subbank and CH is centred and every tap has two edge units."""
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    groups = {}
    for subbank, tap, outer, inner in taps():
        units = [(outer, 0), (outer, 3), (inner, 1), (inner, 2)]
        edge = sum(1 for c, r in units if c in (0, COLUMNS - 1) or r in (0, ROWS - 1))
        if edge != 2:
            raise SystemExit(f"{subbank} tap {tap} has {edge} units on the edge")
        groups[f"{subbank} tap {tap}"] = units
        groups.setdefault(subbank, []).extend(units)
    groups["CH"] = [(c, r) for c in range(COLUMNS) for r in range(ROWS)
                    if PAIRS[min(c, COLUMNS - 1 - c)] == "CH"]
    for name, units in groups.items():
        mean = tuple(sum(unit[axis] for unit in units) / len(units) for axis in (0, 1))
        if mean != centre:
            raise SystemExit(f"{name} is centred on {mean}, not {centre}")
    if sum(len(units) for name, units in groups.items() if " " not in name) != 128:
        raise SystemExit("the subbanks and CH do not hold 128 units")
    print(f"placement: {len(groups)} groups centred on column {centre[0]}, row {centre[1]}, "
          "every tap with two edge and two inner units")


def lane_x(column, side):
    """Centre of a lane."""
    if side == "left":
        return plate_x(column - 1) + PLATE_W + LEFT
    return plate_x(column) + PLATE_W + (NEAR if side == "near" else FAR)


LANE_ROWS = {"left": (0, 3), "near": (1,), "far": (2,)}


def build():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(CELL)

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                 layer=layer[0], datatype=layer[1]))

    def cut(layer, x, y, size=0.2):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(layer, x, y0, y1, width=LANE):
        box(layer, x - width / 2, y0, x + width / 2, y1)

    def pin(layer, name, x0, y0, x1, y1):
        box((layer[0], PIN), x0, y0, x1, y1)
        cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                             layer=layer[0], texttype=TEXT))

    # Place every unit: capm, its plate and the via3 array to met4
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            x, y = plate_x(column), plate_y(row)
            box(MET3, x, y, x + PLATE_W, y + PLATE_H)
            box(CAPM, x + 0.5, y + 0.14, x + 0.5 + CAP, y + 0.14 + CAP)
            for i in range(4):
                for j in range(4):
                    cut(VIA3, x + 1.15 + 0.4 * i, y + 0.79 + 0.4 * j)
            if column in (-1, COLUMNS) or row in (-1, ROWS):
                # Tie the dummy top to its plate beside the capm
                box(MET4, x + 0.035, y + 0.14, x + 0.5 + CAP, y + 0.14 + CAP)
                cut(VIA3, x + 0.2, y + PLATE_H / 2)

    # Join the dummy ring plates into one VSSA shape
    bottom, top = plate_y(-1), plate_y(ROWS)
    west, east = plate_x(-1), plate_x(COLUMNS)
    ceiling = plate_y(ROWS - 1) + PLATE_H
    box(MET3, west, bottom, east + PLATE_W, bottom + PLATE_H)
    box(MET3, west, top, east + PLATE_W, top + PLATE_H)
    box(MET3, west, bottom, west + PLATE_W, top + PLATE_H)
    box(MET3, east, bottom, east + PLATE_W, top + PLATE_H)

    # Draw the VSSA mesh between the units
    for row in range(-1, ROWS):
        y = plate_y(row) + PLATE_H + GAP
        box(MET3, west, y, east + PLATE_W, y + MESH)
    for column in range(-1, COLUMNS):
        x = plate_x(column) + PLATE_W + SHIELD - MESH / 2
        box(MET3, x, bottom, x + MESH, top + PLATE_H)

        # Shield neighbouring tops on met4 above the mesh where their coupling
        # would move a held charge
        if 0 <= column < COLUMNS - 1 and moves_held_charge(top_of(column), top_of(column + 1)):
            box(MET4, x, bottom, x + MESH, ceiling - 0.3)
            for row in range(-1, ROWS - 1):
                cut(VIA3, x + MESH / 2, plate_y(row) + PLATE_H + GAP + MESH / 2)

    # List the nets of the track region, one track each.  The tracks of CH
    # columns c and 31 - c share a line, because they lie at opposite ends.
    nets = [tap_lanes(*entry) for entry in taps()]
    slots = list(range(len(nets)))
    for column in history_columns():
        nets.append(history_lanes(column))
        slots.append(len(taps()) + min(column, COLUMNS - 1 - column))
    top_band = snap(bottom - 1.5)
    line_y = [snap(top_band - 1.0 - LINE_PITCH * i) for i in range(2 * max(slots) + 3)]
    south = line_y[-1] - 2.0
    region_x0 = snap(plate_x(0) - CHANNEL - 0.6)
    region_x1 = snap(plate_x(COLUMNS) + 0.6)

    # Give every tap track the same length, enough for the widest tap, placed
    # over its own vias and as near the centre as they allow
    vias = [[lane_x(*lane) for lane in pieces[0][1]] for pieces in nets]
    span = max(max(x) - min(x) for x in vias) + 2.0
    centre = (plate_x(0) + plate_x(COLUMNS - 1) + PLATE_W) / 2
    windows = []
    for x in vias:
        start = min(max(centre - span / 2, max(x) + 1.0 - span), min(x) - 1.0)
        windows.append((snap(start), snap(start + span)))
    holes = []
    length = [x1 - x0 for x0, x1 in windows]
    lane_list = [[lane_x(*lane) for name, lanes in pieces for lane in lanes] for pieces in nets]

    # Draw the lanes, their stubs and the vias up to their tracks
    for index, pieces in enumerate(nets):
        track = line_y[2 * slots[index] + 1]
        box(MET4, windows[index][0], track - LINE / 2, windows[index][1], track + LINE / 2)
        taps_x = []
        for position, (name, lanes) in enumerate(pieces):
            for number, (column, side) in enumerate(lanes):
                x = lane_x(column, side)
                rows = LANE_ROWS[side]
                lane_top = plate_y(max(rows)) + PLATE_H / 2 + 0.2
                wire(MET2, x, south, lane_top)
                length[index] += lane_top - south
                if number == 0:
                    pin(MET2, name, x - LANE / 2, south, x + LANE / 2, south + 0.6)
                if position == 0:
                    cut(VIA2, x, track)
                    cut(VIA3, x, track)
                    taps_x.append(snap(x))
                for row in rows:
                    y = plate_y(row) + PLATE_H / 2
                    edge = plate_x(column) + (0 if side == "left" else PLATE_W)
                    box(MET3, min(edge, x - 0.2), y - 0.2, max(edge, x + 0.2), y + 0.2)
                    cut(VIA2, x, y)
                    length[index] += abs(x - edge)

        # Join the via stacks of one place on a met3 island in a hole of the plane
        taps_x.sort()
        groups = [[taps_x[0]]]
        for x in taps_x[1:]:
            if x - groups[-1][-1] < 2.0:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            box(MET3, group[0] - 0.25, track - 0.25, group[-1] + 0.25, track + 0.25)
            holes.append(gdstk.rectangle((group[0] - 0.65, track - 0.65),
                                         (group[-1] + 0.65, track + 0.65)))

    # Report the route of every tap net and of H and the lanes that pass under
    # other nets' tracks, all of them shielded by the VSSA plane
    passes = []
    for index in range(len(nets)):
        own = sum(1 for other, (x0, x1) in enumerate(windows)
                  if slots[other] != slots[index]
                  for x in lane_list[index] if x0 < x < x1)
        under = sum(1 for other in range(len(nets)) if slots[other] != slots[index]
                    for x in lane_list[other] if windows[index][0] < x < windows[index][1])
        passes.append(own + under)
    tap_length = length[:len(taps())]
    history_length = sum(length[len(taps()):])
    print(f"tap routes: {min(tap_length):.2f} to {max(tap_length):.2f} um, "
          f"shielded crossings {min(passes)} to {max(passes)}, unshielded none")
    print(f"H route: {history_length:.2f} um, {history_length / max(tap_length):.3f} "
          "times the longest tap route")

    # Draw the VSSA met3 plane of the track region and its met4 lines
    region = gdstk.rectangle((region_x0, line_y[-1] - 1.0), (region_x1, top_band))
    for shape in gdstk.boolean(region, holes, "not"):
        shape.layer, shape.datatype = MET3
        cell.add(shape)
    for y in line_y[0::2]:
        box(MET4, region_x0, y - LINE / 2, region_x1, y + LINE / 2)
        for x in (region_x0 + 0.4, region_x1 - 0.4):
            cut(VIA3, x, y)

    # Draw the VSSA shields, tied to the ring and to the plane.  The shields
    # under the plate edges narrow below the ring, where no unit is passed.
    for column in range(-1, COLUMNS):
        edge = plate_x(column) + PLATE_W
        for x, x0, x1 in ((edge, edge - 0.14, edge + EDGE), (edge + SHIELD, 0, 0),
                          (edge + CHANNEL, edge + CHANNEL - EDGE, edge + CHANNEL + 0.14)):
            wire(MET2, x, south, ceiling)
            if x0:
                box(MET2, x0, bottom, x1, ceiling)
            for y in (bottom + PLATE_H / 2, top_band - 0.5, line_y[-1] - 0.5):
                cut(VIA2, x, y)
            if not x0:
                for row in range(-1, ROWS - 1):
                    cut(VIA2, x, plate_y(row) + PLATE_H + GAP + MESH / 2)
    shield = plate_x(-1) + PLATE_W + SHIELD
    pin(MET2, "VSSA", shield - LANE / 2, south, shield + LANE / 2, south + 0.6)

    # Join each column's tops with a narrow met4 link.  A top with its bus in a
    # gap reaches it through a via4 pad on every link, and leads up a channel
    # through the ring only from its outermost column, to its pin.
    necks = {net: [] for net in TOPS}
    gap_y = {net: plate_y(row) + PLATE_H + GAP + MESH / 2 for net, row in GAP_BUSES.items()}
    lead_column = {net: min(c for c in range(COLUMNS) if top_of(c) == net) for net in gap_y}
    for column in range(COLUMNS):
        net = top_of(column)
        x = plate_x(column)
        neck = x + PLATE_W + 0.6
        for row in range(ROWS):
            box(MET4, x + 0.5, plate_y(row) + 0.14, x + 0.5 + CAP, plate_y(row) + 0.14 + CAP)
        low, high = plate_y(0) + 0.14, ceiling + 0.8
        if net in gap_y:
            y = gap_y[net]
            low, high = min(low, y), max(ceiling - 0.14, y)
            box(MET4, x + 1.15, y - 0.6, x + 2.35, y + 0.6)
            cut(VIA4, x + 1.75, y, 0.8)
            necks[net].append(x + 1.75)
        box(MET4, x + 1.55, low, x + 1.95, high)
        if net in gap_y and column != lead_column[net]:
            continue

        # Lead up to the ring, closing the notch under a pad just above
        reach = ceiling + 0.8
        if net in gap_y and gap_y[net] > ceiling:
            reach = gap_y[net] - 0.6
        box(MET4, x + 0.5, ceiling - 0.14, neck + NECK, reach)
        if net not in gap_y:
            necks[net].append(neck)

    # Stack the other buses by span, the narrowest next to the array, so that
    # a neck crosses another net's bus only where the two nets interleave.
    # Necks and pin leads are narrow where they pass under other buses.  Only
    # tops that would move a held charge get VSSA shields, a met4 line between
    # their necks and a met5 line between their buses, because every shield
    # adds capacitance to the tops and lowers alpha.
    order = sorted([net for net in TOPS if net not in gap_y and net != "HREF"],
                   key=lambda net: max(necks[net]) - min(necks[net]))
    base = top + PLATE_H + 1.5
    bus_y = {net: base + BUS_PITCH * index for index, net in enumerate(order)}
    north = bus_y[order[-1]] + BUS + 3.0
    leads = [c for c in range(COLUMNS) if top_of(c) not in gap_y or c == lead_column[top_of(c)]]
    for column in range(COLUMNS - 1):
        if moves_held_charge(top_of(column), top_of(column + 1)) and \
                {column, column + 1} <= set(leads):
            x = plate_x(column) + PLATE_W + 0.6 + NECK + 0.6
            box(MET4, x, top + 0.5, x + NECK, bus_y[order[-1]] + BUS)
            cut(VIA3, x + NECK / 2, top + PLATE_H / 2)
    for index, net in enumerate(order):
        y = bus_y[net]
        for neck in necks[net]:
            box(MET4, neck + 0.4, ceiling, neck + 0.8, y)
            box(MET4, neck, y, neck + NECK, y + BUS)
            cut(VIA4, neck + NECK / 2, y + BUS / 2, 0.8)
        box(MET5, min(necks[net]) - 0.3, y, max(necks[net]) + NECK + 0.3, y + BUS)

        # Shield the bus from the next one, tied down to the ring at both ends
        if index + 1 < len(order) and moves_held_charge(net, order[index + 1]):
            ends = (min(necks[net]) - PITCH_X + NECK + 0.6, max(necks[net]) + NECK + 0.6)
            shield = y + BUS_PITCH / 2
            box(MET5, ends[0] - 0.3, shield, ends[1] + NECK + 0.3, shield + BUS)
            for x in ends:
                box(MET4, x, top + 0.5, x + NECK, shield + BUS)
                cut(VIA3, x + NECK / 2, top + PLATE_H / 2)
                cut(VIA4, x + NECK / 2, shield + BUS / 2, 0.8)

        # Lead the pin north over a column, under the outer buses
        spur = plate_x(14 + index) + 1.15
        box(MET4, spur, y, spur + NECK, y + BUS)
        box(MET4, spur + 0.4, y, spur + 0.8, north)
        cut(VIA4, spur + NECK / 2, y + BUS / 2, 0.8)
        pin(MET4, net, spur + 0.4, north - BUS, spur + 0.8, north)

    # Run the gap buses over the array, each with its pin lead beside the
    # outermost column, clear of the stacked buses
    for net, y in gap_y.items():
        box(MET5, min(necks[net]) - 0.8, y - BUS / 2, max(necks[net]) + 0.8, y + BUS / 2)
        lead = plate_x(lead_column[net]) + PLATE_W + 0.6
        box(MET4, lead + 0.4, ceiling, lead + 0.8, north)
        pin(MET4, net, lead + 0.4, north - BUS, lead + 0.8, north)

    # Join the CH tops of each side on a short bus beside the innermost one,
    # with an HREF pin at that side's edge
    y = bus_y[order[0]]
    for side in (west, east):
        group = [neck for neck in necks["HREF"] if (neck < (west + east) / 2) == (side == west)]
        for neck in group:
            box(MET4, neck + 0.4, ceiling, neck + 0.8, y)
            box(MET4, neck, y, neck + NECK, y + BUS)
            cut(VIA4, neck + NECK / 2, y + BUS / 2, 0.8)
        x0, x1 = min(group) - 0.3, max(group) + NECK + 0.3
        x0, x1 = (west, x1) if side == west else (x0, east + PLATE_W)
        box(MET5, x0, y, x1, y + BUS)
        edge = x0 if side == west else x1 - BUS
        pin(MET5, "HREF", edge, y, edge + BUS, y + BUS)
    return library, cell


def draw(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    styles = [("met3", MET3, "tab:green", 0.3), ("met2", MET2, "tab:blue", 0.7),
              ("capm", CAPM, "tab:red", 0.5), ("met4", MET4, "tab:purple", 0.3),
              ("met5", MET5, "tab:orange", 0.35)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    zoom = (plate_x(13) - 1.0, plate_y(-1) - 4.0, plate_x(19), plate_y(ROWS) + PLATE_H + 2.0)
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(10, 9.5), dpi=100,
                                           gridspec_kw={"height_ratios": [1, 1.15]})

    # Draw the whole array and a detail of the centre columns
    for axes, (left, low, right, high) in ((whole, (x0, y0, x1, y1)), (detail, zoom)):
        for name, (layer, datatype), color, alpha in styles:
            shapes = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
            axes.add_collection(PolyCollection(shapes, facecolors=color, edgecolors="none",
                                               alpha=alpha, label=name))
        axes.set_xlim(left, right)
        axes.set_ylim(low, high)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    whole.add_patch(plt.Rectangle(zoom[:2], zoom[2] - zoom[0], zoom[3] - zoom[1],
                                  fill=False, edgecolor="black", linewidth=0.8))
    whole.set_title(f"{CELL}: switch side below, comparator side above", fontsize=9)
    detail.set_title("columns 13 to 18 at the centre", fontsize=9)
    whole.legend(loc="upper right", ncol=5, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    check_placement()
    library, cell = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {GDS}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    draw(gdstk.read_gds(GDS).top_level()[0], PNG)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    sys.exit(main())
