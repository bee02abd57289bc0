Layout of the first resonator
=============================

``res1`` is drawn by ``layout/res1.py`` with gdstk and signed off by
``signoff run signoff/res1.toml`` (DRC in KLayout and Magic, LVS with Magic and Netgen, and
the ``settling`` row on the extracted netlist). ``make layout`` writes
``build/gds/res1.gds`` and the picture below. The script is plain: ``layout/devices.py`` holds
one function per device kind (MOSFET with fingers, taps, vias) and the row and trunk wiring,
``layout/mim_array.py`` draws the capacitor array, ``layout/ota.py`` the OTA with its CMFB, and
``layout/res1.py`` places the rows and wires them.

.. image:: res1_layout.png
   :width: 450

Floorplan
---------

The MIM array sits at the top with all of its plate pins along its lower edge. Below it are
three rows of switches, P side on the left and the N side as its mirror image, and the OTA
``ota1`` is at the bottom. The switch rows are ordered by what they touch. The row nearest the
array holds the PMOS input, DAC, top-plate and output-side gates, the middle row their NMOS
halves and the common-mode resets of the feedback capacitors, and the bottom row every gate
that lands on a virtual ground (GA, GB, I0E to I2E, U0 to U2 and their complements). The
virtual grounds therefore have tracks only in the bottom channel, next to the OTA inputs, and
no input or clock track runs between them and the OTA. Every net has one met3 trunk, and every
port is labelled on metal in the top cell.

Capacitor array
---------------

Every capacitor of ``p2p1`` is made of one unit, an 11.03 um ``cap_mim_m3_1`` of 250 fF. Two
units give 499.97 fF against 499.91 fF for a single 15.66 um unit (kit model at tt), so Ci1 is
two units and each of K0, K1 and K2 is eight. The map has the P side on the left, the N side
mirrored on the right, and a ring of dummies with both plates on VSSA (LVS drops them).

::

  D   D   D   D   D   D   D   D   D   D
  D   K0p K1p K0p K1p K1n K0n K1n K0n D
  D   K1p K2p K1p K2p K2n K1n K2n K1n D
  D   K2p K0p K2p K0p K0n K2n K0n K2n D
  D   Ap  Bp  Bp  Ap  An  Bn  Bn  An  D
  D   K0p K2p K0p K2p K2n K0n K2n K0n D
  D   K2p K1p K2p K1p K1n K2n K1n K2n D
  D   K1p K0p K1p K0p K0n K1n K0n K1n D
  D   D   D   D   D   D   D   D   D   D

Every net of a side is point-symmetric about the centre of its half, so path A's and path B's
input units and K0, K1 and K2 share one centroid there. Path A takes the outer pair of the
middle row and path B the inner pair. Each row holds two of the K capacitors and each column
all three. Top plates leave on met4 into the row channels and bottom plates on met3 into the
column channels, and no bottom-plate wire crosses a capacitor. In the K rows two neighbouring
columns share the channel between them. The input row sends path A's bottom plates to the
channels at the ends of its half and path B's to the channel between its two units, so that
no column channel holds both paths.

The MIM units mismatch by about 0.04% each, far below the switches (see ``path_weight`` in the
results).

Shielding between the paths
---------------------------

While one path holds its sample, the other path's bottom plates move by about 0.55 V, so any
wiring capacitance between the two paths' plates moves the held charge. Every place where path
A's and path B's plate wires run side by side has a grounded strip between them:

- Outside the ring the top-plate buses of a half run in the order path A, VSSA, path B, then
  K0 to K2. The VSSA bus is tied to the ring's top strap, which is widened out to meet it.
- Under the ring the bottom-plate buses run in the same order, and the VSSA bus joins the
  ground column in the middle of the array.
- Both shields leave the array as met4 pins and continue as met3 strips between the paths'
  trunks down to the lowest plate track in the switch rows. Their columns are kept free of
  other trunks.
- In every switch-row channel that holds tracks of both paths (plates and the dump nodes
  ``ap_rp``, ``ap_rn`` and so on), a VSSA track lies between path A's tracks and path B's, as
  long as the channel's longest track.

One coupling is left inside the array. Path A's top-plate track in the channel above the input
row passes 0.5 um from path B's two units, and path B's track below the row passes path A's
outer unit. That row track carries most of the remaining top-plate figures below.

Coupling between the paths' plates, summed over every ``Cw`` line of the extracted netlist of
``make layout``, before (commit 3f8f005, the same layout without the shields and with the
input row's bottom plates in shared channels) and after:

=========================== ============ ===========
Nets                        Before (fF)  After (fF)
=========================== ============ ===========
``ap_b`` to ``bp_b``        14.16        0.84
``an_b`` to ``bn_b``        15.12        1.16
``ap_t`` to ``bp_t``        20.48        4.64
``an_t`` to ``bn_t``        19.58        3.80
``ap_t`` to ``bp_b``        0.76         0.72
``an_t`` to ``bn_b``        0.75         0.71
``ap_b`` to ``bp_t``        0.69         0.60
``an_b`` to ``bn_t``        1.13         0.99
All eight                   72.67        13.47
=========================== ============ ===========

The figures are read by
``awk '$1 ~ /^Cw/ { c[$2 " " $3] += $4 } END { for (k in c) print k, c[k] }' build/extracted/res1.spice | grep 'xnet_a[pn]_[tb]' | grep 'xnet_b[pn]_[tb]'``.
The netlist that ``pex`` writes (``build/signoff/res1/netlists/res1.spice``) gives the same.

OTA
---

The OTA is ``ota1``. The input pair XM1/XM2 (four units a side), the top sources XM3/XM4 (five
units a side) and the NMOS cascodes XM7/XM8 are interleaved ABBA, and the sinks XM9/XM10 are in
three units each. The PMOS cascodes XM5/XM6 sit in n-wells of their own, tied to their sources
(the fold nodes). The tail XM0 is 38 fingers of 3.6 um, the unit of the bias generator's VBN
diode, in two units on either side of the pair, so that the mirror ratio holds at every corner.
Below the CMFB switches one row holds the load switches and their VCM resets, and the last row
the NOR latch and its drivers on VDDA and VSSA. The 22 um load capacitors (``loadp``,
``loadn``) and the CMFB capacitors are single MIM units in a column to the right of the rows.

Figures
-------

The figures come from ``signoff run signoff/res1.toml --only drc,lvs,pex`` on the layout with
``ota1`` and the shields (``build/signoff/res1``). KLayout's deck and Magic's full rules found
no error, and LVS matched 229 devices and 58 ports.

============================================ ===================
Figure                                       Value
============================================ ===================
Area (``res1.area_um2``)                     76647 um2 (198.0 x 387.0 um)
Extracted wiring (``res1.wiring_fF``)        5116 fF
Virtual grounds vgp / vgn, all wiring        185.2 / 186.6 fF
Outputs VOUTP / VOUTN, all wiring            181.4 / 170.8 fF
MOSFET fingers in the extracted netlist      656 (167 after merging)
============================================ ===================

The virtual-ground and output figures are each net's extracted capacitance summed over every
coupling, read by
``awk '$1 ~ /^Cw/ { c[$2] += $4; c[$3] += $4 } END { print c["vgp"], c["vgn"], c["VOUTP"], c["VOUTN"] }' build/extracted/res1.spice``.
``benches/ota_loop.sp`` uses them.

Settling on the extracted netlist, from ``signoff sim signoff/res1.toml settle --corner tt
--out build/dev/settle_tt`` and ``signoff sim signoff/res1.toml settle --corner slow --at
temp=-40 --out build/dev/settle_slow``. These are development runs, not a sign-off, and the
fast corner and the slow corner at 27 and 85 C were not run.

=============== ================== =====================
Corner          Settling (ns)      Step error (%)
=============== ================== =====================
tt, -40 C       14.86              0.40
tt, 27 C        14.15              0.38
tt, 85 C        13.66              0.39
slow, -40 C     17.77              0.25
=============== ================== =====================

What the checks do not cover
----------------------------

LVS compares the total width and length of merged parallel devices, not junction areas. The
finger counts and junction areas in ``cells/p2p1.spice`` match the drawing. In
``cells/ota1.spice`` the tail, the input pair and the top sources carry the areas of one
unbroken device, and the drawn units have more. The extracted netlist has the drawn areas.

=============== ======================= =======================
Device          Written ad / as (um2)   Drawn ad / as (um2)
=============== ======================= =======================
XM0             19.84 / 20.88           20.88 / 20.88
XM1, XM2        10.44 / 12.18           13.92 / 13.92
XM3, XM4        72.5 / 75.4             72.5 / 87.0
=============== ======================= =======================

Antennas are not checked, and every switch gate hangs on long met2 and met3 clock tracks
without diodes. Extraction is capacitance only, so poly gate resistance of the 10 um fingers is
not simulated. The 15 um tap distance for latch-up is checked by Magic's rules only.

A planted slip in the array map (one of path B's units wired to path A,
``tests/faults/array_unit_on_path_a.patch``) must fail LVS in ``signoff run signoff/res1.toml``.
