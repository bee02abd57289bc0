Clock generator
===============

``clkgen`` turns CLK and the sequencer's schedule into every switch phase of both resonators,
the comparator's strobe and the DAC latch loads. It is transistors only (236 MOSFETs): a
non-overlap core, the schedule decode, two ranks of latches and one gate and driver pair for
each phase.

Phases
------

p1 is CLK high and p2 is CLK low, each less a dead time. Period n begins with the rising edge.
The bus follows S5 in the port list in this order.

======== ==================================================== ===================================
Phase    High during                                          Drives
======== ==================================================== ===================================
P1 P1B   p1                                                   OTA CMFB switches, latch clocks
P2 P2B   p2                                                   OTA CMFB switches, latch clocks
STRB     p1e, except the first p1 after reset                 comparator
LA       p2 of even n (the same timing as DPB)                DAC latch A
LB       p2 of odd n (the same timing as DPA)                 DAC latch B
P1E P1EB p1e: p1 that ends about 0.45 ns earlier             common sampling gates
SA SAB   p1 of even n                                         path A input gates
SB SBB   p1 of odd n                                          path B input gates
TA TAB   p1e of even n, ending one stage after p1e            path A top-plate gates
TB TBB   p1e of odd n, ending one stage after p1e             path B top-plate gates
DPA DPAB p2 of odd n                                          path A dump and DAC gates
DPB DPBB p2 of even n                                         path B dump and DAC gates
Ik IkB   p2 of n = k (mod 3) through p1 of n + 1              Kk integrate gates
Uk UkB   p2 of n = k + 2 (mod 3)                              Kk dump gates
RS       p2 while in reset                                    reset gates
======== ==================================================== ===================================

In reset the p2 phases are replaced by RS with I0, I1, I2 and U1 high, and the dumps and latch
loads are off (see the reset state in the network notes). The p1 phases in reset are those of
n = 0.

Design
------

The non-overlap core is a pair of cross-coupled NOR gates. Each waits for the other side's
phase lines through three long-channel inverters, so the dead time is seen after the drivers.
p1e comes out of the core two stages ahead of p1, and TA and TB end one stage after p1e. The
order in which the sampling switches open is therefore: the common sampling gate, the top-plate
gates, then the input gates. The input gates' signal-dependent charge then moves no charge
between a top plate and the sampling node.

The schedule changes on the rising CLK edge, inside the gap before p1. A first rank of latches
passes the decoded state (parity, n mod 3 and RST) in p1 and holds it through p2, so the p2
gates never see it change. A second rank takes the first rank's output in p2 and holds it
through the next p1, where it stands for the period after it. The p1 gates use only this second
rank. In reset the second rank's parity is forced to even, so the first p1 after RST falls is
that of n = 0. Ik combines both ranks: it rises when the second rank opens in p2 of n = k and
falls with p1 of n + 1, so Kk stays in the loop across the gap between p2 and p1 and leaves it
before K(k+1) arrives.

The latches are pass gates with weak long-channel keepers. Each rank takes the driven output
of the rank before it, never a node held only by a keeper.

Power-down
----------

In power-down the clock stops at either level and the generator only leaks, mostly through
PMOS that are off with the full supply across them. A 0.15 um PMOS leaks about 45 nA/um at the
fast corner at 85 C, which made the generator the largest load in power-down (5.5 uA of the
macro's 6.6 uA). Every logic PMOS is therefore 0.18 um long and 1.3 times as wide as it would be
at 0.15 um, which keeps the drive. The delay chains and the keepers are long already, and the
NMOS leak little at any length.

With the generator's supply measured on its own in the power-down testbench at the fast
corner, it draws 0.052 uA with the clock stopped low and 0.045 uA with it stopped high, against
5.27 and 5.49 uA with 0.15 um PMOS. The longer gates cost little speed. At the slow corner the
20 to 80 % edges of the phase lines change by 25 ps at most (SA now falls in 120 ps, TB rises in
336 ps). The dead times are in the table below.

Measurements
------------

``clkgen`` drives both resonators with the schedule moving 0.15 ns after each rising CLK edge,
inside the shortest gap. The dead times are taken at half supply between the last p1 line to
turn off and the first p2 line to turn on, and the other way round, in period 4 after reset.
The held charges are the change of the differential voltage on path A's input capacitor from the
end of its sampling to just before its dump, and on K0 of the first network from leaving the
loop to just before its dump, both across the schedule change, times the capacitor.

====== ============ ============ ============== =============== ============ ============
Corner Dead p1-p2   Dead p2-p1   p1e to TA      TA to SA        Held on Ci1  Held on K0
====== ============ ============ ============== =============== ============ ============
fast   0.62 ns      0.75 ns      0.35 ns        0.37 ns         < 0.001 fC   < 0.001 fC
tt     0.73 ns      0.88 ns      0.39 ns        0.42 ns         < 0.001 fC   < 0.001 fC
slow   0.87 ns      1.12 ns      0.46 ns        0.48 ns         0.001 fC     < 0.001 fC
====== ============ ============ ============== =============== ============ ============

Charge errors
-------------

The clock generator adds no charge of its own to the capacitors, but its edges set when each
switch injects. Every phase line makes the same edge, from the same driver, at the same point of
each period in which it acts, so feedthrough from a line repeats with that line's period: one
(P1, P2, P1E), two (the path lines) or three (the K lines). None repeats every four periods. The
measured switch charges of the networks are in the network notes.
