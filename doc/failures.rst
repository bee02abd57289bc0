Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix. Figures name
the bench and corner that showed them.

OTA
---

No common-mode loop gain in ``ota_loop``
   The bench read -29 dB of common-mode loop gain. The CMFB sense capacitors sat on the driver
   side of the output probe, so the probe never broke the common-mode loop. The OTA is now two
   subcircuits in one file (``ota_core`` and ``ota_cmfb``) joined at the outputs and the CMFB
   line, and the probe goes between them.

Operating point lost with a servo gain of 20
   ``ota_loop`` stopped with "timestep too small" at tt. The DC servo that sets the CMFB line for
   the AC run had a gain of 20. Unity gain is the switched-capacitor CMFB's own DC balance, and
   it converges.

Phase margin against gain
   An lvt cascode at 0.75 um raised A0 to 59 to 60 dB but dropped the second resonator's
   sampling-phase margin to 45 to 57 degrees. The cascode went back to 0.5 um and each output got
   a 150 fF MIM capacitor.

Gain fell 10 dB at the swing edges
   The cascode bias lines were about 0.1 V off. The bias diodes XN3 and XP4 were resized.

Settling at slow was 21.9 ns
   The constant-gm bias gives less current at -40 C, so the OTA slews longer. The tail went to
   45 um and the top sources to 270 um, for 18.6 ns at slow (``settle``-style block bench) and
   0.97 mA per OTA at tt.

A0 short of the 60 dB budget (open)
   ``ota_ac`` gives 58.6 dB at the centre and 54.5 dB at the swing edge at tt, 46 dB at the edge
   at fast. The lvt PMOS cascode reaches only gm/gds of about 20 in the circuit, and the folding
   branch current spreads by +-47% over corners because it is the difference of two mirrored
   currents. A regular-Vt cascode with its body on its own source reached 62 dB at tt and 66 dB at
   slow but only 55 dB at fast, and needed 312 fF of output compensation, which made slow settle
   in 22.7 ns. That variant was not taken. The next step is a folding-branch bias that does not
   spread over corners. The 60 dB figure is the plan's budget, not a row of the specification;
   the loop model will carry the measured gain.

Bias and comparator
-------------------

Start-up reference read 7e-12 V
   The operating point ran at the supply PWL's 0 V value and found the zero-current state of the
   beta multiplier. The supply source got a ``dc`` value and the deck a nodeset, so the reference
   value is the running state.

Comparator offset of 5 to 9 mV, following the previous decision
   The NAND SR latch loaded the StrongARM's two output nodes unequally, depending on its state.
   Two equal inverters now isolate the StrongARM from a NOR SR latch.

Sequencer
---------

Yosys script read no environment variables
   A ``.ys`` script does not expand ``$::env``. The synthesis script is Tcl (``yosys -c``).

Fifteen inverters on PD
   dfflibmap put an inverter before each active-low reset pin. ``opt -purge`` after dfflibmap
   merges them, and the netlist went from 65 to 53 cells.

False unknowns in the reset test
   Icarus 13's ``$isunknown`` on a variable bit-select of a wire returned true for known bits.
   The test compares each bit with ``!== 0`` and ``!== 1``.

Router violations not found
   A clean route writes no "Number of violations" line. The flow script reads
   ``detailedroute__route__drc_errors`` from the route step's JSON report.
