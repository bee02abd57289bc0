#!/usr/bin/env python3
"""StrongARM comparator and DAC-latch driver sizes."""

import gmid

C_DAC_LINE = 50e-15
T_EDGE = 0.5e-9
VDD = 1.7


def main():
    # input pair: gm/C of the first integration phase sets the decision speed
    w_in = 4.0
    point = gmid.at_density("nfet", 0.15, 100e-6 / w_in, "ss")
    print(f"XM3/XM4 nfet l=0.15 w={w_in}: at 100 uA early in the strobe, gm/id {point['gm_id']:.1f}, "
          f"ft {point['ft_hz'] / 1e9:.1f} GHz at ss")

    # DAC line drivers: eight transmission-gate gates and wire in T_EDGE at ss
    current = C_DAC_LINE * VDD / T_EDGE
    n = gmid.at_gmid("nfet", 0.15, 3, "ss")
    p = gmid.at_gmid("pfet", 0.15, 3, "ss")
    print(f"DAC line needs {current * 1e6:.0f} uA average: nfet w >= {current / n['id_w']:.2f}, "
          f"pfet w >= {current / p['id_w']:.2f} (cell: 2 and 4)")


if __name__ == "__main__":
    main()
