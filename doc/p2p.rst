Pseudo-2-path networks
======================

``p2p1`` and ``p2p2`` are the switched-capacitor networks around the two resonator OTAs. Each
side of each network has two input capacitors (path A samples in even periods, path B in odd
ones) and three equal feedback capacitors K0, K1 and K2 that take turns around the OTA. The
capacitors are ``cap_mim_m3_1`` units, one instance each, so that they mismatch independently.
``res1`` and ``res2`` join a network with an ``ota``. In them the P side's feedback capacitors
run from VOUTP to VGP, so VGP goes to the OTA's inverting input.

Each network is written as a page of two subcircuits of its own. ``p2p1_path`` (``p2p2_path``)
is one path on one side: the input capacitor's units with their input, top-plate,
virtual-ground, dump and DAC gates. ``p2p1_feedback`` (``p2p2_feedback``) is one rotating
capacitor on both sides: its units with the integrate, dump, output-join and common-mode reset
gates. Four path instances, three feedback instances, the common sampling gates and the
virtual-ground resets make up the network. The plates are ports of these subcircuits, so they
keep their names (``ap_t``, ``k0p_g``) in the schematic and in the extracted netlist, and every
device and MIM unit is still its own instance.

============ ================================ ==================================
Network      Input capacitor, each side        Feedback capacitor, each side
============ ================================ ==================================
``p2p1``     Ci1 = 0.5 pF, two 0.25 pF units   Co1 = 2 pF, eight 0.25 pF units
``p2p2``     Ci2 = 0.2 pF, two 0.1 pF halves   Co2 = 0.4 pF, four 0.1 pF units
============ ================================ ==================================

Operation
---------

In p1 of an even period, path A's bottom plates track the input through the input gates while
its top plates sit on a sampling node (``xp``, ``xn``) that one common gate on p1e ties to VCM.
p1e opens first and defines the sampling instant for both paths. The top plates then leave the
sampling node on TA, and only after that do the input gates open on SA. In p2 of the next period
the path is dumped: its top plates go to the virtual ground on GA, and its bottom plates go to
VREFP or VREFN through a series pair, one gate on DPA next to the plate and one on the DAC bit.
At the end of the dump GA opens before DPA, so the top plates leave the virtual ground before
the bottom-plate gates let their charge go. Path B does the same one period later, on SB, TB,
GB, DPB and the DB bit.

In p2 of period n, K(n mod 3) is empty and integrates between VG and VOUT (IkE on the
virtual-ground side, Ik on the output side). It stays in the loop through the following p1, so
the next stage and the comparator see a held output. At the end of that p1 the virtual-ground
side opens first (IkE falls four stages before Ik), so the output gate's channel charge, which
depends on the output level, cannot reach the virtual ground through the held capacitor.
K((n+1) mod 3), which holds v[n-2], is dumped on Uk: its virtual-ground plate goes to the other
side's virtual ground and its output plate is joined to the other side's output plate. The
join returns both output plates to the output common mode, which the CMFB holds at VCM, with
one gate instead of two gates to VCM. The dump both reverses the sign (the 1 + z^-2 of the
resonator) and empties the capacitor for its next turn.

``p2p2`` samples v1 on both halves of its input capacitor. At the dump only the half on the DAC
side goes to a reference, and the other half returns to VCM, so stage 2's DAC weight is half its
input weight.

Ports
-----

Both networks have the same ports, in this order.

============================ ==================================================
Port                         Use
============================ ==================================================
VDDA VSSA                    supply
VINP VINN                    input (first network: the macro input, second: v1)
VGP VGN                      virtual grounds (to the OTA's INN and INP)
VOUTP VOUTN                  OTA outputs
VREFP VREFN VCM              references, 1.3 V, 0.5 V and 0.9 V
P1E P1EB                     common sampling gate
SA SAB SB SBB                input gates of path A and path B
TA TAB TB TBB                top plates of path A and path B to the sampling node
GA GAB GB GBB                top plates of path A and path B to the virtual ground
DPA DPAB DPB DPBB            bottom-plate dump of path A and path B
I0E I0EB I1E I1EB I2E I2EB   Kk in the feedback, virtual-ground side
I0 I0B I1 I1B I2 I2B         Kk in the feedback, output side
U0 U0B U1 U1B U2 U2B         Kk dumped into the other side
RS                           reset
DA DAB DB DBB                DAC latch of path A and path B (high: d = +1)
============================ ==================================================

``res1`` and ``res2`` take VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM VBN VBNC VBPC VBP
P1 P1B P2 P2B, then the network's phases from P1E to RS, then DA DAB DB DBB.

Switches
--------

Every switch near 0.9 V is an lvt transmission gate, because at ss, 1.7 V and -40 C a
regular-Vt gate of 1 um each side measures about 450 kohm at 0.9 V and an lvt gate about
19 kohm. The DAC gates pass 1.3 V (regular PMOS) or 0.5 V (regular NMOS). Reset gates are small
lvt NMOS, which is enough over the many clocks of a reset.

The feedback gates of Co1 are 16/40 um on the output side and 40/100 um on the virtual-ground
side, and those of Co2 8/20 and 12/30 um. Their resistance in series with Co puts a pole in
the feedback factor near the OTA's crossover, which costs most in the sampling phase, where
the feedback factor is near 0.8 and the load light. Smaller gates (4/10 and 20/50 um in the
first landing) settled faster by the first settling bench but left 34 to 48 degrees of margin
at tt once the stability bench kept them in the loop (``doc/failures.rst``).

The input gates of ``p2p1`` are 40 um NMOS and 100 um PMOS (``sampler_ron``, switches held on).

====== ========================= ========================= ============== ====================
Corner Input gate at 0.9 V       Worst from 0.5 to 1.3 V   Lag Ron Ci     Top plate and p1e
====== ========================= ========================= ============== ====================
slow   166 ohm                   168 ohm                   83 ps          667 ohm
tt     50 ohm                    77 ohm                    25 ps          202 ohm
fast   35 ohm                    58 ohm                    17 ps          140 ohm
====== ========================= ========================= ============== ====================

The top-plate path sits at VCM, so its lag is the same for every input level.

Coefficients and signs
----------------------

Both networks integrate without inversion. With v = P minus N, x = VINP minus VINN and
d = +1 for a high DAC bit (0.8 V differential full scale),

    v1[n] = -v1[n-2] + k1 (x[n-2] - 0.8 d[n-2])

    v2[n] = -v2[n-2] + k2 (v1[n-2] - 0.4 d[n-2])

where x[n-2] is the sample taken when p1e opens in period n-1 and d[n-2] is the bit that the
path's DAC latch loaded in p2 of period n-1. The loop takes its negative signs from the wiring:
stage 2 reads v1 crossed (VINP2 = VOUTN1) and the comparator reads v2 crossed. ``res_coef``
fits both coefficients of each stage from a differential input step with the DAC bits held
(path A high, path B low).

====== ========= ========= ========= =================
Corner k1 input  k1 DAC    k2 input  k2 DAC (half)
====== ========= ========= ========= =================
tt     +0.2486   +0.2483   +0.494    +0.248
slow   +0.2477   +0.2485   +0.493    +0.249
fast   +0.2483   +0.2470   +0.489    +0.247
====== ========= ========= ========= =================

The input and DAC weights of stage 1 agree within 0.5% because they share the capacitor and
the top plates leave the sampling node before the input gates open. The resonator pole sits
slightly off the unit circle because of the OTA's finite gain: a state of -0.15 V grows by
about 0.3% per turn at tt.

The loop model's fit of ``benches/model/coef.sp`` also gives each stage's dump share (the
weight of v[n-2]) and its carry (the weight of the other path's state v[n-1]). With the early
virtual-ground lines of the clock generator, ``signoff sim build/dev/ext.toml coef_fit`` on the
extracted ``res1`` (``build/dev/ext.toml`` is ``signoff/tatra.toml`` with a command bench that
runs the fit alone) gives:

====== ========== ========== ========== ==========
Corner r1 dump    r1 carry   r2 dump    r2 carry
====== ========== ========== ========== ==========
fast   1.0024     -0.12%     0.9990     -0.10%
tt     1.0007     +0.10%     0.9968     +0.09%
slow   0.9924     +0.24%     0.9947     +0.10%
====== ========== ========== ========== ==========

Before, the output-side gate opened first and the fit gave 1.0133 and -1.74% (``r1``) and
1.0223 and -2.5% (``r2``) at slow. The carry is now within 0.3% at every corner. At slow both
stages dump 0.5 to 0.8% less than their state. With ideal output-side gates in a development
copy of ``p2p2`` the second stage dumped 0.9973 at slow (see the design failures), so about
0.25% of its shortfall is not explained, and the cause has not been found yet.

Common-mode reset of the feedback capacitors
---------------------------------------------

The join of a dumped capacitor's output plates clears its differential charge but keeps its
common-mode charge, and nothing else sets the common mode of the virtual grounds: the OTA's
CMFB holds only its outputs. Left alone, the virtual grounds settled 0.2 to 0.3 V below VCM,
where the OTA tail runs in triode. In the p1 after its dump, which is the p1 before it
integrates again, each Kk therefore has all four plates taken to VCM. Each plate has two
series NMOS gates, one on P1E and one on the I line of the capacitor that integrated before it
(I2 for K0, I0 for K1, I1 for K2), which is high exactly in that p1. No phase line is added.
With the reset the virtual grounds sit near 0.95 V. The reset acts on every Kk with the same
levels in its turn, so its charge repeats with period three like the rest of Kk's gates.

Reset
-----

While RST is high the schedule is held at n = 0, and every p2 is a reset phase: RS ties both
plates of every input capacitor and both virtual grounds to VCM, I0, I1 and I2 are all high,
and U1 is high. K1 then joins VGP to VGN and VOUTP to VOUTN, so every feedback capacitor has the
same voltage on both sides and the OTA output sits at VCM. The dumps and the DAC latch loads are
off. The p1 phases of reset are those of n = 0 (path A samples, K0 holds the loop), so the
first period after RST falls, period 0, begins with a normal p1.

At the start of period 0 the state is therefore:

- every input and feedback capacitor holds zero differential charge, and v1 = v2 = 0,
- the first dump (path B, p2 of period 0) and the second (path A, p2 of period 1) use the
  cleared DAC latches, d = -1,
- path A's sample from p1 of period 0 is the first input, x[-1], and the comparator first
  strobes in p1 of period 1.

In the loop model this is v[-1] = v[-2] = 0 for both stages, x[-2] = 0 and d[-1] = d[-2] = -1.

Charge errors
-------------

Every switch acts with the same edge, the same terminal voltages and the same neighbours each
time its turn comes. The turns are fixed by the six-period schedule:

- the common sampling gate, the virtual-ground nodes and the OTA act every period, so their
  charge is a constant and lands at DC;
- the input, top-plate, dump and DAC gates act every second period, so a difference between
  the paths repeats with period two (fs/2);
- the gates of Kk act every third period, so a difference among K0, K1 and K2 repeats with
  period three (fs/3);
- a joint path and K pattern repeats with period six (fs/6, fs/3, fs/2).

No pattern has period four, so none of these charges has a component at fs/4. The OTA offset
is a constant voltage between VGP and VGN: each dump carries Co times it into the other side
and each input capacitor's top plate moves by it from VCM, the same in every period, so it too
lands at DC. The DAC gates carry a charge that depends on d (PMOS pair on one side, NMOS pair on
the other). For a 1-bit DAC that is a change of DAC weight, which stays linear.

``p2p_charge`` measures the error of each dump in the first network, v[n] + v[n-2], with the
input at +0.8 V and both DAC bits high, so that every dump ideally moves no charge. Its content
over 24 periods (output differential, per dump):

====== ========== ========== ========== ========== ====================
Corner DC         fs/2       fs/3       fs/4       DC as charge on Co1
====== ========== ========== ========== ========== ====================
tt     1900 uV    4.3 uV     14.7 uV    3.5 uV     3.8 fC
slow   609 uV     1.3 uV     0.9 uV     0.6 uV     1.2 fC
fast   3058 uV    4.0 uV     7.8 uV     9.4 uV     6.1 fC
====== ========== ========== ========== ========== ====================

The table was made on the circuit before the early virtual-ground lines and the first
resonator's own OTA. On the present circuit the bench gives 133 uV at DC and 285 uV at fs/2 at
tt (a ``signoff sim`` run during the CI-cost work, through a configuration that adds the bench);
the other columns and corners were not rerun, and the fs/2 part, a difference between the two
paths' charge errors, is not explained yet. On the earlier circuit the simulation had no
mismatch, so fs/2 and fs/3 were near zero. The small fs/4 residue is the
finite-gain term of the state (about 0.3% of the 1 to 2 mV that the DC error leaves in the
resonator), not a switch charge. The DC part includes the input and DAC weight difference at
full scale.

Settling
--------

``settle`` drives ``res1`` with its real clocks and ``res2`` as its load and steps the output by
about 1.02 V differential in each direction, up to +0.60 V and down to -0.60 V (0.30 V a side).
The integration phase is judged from the rise of P2 against the output just before P2 falls,
and the next stage's charge in the following p1 from the rise of P1 against the output when
P1E falls. The figure is the longer of the two, in either direction, for a 0.1% band. The end
value is also held to the ideal step from the equation above (``step_error_pct``), so a
compressed or clipped output fails even if it settles quickly. The results table of the README
gives the figures of the schematic (``signoff/tatra.toml``) and of the drawn cell
(``signoff/res1.toml``).

Size
----

``p2p1`` has 120 MOSFETs and ``p2p2`` 136, the common-mode resets included. Every capacitor of
``p2p1`` is a whole number of 11.03 um units of 250 fF: Ci1 two units and each K eight, so that
the array is common-centroid (``doc/layout.rst``). ``p2p1`` is drawn, so it carries no
estimated wire loads. ``p2p2`` is not drawn: each MIM unit's bottom plate carries an estimated
wire load of 10% of the unit, and its virtual grounds, outputs and sampling nodes 10 to 30 fF.
