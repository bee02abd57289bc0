OTA
===

The ``ota`` cell is a folded cascode with an NMOS input pair and a switched-capacitor CMFB, on
1.8 V devices. The second resonator uses it, and the first resonator uses ``ota1``, the same
amplifier with a larger pair and tail and part of its output load switched in for the sampling
phase only (see "The first resonator's OTA" below). Each cell is written as two subcircuits,
the amplifier (``ota_core``, ``ota1_core``) and the CMFB network (``ota_cmfb``, ``ota1_cmfb``),
joined at the outputs and at the CMFB line. The split lets ``benches/ota_loop.sp`` break the
common-mode loop. Sizes come from ``sizing/ota.py`` and ``sizing/ota1.py`` and the gm/ID tables
of ``sizing/gmid_tables.py``.

Ports
-----

========== =========================================================
Port       Use
========== =========================================================
VDDA       analog supply
VSSA       analog ground
INP INN    inputs (virtual grounds)
OUTP OUTN  outputs, common mode VCM
VCM        0.9 V common-mode reference
VBN        NMOS bias line (tail, CMFB reference)
VBNC       NMOS cascode line
VBPC       PMOS cascode line
VBP        PMOS bias line (top sources)
P1 P1B     CMFB share phase and complement
P2 P2B     CMFB refresh phase and complement
========== =========================================================

Design
------

A regular NMOS pair at 0.9 V input common mode leaves the tail under 0.15 V at ss, 1.7 V,
-40 C, and a PMOS pair does not fit at all. The pair is therefore ``nfet_01v8_lvt``. The PMOS
cascodes are regular ``pfet_01v8`` in n-wells of their own, tied to their sources (the fold
nodes). Without body effect a regular PMOS reaches 1.2 V at the output at slow, and its
gm/gds at 0.5 um is about twice that of the lvt device.

The bias lines set the drain voltages, not the supply. VBPC comes from a replica of the top
source held in triode under a narrow diode, so the top sources keep about 0.25 to 0.35 V at
any supply, and VBNC does the same for the sinks (``doc/bias.rst``). VBP is a cascoded diode
fed by a VBN mirror of half the tail plus the sink current, so the folding branch carries a
mirror of the reference, not the difference of two unrelated mirrors. Every mirror is drawn
from fingers of its bias unit (3.6 um NMOS, 10 um PMOS), because the kit's models bin by
finger width and the ratio of a 1.8 um unit to 11 um fingers moved by 20% between corners.

================ ============= ========================================
Device           W/L (um)      Role
================ ============= ========================================
XM0              90/0.5        tail, 25 fingers of the VBN unit (500 uA)
XM1, XM2         48/0.5 lvt    input pair
XM3, XM4         400/1         top sources, 40 fingers of the VBP unit
XM5, XM6         200/0.5       PMOS cascodes, n-well on the source
XM7, XM8         60/0.5        NMOS cascodes
XM9, XM10        54/0.5        sinks on the CMFB line, 15 VBN units
XCop, XCon       400 fF MIM    output compensation
XCcp, XCcn       100 fF MIM    CMFB sense
XCsp, XCsn       50 fF MIM     CMFB switched capacitors
================ ============= ========================================

The 400 fF output capacitors are set by the sampling phase, where the feedback factor is near
0.8 and the load is light. The second resonator adds 0.5 pF a side of its own, because there
the comparator is its only load.

The CMFB refreshes Cs between VCM and VBN in P2 and puts it across Cc in P1. The sinks match
the VBN diode of the bias cell in finger width and density, so the CMFB line rests within a few
tens of millivolts of VBN. Every NMOS in the cell, the sinks included, is off when VBN and VBNC
sit at VSSA, and every PMOS is off when VBP and VBPC sit at VDDA, so the cell draws no current
in power-down.

The first resonator's OTA
-------------------------

The first resonator settles in its integration phase, where the feedback factor is only about
0.37: the integrating K works against the dumped K, Ci1 and the virtual ground's junctions and
wiring. Its sampling phase, with a feedback factor near 0.8, is where the 60 degree margin binds.
``ota1`` separates the two. Its pair and tail are 1.5 times those of ``ota`` at the same gm/ID,
which raises the integration-phase crossover by the same factor, and a capacitor of about 1 pF a
side joins each output in the sampling phase only, so that the sampling-phase crossover stays
near where it was. ``ota1`` has no fixed output capacitors, because the switched load sets the
sampling phase and the integration phase has margin to spare.

================ ============= ==========================================================
Device           W/L (um)      Role
================ ============= ==========================================================
XM0              136.8/0.5     tail, 38 fingers of the VBN unit (760 uA)
XM1, XM2         72/0.5 lvt    input pair, gm/ID 13, 4.9 mS
XM3, XM4         500/1         top sources, 50 fingers of the VBP unit (688 uA)
XM5 to XM10      as in ota     cascodes and CMFB sinks (300 uA a branch)
XCxp, XCxn       22x22 um MIM  sampling-phase load (about 1 pF), the only compensation
XMxpn/XMxpp ...  16/0.15 lvt,  load switches, transmission gates
                 40/0.35 lvt
XMrpn/XMrpp ...  4/0.15 lvt,   load reset to VCM in P2
                 10/0.35 lvt
XMl*, XMb*, XMc* logic         NOR latch and drivers of the load switches
XCcp ... XS10    as in ota     CMFB network (``ota1_cmfb``, a copy of ``ota_cmfb``)
================ ============= ==========================================================

The load is reset to VCM in P2, so each P1 starts it from the same charge. Its switches are
driven by a NOR latch that is set by P1 and cleared by P2. The load therefore joins the output
when P1 rises and leaves it when P2 rises, not when P1 falls. At the end of P1 the feedback
capacitor that held the state leaves the output on the same edge, and the load switches'
channel charge, if released there, ends up in the stored state. With the switches on P1
directly, the state grew by 1.3 to 2.9% a step, depending on the switch size. Inside the
integration phase a charge on the output node settles out and leaves the virtual ground's
charge alone. The latch also loads P1 and P2 with one small gate each. The clock generator's
P1 and P1B drivers are sized for the CMFB switches, and 0.3 pF of switch gates on them delayed
p2 by 1.7 ns.

The top sources and sinks keep the gm/ID of their bias units (about 9.4 and 12.2), because
their current density is set by the bias cell. The larger pair alone lowers the folded
cascode's thermal noise factor, 1 + (gm of the top source and sink) / (gm of the pair), from
3.7 to 3.0 (``sizing/ota1.py``). Lowering the top sources' gm/ID further needs a VBP unit of
higher current density in the bias cell and a matching replica for VBPC.

Results
-------

The open-loop gain comes from ``ota_ac`` (gain at the centre and at +-0.3 V a side around VCM,
by a DC loop through 1 GH that holds the output and an AC drive at 10 Hz), the margins from
``ota_loop`` (both resonators as built, both phases, res1's extracted wiring on its virtual
grounds and outputs). The README's results table names the runs.

The gain misses the 60 dB aim at the swing edges when hot, and at the centre at tt and fast by
up to 2 dB. ``doc/failures.rst`` records the three attempts.

Once ``res1`` was redrawn with ``ota1``, the extracted ``res1`` settled as below (``settle`` in
``signoff run signoff/res1.toml``, CI run of commit 4c6c0ce). The 17 ns aim is missed at slow by
0.8 ns at -40 C, and the specification's 20 ns holds at every corner and temperature end.

=============================== ===================== ===================== =====================
Extracted, -40 / 27 / 85 C      tt                    slow                  fast
=============================== ===================== ===================== =====================
Settling to 0.1% (ns)           14.86 / 14.15 / 13.67 17.77 / 17.12 / 16.65 12.28 / 11.35 / 10.94
End value against the ideal (%) 0.40 / 0.38 / 0.38    0.25 / 0.31 / 0.58    0.43 / 0.31 / 0.28
=============================== ===================== ===================== =====================

Before the redraw, ``ota1`` was judged on the schematic ``res1`` with estimated wire loads. "Wired" below means 181 fF on each virtual ground and 178 fF on
each output, as ``ota_loop`` reads them from the extraction. "Fully wired" adds every network
net's extracted capacitance, lumped to ground. With ``ota`` the fully wired schematic settles in
21.16 ns at tt, against 20.9 ns on the extracted ``res1``, so it is the closer estimate of the
extracted figure. The runs are ``signoff sim`` of ``settle`` (development copies with these
loads), ``ota_loop`` and ``ota_ac`` on the committed cell.

=================================================== ============ ============ ============
Figure                                              tt           slow         fast
=================================================== ============ ============ ============
Settling, wired, -40 to 85 C (ns)                   13.26-13.76  15.61-17.74  10.04-10.86
Settling, fully wired (ns)                          15.34 (27 C) 18.60 (-40), 12.04 (85 C)
                                                                 17.52 (85 C)
End value against the ideal step, wired (%)         0.24-1.38    0.10-0.80    0.15-0.83
Integration phase, crossover (MHz) and margin (deg) 115, 84.4    112, 87.1    135, 83.4
Sampling phase, crossover (MHz) and margin (deg)    150, 75.7    144, 71.7    173, 76.3
=================================================== ============ ============ ============

The end value error is largest at tt and -40 C in both cells: the same wired schematic with
``ota`` gives 1.20% there (and 20.37 ns). It is about the same with either amplifier, so
it belongs to the network (its dump and carry terms, "Dump above one and carry of the other
path's state" in the design failures). With ``ota`` the integration phase crossed at 65.4 MHz and the sampling phase at 145 MHz with
75.2 degrees at tt, 66.8 degrees at slow. The supply current of ``ota1`` at its operating point
is 1.30 mA against 1.04 mA for ``ota`` (tt, 2.34 against 1.88 mW), which puts the macro near
4.65 mW at tt by difference with the 4.18 mW of the last whole-loop run. That is an estimate;
the whole loop was not rerun.

``ota_ac`` gives ``ota1`` 58.9 to 62.8 dB at the centre (under 60 dB in 3 of the 12 cases, all
at fast) and 46.4 to 61.2 dB at the swing edges (under 60 dB in 9 of 12), about 1 dB more than
``ota`` in each case. As for ``ota``, the edges are worst at 1.7 V and 85 C, where the headroom
of the PMOS cascode and top source runs out (46.4 dB at fast); the larger pair does not change
that.

Charge errors
-------------

The CMFB switches are the only switches in the cell. They run on P1 and P2 every period with the
same levels, so their injected charge is the same in every period. Their common-mode part moves
only the output common mode. ``ota_cmfb`` at tt shows a 3.7 mV peak-to-peak common-mode ripple
that repeats every period. Their differential part comes only from mismatch between the two
sides' switches and capacitors, and it is a fixed charge every period, which the resonator sees
as an offset at DC. Without mismatch the differential ripple in ``ota_cmfb`` is below 1 pV. No
CMFB error has a period of four samples.
