#!/usr/bin/env python3
"""Beta-multiplier bias sizes from the gm/ID tables."""

import gmid

I_UNIT = 20e-6
K = 4
SHEET = 325.0
WIDTH_RES = 1.41


def main():
    # the diodes are the OTA's mirror units, so the lines need no translation
    n = gmid.at_gmid("nfet", 0.5, 9, "tt")
    p = gmid.at_gmid("pfet", 1.0, 8, "tt")
    w_n = I_UNIT / n["id_w"]
    w_p = I_UNIT / p["id_w"]
    print(f"XN1 nfet l=0.5 w={w_n:.2f}  VBN diode, gm/id 9, vgs {n['vgs']:.3f}")
    print(f"XN2 nfet l=0.5 w={K * w_n:.2f}  K = {K}")
    print(f"XP1/XP2/XP3 pfet l=1 w={w_p:.2f}  VBP diode and mirrors, gm/id 8, vgs {p['vgs']:.3f}")

    # XN2 runs at a quarter of the density; its VGS difference sits across the resistor
    quarter = gmid.at_density("nfet", 0.5, n["id_w"] / K, "tt")
    drop = n["vgs"] - quarter["vgs"]
    resistance = drop / I_UNIT
    length = resistance / SHEET * WIDTH_RES
    print(f"XR1 res_high_po w={WIDTH_RES} l={length:.1f}  {drop * 1e3:.0f} mV / {I_UNIT * 1e6:.0f} uA "
          f"= {resistance / 1e3:.2f} kohm before the body effect of XN2 (cell: l=23 from simulation)")

    # cascode lines from narrow diodes
    vbnc_target = 0.25 + gmid.at_gmid("nfet", 0.5, 10, "tt")["vgs"] + 0.05
    print(f"VBNC target {vbnc_target:.2f} V: 0.25 V on the sinks, NMOS cascode vgs plus 50 mV body effect")
    for length in (1.0,):
        rows = gmid.curve("nfet", length, "tt")
        near = min(rows, key=lambda row: abs(row["vgs"] - vbnc_target))
        print(f"  nfet l={length}: w = {I_UNIT / near['id_w']:.2f} at vgs {near['vgs']:.2f} (cell: w=0.42 l=0.8)")
    vbpc_target = 1.8 - 0.35 - gmid.at_gmid("pfet_lvt", 0.5, 10, "tt")["vgs"] - 0.07
    vsg = 1.8 - vbpc_target
    rows = gmid.curve("pfet_lvt", 0.5, "tt")
    near = min(rows, key=lambda row: abs(row["vgs"] - vsg))
    print(f"VBPC target {vbpc_target:.2f} V: 0.35 V on the top sources; pfet_lvt l=0.5 w = "
          f"{I_UNIT / near['id_w']:.2f} at vsg {near['vgs']:.2f} (cell: w=0.8)")
    print(f"total: four branches of {I_UNIT * 1e6:.0f} uA and the start-up leak under 1 uA")


if __name__ == "__main__":
    main()
