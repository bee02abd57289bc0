#!/usr/bin/env python3
"""Sizes of ota1, the first resonator's OTA, from the gm/ID tables (typical corner)."""

import math

import gmid

# ota as drawn
I_TAIL_OTA = 500e-6
I_BRANCH = 300e-6
I_UNIT_N = 20e-6
W_UNIT_N = 3.6
I_UNIT_P = 550e-6 / 40
W_UNIT_P = 10.0

# integration-phase bandwidth against ota's
SCALE = 1.5
GM_ID_PAIR = 13


def main():
    # tail and pair
    tail_fingers = math.ceil(SCALE * I_TAIL_OTA / I_UNIT_N)
    i_tail = tail_fingers * I_UNIT_N
    w_pair = gmid.width("nfet_lvt", 0.5, GM_ID_PAIR, i_tail / 2)
    gm_pair = GM_ID_PAIR * i_tail / 2
    print(f"tail   {tail_fingers} x {W_UNIT_N} um VBN units, {i_tail * 1e6:.0f} uA")
    print(f"pair   nfet_lvt l=0.5 w={w_pair:.1f} um at gm/ID {GM_ID_PAIR}, gm {gm_pair * 1e3:.2f} mS")

    # top sources carry half the tail and the cascode branch
    top_fingers = math.ceil((i_tail / 2 + I_BRANCH) / I_UNIT_P)
    i_top = top_fingers * I_UNIT_P
    top = gmid.at_density("pfet", 1.0, I_UNIT_P / W_UNIT_P)
    gm_top = top["gm_id"] * i_top
    print(f"top    {top_fingers} x {W_UNIT_P} um VBP units, {i_top * 1e6:.0f} uA at gm/ID {top['gm_id']:.1f}, "
          f"branch {(i_top - i_tail / 2) * 1e6:.0f} uA")

    # sinks stay at the VBN unit's density, so their gm/ID is the bias diode's
    sink = gmid.at_density("nfet", 0.5, I_UNIT_N / W_UNIT_N)
    gm_sink = sink["gm_id"] * I_BRANCH
    print(f"sinks  15 x {W_UNIT_N} um VBN units, {I_BRANCH * 1e6:.0f} uA at gm/ID {sink['gm_id']:.1f}")

    # thermal noise factor of the folded cascode, referred to the pair
    factor = 1 + (gm_top + gm_sink) / gm_pair
    factor_ota = 1 + (top["gm_id"] * 550e-6 + gm_sink) / (GM_ID_PAIR * I_TAIL_OTA / 2)
    print(f"noise factor {factor:.2f} (ota {factor_ota:.2f})")
    print(f"supply current {2 * i_top * 1e3:.2f} mA (ota {2 * 550e-6 * 1e3:.2f} mA)")


if __name__ == "__main__":
    main()
