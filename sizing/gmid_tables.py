#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V MOSFETs, simulated with the models that signoff loads."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined"

CORNERS = {
    "tt": ("tt", "nom", "nom", 27),
    "ss": ("ss", "high", "high", -40),
    "ff": ("ff", "low", "low", 85),
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
LENGTHS = {
    "nfet": (0.15, 0.3, 0.5, 1.0),
    "pfet": (0.15, 0.3, 0.5, 1.0),
    "nfet_lvt": (0.15, 0.3, 0.5, 1.0),
    "pfet_lvt": (0.35, 0.5, 1.0),
}
WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.01


def model_includes(corner):
    process, res, cap, _ = CORNERS[corner]
    rescap = "typical" if res == "nom" else res  # file names differ from the parameter sets
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        f"corners/{process}.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
    ]
    return [f".include {KIT}/{name}" for name in files]


def instance(kind, length):
    return f"x{kind}_{int(length * 1000)}"


def device_vector(kind, length, quantity):
    return f"@m.{instance(kind, length)}.m{DEVICES[kind]}[{quantity}]"


def deck(corner, rawfile):
    temp = CORNERS[corner][3]
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        "* gm/ID sweep",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *model_includes(corner),
        f".temp {temp}",
        "vgn gn 0 0",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
        "bgp gp 0 v=-v(gn)",
    ]
    saves = []
    for kind in DEVICES:
        node = "p" if kind.startswith("pfet") else "n"
        for length in LENGTHS[kind]:
            lines.append(
                f"{instance(kind, length)} d{node} g{node} 0 0 {DEVICES[kind]} w={WIDTH} l={length} "
                f"nf=1 ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"
            )
            saves += [device_vector(kind, length, q) for q in ("id", "gm", "gds", "cgg")]
    lines += [
        ".control",
        "set num_threads=1",
        "save v(gn) " + " ".join(saves),
        f"dc vgn 0 1.8 {VGS_STEP}",
        f"wrdata {rawfile} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, outdir):
    with tempfile.TemporaryDirectory() as work:
        rawfile = os.path.join(work, "sweep.txt")
        deckfile = os.path.join(work, "sweep.sp")
        with open(deckfile, "w") as handle:
            handle.write(deck(corner, rawfile))
        result = subprocess.run(["ngspice", "-b", deckfile], capture_output=True, text=True, cwd=work)
        if result.returncode != 0 or not os.path.exists(rawfile):
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            raise SystemExit(f"ngspice failed at {corner}")
        rows = [list(map(float, line.split())) for line in open(rawfile) if line.strip()]

    # wrdata gives (sweep, value) pairs for every vector
    columns = {}
    index = 0
    for kind in DEVICES:
        for length in LENGTHS[kind]:
            for quantity in ("id", "gm", "gds", "cgg"):
                columns[(kind, length, quantity)] = 2 * index + 1
                index += 1

    os.makedirs(outdir, exist_ok=True)
    written = []
    for kind in DEVICES:
        path = os.path.join(outdir, f"{kind}_{corner}.csv")
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["l_um", "vgs", "id_a", "gm_id", "id_w", "gm_gds", "ft_hz", "gm_s", "gds_s", "cgg_f"])
            for length in LENGTHS[kind]:
                for row in rows:
                    vgs = row[0]
                    drain = abs(row[columns[(kind, length, "id")]])
                    gm = abs(row[columns[(kind, length, "gm")]])
                    gds = abs(row[columns[(kind, length, "gds")]])
                    cgg = abs(row[columns[(kind, length, "cgg")]])
                    if drain < 1e-12 or gds <= 0 or cgg <= 0:
                        continue
                    writer.writerow([
                        length, f"{vgs:.3f}", f"{drain:.6e}", f"{gm / drain:.4f}", f"{drain / WIDTH:.6e}",
                        f"{gm / gds:.3f}", f"{gm / (2 * math.pi * cgg):.4e}", f"{gm:.6e}", f"{gds:.6e}",
                        f"{cgg:.6e}",
                    ])
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    for corner in args.corner:
        for path in run(corner, args.out):
            print(path)


if __name__ == "__main__":
    main()
