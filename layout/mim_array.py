#!/usr/bin/env python3
"""Common-centroid MIM capacitor array of p2p1, drawn with gdstk."""

import math
import os
import sys

import gdstk

MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

GRID = 0.005

# Two 11.03 um units give 499.97 fF in the kit's model at tt, against 499.91 fF for the
# single 15.66 um unit they replace.
UNIT = 11.03
PLATE_MARGIN = 0.2  # met3 bottom plate beyond capm
ROW_GAP = 3.0  # capm to capm across a row channel
COLUMN_GAP = 6.3  # capm to capm across a column channel
PITCH_X = UNIT + COLUMN_GAP
PITCH_Y = UNIT + ROW_GAP

# Magic wants any other met3 1.34 um away from a capm, so the bottom-plate stubs stop short
# of the neighbouring unit and the tracks they land on sit in the middle of the channel.
CAPM_TO_MET3 = 1.34
TRACK_WIDTH = 0.8  # met4 row tracks
TRACK_EDGE = 0.5  # capm edge to the nearest row track
COLUMN_TRACK_WIDTH = 0.42  # met2 column tracks
COLUMN_TRACK_PITCH = 0.8
STUB_WIDTH = 0.8
TOP_STUB_WIDTH = 1.2
STRAP = 2.0  # dummy ring strap, beyond capm
BUS_WIDTH = 0.8
BUS_PITCH = 1.4
BUS_GAP = 0.6  # strap to first bus
PIN_LENGTH = 2.0
SHIELD = "VSSA"  # bus between path A's and path B's plates


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))
    return (layer[0], layer[1], snap(x0), snap(y0), snap(x1), snap(y1))


def cut_array(cell, layer, x0, y0, x1, y1, margin, size=0.2, space=0.2):
    """Square cuts filling [x0, x1] x [y0, y1] less the margin, centred, at least one."""
    centres = []
    for start, stop in ((x0, x1), (y0, y1)):
        room = stop - start - 2 * margin
        count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
        first = (start + stop) / 2 - (count * size + (count - 1) * space) / 2 + size / 2
        centres.append([first + k * (size + space) for k in range(count)])
    for xc in centres[0]:
        for yc in centres[1]:
            rect(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def via_stack(cell, x0, y0, x1, y1, lower, upper):
    """Metals from `lower` to `upper` over [x0, x1] x [y0, y1] with every cut layer between."""
    metals = [MET2, MET3, MET4]
    cuts = {MET2: VIA2, MET3: VIA3}
    first, last = metals.index(lower), metals.index(upper)
    for metal in metals[first:last + 1]:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in metals[first:last]:
        cut_array(cell, cuts[metal], x0, y0, x1, y1, 0.1)


def mim_unit(cell, x, y):
    """One cap_mim_m3_1 of UNIT x UNIT with its capm corner at (x, y).

    The met3 bottom plate grows PLATE_MARGIN past capm, and the met4 top plate covers capm,
    reached through a full via3 field.
    """
    rect(cell, MET3, x - PLATE_MARGIN, y - PLATE_MARGIN, x + UNIT + PLATE_MARGIN, y + UNIT + PLATE_MARGIN)
    rect(cell, CAPM, x, y, x + UNIT, y + UNIT)
    cut_array(cell, VIA3, x, y, x + UNIT, y + UNIT, 0.2)
    rect(cell, MET4, x, y, x + UNIT, y + UNIT)


# Array plan for one side, rows from the top. P is the left half and N its mirror image.
# Every net's units are point-symmetric about the centre of its half, so all five
# centroids of a side coincide.
SIDE_MAP = [
    ["K0", "K1", "K0", "K1"],
    ["K1", "K2", "K1", "K2"],
    ["K2", "K0", "K2", "K0"],
    ["A", "B", "B", "A"],
    ["K0", "K2", "K0", "K2"],
    ["K2", "K1", "K2", "K1"],
    ["K1", "K0", "K1", "K0"],
]

# Top-plate stub of each row: which of its two nets goes to the channel above
SIDE_UP = ["K0", "K1", "K2", "A", "K0", "K2", "K1"]

# Bottom-plate stubs of the P columns, towards the channel they share in pairs
SIDE_BOTTOM = ["right", "left", "right", "left"]

# The input row sends path A's bottom plates to the channels at the ends of its half and path
# B's to the one between its two units, so that no column channel holds both paths' tracks.
INPUT_BOTTOM = ["left", "right", "left", "left"]

NETS = {}
for side, edge in (("p", "left"), ("n", "right")):
    NETS["A" + side] = ("a%s_t" % side, "a%s_b" % side, edge)
    NETS["B" + side] = ("b%s_t" % side, "b%s_b" % side, edge)
    for k in range(3):
        NETS["K%d%s" % (k, side)] = ("k%d%s_g" % (k, side), "k%d%s_o" % (k, side), edge)


def full_plan():
    grid, top, bottom = [], [], []
    for row, up in zip(SIDE_MAP, SIDE_UP):
        left = [name + "p" for name in row]
        right = [name + "n" for name in reversed(row)]
        grid.append(left + right)
        top.append(["up" if name[:-1] == up else "down" for name in left + right])
        ways = INPUT_BOTTOM if "A" in row else SIDE_BOTTOM
        mirrored = ["left" if way == "right" else "right" for way in reversed(ways)]
        bottom.append(ways + mirrored)
    return grid, top, bottom


def shielded(names, path_a, path_b):
    """names with a shield before path B's first plate, where path A's plates are there too."""
    if not (path_a & set(names) and path_b & set(names)):
        return names
    first = min(names.index(net) for net in path_b & set(names))
    return names[:first] + [SHIELD] + names[first:]


def draw_array(lib, name, grid, top, bottom, nets):
    """Draws the units of `grid` inside a ring of dummies and routes them.

    Top plates reach met4 tracks in the row channels and end on met3 buses outside the ring,
    on their half's edge. Bottom plates reach met2 tracks in the column channels and end on
    met3 buses under the array. Every net leaves on a met4 pin at the bottom edge.

    A grounded bus runs between path A's and path B's plate buses, beside the ring and under it.
    Returns the cell, the pins by net, and the met4 pins of these shields.
    """
    cell = lib.new_cell(name)
    rows, cols = len(grid), len(grid[0])
    all_rows, all_cols = rows + 2, cols + 2

    def capm_x(col):  # col in the ringed grid, 0 = left dummy
        return col * PITCH_X

    def capm_y(row):  # row in the ringed grid, 0 = top dummy
        return (all_rows - 1 - row) * PITCH_Y

    left_edge, right_edge = capm_x(0), capm_x(all_cols - 1) + UNIT
    bottom_edge, top_edge = capm_y(all_rows - 1), capm_y(0) + UNIT

    # units
    for row in range(all_rows):
        for col in range(all_cols):
            mim_unit(cell, capm_x(col), capm_y(row))

    # dummy ring: met3 straps around the outside, each dummy's met4 dropped onto them
    rect(cell, MET3, left_edge - STRAP, bottom_edge - STRAP, left_edge, top_edge + STRAP)
    rect(cell, MET3, right_edge, bottom_edge - STRAP, right_edge + STRAP, top_edge + STRAP)
    rect(cell, MET3, left_edge - STRAP, top_edge, right_edge + STRAP, top_edge + STRAP)
    rect(cell, MET3, left_edge - STRAP, bottom_edge - STRAP, right_edge + STRAP, bottom_edge)
    for row in range(all_rows):
        for col in range(all_cols):
            x, y = capm_x(col), capm_y(row)
            if col == 0:
                via_stack(cell, x - STRAP, y, x - 0.4, y + UNIT, MET3, MET4)
                rect(cell, MET4, x - STRAP, y, x, y + UNIT)
            elif col == all_cols - 1:
                via_stack(cell, x + UNIT + 0.4, y, x + UNIT + STRAP, y + UNIT, MET3, MET4)
                rect(cell, MET4, x + UNIT, y, x + UNIT + STRAP, y + UNIT)
            elif row == 0:
                via_stack(cell, x, y + UNIT + 0.4, x + UNIT, y + UNIT + STRAP, MET3, MET4)
                rect(cell, MET4, x, y + UNIT, x + UNIT, y + UNIT + STRAP)
            elif row == all_rows - 1:
                via_stack(cell, x, y - STRAP, x + UNIT, y - 0.4, MET3, MET4)
                rect(cell, MET4, x, y - STRAP, x + UNIT, y)

    # row channels: at most one net from the row above and one from the row below
    top_users = {}  # (channel, edge, net) -> units as (row, col); channel k lies above row k
    for row in range(rows):
        for col in range(cols):
            net, _, edge = nets[grid[row][col]]
            channel = row if top[row][col] == "up" else row + 1
            top_users.setdefault((channel, edge, net), []).append((row, col))
    row_tracks = {}  # (channel, edge, net) -> y of the track's bottom edge
    for channel in range(rows + 1):
        for edge in ("left", "right"):
            users = {key: units for key, units in top_users.items() if key[:2] == (channel, edge)}
            above = {key[2] for key, units in users.items() if any(r < channel for r, _ in units)}
            below = {key[2] for key, units in users.items() if any(r == channel for r, _ in units)}
            if len(above) > 1 or len(below) > 1:
                raise ValueError("row channel %d has crossing top-plate stubs" % channel)
            floor = capm_y(channel + 1) + UNIT
            if above and below and above != below:
                row_tracks[(channel, edge, above.pop())] = floor + ROW_GAP - TRACK_EDGE - TRACK_WIDTH
                row_tracks[(channel, edge, below.pop())] = floor + TRACK_EDGE
            elif above or below:
                row_tracks[(channel, edge, (above or below).pop())] = floor + (ROW_GAP - TRACK_WIDTH) / 2

    # top-plate buses outside the ring, the first named net nearest the array
    top_nets = {"left": [], "right": []}
    for key in sorted(nets):
        top_net, _, edge = nets[key]
        if top_net not in top_nets[edge]:
            top_nets[edge].append(top_net)
    path_a = {plate for key, (top_net, bottom_net, _) in nets.items() if key.startswith("A")
              for plate in (top_net, bottom_net)}
    path_b = {plate for key, (top_net, bottom_net, _) in nets.items() if key.startswith("B")
              for plate in (top_net, bottom_net)}
    bus_x, shield_x = {}, {}
    for edge, names in top_nets.items():
        for index, net in enumerate(shielded(names, path_a, path_b)):
            offset = STRAP + BUS_GAP + index * BUS_PITCH
            if edge == "left":
                box = (left_edge - offset - BUS_WIDTH, left_edge - offset)
            else:
                box = (right_edge + offset, right_edge + offset + BUS_WIDTH)
            if net == SHIELD:
                shield_x[edge] = box
            else:
                bus_x[net] = box

    for (channel, edge, net), units in top_users.items():
        y0 = row_tracks[(channel, edge, net)]
        xs = []
        for row, col in units:
            x = capm_x(col + 1) + UNIT / 2
            xs.append(x)
            if row == channel:
                rect(cell, MET4, x - TOP_STUB_WIDTH / 2, capm_y(row + 1) + UNIT, x + TOP_STUB_WIDTH / 2, y0 + TRACK_WIDTH)
            else:
                rect(cell, MET4, x - TOP_STUB_WIDTH / 2, y0, x + TOP_STUB_WIDTH / 2, capm_y(row + 1))
        bx0, bx1 = bus_x[net]
        if edge == "left":
            rect(cell, MET4, bx0, y0, max(xs) + TOP_STUB_WIDTH / 2, y0 + TRACK_WIDTH)
        else:
            rect(cell, MET4, min(xs) - TOP_STUB_WIDTH / 2, y0, bx1, y0 + TRACK_WIDTH)
        via_stack(cell, bx0, y0, bx1, y0 + TRACK_WIDTH, MET3, MET4)

    # column channels: met2 tracks, any number, crossed by met3 stubs
    column_nets = {}  # channel (between ringed cols ch and ch + 1) -> list of nets
    stubs = []  # (net, channel, row, way)
    for row in range(rows):
        for col in range(cols):
            _, net, _ = nets[grid[row][col]]
            way = bottom[row][col]
            channel = col + 1 if way == "right" else col
            column_nets.setdefault(channel, [])
            if net not in column_nets[channel]:
                column_nets[channel].append(net)
            stubs.append((net, channel, row, way))
    track_x = {}
    for channel, names in column_nets.items():
        names.sort()
        start = capm_x(channel) + UNIT + CAPM_TO_MET3 + 0.2
        stop = capm_x(channel + 1) - CAPM_TO_MET3 - 0.2
        if start + (len(names) - 1) * COLUMN_TRACK_PITCH > stop + 1e-6:
            raise ValueError("column channel %d holds too many tracks" % channel)
        middle = (start + stop) / 2
        for index, net in enumerate(names):
            track_x[(channel, net)] = middle + (index - (len(names) - 1) / 2) * COLUMN_TRACK_PITCH

    track_top = {}
    for net, channel, row, way in stubs:
        xc = track_x[(channel, net)]
        y = capm_y(row + 1)
        # stubs to the right sit low in the unit and stubs to the left high, so two units
        # facing across a channel never meet
        ys = y + 1.0 if way == "right" else y + UNIT - 1.0 - STUB_WIDTH
        if way == "right":
            rect(cell, MET3, capm_x(channel) + UNIT, ys, xc + 0.2, ys + STUB_WIDTH)
        else:
            rect(cell, MET3, xc - 0.2, ys, capm_x(channel + 1), ys + STUB_WIDTH)
        via_stack(cell, xc - 0.2, ys, xc + 0.2, ys + STUB_WIDTH, MET2, MET3)
        track_top[(channel, net)] = max(track_top.get((channel, net), -1e9), ys + STUB_WIDTH)

    # bottom-plate buses under the ring, one y slot per net of a half
    bottom_nets = {"left": [], "right": []}
    for key in sorted(nets):
        _, bottom_net, edge = nets[key]
        if bottom_net not in bottom_nets[edge]:
            bottom_nets[edge].append(bottom_net)
    bus_y = {}
    for edge, names in bottom_nets.items():
        bottom_nets[edge] = names = shielded(names, path_a, path_b)
        for index, net in enumerate(names):
            top_y = bottom_edge - STRAP - BUS_GAP - index * BUS_PITCH
            bus_y[(edge, net) if net == SHIELD else net] = (top_y - BUS_WIDTH, top_y)
    slots = max(len(names) for names in bottom_nets.values())
    pin_y0 = bottom_edge - STRAP - BUS_GAP - (slots - 1) * BUS_PITCH - BUS_WIDTH - 1.0 - PIN_LENGTH
    pin_y1 = pin_y0 + PIN_LENGTH

    pins, shields = {}, []
    both_sides = all(bottom_nets.values())
    centre = (left_edge + right_edge) / 2
    ground = centre if both_sides else right_edge + STRAP / 2
    for edge, names in bottom_nets.items():
        if not names:
            continue
        half = [capm_x(col + 1) + UNIT / 2 for col in range(cols)
                if nets[grid[0][col]][2] == edge]
        middle = sum(half) / len(half)
        for index, net in enumerate(names):
            pin_x = middle + (index - (len(names) - 1) / 2) * 2.4
            if net == SHIELD:
                shields.append(bottom_shield(cell, bus_y[(edge, net)], pin_x, pin_y0, ground,
                                             [xc for (_, track_net), xc in track_x.items()
                                              if track_net in names]))
                continue
            spans = [pin_x - 0.5, pin_x + 0.5]
            for (channel, track_net), xc in track_x.items():
                if track_net != net:
                    continue
                by0, by1 = bus_y[net]
                rect(cell, MET2, xc - COLUMN_TRACK_WIDTH / 2, by0, xc + COLUMN_TRACK_WIDTH / 2,
                     track_top[(channel, net)])
                via_stack(cell, xc - 0.2, by0, xc + 0.2, by1, MET2, MET3)
                spans += [xc - 0.2, xc + 0.2]
            by0, by1 = bus_y[net]
            if both_sides and (edge == "left" and max(spans) > centre - 1.0
                               or edge == "right" and min(spans) < centre + 1.0):
                raise ValueError("bus of %s crosses the middle" % net)
            rect(cell, MET3, min(spans), by0, max(spans), by1)
            via_stack(cell, pin_x - 0.5, by0, pin_x + 0.5, by1, MET3, MET4)
            rect(cell, MET4, pin_x - 0.5, pin_y0, pin_x + 0.5, by1)
            pins[net] = [MET4 + (snap(pin_x - 0.5), snap(pin_y0), snap(pin_x + 0.5), snap(pin_y1))]

    # top-plate buses run down to the pin row
    for net, (bx0, bx1) in bus_x.items():
        highest = max(y0 for (ch, ed, n), y0 in row_tracks.items() if n == net)
        rect(cell, MET3, bx0, pin_y0, bx1, highest + TRACK_WIDTH)
        via_stack(cell, bx0, pin_y0, bx1, pin_y1, MET3, MET4)
        pins[net] = [MET4 + (snap(bx0), snap(pin_y0), snap(bx1), snap(pin_y1))]

    for edge, (bx0, bx1) in shield_x.items():
        shields.append(top_shield(cell, bx0, bx1, pin_y0, top_edge, left_edge if edge == "left" else right_edge))

    # ground from the ring, in the middle, or under the right strap when one side is used
    rect(cell, MET3, ground - 1.0, pin_y0, ground + 1.0, bottom_edge - STRAP)
    via_stack(cell, ground - 1.0, pin_y0, ground + 1.0, pin_y1, MET3, MET4)
    pins["VSSA"] = [MET4 + (snap(ground - 1.0), snap(pin_y0), snap(ground + 1.0), snap(pin_y1))]

    for net, shapes in pins.items():
        _, _, x0, y0, x1, y1 = shapes[0]
        cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                             layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))
    return cell, pins, shields


def top_shield(cell, bx0, bx1, pin_y0, top_edge, ring_edge):
    """Shield between the top-plate buses of one edge, from the pin row up to the ring's top
    strap, which grows out to meet it. Returns its met4 pin."""
    rect(cell, MET3, bx0, pin_y0, bx1, top_edge + STRAP)
    rect(cell, MET3, min(bx0, ring_edge), top_edge, max(bx1, ring_edge), top_edge + STRAP)
    via_stack(cell, bx0, pin_y0, bx1, pin_y0 + PIN_LENGTH, MET3, MET4)
    return MET4 + (snap(bx0), snap(pin_y0), snap(bx1), snap(pin_y0 + PIN_LENGTH))


def bottom_shield(cell, bus, pin_x, pin_y0, ground, tracks):
    """Shield between the bottom-plate buses of one half, from its outermost column track to
    the ground column. Returns its met4 pin."""
    by0, by1 = bus
    rect(cell, MET3, min(tracks + [ground]) - 0.2, by0, max(tracks + [ground]) + 0.2, by1)
    via_stack(cell, pin_x - 0.5, by0, pin_x + 0.5, by1, MET3, MET4)
    rect(cell, MET4, pin_x - 0.5, pin_y0, pin_x + 0.5, by1)
    return MET4 + (snap(pin_x - 0.5), snap(pin_y0), snap(pin_x + 0.5), snap(pin_y0 + PIN_LENGTH))


def array_map(grid):
    width = len(grid[0]) + 2
    lines = [" ".join(["D".ljust(3)] * width)]
    for row in grid:
        lines.append(" ".join(name.ljust(3) for name in ["D"] + row + ["D"]))
    lines.append(lines[0])
    return "\n".join(line.rstrip() for line in lines)


def mim_array(lib):
    grid, top, bottom = full_plan()
    return draw_array(lib, "mim_array", grid, top, bottom, NETS)


def mim_test(lib):
    """Two nets on 2 x 2 units in a ring, for checking extraction and LVS."""
    grid = [["A", "B"], ["B", "A"]]
    top = [["up", "down"], ["up", "down"]]
    bottom = [["right", "left"], ["right", "left"]]
    nets = {"A": ("a_t", "a_b", "left"), "B": ("b_t", "b_b", "left")}
    return draw_array(lib, "mim_test", grid, top, bottom, nets)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "/tmp/mim"
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library()
    cell, pins, _ = mim_array(lib)
    lib.write_gds(os.path.join(out, "mim_array.gds"))
    test_lib = gdstk.Library()
    mim_test(test_lib)
    test_lib.write_gds(os.path.join(out, "mim_test.gds"))

    grid, _, _ = full_plan()
    print(array_map(grid))
    (x0, y0), (x1, y1) = cell.bounding_box()
    active = sum(len(row) for row in grid)
    total = (len(grid) + 2) * (len(grid[0]) + 2)
    print("units: %d active, %d dummy, %.2f um each" % (active, total - active, UNIT))
    print("size: %.2f x %.2f um" % (x1 - x0, y1 - y0))
    for net in sorted(pins):
        layer, datatype, px0, py0, px1, py1 = pins[net][0]
        print("pin %-7s %d/%d  %8.3f %8.3f %8.3f %8.3f" % (net, layer, datatype, px0, py0, px1, py1))


if __name__ == "__main__":
    main()
