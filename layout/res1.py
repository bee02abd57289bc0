#!/usr/bin/env python3
"""Layout of res1: the OTA, the pseudo-2-path switches of p2p1 and its MIM array."""

import os
import re
import subprocess
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import GAP, MET3, MET4, TRUNK, Wiring, label, mosfet, p_type, rect, snap, via, with_taps  # noqa: E402
from mim_array import mim_array  # noqa: E402
from ota import ota1  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "res1.gds")
PNG = os.path.join(ROOT, "doc", "res1_layout.png")

PORTS = ("VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B P1E P1EB "
         "SA SAB SB SBB TA TAB TB TBB GA GAB GB GBB DPA DPAB DPB DPBB "
         "I0E I0EB I1E I1EB I2E I2EB I0 I0B I1 I1B I2 I2B U0 U0B U1 U1B U2 U2B RS "
         "DA DAB DB DBB").split()

NL, PL, NS, PS = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"
FINGER = 10.0  # target finger width

# Path A's and path B's plates and dump nodes, which every channel keeps apart with a VSSA track
PATHS = (r"^a[pn]_", r"^b[pn]_")


def fingers(width):
    """The finger count nearest to width / FINGER that keeps each finger on the 5 nm grid."""
    counts = sorted(range(1, int(width) + 2), key=lambda n: abs(n - width / FINGER))
    return next(n for n in counts if abs(width / n * 200 - round(width / n * 200)) < 1e-6)


def device(lib, kind, width, length, drain, gate, source):
    count = fingers(width)

    # An even finger count gives the source the outer columns and one column more, so a
    # virtual ground goes on the drain columns to keep its junction small.
    if source.startswith("VG") and count % 2 == 0:
        drain, source = source, drain
    return mosfet(lib, kind, width, length, count), {"d": drain, "g": gate, "s": source}


def side_nets(side):
    """Net names of one side of the network: 'p' or 'n'."""
    other = "n" if side == "p" else "p"
    return dict(vin="VIN" + side.upper(), vg="VG" + side.upper(), vg_other="VG" + other.upper(),
                vout="VOUT" + side.upper(), x="x" + side)


def switch_rows(lib, side):
    """The three rows of one side, each listed from the outer edge to the middle."""
    n = side_nets(side)
    top, middle, bottom = [], [], []
    for path in "ab":
        ab = path.upper()
        plate_t, plate_b = f"{path}{side}_t", f"{path}{side}_b"
        bit = {"p": f"D{ab}B", "n": f"D{ab}"}[side]

        top += [device(lib, PL, 100, 0.35, plate_b, f"S{ab}B", n["vin"]),
                device(lib, PL, 50, 0.35, plate_t, f"T{ab}B", n["x"]),
                device(lib, PS, 40, 0.15, plate_b, f"DP{ab}B", f"{path}{side}_rp"),
                device(lib, PS, 40, 0.15, f"{path}{side}_rp", bit, "VREFP")]
        middle += [device(lib, NL, 40, 0.15, plate_b, f"S{ab}", n["vin"]),
                   device(lib, NL, 20, 0.15, plate_t, f"T{ab}", n["x"]),
                   device(lib, NS, 10, 0.15, plate_b, f"DP{ab}", f"{path}{side}_rn"),
                   device(lib, NS, 10, 0.15, f"{path}{side}_rn", bit, "VREFN"),
                   device(lib, NL, 1, 0.15, plate_t, "RS", "VCM"),
                   device(lib, NL, 1, 0.15, plate_b, "RS", "VCM")]
        bottom += [device(lib, NL, 10, 0.15, plate_t, f"G{ab}", n["vg"]),
                   device(lib, PL, 25, 0.35, plate_t, f"G{ab}B", n["vg"])]

    top.append(device(lib, PL, 50, 0.35, n["x"], "P1EB", "VCM"))
    middle.append(device(lib, NL, 20, 0.15, n["x"], "P1E", "VCM"))
    for k in range(3):
        plate_g, plate_o = f"k{k}{side}_g", f"k{k}{side}_o"
        top.append(device(lib, PL, 40, 0.35, plate_o, f"I{k}B", n["vout"]))
        middle.append(device(lib, NL, 16, 0.15, plate_o, f"I{k}", n["vout"]))

        # common-mode reset of Kk
        previous = f"I{(k + 2) % 3}"
        for plate in ("o", "g"):
            midpoint = f"z{k}{side}{plate}"
            middle += [device(lib, NL, 4, 0.15, f"k{k}{side}_{plate}", previous, midpoint),
                       device(lib, NL, 4, 0.15, midpoint, "P1E", "VCM")]
        bottom += [device(lib, NL, 40, 0.15, plate_g, f"I{k}E", n["vg"]),
                   device(lib, PL, 100, 0.35, plate_g, f"I{k}EB", n["vg"]),
                   device(lib, NL, 20, 0.15, plate_g, f"U{k}", n["vg_other"]),
                   device(lib, PL, 50, 0.35, plate_g, f"U{k}B", n["vg_other"])]
    bottom.append(device(lib, NL, 2, 0.15, n["vg"], "RS", "VCM"))
    return top, middle, bottom


def network(lib):
    """Both sides of p2p1 in three rows, P on the left and N mirrored on the right.

    The bottom row holds every switch on a virtual ground, flipped so that its source/drain
    channel faces the OTA below and no clock track lies between them. The common-mode reset
    pairs hang on the K plates alone, so they go in the middle row, clear of the virtual-ground
    tracks.
    """
    p_rows, n_rows = switch_rows(lib, "p"), switch_rows(lib, "n")
    centre = [[device(lib, PL, 25, 0.35, f"k{k}p_o", f"U{k}B", f"k{k}n_o") for k in range(3)],
              [device(lib, NL, 10, 0.15, f"k{k}p_o", f"U{k}", f"k{k}n_o") for k in range(3)],
              []]
    rows = []
    for p_units, middle, n_units in zip(p_rows, centre, n_rows):
        p_units = sorted(p_units, key=lambda u: not p_type(u[0][0]))
        n_units = sorted(n_units, key=lambda u: not p_type(u[0][0]))
        rows.append(with_taps(lib, p_units, gap=GAP) + with_taps(lib, middle, gap=GAP)
                    + with_taps(lib, list(reversed(n_units)), gap=GAP))
    return rows


def shield_strips(top, shields, y_end):
    """met3 strips on VSSA from the array's shield pins down to y_end, between the trunks of
    path A's and path B's plates."""
    for x0, y0, x1, _ in shields:
        xc = (x0 + x1) / 2
        rect(top, MET4, x0, y0 - 2.0, x1, y0)
        via(top, MET3, MET4, xc - TRUNK / 2, y0 - 2.0, xc + TRUNK / 2, y0 - 1.2)
        rect(top, MET3, xc - TRUNK / 2, y_end, xc + TRUNK / 2, y0 - 1.2)


def build():
    lib = gdstk.Library()
    top = lib.new_cell("res1")
    wiring = Wiring(top, shielded=PATHS)

    # MIM array on top, its pins on its lower edge at y = 0
    array, pins, shields = mim_array(lib)
    (ax0, ay0), (ax1, ay1) = array.bounding_box()
    low = min(shape[3] for shapes in pins.values() for shape in shapes)
    top.add(gdstk.Reference(array, (-ax0, -low)))
    for net, shapes in pins.items():
        for layer, datatype, x0, y0, x1, y1 in shapes:
            wiring.pin(net, (layer, datatype), x0 - ax0, y0 - low, x1 - ax0, y1 - low, below=True)
    shields = [(x0 - ax0, y0 - low, x1 - ax0, y1 - low) for _, _, x0, y0, x1, y1 in shields]
    centre = (ax1 - ax0) / 2

    # switch rows, the last one flipped
    rows = network(lib)
    y = wiring.stack([(units, index == len(rows) - 1) for index, units in enumerate(rows)], centre, -3.0)

    # OTA under the switches, its inputs facing the virtual-ground row
    amplifier, ota_pins, middle = ota1(lib)
    origin = (snap(centre - middle), snap(y - 3.0))
    top.add(gdstk.Reference(amplifier, origin))
    names = {"INP": "VGN", "INN": "VGP", "OUTP": "VOUTP", "OUTN": "VOUTN"}
    for net, (layer, x0, y0, x1, y1) in ota_pins.items():
        wiring.pin(names.get(net, net), layer, x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])

    wiring.trunks(fixed={net: (shapes[0][1] + shapes[0][3]) / 2 for net, shapes in wiring.pins.items()},
                  keep_out=[((x0 + x1) / 2 - TRUNK / 2, (x0 + x1) / 2 + TRUNK / 2) for x0, _, x1, _ in shields])
    plates = [net for net in wiring.spans if any(re.match(pattern, net) for pattern in PATHS)]
    shield_strips(top, shields, min(wiring.spans[net][0] for net in plates))
    for net in PORTS:
        label(top, MET3, net, wiring.columns[net], wiring.spans[net][1] - 0.2)
    return lib, top


# KLayout's Python (PYTHON_EXE) draws the picture, because gdstk has no renderer.
PICTURE = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(sys.argv[2], 900, 900)
"""


def main():
    lib, top = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    lib.write_gds(GDS)
    if "--picture" in sys.argv[1:]:
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", PICTURE, GDS, PNG], check=True)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"res1: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {GDS}")


if __name__ == "__main__":
    main()
