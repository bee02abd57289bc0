"""Layout of the folded-cascode OTA with its switched-capacitor CMFB."""

import gdstk

from devices import MET3, MET4, Wiring, mim, mosfet, with_taps

NL, PL, NS, PS = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"

# Sizes of cells/ota.spice: kind, total width, length, fingers, units and body. A matched pair
# shares a line and its units interleave. A body of "source" puts each device in a well of its
# own. Capacitors are squares of the given side.
SIZES = {
    "M0": (NS, 90, 0.5, 25, 1, "VSSA"),  # tail, fingers as wide as the VBN unit's
    "M1": (NL, 48, 0.5, 8, 4, "VSSA"),  # input pair M1, M2
    "M3": (PS, 400, 1.0, 40, 4, "VDDA"),  # top sources M3, M4
    "M5": (PS, 200, 0.5, 20, 2, "source"),  # cascodes M5, M6
    "M7": (NS, 60, 0.5, 12, 2, "VSSA"),  # cascodes M7, M8
    "M9": (NS, 54, 0.5, 15, 3, "VSSA"),  # CMFB sinks M9, M10, fingers as wide as the VBN unit's
    "SN": (NL, 1, 0.15, 1, 1, "VSSA"),  # CMFB switches
    "SP": (PL, 1, 0.35, 1, 1, "VDDA"),
    "Co": 14.0,  # output compensation, OUTP and OUTN to VSSA
    "Cc": 7.0,  # CMFB sense, CMFB to OUTP and OUTN
    "Cs": 5.0,  # CMFB switched, sharep and sharen to common
}

# Sizes of cells/ota1.spice, the first resonator's OTA: a larger pair and tail, no fixed output
# capacitors, and a load switched onto each output from P1 to P2 by a latch of its own.
SIZES1 = dict(SIZES)
SIZES1.update({
    "M0": (NS, 136.8, 0.5, 38, 2, "VSSA"),  # tail, 38 fingers of the VBN unit
    "M1": (NL, 72, 0.5, 12, 4, "VSSA"),  # input pair M1, M2
    "M3": (PS, 500, 1.0, 50, 5, "VDDA"),  # top sources M3, M4
    "XN": (NL, 16, 0.15, 2, 1, "VSSA"),  # load switches
    "XP": (PL, 40, 0.35, 4, 1, "VDDA"),
    "RN": (NL, 4, 0.15, 1, 1, "VSSA"),  # load reset to VCM
    "RP": (PL, 10, 0.35, 1, 1, "VDDA"),
    "LN": (NS, 0.6, 0.15, 1, 1, "VSSA"),  # latch and small drivers
    "LP": (PS, 1.2, 0.18, 1, 1, "VDDA"),
    "B2N": (NS, 1, 0.15, 1, 1, "VSSA"),  # driver of the NMOS load-switch gates
    "B2P": (PS, 2, 0.18, 1, 1, "VDDA"),
    "B3N": (NS, 4, 0.15, 1, 1, "VSSA"),  # driver of the PMOS load-switch gates
    "B3P": (PS, 8, 0.18, 2, 1, "VDDA"),
    "Cx": 22.0,  # sampling-phase load, loadp and loadn to VSSA
})

PORTS = "VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B".split()


def units(lib, key, drain, gate, source, sizes=SIZES):
    """The units of one device of sizes[key], each with its nets."""
    kind, width, length, fingers, count, body = sizes[key]
    nets = {"d": drain, "g": gate, "s": source, "b": source if body == "source" else body}
    return [(mosfet(lib, kind, width / count, length, fingers // count), nets)] * count


def interleave(first, second):
    """A B B A A B B A ..., so that both devices share one centroid."""
    out = []
    for k, (a, b) in enumerate(zip(first, second)):
        out += [a, b] if k % 2 == 0 else [b, a]
    return out


def rows(lib, sizes=SIZES):
    """The rows from the top: input pair, top sources, p cascodes, n cascodes and sinks, switches."""
    def put(key, drain, gate, source):
        return units(lib, key, drain, gate, source, sizes)

    tail = put("M0", "tail", "VBN", "VSSA")
    half = len(tail) // 2 or 1
    pair = interleave(put("M1", "foldn", "INP", "tail"), put("M1", "foldp", "INN", "tail"))
    sources = interleave(put("M3", "foldn", "VBP", "VDDA"), put("M3", "foldp", "VBP", "VDDA"))
    casc_n = put("M5", "OUTN", "VBPC", "foldn")
    casc_p = put("M5", "OUTP", "VBPC", "foldp")
    sinks = interleave(put("M9", "sinkn", "CMFB", "VSSA"), put("M9", "sinkp", "CMFB", "VSSA"))
    lower = interleave(put("M7", "OUTN", "VBNC", "sinkn"), put("M7", "OUTP", "VBNC", "sinkp"))

    switches = []
    for side, share in (("P", "sharep"), ("N", "sharen")):
        switches += put("SN", "OUT" + side, "P1", share) + put("SN", "VCM", "P2", share)
    switches += put("SN", "common", "P1", "CMFB") + put("SN", "common", "P2", "VBN")
    for side, share in (("P", "sharep"), ("N", "sharen")):
        switches += put("SP", "OUT" + side, "P1B", share) + put("SP", "VCM", "P2B", share)

    out = [
        (with_taps(lib, tail[:half] + pair + tail[half:]), True),
        (with_taps(lib, sources), False),
        (with_taps(lib, casc_n[:1]) + with_taps(lib, casc_p) + with_taps(lib, casc_n[1:]), False),
        (with_taps(lib, sinks[:len(sinks) // 2] + lower + sinks[len(sinks) // 2:]), False),
        (with_taps(lib, switches), False),
    ]
    if "Cx" not in sizes:
        return out

    # ota1's load switches, their reset, and the NOR latch with its drivers
    load = []
    for side, node in (("P", "loadp"), ("N", "loadn")):
        load += put("XN", "OUT" + side, "p1n", node) + put("RN", "VCM", "p2n", node)
    for side, node in (("P", "loadp"), ("N", "loadn")):
        load += put("XP", "OUT" + side, "p1p", node) + put("RP", "VCM", "p2p", node)
    logic = (put("LN", "held", "P1", "VSSA") + put("LN", "held", "on", "VSSA")
             + put("LN", "on", "P2", "VSSA") + put("LN", "on", "held", "VSSA")
             + put("LN", "p1a", "on", "VSSA") + put("B2N", "p1n", "p1a", "VSSA") + put("B3N", "p1p", "p1n", "VSSA")
             + put("LN", "p2p", "P2", "VSSA") + put("LN", "p2n", "p2p", "VSSA")
             + put("LP", "l1m", "P1", "VDDA") + put("LP", "held", "on", "l1m")
             + put("LP", "l2m", "P2", "VDDA") + put("LP", "on", "held", "l2m")
             + put("LP", "p1a", "on", "VDDA") + put("B2P", "p1n", "p1a", "VDDA") + put("B3P", "p1p", "p1n", "VDDA")
             + put("LP", "p2p", "P2", "VDDA") + put("LP", "p2n", "p2p", "VDDA"))
    return out + [(with_taps(lib, load), False), (with_taps(lib, logic), False)]


def ota(lib, name="ota", sizes=SIZES):
    """Returns the OTA cell, its pins (net -> met3 box out of the top edge) and its middle x."""
    cell = lib.new_cell(name)
    wiring = Wiring(cell)

    all_rows = rows(lib, sizes)
    widest = max(sum(info[3] + 0.8 for info, _ in units) for units, _ in all_rows)
    wiring.stack(all_rows, widest / 2, 0.0)

    # capacitors in a column to the right, top plate named first; ota1 has no fixed Co
    caps = [("Cc", "CMFB", "OUTP"), ("Cc", "CMFB", "OUTN"), ("Cs", "sharep", "common"), ("Cs", "sharen", "common")]
    if "Cx" in sizes:
        caps = [("Cx", "loadp", "VSSA"), ("Cx", "loadn", "VSSA")] + caps
    else:
        caps = [("Co", "OUTP", "VSSA"), ("Co", "OUTN", "VSSA")] + caps
    x, cap_y = widest + 6.0, -2.0
    for key, top, bottom in caps:
        side = sizes[key]
        cap_y -= side + 3.0
        cell.add(gdstk.Reference(mim(lib, side)[0], (x, cap_y)))
        wiring.pin(top, MET4, x, cap_y, x + side, cap_y + side)
        wiring.pin(bottom, MET3, x - 1.5, cap_y, x - 0.7, cap_y + 0.6)

    # The middle column is left to the ground trunk that res1 brings down from the MIM array.
    edge = 1.5
    mims = (x - 3.0, x + max(sizes[key] for key, _, _ in caps) + 1.5)
    wiring.trunks(keep_out=[mims, (widest / 2 - 1.0, widest / 2 + 1.0)], reach={net: edge for net in PORTS})
    pins = {}
    for net in PORTS:
        xc, half = wiring.columns[net], wiring.widths[net] / 2
        pins[net] = (MET3, xc - half, 0.0, xc + half, edge)
    return cell, pins, widest / 2


def ota1(lib):
    """The first resonator's OTA, drawn as ota with the sizes of cells/ota1.spice."""
    return ota(lib, "ota1", SIZES1)
