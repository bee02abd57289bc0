Comparator
==========

The ``comp`` cell holds a StrongARM comparator, an SR latch and one DAC latch for each path. The
comparator decides on STRB high, early in phase 1. The SR latch holds the result (Q high when
INP is above INN) until the next strobe. DA and DAB follow Q while LA is high and hold while it
is low, and DB and DBB do the same with LB. RST clears Q, DA and DB, and it keeps the comparator
from firing. The cell has 54 MOSFETs and no static current. Sizes come from ``sizing/comp.py``.

Ports
-----

========== ======================================================
Port       Use
========== ======================================================
VDDD VSSD  digital supply and ground
INP INN    second resonator outputs, near 0.9 V
STRB       strobe, high to decide
LA LB      DAC latch loads for paths A and B
RST        clears Q, DA and DB
Q QB       decision, held between strobes
DA DAB     path A DAC lines (eight switch gates each)
DB DBB     path B DAC lines
========== ======================================================

Design
------

The StrongARM outputs (sn, sp) drive the SR latch through two equal inverters. The first version
drove NAND gates directly, and the latch state then loaded sn and sp unequally, which gave a
5 to 9 mV offset that depended on the previous decision. The SR latch is made of NOR gates, and
RST enters the NOR on the Q side. A second transistor (XM2) in series with the strobe switch holds
the tail off during reset. Each DAC latch is a clocked inverter with a weak keeper (0.42/1) and a
reset pull-up, followed by two inverters of 2 um NMOS and 5.2 um PMOS that drive the 50 fF lines.

The logic PMOS (buffers, SR latch, DAC latches) are 0.18 um long and 1.3 times as wide as at
0.15 um, because a 0.15 um PMOS leaks about 45 nA/um at the fast corner at 85 C and the
comparator then drew 0.5 uA in power-down. The StrongARM's own PMOS stay at 0.15 um for the
decision time. STRB is low in power-down, so they sit with no voltage across them.

Results
-------

``benches/comp_dec.sp`` drives the inputs with 1 mV through 1 kohm and 0.4 pF per side and loads
Q with 5 fF and each DAC line with 50 fF.

=================================== ====== ====== ======
Figure                               tt     slow   fast
=================================== ====== ====== ======
Decision delay at 1 mV, ns           0.74   1.17   0.57
Latch and reset errors               0      0      0
Differential kickback, mV peak       0.80   0.62   1.08
Common-mode kickback, mV p-p         5.5    4.5    6.4
Idle current, uA                     0.02   0.01   0.04
=================================== ====== ====== ======

Charge errors
-------------

Kickback happens once per strobe, so it repeats every period. Its common-mode part is the same in
every period. Its differential part follows the decision that is being made, so it enters at the
quantizer input and is shaped with the quantization error, and it has no fixed component at fs/4.
The OTA is in feedback while it drives the comparator (phase 1), so it removes the kick before the
next sample is taken.
