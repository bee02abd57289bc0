# SKY130 devices drawn with gdstk, and the row and trunk wiring that joins them

import math
import re

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
SD = 0.29  # contacted source/drain length, also the tap width
STRIP = 0.23  # met1 strap over one source/drain column
STRIP_OFFSET = 0.03  # strap edge from the column edge

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cut_row(start, stop, size, space, margin):
    """Centres of square cuts that fit between start and stop, centred, at least one."""
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
    first = snap((start + stop) / 2 - (count * size + (count - 1) * space) / 2 + size / 2)
    return [round(first + k * (size + space), 3) for k in range(count)]


def contact_column(cell, x0, y0, y1, margin=0.06):
    """licon, li, mcon and a met1 strap over one diffusion column [x0, x0 + SD] x [y0, y1].

    A tap needs its licons 0.12 in from the ends (licon.7), a device 0.06.
    """
    licons = cut_row(y0, y1, 0.17, 0.17, margin)
    for yc in licons:
        rect(cell, LICON, x0 + 0.06, yc - 0.085, x0 + 0.23, yc + 0.085)
    li_bottom, li_top = licons[0] - 0.165, licons[-1] + 0.165
    rect(cell, LI, x0 + 0.06, li_bottom, x0 + 0.23, li_top)

    # mcons start 0.1 up so that the strap clears the gate bar below
    mcons = cut_row(max(li_bottom, y0 + 0.1), li_top, 0.17, 0.19, 0.0)
    for yc in mcons:
        rect(cell, MCON, x0 + 0.06, yc - 0.085, x0 + 0.23, yc + 0.085)
    rect(cell, MET1, x0 + STRIP_OFFSET, mcons[0] - 0.145, x0 + STRIP_OFFSET + STRIP, mcons[-1] + 0.145)


def mosfet(lib, kind, width, length, fingers):
    """One device of `fingers` gates, finger width width / fingers, diffusion from y = 0.

    Returns (cell, columns, finger width, length), with columns as (x of the strap's left
    edge, "s" or "d"). The gates meet in a poly bar under the diffusion, strapped on met1
    from y = -0.48 to -0.25.
    """
    name = f"{kind}_w{width:g}_l{length:g}_nf{fingers}".replace(".", "p")
    if name in drawn(lib):
        return drawn(lib)[name]
    cell = lib.new_cell(name)
    p_kind = kind.startswith("pfet")
    finger = snap(width / fingers)
    pitch = SD + length
    x_end = fingers * pitch + SD

    rect(cell, DIFF, 0, 0, x_end, finger)
    rect(cell, PSDM if p_kind else NSDM, -0.125, -0.125, x_end + 0.125, finger + 0.125)
    if kind.endswith("_lvt"):
        rect(cell, LVTN, -0.18, -0.18, x_end + 0.18, finger + 0.18)
    if p_kind:
        rect(cell, NWELL, -0.18, -0.18, x_end + 0.18, finger + 0.18)

    columns = []
    for k in range(fingers + 1):
        contact_column(cell, k * pitch, 0, finger)
        columns.append((snap(k * pitch + STRIP_OFFSET), "s" if k % 2 == 0 else "d"))

    # gates and their bar
    centres = [SD + k * pitch + length / 2 for k in range(fingers)]
    for xc in centres:
        rect(cell, POLY, xc - length / 2, -0.53, xc + length / 2, finger + 0.13)
        rect(cell, LICON, xc - 0.085, -0.45, xc + 0.085, -0.28)
        rect(cell, MCON, xc - 0.085, -0.45, xc + 0.085, -0.28)
    bar_left, bar_right = centres[0] - 0.165, centres[-1] + 0.165
    rect(cell, POLY, bar_left, -0.53, bar_right, -0.20)
    rect(cell, NPC, bar_left - 0.05, -0.55, bar_right + 0.05, -0.18)
    rect(cell, LI, bar_left, -0.45, bar_right, -0.28)
    rect(cell, MET1, bar_left - 0.06, -0.48, bar_right + 0.06, -0.25)

    drawn(lib)[name] = (cell, columns, finger, x_end)
    return drawn(lib)[name]


def tap(lib, p_type, height):
    """A tap column (ptap on the substrate or ntap in a well) of width SD."""
    name = f"{'ntap' if p_type else 'ptap'}_{height:g}".replace(".", "p")
    if name in drawn(lib):
        return drawn(lib)[name]
    cell = lib.new_cell(name)
    rect(cell, TAP, 0, 0, SD, height)
    rect(cell, NSDM if p_type else PSDM, -0.125, -0.125, SD + 0.125, height + 0.125)
    if p_type:
        rect(cell, NWELL, -0.18, -0.18, SD + 0.18, height + 0.18)
    contact_column(cell, 0, 0, height, 0.12)
    drawn(lib)[name] = (cell, [(STRIP_OFFSET, "b")], height, SD)
    return drawn(lib)[name]


_drawn = {}


def drawn(lib):
    """Cells already drawn into lib, by name, so that equal devices share one cell."""
    return _drawn.setdefault(id(lib), {})


# met1 to met4: (cut, size, space, enclosure below, enclosure above)
CUTS = {
    (MET1, MET2): (VIA1, 0.15, 0.17, 0.085, 0.085),
    (MET2, MET3): (VIA2, 0.20, 0.20, 0.085, 0.065),
    (MET3, MET4): (VIA3, 0.20, 0.20, 0.09, 0.065),
}
STACK = [MET1, MET2, MET3, MET4]


def via(cell, bottom, top, x0, y0, x1, y1):
    """Cuts and metal between layers bottom and top over the box [x0, x1] x [y0, y1].

    The box is the smallest pad on every layer. Each cut layer fills it with as many
    cuts as fit, after the larger of its two enclosures.
    """
    first, last = STACK.index(bottom), STACK.index(top)
    for level in range(first, last):
        cut, size, space, below, above = CUTS[(STACK[level], STACK[level + 1])]
        margin = max(below, above)
        bx0, by0 = min(x0, (x0 + x1) / 2 - size / 2 - margin), min(y0, (y0 + y1) / 2 - size / 2 - margin)
        bx1, by1 = max(x1, (x0 + x1) / 2 + size / 2 + margin), max(y1, (y0 + y1) / 2 + size / 2 + margin)
        for xc in cut_row(bx0, bx1, size, space, margin):
            for yc in cut_row(by0, by1, size, space, margin):
                rect(cell, cut, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)
        rect(cell, STACK[level], bx0, by0, bx1, by1)
        rect(cell, STACK[level + 1], bx0, by0, bx1, by1)


def mim(lib, side):
    """A square cap_mim_m3_1 of side `side`: met3 bottom plate, capm, via3 to the met4 top plate.

    The top plate sits over the capm only. Pins: met3 bottom plate strip to the left of the capm
    (x < 0) and the met4 top plate itself.
    """
    name = f"mim_{side:g}".replace(".", "p")
    if name in drawn(lib):
        return drawn(lib)[name]
    cell = lib.new_cell(name)
    rect(cell, CAPM, 0, 0, side, side)
    rect(cell, MET3, -1.5, -0.14, side + 0.14, side + 0.14)
    for xc in cut_row(0, side, 0.2, 0.2, 0.2):
        for yc in cut_row(0, side, 0.2, 0.2, 0.2):
            rect(cell, VIA3, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    rect(cell, MET4, 0.0, 0.0, side, side)
    drawn(lib)[name] = (cell, [], side, side)
    return drawn(lib)[name]


# Wiring: every device column runs on met1 to a met2 track of its net in the channel beside
# its row, and every net has one met3 trunk that joins its tracks and pins.
TRACK = 0.3
TRACK_PITCH = 0.6
TRUNK = 0.4
TRUNK_PITCH = 0.8
SUPPLY_TRUNK = 2.0  # VDDA and VSSA, for a few mV of drop at the OTA's 1 mA
GAP = 0.8  # diffusion to diffusion between units in a row


def p_type(unit):
    return unit.name.startswith(("pfet", "ntap"))


def body(unit, nets):
    return nets.get("b", "VDDA" if p_type(unit) else "VSSA")


def with_taps(lib, units, height=5.0, gap=0.0):
    """Adds a tap where the body net changes, and often enough that no diffusion lies 15 um
    from one (LU.2, LU.3).

    Pass the row's gap where the units are short, because the gaps between them then count
    too. The OTA rows leave it at zero.
    """
    if not units:
        return []
    out, last, run = [], None, 0
    for unit in units:
        kind = (p_type(unit[0][0]), body(unit[0][0], unit[1]))
        if kind != last or run + unit[0][3] > 14:
            last, run = kind, 0
            out.append((tap(lib, kind[0], height), {"b": kind[1]}))
        out.append(unit)
        run += unit[0][3] + gap
    out.append((tap(lib, last[0], height), {"b": last[1]}))
    return out


def twin(net):
    """Sort key that puts the P and N nets of a pair on neighbouring tracks (VGP, VGN)."""
    match = re.match(r"^(VG|VIN|VOUT|OUT|IN)([PN])$", net) or re.match(r"^([ab]|k\d|x|fold|sink|share)([pn])", net)
    if match:
        return match.group(1) + net[match.end():], match.group(2).upper()
    return net, ""


class Wiring:
    def __init__(self, cell, shielded=None):
        self.cell = cell
        self.shielded = shielded  # two net patterns that a channel keeps apart with a VSSA track
        self.tracks = {}  # net -> [(y, x0, x1)]
        self.guards = []  # (y of a VSSA track between shielded nets, ys of its channel's tracks)
        self.pins = {}  # net -> [(layer, x0, y0, x1, y1, below)]
        self.columns = {}  # net -> x of the trunk's centre
        self.spans = {}  # net -> (y0, y1) of the trunk

    def row(self, units, x, y, flip=False, gap=GAP):
        """Places units = [(info, nets)] from x, diffusion edge on y, and draws both channels.

        nets maps "s", "d", "g" (or "b" for a tap) to net names. Without flip the source and
        drain channel lies above the row and the gate channel below; flip mirrors that.
        """
        cell, sign = self.cell, -1 if flip else 1
        sd, gates, wells, height = [], [], [], 0
        for (unit, columns, finger, width), nets in units:
            bulk = body(unit, nets)
            if p_type(unit) and wells and wells[-1][3] != bulk and x - wells[-1][1] < gap + 1.0:
                x += 1.5  # wells on different nets
            cell.add(gdstk.Reference(unit, (x, y), x_reflection=flip))
            height = max(height, finger)
            for cx, role in columns:
                sd.append((nets[role], x + cx))
            if "g" in nets:
                gates.append((nets["g"], x + width / 2 - STRIP / 2))
            if p_type(unit):
                wells.append((x, x + width, finger, bulk))
            x += width + gap

        # one well over each run of p-type units on one net
        runs = []
        for x0, x1, finger, bulk in wells:
            if runs and x0 - runs[-1][1] < gap + 0.5 and bulk == runs[-1][3]:
                runs[-1] = (runs[-1][0], x1, max(runs[-1][2], finger), bulk)
            else:
                runs.append((x0, x1, finger, bulk))
        for x0, x1, finger, _ in runs:
            rect(cell, NWELL, x0 - 0.18, y - sign * 0.18, x1 + 0.18, y + sign * (finger + 0.18))

        self.channel(sd, y + sign * 0.2, y + sign * (height + 0.6), sign)
        self.channel(gates, y - sign * 0.48, y - sign * 1.1, -sign)

    def stack(self, rows, centre, y):
        """Places rows = [(units, flip)] downwards from y, each centred on x = centre.

        Returns the y under the last row.
        """
        for units, flip in rows:
            height = max(info[2] for info, _ in units)
            sd_nets = sorted({nets[role] for info, nets in units for _, role in info[1]}, key=twin)
            sd_room = len(self.guarded(sd_nets)) * TRACK_PITCH + 1.0
            gate_room = len({nets["g"] for _, nets in units if "g" in nets}) * TRACK_PITCH + 1.4
            length = sum(info[3] for info, _ in units) + GAP * (len(units) - 1)
            if flip:
                row_y = y - gate_room
                y = row_y - height - sd_room
            else:
                row_y = y - sd_room - height
                y = row_y - gate_room
            self.row(units, snap(centre - length / 2), snap(row_y), flip=flip)
            y -= 1.0
        return y

    def needs_guard(self, nets):
        """True where nets hold both of the shielded groups."""
        return bool(self.shielded) and all(any(re.match(pattern, net) for net in nets)
                                           for pattern in self.shielded)

    def guarded(self, order):
        """The channel's nets in track order, VSSA moved in front of the second shielded group."""
        if not self.needs_guard(order):
            return order
        second = next(net for net in order if re.match(self.shielded[1], net))
        order = [net for net in order if net != "VSSA"]
        order.insert(order.index(second), "VSSA")
        return order

    def channel(self, strips, y_from, y_first, sign):
        """met1 strips from y_from to one met2 track per net, the first track's edge on y_first."""
        order = self.guarded(sorted(set(net for net, _ in strips), key=twin))
        level = {net: y_first + sign * (TRACK / 2 + k * TRACK_PITCH) for k, net in enumerate(order)}
        for net, x in strips:
            yt = level[net]
            rect(self.cell, MET1, x, y_from, x + STRIP, yt + sign * 0.16)
            rect(self.cell, MET1, x - 0.03, yt - 0.16, x + STRIP + 0.03, yt + 0.16)
            rect(self.cell, VIA1, x + STRIP / 2 - 0.075, yt - 0.075, x + STRIP / 2 + 0.075, yt + 0.075)
        for net in order:
            xs = [x for n, x in strips if n == net] or [x for _, x in strips]
            self.tracks.setdefault(net, []).append((level[net], min(xs) - 0.1, max(xs) + STRIP + 0.1))
        if self.needs_guard(order):
            self.guards.append((level["VSSA"], [level[net] for net in order]))

    def pin(self, net, layer, x0, y0, x1, y1, below=False):
        """A box that the trunk of net must reach: by a met4 jog at its middle, where the
        trunk passes beside it, or from 1.2 um under it where below is set."""
        self.pins.setdefault(net, []).append((layer, x0, y0, x1, y1, below))

    def trunks(self, fixed=None, keep_out=(), reach=None):
        """One met3 trunk per net, at a fixed x or the nearest free column to its tracks' middle.

        reach maps nets to a y that their trunk must also span, such as a cell's edge.
        """
        fixed, reach = dict(fixed or {}), reach or {}
        spans = {}
        for net in sorted(set(self.tracks) | set(self.pins)):
            ys = [t[0] for t in self.tracks.get(net, [])] + [(p[2] + p[4]) / 2 for p in self.pins.get(net, [])]
            ys += [reach[net] + 0.5 * (1 if reach[net] < min(ys) else -1)] if net in reach else []
            spans[net] = (min(ys) - 0.5, max(ys) + 0.5)
            if any(p[5] for p in self.pins.get(net, [])):
                spans[net] = (spans[net][0], min(p[2] for p in self.pins[net] if p[5]) - 1.2)
        width = {net: SUPPLY_TRUNK if net in ("VDDA", "VSSA") else TRUNK for net in spans}
        taken = [(x, spans[net], width[net]) for net, x in fixed.items() if net in spans]

        def free(x, span, half):
            return all(abs(x - tx) > half + tw / 2 + 0.39 or span[1] + 0.5 < ts[0] or span[0] - 0.5 > ts[1]
                       for tx, ts, tw in taken) \
                and all(not (k0 - half - 0.4 < x < k1 + half + 0.4) for k0, k1 in keep_out)

        # longest trunk first, ties by name, so that every build routes alike
        for net in sorted(spans, key=lambda n: (spans[n][0] - spans[n][1], n)):
            if net in fixed:
                continue
            xs = [x for _, x0, x1 in self.tracks.get(net, []) for x in (x0, x1)]
            want = round(sum(xs) / len(xs) / TRUNK_PITCH) * TRUNK_PITCH if xs else 0
            for step in range(2000):
                x = want + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1)
                if free(x, spans[net], width[net] / 2):
                    break
            else:
                raise RuntimeError(f"no column left for the trunk of {net}")
            fixed[net] = snap(x)
            taken.append((fixed[net], spans[net], width[net]))

        reach_x = {}  # y of a track -> its x0, x1 as drawn out to its trunk
        for net, x in fixed.items():
            if net not in spans:
                continue
            half = width[net] / 2
            rect(self.cell, MET3, x - half, spans[net][0], x + half, spans[net][1])
            for y, x0, x1 in self.tracks.get(net, []):
                x0, x1 = min(x0, x - 0.3), max(x1, x + 0.3)
                reach_x[round(y, 3)] = (x0, x1)
                rect(self.cell, MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)
                via(self.cell, MET2, MET3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            for layer, x0, y0, x1, y1, below in self.pins.get(net, []):
                yc = (y0 + y1) / 2
                if below:
                    rect(self.cell, MET4, x0, y0 - 2.0, x1, y1)
                    via(self.cell, MET3, MET4, x - half, y0 - 2.0, x + half, y0 - 1.2)
                elif not (x0 - 1e-6 <= x - half and x + half <= x1 + 1e-6):
                    via(self.cell, MET3, MET4, x - half, yc - 0.3, x + half, yc + 0.3)
                    rect(self.cell, MET4, min(x, x0) - 0.2, yc - 0.3, max(x, x1) + 0.2, yc + 0.3)
                    if layer == MET3:
                        via(self.cell, MET3, MET4, x0, yc - 0.3, x1, yc + 0.3)

        # Each guard runs as far as any track of its channel, out to the trunks at the edges.
        for y, levels in self.guards:
            ends = [reach_x[round(level, 3)] for level in levels if round(level, 3) in reach_x]
            rect(self.cell, MET2, min(x0 for x0, _ in ends), y - TRACK / 2, max(x1 for _, x1 in ends), y + TRACK / 2)

        self.columns, self.spans, self.widths = fixed, spans, width
        return fixed

