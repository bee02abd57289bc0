Bias generator
==============

The ``bias`` cell is a beta multiplier with a ``res_high_po`` resistor, a start-up circuit and a
power-down pin. It drives the bias lines of both OTAs. Its diodes are the OTAs' mirror units
(NMOS 1.8/0.5 at gm/ID 9, PMOS 10/1 at gm/ID 8), so the lines need no translation. Sizes come
from ``sizing/bias.py``.

Ports
-----

====== ==============================================================
Port   Use
====== ==============================================================
VDDA   analog supply
VSSA   analog ground
PD     power-down, high for off
VBN    NMOS line, about 0.81 V at tt
VBNC   NMOS cascode line, 0.25 V on the OTA sinks
VBPC   PMOS cascode line, 0.35 V on the OTA top sources
VBP    PMOS line, about 0.58 V at tt
====== ==============================================================

Design
------

XN2 is four times XN1 and carries the same current, so the difference of their gate-source
voltages sits across XR1 (1.41 x 23 um, about 5.6 kohm). The current then makes gm of XN1 close
to 1/R, and the OTAs' gm follows the resistor rather than the mobility. Each of the four branches
carries about 19 uA at tt. VBNC and VBPC come from narrow diodes (XN3, XP4) that run at a higher
density than the OTA cascodes and so leave 0.25 V and 0.35 V across the sinks and top sources.

The zero-current state is also a solution. While PD is low, the weak XS0 pulls the kick node
high whenever VBN is low, and XS2 then pulls VBP down. Once VBN rises, XS1 drains the kick node
and the start-up goes quiet, leaving under 1 uA in XS0.

While PD is high, XD1 to XD4 hold VBN and VBNC at VSSA and VBP and VBPC at VDDA, and XD0 holds
the kick node low. No branch of the cell or of the OTAs then conducts.

Results
-------

``benches/startup.sp`` loads the cell with two ``ota`` instances (clocks stopped) and compares the
resistor voltage with its DC operating value after a 100 us supply ramp, a 100 ns ramp, a 5 us PD
pulse and a 200 ns PD pulse.

============================================ ========= ========= =========
Figure                                        tt        slow      fast
============================================ ========= ========= =========
Reference current, uA (degen / R)            19        14        26
Worst ratio after an event (start_ratio)      0.99995   0.99999   0.9999
Wake to 1 % after PD release, us              0.51      0.50      0.48
PD current with both OTAs, uA                 0.010     0.001     0.056
============================================ ========= ========= =========

Note that the OTAs' own CMFB lines need longer than the bias to settle after a wake-up (about
0.8 us from a 100 mV common-mode error, ``ota_cmfb``).

Charge errors
-------------

The bias cell has no switch that moves while the modulator runs. The OTAs' CMFB capacitors are
refreshed from VBN in every P2, which kicks VBN by the same charge every period, so any error it
leaves is constant.
