OTA
===

The ``ota`` cell is a folded cascode with an NMOS input pair and a switched-capacitor CMFB, on
1.8 V devices. Both resonators use the same cell. It is written as two subcircuits, ``ota_core``
(the amplifier) and ``ota_cmfb`` (the CMFB network), joined at the outputs and at the CMFB line.
The split lets ``benches/ota_loop.sp`` break the common-mode loop. Sizes come from
``sizing/ota.py`` and the gm/ID tables of ``sizing/gmid_tables.py``.

Ports
-----

======== =========================================================
Port     Use
======== =========================================================
VDDA     analog supply
VSSA     analog ground
INP INN  inputs (virtual grounds)
OUTP OUTN outputs, common mode VCM
VCM      0.9 V common-mode reference
VBN      NMOS bias line (tail, CMFB reference)
VBNC     NMOS cascode line
VBPC     PMOS cascode line
VBP      PMOS bias line (top sources)
P1 P1B   CMFB share phase and complement
P2 P2B   CMFB refresh phase and complement
======== =========================================================

Design
------

A regular NMOS pair at 0.9 V input common mode leaves the tail under 0.15 V at ss, 1.7 V,
-40 C, and a PMOS pair does not fit at all. The pair is therefore ``nfet_01v8_lvt``. The PMOS
cascodes are ``pfet_01v8_lvt`` too, because a regular PMOS needs its gate below ground to reach
1.2 V at the output at the slow corner. The lvt PMOS has an intrinsic gain near 25, and this
limits A0.

================ ============= ========================================
Device           W/L (um)      Role
================ ============= ========================================
XM0              45/0.5        tail, 25 x the VBN unit (500 uA)
XM1, XM2         48/0.5 lvt    input pair
XM3, XM4         270/1         top sources, 27 x the VBP unit
XM5, XM6         210/0.5 lvt   PMOS cascodes
XM7, XM8         34/0.5        NMOS cascodes
XM9, XM10        27/0.5        sinks on the CMFB line
XCop, XCon       150 fF MIM    output compensation
XCcp, XCcn       100 fF MIM    CMFB sense
XCsp, XCsn       50 fF MIM     CMFB switched capacitors
================ ============= ========================================

The 150 fF output capacitors keep 60 degrees of phase margin in the second resonator's
sampling phase, where the comparator is the only load and the feedback factor is near 0.8.

The CMFB refreshes Cs between VCM and VBN in P2 and puts it across Cc in P1. The sinks match
the VBN diode of the bias cell in length and density, so the CMFB line rests within a few tens
of millivolts of VBN. Every NMOS in the cell, the sinks included, is off when VBN and VBNC sit at
VSSA, and every PMOS is off when VBP and VBPC sit at VDDA, so the cell draws no current in
power-down.

Results
-------

Figures are from the schematic with estimated wire loads.

=========================================== ======= ======= =======
Figure (bench)                               tt      slow    fast
=========================================== ======= ======= =======
A0 at VCM, dB (``ota_ac``)                   58.6    59.8    56.0
A0 worst over +-0.3 V per side, dB           54.5    58.1    46.0
0.1 % settling of 0.51 V per side, ns        15.6    18.6    12.7
Supply of one OTA, mA (``ota_ac``)           0.97    0.70    1.31
Smallest differential PM, deg (``ota_loop``) 67.7    68.6    64.3
Smallest common-mode PM, deg (``ota_loop``)  74.9    77.4    75.6
Output CM error, mV (``ota_cmfb``)           -20     -30     -5
CM settling from 100 mV, ns (``ota_cmfb``)   824     824     824
=========================================== ======= ======= =======

The supply per OTA is half of ``ota_ac.supply_ma`` less the bias cell (about 80 uA at tt).
The settling figure comes from an equivalent capacitor network (2 pF feedback, 3 pF at the
virtual ground, 0.6 pF load), not from the resonator's switches.

A0 misses the 60 dB target by 1.5 dB at tt and by 4 dB at fast, and drops further at the swing
edges, where the cascodes come within 20 mV of their saturation voltage. A longer lvt cascode
(0.75 um) gave 59 dB at tt but cost 7 degrees of phase margin, which left the fast corner at
57 degrees, so it was not kept.

Charge errors
-------------

The CMFB switches are the only switches in the cell. They run on P1 and P2 every period with the
same levels, so their injected charge is the same in every period. Their common-mode part moves
only the output common mode. ``ota_cmfb`` at tt shows a 3.7 mV peak-to-peak common-mode ripple
that repeats every period. Their differential part comes only from mismatch between the two
sides' switches and capacitors, and it is a fixed charge every period, which the resonator sees
as an offset at DC. Without mismatch the differential ripple in ``ota_cmfb`` is below 1 pV. No
CMFB error has a period of four samples.
