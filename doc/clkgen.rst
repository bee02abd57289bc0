Clock generator
===============

``clkgen`` turns CLK and the sequencer's schedule into every switch phase of both resonators,
the comparator's strobe and the DAC latch loads. It is transistors only (318 MOSFETs), written
as a page of small gates: a non-overlap core, the schedule decode, two ranks of latches and one
gate and driver pair for each phase.

Phases
------

p1 is CLK high and p2 is CLK low, each less a dead time. Period n begins with the rising edge.
The bus follows S5 in the port list in this order.

========== ==================================================== ===================================
Phase      High during                                          Drives
========== ==================================================== ===================================
P1 P1B     p1                                                   OTA CMFB switches, latch clocks
P2 P2B     p2                                                   OTA CMFB switches, latch clocks
STRB       p1e, except the first p1 after reset                 comparator
LA         p2 of even n (the same timing as DPB)                DAC latch A
LB         p2 of odd n (the same timing as DPA)                 DAC latch B
P1E P1EB   p1e: p1 started and ended about 0.5 ns earlier       common sampling gates
SA SAB     TA, two stages later                                 path A input gates
SB SBB     TB, two stages later                                 path B input gates
TA TAB     p1e of even n, ending one stage after p1e            path A top plates to the sampling node
TB TBB     p1e of odd n, ending one stage after p1e             path B top plates to the sampling node
GA GAB     DPA, ending two stages earlier                       path A top plates to the virtual ground
GB GBB     DPB, ending two stages earlier                       path B top plates to the virtual ground
DPA DPAB   p2 of odd n                                          path A bottom-plate dump and DAC gates
DPB DPBB   p2 of even n                                         path B bottom-plate dump and DAC gates
IkE IkEB   Ik, ending four stages earlier                       Kk integrate gates on the virtual ground
Ik IkB     p2 of n = k (mod 3) through p1 of n + 1              Kk integrate gates on the output
Uk UkB     p2 of n = k + 2 (mod 3)                              Kk dump gates
RS         p2 while in reset                                    reset gates
========== ==================================================== ===================================

In reset the p2 phases are replaced by RS with I0, I1, I2 (and their early lines) and U1 high,
and the dumps and latch loads are off (see the reset state in the network notes). The p1 phases
in reset are those of n = 0.

Design
------

The cell file holds five gates besides ``clkgen``: an inverter, two- and three-input NAND, two-
and three-input NOR and a latch. The logic gates take their widths (and the inverter its lengths)
as parameters. Every PMOS is 0.18 um long (see power-down below). The latch is a pass gate with a
weak 4 um keeper, so the pass gate overdrives the keeper at ss. ``clkgen`` itself is a list of
gate instances, grouped by the phases of the table above, and its node names say what they hold
(``mod0_p2`` is "n mod 3 = 0", held through p2).

The non-overlap core is a pair of cross-coupled NOR gates. Each waits for the other side's
phase lines through three long-channel inverters, so the dead time is seen after the drivers.
The chain that holds p2 back is the longer one (1.15 um middle stage against 0.35 um),
because the last p1 lines (IkB) switch four stages after P1B, where the chain starts, while the
last p2 lines switch one stage after P2B.

The schedule changes after the rising CLK edge: 0.15 ns after it in the ``clkgen`` testbench,
and about 1.5 ns after it in the loop deck, where the sequencer's bridges and co-simulation add
their delays. A first rank of latches passes the decoded state (parity, n mod 3 and RST) in p1
and holds it through p2, so the p2 gates never see it change. A second rank takes the first
rank's output in p2 and holds it through the next p1, where it stands for the period after it.
The p1 gates use only this second rank. In reset the second rank's parity is forced to even, so
the first p1 after RST falls is that of n = 0. Ik combines both ranks: it rises when the second
rank opens in p2 of n = k and falls with p1 of n + 1, so Kk stays in the loop across the gap
between p2 and p1 and leaves it before K(k+1) arrives. Each rank takes the driven output of the
rank before it, never a node held only by a keeper.

Switching order
---------------

The networks need a fixed order at the end of each phase. Every step is one gate driving the
next, so the order holds at every corner. At the end of p1:

1. P1E falls first. The common sampling gate opens and sets the sampling instant for both paths,
   here and in the next stage.
2. IkE falls two stages later (its chain starts at ``p1e_n``, the predriver of P1E) and IkEB
   rises one stage after that. The virtual-ground side of Kk is now open.
3. TA (or TB) falls two stages after P1E (through P1EB), and TAB (or TBB) rises one stage
   after that. The top plates now float, holding the sampled charge.
4. SA (or SB) falls one stage after TAB, and SAB one stage later. The input gates' own charge
   goes to the bottom plates and the input source only, never onto a top plate.
5. P1 falls one stage after P1EB, and Ik four stages after P1, IkB one stage later. The output
   side of Kk starts to open only after its virtual-ground side is off, so its channel charge,
   which follows the output level, stays on the output and never passes through Kk onto the
   virtual ground.

At the end of p2, GAB (or GBB) rises one stage after ``p2_core`` falls, and GA (or GB) falls
with P2. The dumped top plates leave the virtual ground two stages before DPA (or DPB) opens the
bottom-plate dump and DAC gates, as in bottom-plate sampling. Before this generator the
virtual-ground gates took the same lines as the output and bottom-plate gates (Ik and DPA), so
for low outputs the output side opened first. The coefficient fit showed it as a dump share of
1.013 and a carry of -1.7% in ``res1`` at slow (1.022 and -2.5% in ``res2``).

The early lines close only after the late ones could: GAB needs P2 high, GA follows P2's own
predriver, and IkE rises with Ik when the second rank opens in p2. The p2 lines therefore still
rise only after the last p1 line (IkB) has fallen, and fall before the first p1 line rises.
These two dead times keep the dump and integrate phases from overlapping the sampling phases.

At the start of p1 no order is needed beyond the dead time. P1E still rises first and SA and SAB
last, because they come from the same chain. Ik takes P1 itself and not P1B, because P1 is
high before the first rank can change, so Ik never dips there.

Simulation cost
---------------

The figures of this section were taken on the generator before the early virtual-ground lines
(228 MOSFETs). With the present generator (318 MOSFETs) the whole loop holds 728 MOSFETs, and at
ngspice's trtol of 1 it did not end within 88 CPU minutes a corner in a loaded CI run. The deck
now sets trtol back to 7, where it takes 201 to 209 timepoints a period, 106 to 125 of them in the
4 ns after each clock edge, and about 60 CPU minutes a corner with ten other simulations beside
it (``signoff sim`` of the loop bench at the three corners, commit 4c6c0ce's circuit).

The loop deck spends almost all its timepoints in the 4 ns after each clock edge, and they
come from this block's edges. Two things make them expensive:

- The sequencer enters the deck as XSPICE models (bridges and ``d_cosim``), and ngspice then
  runs the whole deck with trtol = 1 instead of its default of 7. The log says so ("Reducing
  trtol to 1 for xspice 'A' devices"). The ``clkgen`` testbench, run without its maximum step,
  takes 170 timepoints a period, and 352 once the sequencer model is added with its outputs
  left open.
- The phase lines switch one after another over about 2.7 ns at each edge. With the sequencer
  model but without the resonators, ``clkgen`` alone takes as many timepoints as the whole deck,
  so the switched-capacitor networks add almost nothing of their own.

We therefore kept the lines that belong together in one short burst at each edge and made no
edge faster than the switches need:

- SA and SB are driven from TAB and TBB instead of a NAND of P1 and the path select. This fixes
  the sampling order by construction and removes two gates (eight MOSFETs).
- P1 comes from a normal-strength inverter instead of a 0.5 um one, which made a 0.58 ns edge
  at the start of every p1.
- The dead-time chains give about 0.6 ns at tt instead of 0.73 and 0.88 ns.
- Every line driver is 0.6 times its former width, and the LA, LB and STRB pull-downs are
  weaker still. The 20 to 80 % edges at tt are now 0.07 to 0.38 ns. Most were 0.05 to 0.25 ns
  before.
  Narrower drivers (0.4 times) gave no fewer timepoints, because the bursts grew longer.

Timepoints of the loop deck at tt, accepted points in each nanosecond after the rising CLK
source edge, averaged over 20 periods from 10 us (``benches/edge_points.py``). The phase lines are
listed where they cross half supply in the ``clkgen`` testbench (+ rising, - falling). Every
other nanosecond of the period holds one point. The clock source adds breakpoints at 0, 0.2, 25
and 25.2 ns, and the sequencer's output bridges one more at about 1.5 ns.

===== ======= ======================================== ======= ========================================
ns    Before  Lines before                             After   Lines after
===== ======= ======================================== ======= ========================================
0-1   53.9    p2- p2b+ la- lb- dpa- dpb- u1- u2-       47.9    p2- p2b+ la- lb- dpa- dpb- u1- u2-
              dpab+ dpbb+ u1b+ u2b+                            dpab+ dpbb+ u1b+ u2b+
1-2   38.8    strb+ p1e+ p1eb-                         43.6    strb+ p1e+ p1eb- p1+ ta+
2-3   39.5    p1+ p1b- ta+ tb+ tab- tbb- sa+ sb+       32.5    tb+ p1b- tab- tbb- sa+ sb+ sab- sbb-
              sab- sbb-
3-4   14.5                                             9.0
4-5   3.6                                              2.8
25-26 49.6    strb- p1e- p1eb+ p1- ta- tb-             43.5    strb- p1e- p1eb+ p1- ta- tb-
26-27 38.6    p1b+ tab+ tbb+ sa- sb- sab+ sbb+         33.2    p1b+ tab+ tbb+ sa- sb- sab+ sbb+
              i0- i1- i0b+ i1b+                                i0- i1- i0b+ i1b+
27-28 49.7    p2+ p2b- la+ lb+ dpa+ dpb+ dpab- dpbb-   39.5    p2+ p2b- la+ lb+ dpa+ dpb+ dpab- dpbb-
              u0+ u2+ u0b- u2b- i1+ i2+ i2b-                   u0+ u2+ u0b- u2b- i2+
28-29 16.7    i1b-                                     27.6    i1+ i1b- i2b-
29-30 3.0                                              6.2
===== ======= ======================================== ======= ========================================

Over the whole run this is 352 accepted timepoints a period before and 326 after (ngspice
counts 467 and 434, rejected steps included). The deck's MOSFETs went from 566 to 564, of which
eight fewer are in this block. The Ik lines now rise last, because their edges are slower and
they wait for the second rank of latches, so the fourth nanosecond after the falling edge got
busier. The trtol that the XSPICE models force remains the larger cost: the first 3 us of the
loop deck with the sequencer model and ``set xtrtol=7`` took 12,318 timepoints and 150 s,
against 27,834 and 357 s as the deck runs now. The whole tt run with it took 187 instead of 427
timepoints a period and gave the same tone within 0.003 dB, but 8.5 dB of noise below the tone
against 12.7 dB, because the record is chaotic. The deck keeps ngspice's own trtol so that its
figures stay those of the tighter tolerance.

Power-down
----------

In power-down the clock stops at either level and the generator only leaks, mostly through
PMOS that are off with the full supply across them. A 0.15 um PMOS leaks about 45 nA/um at the
fast corner at 85 C, which made the generator the largest load in power-down (5.5 uA of the
macro's 6.6 uA). Every logic PMOS is therefore 0.18 um long and 1.3 times as wide as it would be
at 0.15 um, which keeps the drive. The delay chains and the keepers are long already, and the
NMOS leak little at any length.

With the generator's supply measured on its own in the power-down testbench at the fast
corner, it drew 0.052 uA with the clock stopped low and 0.045 uA with it stopped high, against
5.27 and 5.49 uA with 0.15 um PMOS. These figures were taken with the wider line drivers of the
first cut. With the present gates and early lines, ``signoff sim build/dev/ext.toml pd --corner
fast`` (``signoff/tatra.toml`` with one bench and one row added) gives 0.133 uA for the whole
macro, of which 0.081 uA on the digital supply that the generator shares with the sequencer and
the comparator.

Measurements
------------

``clkgen`` drives both resonators with the schedule moving 0.15 ns after each rising CLK edge,
inside the shortest gap. The dead times are taken at half supply between the last p1 line to
turn off and the first p2 line to turn on, and the other way round, in period 4 after reset,
early lines included.

The virtual-ground lead (``vg_lead_ns``) is the later of the two lines of a virtual-ground gate
(IkE and IkEB, or GA and GAB) against the earlier of the two lines of the gate that must open
after it (Ik and IkB, or DPA and DPAB), at half supply. It is the worst of K0, K1 and K2 leaving
the loop in periods 4 to 6 and of both path dumps. ``vg_lead_edges_ns`` is a stricter form,
printed without a row: the virtual-ground lines at 20% and 80% of the supply (gate fully off)
against the other lines at 80% and 20% (gate starting to let go).

The held charges are the charge that reaches a held node through the channels of its off
switches, integrated from the end of its sampling to just before its dump, P side minus N side:
the top plates of path A and the virtual-ground plates of K0, across the schedule change at the
start of period 5. The probes sit in ``res2``, which every configuration simulates as a
schematic, so they keep their device names. On a 100 fF capacitor discharged from 0.9 to 0.47 V
through a 4 um switch the same integral gave 44.8 fC against 42.6 fC from the capacitor's
voltage, the difference being the switch's own junction and channel charge. The former figure,
the voltage across the held capacitor, read 4.8 fC at tt on the extracted ``res1`` because the
capacitor's floating bottom plate follows path B's bottom plates through the wiring, while the
charge on the top-plate node, which the dump delivers, does not move.

``signoff sim build/dev/sch.toml clkgen`` at each corner, where ``build/dev/sch.toml`` is
``signoff/tatra.toml`` with ``res1`` from its schematic (no extracted wiring):

====== ============ ============ =========== =============== ============ ============ ============
Corner Dead p1-p2   Dead p2-p1   VG lead     VG lead, edges  p1e to TA    TA to SA     Held on Ci2
====== ============ ============ =========== =============== ============ ============ ============
fast   0.70 ns      0.46 ns      0.29 ns     0.18 ns         0.55 ns      0.46 ns      < 0.001 fC
tt     0.92 ns      0.64 ns      0.34 ns     0.22 ns         0.61 ns      0.51 ns      < 0.001 fC
slow   1.31 ns      0.90 ns      0.41 ns     0.29 ns         0.69 ns      0.58 ns      < 0.001 fC
====== ============ ============ =========== =============== ============ ============ ============

The lead of the integrate lines alone is 0.47, 0.58 and 0.69 ns (fast, tt, slow), so the
top-plate lines set the row. The held charge on K0 is below 0.001 fC at every corner as well.

The same bench on the extracted ``res1`` (``signoff sim`` of the ``clkgen`` bench, before
``res1`` was redrawn for the new gate nets) and at the crossed corner ff, 1.7 V, -40 C
(``signoff sim crossings/crossings.toml clkgen --corner ff_1v7_cold``):

=========== ============ ============ =========== =============== ============
Corner      Dead p1-p2   Dead p2-p1   VG lead     VG lead, edges  Held on Ci2
=========== ============ ============ =========== =============== ============
fast        0.71 ns      0.54 ns      0.32 ns     0.17 ns         < 0.001 fC
tt          0.98 ns      0.71 ns      0.37 ns     0.22 ns         < 0.001 fC
slow        1.42 ns      1.05 ns      0.45 ns     0.30 ns         < 0.001 fC
ff_1v7_cold 0.94 ns      0.66 ns      0.34 ns     0.18 ns         < 0.001 fC
=========== ============ ============ =========== =============== ============

Charge errors
-------------

The clock generator adds no charge of its own to the capacitors, but its edges set when each
switch injects. Every phase line makes the same edge, from the same driver, at the same point of
each period in which it acts, so feedthrough from a line repeats with that line's period: one
(P1, P2, P1E), two (the path lines) or three (the K lines). None repeats every four periods. The
measured switch charges of the networks are in the network notes.
