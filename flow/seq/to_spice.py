"""Write the mapped seq (Yosys JSON) as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import re
from pathlib import Path

PORTS = ["VDDD", "VSSD", "CLK", "PD", "RST_INT", "DVALID", "S0", "S1", "S2", "S3", "S4", "S5"]
SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}


def kit_ports(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the mapped module")
    parser.add_argument("kit", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="seq")
    args = parser.parse_args()

    module = json.loads(Path(args.netlist).read_text())["modules"][args.top]
    ports = kit_ports(args.kit)

    # Net names
    # A bit that belongs to a port keeps the port's name; every other bit gets a plain number.
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise SystemExit(f"port {name} is a bus; seq has single-bit ports only")
        bit = port["bits"][0]
        if bit in names:
            raise SystemExit(f"ports {names[bit]} and {name} share one net")
        names[bit] = name
    missing = [name for name in PORTS[2:] if name not in module["ports"]]
    if missing:
        raise SystemExit(f"the mapped module lacks ports {missing}")

    def net(bit):
        if bit in ("0", "1", "x", "z"):
            raise SystemExit(f"a constant {bit} reached a cell pin; run hilomap")
        return names.setdefault(bit, f"n{bit}")

    lines = [f"* seq mapped onto sky130_fd_sc_hd by Yosys, written by {Path(__file__).name}",
             "", ".subckt seq " + " ".join(PORTS)]
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{name} is a {kind}, which the kit's SPICE lacks")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                nodes.append(f"open{number}_{pin}")
        lines.append(f"X{number} " + " ".join(nodes) + f" {kind}")
    lines += [".ends seq", ""]
    Path(args.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
