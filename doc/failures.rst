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

Pseudo-2-path networks and clock generator
------------------------------------------

Reset flag flipped at every latch close
   At tt the second latch rank of the schedule took its input from the first rank's
   keeper-held node, so two weak keepers fought through the pass gate. Each rank now takes the
   previous rank's driven output.

Schedule frozen at slow
   A 0.42/1 um keeper beat a 0.5 um pass gate and left a latch node at 0.6 V. The keepers are
   now 4 um long and the pass gates 1 um wide.

Input weight 2.5% above the DAC weight
   ``res_coef`` at tt gave 0.2545 for the input against 0.2483 for the DAC. The top-plate and
   input gates opened together on SA, so the input gate's signal-dependent charge moved between
   the top plate and the sampling node. The top plates now leave the sampling node on their own
   phases (TA, TB), which end one stage after p1e and before SA opens. The weights are now
   0.2486 and 0.2483.

Dead time of 0.06 ns at fast
   The non-overlap feedback went through a single inverter. Three long-channel inverters a side
   now give 0.62 ns at fast (``clkgen`` bench).

First resonator settled in 20 to 21.6 ns
   40/100 um feedback gates loaded the virtual ground and the output with their junctions. The
   virtual-ground gates are now 20/50 um, the dump gates 10/25 um and the output-side gates
   4/10 um, whose resistance in series with Co1 also damps the loop (11.4 ns at slow,
   ``settle``). A wider output gate (6/15 um) was tried later and settled in 14.9 ns at slow, so
   the 4/10 um gate stays.

Regular-Vt gates nearly off at mid-rail
   At ss, 1.7 V and -40 C a regular-Vt transmission gate measures about 450 kohm um at 0.9 V.
   Every gate near mid-rail is lvt.

Power-down current of 6.59 uA at fast
   ``pd`` at fast read 6.59 uA against the specification's 5 uA. The logic PMOS of ``clkgen``
   (396 um), ``comp`` and the output drivers were 0.15 um long and leak about 45 nA/um at ff,
   1.9 V and 85 C. They are now 0.18 um long and 1.3 times wider, and ``pd`` reads 0.12 uA at
   fast. Dead times and the comparator's decision time moved by less than 0.1 ns.

Macro
-----

Sequencer counted two edges per clock in the whole loop
   The first whole-loop run gave an alternating bit stream, with RST_INT falling 12 edges after
   the release instead of 26 and S0 coming every three clocks. The d_cosim input bridge had an
   unknown band between 0.35 and 0.65 of the supply, and Verilog counts 0 to x and x to 1 as two
   rising edges, so every slow clock edge stepped the counter twice. The bridge now has one
   threshold at half the supply.

Loop sign
   The first top level connected the stages straight through. Both networks integrate without
   inversion (``res_coef``: k1 = +0.249, k2 = +0.494), so the loop took positive feedback and
   diverged, with v2 at the rails after 2.3 us (``wake`` at tt). Stage 2's inputs and the
   comparator's inputs are now crossed.

Trapezoidal ringing in ``pd``
   With the trapezoidal rule and 10 ns steps the supply probe current alternated between 60 and
   18 uA on every step, on the stiff 0.5 ohm supply. ``pd`` integrates with Gear.

Measurement
-----------

Slow corner's loop record refused as having no tone
   The spectrum code first required the tone to be the strongest bin between fs/32 and
   15 fs/32. At slow (``loop``) one bin of shaped noise near 7.6 MHz reached -7.0 dBFS against
   the tone's -7.8 dBFS centre bin, which is normal for a 256-point record of a 1-bit loop whose
   noise rises towards fs/2. The check now looks for the tone in the 4 to 6 MHz span only, where
   a tone placed in the wrong band still fails (``tests/test_spectrum.py``). The same record then
   gives -6.02 dBFS and 13.4 dB.
