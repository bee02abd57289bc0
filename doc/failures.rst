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

Margins measured without the switches
   ``ota_loop`` tied Co straight to the virtual ground. With the transmission gates and the
   next stage in the loop (the bench now breaks the loop inside ``res1`` and ``res2`` as built)
   the sampling phase had 47.8 degrees in the first resonator and 34.0 in the second at tt.
   The series resistance of the feedback gates puts a pole near crossover, and at slow it is
   three times larger. The first resonator's output gates went from 4/10 to 16/40 um and its
   virtual-ground gates from 20/50 to 40/100 um, the second resonator's to 8/20 and 12/30 um,
   the output capacitors to 400 fF, and the second resonator got 0.5 pF a side of its own on
   its outputs (its only other load is the comparator). The worst margin is now 63.8 degrees
   (second resonator, sampling phase, slow).

Stability bench lost its operating point at slow
   After the reset switches were added, ``ota_loop`` at slow fell back to a transient
   operating point and then to a state with the OTAs off (-999 degrees). A 1 Tohm shunt on
   every node made that state the solution. Node sets on the bias lines and on every loop
   node and more Newton iterations (``itl1``, ``itl6``) converge at every corner.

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

A0 short of the 60 dB budget, first landing
   ``ota_ac`` gave 58.6 dB at the centre and 54.5 dB at the swing edge at tt, 46 dB at the edge
   at fast. VBPC was a plain diode from VDDA, so at 1.7 V the PMOS cascodes had 0.15 V at the
   +0.3 V edge, and the folding branch carried the difference of two mirrors of different
   device types and spread by 47% over corners. Three attempts followed, each run with the
   present ``ota_ac`` (gain at the centre and at +-0.3 V a side, 1.7 and 1.9 V, -40 and 85 C).

   1. Replica biasing. Both cascode lines now come from a replica of the top source (or sink)
      held in triode under a narrow diode, so the top sources keep their drain voltage at any
      supply, and VBP is a cascoded diode fed by a VBN mirror of half the tail plus the sink.
      Every mirror was redrawn from fingers of its bias unit (3.6 um NMOS, 10 um PMOS), which
      alone moved the tail ratio from 29 units at slow to 23.5 at every corner. The branch then
      tracks the reference within 6% over the corners. With the lvt cascode the top sources sat
      at 0.22 V against a 0.21 V saturation voltage and the gain fell to 41 to 48 dB (1.7 V,
      tt). A narrower diode gave 0.35 V at tt but 0.45 V at fast.
   2. Regular-Vt PMOS cascodes in n-wells of their own, tied to their sources, with a 96 um
      input pair: 61.9 to 65.4 dB at the centre and 48.8 to 64.3 dB at the edges over the
      twelve cases. The second resonator's sampling-phase margin fell to 34 to 48 degrees with
      the switches in the loop, because the gm and the fold-node capacitance had both grown.
   3. The same cascodes with the 48 um pair, a 200 um cascode and 400 fF output capacitors:
      57.8 to 61.6 dB at the centre and 46.1 to 60.1 dB at the edges. This is the cell as
      drawn. The edges are worst at 85 C and 1.7 V, where 0.5 V above the +0.3 V edge holds two
      PMOS at a high saturation voltage. The project's own rows ``ota_gain`` and
      ``ota_gain_swing`` stay in ``signoff/pending`` with these figures.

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

First resonator settled in 20 to 21.6 ns, first landing
   40/100 um feedback gates loaded the virtual ground and the output with their junctions. The
   virtual-ground gates became 20/50 um, the dump gates 10/25 um and the output-side gates
   4/10 um, whose resistance in series with Co1 also damps the loop (11.4 ns at slow, by the
   first ``settle``, which judged p2 against its own end). With the gates in the stability
   bench that resistance cost 12 to 26 degrees, and the gates went back to 40/100 and 16/40 um
   (see "Margins measured without the switches").

Virtual grounds 0.3 V below VCM, and settling over 20 ns
   The reworked ``settle`` (through the next p1, both directions, ends at +-0.30 V a side) gave
   23.4 ns at tt on the schematic, and neither a larger OTA gm (96 um pair), less compensation
   (250 fF), four times the CMFB capacitors, twice the dump gates nor ideal references moved
   it. The virtual grounds sat at 0.60 to 0.65 V, the OTA tail at 0.06 V in triode, and the
   OTA ran at two thirds of its gm. The join of the dumped capacitor's output plates empties
   only its differential charge, so the common-mode charge of K0 to K2 is never reset and the
   virtual-ground common mode is set by whatever the switching leaves. It moved with the clock
   edges and with any load on the clock lines: removing the second resonator from the deck
   raised it to 0.83 V. In the p1 after its dump each K now has all four plates taken to VCM
   (two series NMOS gates, P1E and the previous capacitor's I line, so no new phase line is
   needed). The virtual grounds then sit at 0.95 V and ``settle`` gives 18.5 to 19.3 ns at tt
   and 20.8 to 21.6 ns at slow on the schematic (development runs of the same deck).
   Further attempts, on the schematic at slow, -40 and 85 C:

   1. 250 fF output capacitors instead of 400: 21.3 ns.
   2. A 96 um input pair: 20.5 and 19.6 ns, and 1.6 dB more gain.
   3. The 96 um pair and 20% more bias current: 18.3 and 17.4 ns, but ``ota_loop`` at slow
      no longer found its operating point, so its margin could not be shown, and the drawn
      resonator adds 1 to 2 ns.

   None was taken, and ``settling`` stays in ``signoff/pending`` with its figures from CI.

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

Loop model
----------

The figures in this section come from the ``model`` bench at commit 8df01ce (``signoff sim
signoff/tatra.toml model``, all three corners) and its ``model_mm`` run of 20 samples, unless
an entry names another run.

Model bitstream parted from the transistors' at the first clock
   ``make first_diff`` against the ``loop`` run at tt showed the first difference at the second
   output after the reset. From the all-zero reset state the first decisions are taken on
   states of a few hundred microvolts, so the model's injected thermal noise and its fitted
   offsets of 0.1 mV decided them. ngspice's transient has no device noise, so the model now
   runs the deck's record without its thermal noise. With the fitted offsets also at zero it
   follows the transistors for 16 clocks, exactly as the ideal loop does, and the
   noise-below-tone figures are compared, not the bits.

Second resonator's fit off by 0.5 mV with a hand-made pattern
   The first coefficient deck drove 16 periods of a hand-made input and bit pattern. Its fit
   left 0.4 to 0.6 mV rms in the second resonator and 0.8 to 1.0 mV in the first, with 8
   unknowns on 14 dumps, and large inputs with fixed bits pushed the states into the OTA's bend
   when the pattern was made random. The deck now takes 32 periods whose bits are the ones that
   the ideal loop decides for a random input, so the states stay in their normal range. The
   second resonator then fits to 0.04 to 0.14 mV.

First resonator's path weights scatter with the input pattern
   The drawn first resonator still leaves 0.9 to 1.0 mV rms after the fit, and its path ratio
   (in_a/dac_a)/(in_b/dac_b) - 1 comes out at +0.14, -0.06 and -0.24% for three 40-period
   patterns at tt (seeds 7, 8 and 9) and between -1.0 and +1.0% for 32-period patterns at two
   input scales. ``reltol=1e-4`` left the residual unchanged (1.046 mV), so it is not the
   simulator's error. Per-capacitor dump and carry terms, the state of three periods back, the
   inputs and DAC bits of the neighbouring periods, per-period offsets over the six-period
   schedule and cubic terms each took at most a third of it. The model's image therefore
   carries the fit's uncertainty of a few tenths of a percent in the path ratio, which is the
   size of the image limit itself (0.63% is -50 dBc). The project's own ``path_weight`` row
   measures the path ratio on transistors directly.

Dump above one and carry of the other path's state
   The fit gives each resonator a dump share above one and a term of about -1% of the previous
   period's state (``r2``: dump 1.0223 and carry -2.5% at slow). When Ik falls at the end of
   p1, the output-side integrate gate opens before the virtual-ground gate, whose PMOS sits on
   the inverted IkB. The output gate's channel charge, which follows the output, then goes
   through the held Kk into the still-connected virtual ground. Part stays on Kk (dump above
   one) and part goes into the other path's next integration (carry). With the output-side
   gates ideal in a development copy of ``p2p2`` the second resonator gave dump 0.9973 and
   carry +0.03% at slow. This costs IM3 at slow (below). The fix was not taken (see the IM3
   attempts).

IM3 at slow over the specification's -72 dBc
   ``im3`` gives -75.3 (tt), -68.4 (slow) and -79.8 dBc (fast). The ideal loop alone gives
   -75.0 dBc for the same two tones, so the 1-bit loop's own intermodulation is 3 dB inside
   the limit. With the slow corner's parameters and the dump and carry of both resonators set
   ideal the model gives -72.9 dBc, and without the settling share -73.5 dBc. Attempts:

   1. A record of 2^18 points instead of 2^16, because on 2^16 points the noise in a
      product's bins is only a few dB under -72 dBc: -67.8 to -68.9 dBc at slow (first
      coefficient deck). The bench keeps 2^18 points.
   2. The virtual-ground integrate gates of ``p2p2`` as NMOS alone (48/0.15 um, nf 4), which
      open first on the falling Ik edge: the second resonator's dump and carry at slow went
      to 0.9983 and -0.19% (tt 0.9942, +0.28%; fast 0.9931, +0.47%), and the model with those
      two figures gives -73.8 dBc and 64.1 dB peak SNR at slow. Not taken: with nf 4
      ``ota_loop`` lost its operating point at slow, with nf 1 (64.9 degrees) ``settle`` on
      the drawn first resonator went from 0.43 to 0.85% step error at slow, and a 24 um gate
      left 59.5 degrees of margin.
   3. The same change in ``p2p1`` (NMOS alone, 160/0.15 um, nf 16, schematic): the first
      resonator's dump and carry at slow went from 1.0133 and -1.74% to 0.9989 and -0.33%. With
      both resonators changed the model gives -71.5 dBc at slow, which is inside the scatter
      of this chaotic figure. It needs a new layout of ``res1`` and was not drawn.

   ``im3`` stays in ``signoff/pending`` with -68.4 dBc at slow.

Path image over the specification's -50 dBc in some mismatch samples
   ``model_mm`` on 20 samples at tt: -58.9 to -48.8 dBc, 7 samples over -50, mean -52.5 dBc
   (nominal tt -52.2 dBc without mismatch). Attempts:

   1. The first coefficient deck (16 periods, hand-made pattern): -61.5 to -48.4 dBc, 3 of 20
      over.
   2. The 32-period deck with the ideal loop's bits: -58.9 to -48.8 dBc, 7 of 20 over.
   3. Analysis of the fit (the entry above): the first resonator's path ratio moves by up to
      1% between input patterns, so the worst sample is set as much by the measurement as by
      the circuit.

   ``make mc`` (200 samples, same commit) gives a mean of -52.2 dBc, a standard deviation of
   3.2 dB and -45.3 dBc worst, with 57 samples over -50 dBc. ``image`` stays in
   ``signoff/pending``. The mean over the run is a row of the project's own
   (``image_mean``), and the planted model fault aims at it.

Model figures move between two builds of one commit
   The CI run of commit ae63338 gave 63.6, 60.6 and 63.7 dB peak SNR, -73.7, -68.7 and -79.1 dBc
   IM3 and 12.80 dB for the deck's record at tt, where the development run of the same benches
   gave 63.0, 60.1, 63.8 dB, -75.3, -68.4, -79.8 dBc and 12.11 dB. Magic's extraction of the
   freshly drawn ``res1`` differs in the last digits of some coupling capacitors between builds
   (1.7089e-16 against 1.7079e-16 F between DPA and TB), which moves the fitted weights by about
   1e-5, and a 1-bit loop's figures are chaotic in its parameters. No fix; each figure names its
   run, and the spread over tone phases is printed beside the compared one.

Peak SNR under the specification's 68 dB
   The ideal loop reaches 66.3 dB (tone at 5.08 MHz, 2^16 points, the bench's 13 levels), and
   the model 63.0 (tt), 60.1 (slow) and 63.8 dB (fast). The OTA's sampled noise dominates the
   first resonator (290 uV against 100 uV of kT/C output-referred per integration at tt, an
   estimate from ``.noise``). Attempts, on the tt parameters (``make snr_attempts``,
   ``doc/snr_attempts.csv``):

   1. Twice the first resonator's capacitors with twice its OTA current, so that its noise
      power halves at the same settling (``r1_noise_v`` over the square root of 2): 63.98 dB,
      0.9 dB up. It would cost about 1.8 mW (the 6 mW row allows it) and twice the
      first resonator's capacitor array (about 64,000 um2 more). Without any thermal noise the
      model reaches 65.1 dB, so the capacitors cannot close the gap.
   2. A finer level sweep, -4 to -0.25 dBFS in 0.25 dB steps: 63.04 dB, no gain over the 13
      levels of the bench.
   3. The second stage's coefficient c2 (its input and DAC weights scaled together, the
      quantizer reading only the sign of v2): 63.02, 63.35 and 63.57 dB for 0.5, 1.5 and 2
      times the drawn 0.5. A larger c2 makes the comparator's offset and the second stage's
      noise smaller against v2, but at twice the coefficient v2 would reach about 1.2 V at
      -3 dBFS, beyond the OTA's swing of 1.0 V, where the model clips it.

   The best figure is 63.98 dB (attempt 1) at tt; the bench prints 60.1 dB at slow.

   ``peak_snr`` stays in ``signoff/pending`` with its best figure.

Measurement
-----------

Slow corner's loop record refused as having no tone
   The spectrum code first required the tone to be the strongest bin between fs/32 and
   15 fs/32. At slow (``loop``) one bin of shaped noise near 7.6 MHz reached -7.0 dBFS against
   the tone's -7.8 dBFS centre bin, which is normal for a 256-point record of a 1-bit loop whose
   noise rises towards fs/2. The check now looks for the tone in the 4 to 6 MHz span only, where
   a tone placed in the wrong band still fails (``tests/test_spectrum.py``). The same record then
   gives -6.02 dBFS and 13.4 dB.

Clock generator, virtual-ground order
-------------------------------------

Output side of a feedback capacitor opened before its virtual-ground side
   The integrate gates of Kk took Ik and IkB on both plates, and Ik fell with P1, about 1.2 ns
   after P1E. Which gate opened last then depended on the voltage it passed, and for low
   outputs the output gate opened first, so its channel charge went through the held Kk into
   the still-connected virtual ground. The coefficient fit gave a dump share of 1.013 and a
   carry of -1.7% in ``res1`` at slow (1.022 and -2.5% in ``res2``). The top-plate gates to the
   virtual ground opened together with the bottom-plate dump and DAC gates in the same way. The
   virtual-ground gates now have lines of their own (IkE four stages ahead of Ik, GA and GB two
   stages ahead of DPA and DPB), and the ``clkgen`` bench reports the lead (``vg_lead_ns``).

First early lines led by 0.07 ns or less
   The first early lines were plain inverters after the early gate. IkEB, which drives the
   100 um PMOS of every virtual-ground gate (about 0.8 pF), rose 0.36 ns after IkE, and GBB was
   as slow, so the top-plate lead was -0.07 ns at tt. GAB and GBB are now NAND gates of
   ``p2_core``, P2 and the path select, one stage ahead of P2's predriver, and the IkEB drivers
   are 1.5 times wider. That gave 0.18 ns at fast at half supply, but from the end of one edge
   to the start of the other only 0.05 ns at tt. Ik now takes P1 and falls four stages after
   IkE, and GA and GB have 3 um pull-downs: 0.29, 0.34 and 0.41 ns at half supply and 0.18,
   0.22 and 0.29 ns edge to edge (fast, tt, slow, schematic ``res1``).

Held charge read from a floating bottom plate
   ``clk_held_charge`` read the voltage across a held Ci, whose bottom plate floats and follows
   path B's bottom plates through 14 to 15 fF of extracted wiring (4.8 fC at tt), while the
   charge on the top-plate node did not move. A held node gains charge only through the
   channels of its off switches, so the bench now integrates their drain currents. The probes
   sit in ``res2``, whose devices keep their names because it is always a schematic.

First resonator's OTA
---------------------

The figures in this section are schematic runs of ``signoff sim`` at the named corner, with
``res1`` from its schematic. "Wired" means the virtual grounds and outputs carry the 181 and
178 fF that ``ota_loop`` reads from the extraction. "Fully wired" means every net of the first
resonator's network also carries its extracted capacitance, lumped to ground (26 nets, 3.9 pF
in all). These runs used development copies of ``settle`` that add the loads, because the drawn
``res1`` still holds ``ota``.

Extracted settling slower than the stability bench predicts
   The extracted ``res1`` settled with tau = 3.0 ns at tt, a crossover of 53 MHz, while
   ``ota_loop`` gives 65.4 MHz in the first resonator's integration phase. On the schematic the
   two agree: ``settle`` without wire loads falls with tau = 2.36 ns (67 MHz) from 8 ns on. The
   fully wired schematic with ``ota`` settles in 21.16 ns at tt against 20.9 ns extracted, and
   the wired one in 19.86 ns. The difference is the wiring on the feedback and input capacitors'
   plates (200 to 250 fF on each K plate), which ``ota_loop`` does not add, not a pole outside
   the loop. Four times wider join gates and twice wider dump gates in a development copy of
   ``p2p1`` moved the wired ``ota1`` at slow, -40 C only from 18.85 to 18.57 ns. The last few
   millivolts still decay more slowly than the loop (0.55 a nanosecond at first, 0.68 at the
   end at tt, 0.44 and 0.78 at fast); that slower term was not found.

Sampling-phase margin with the larger pair alone
   A 72 um pair on a 760 uA tail with 200 fF output capacitors raised the integration-phase
   crossover from 65 to 104 MHz at tt, but the sampling phase crossed at 221 MHz with 66.9
   degrees at tt and 53.1 at slow. ``ota1`` now switches about 1 pF a side onto each output in
   the sampling phase only.

Load switches on P1 delayed p2
   With 40/0.15 and 100/0.35 um load switches on P1 and P1B, p2 rose 1.7 ns late in ``settle``
   (384.3 against 382.6 ns). The clock generator drives P1 and P1B with 1.2 and 0.6 um NMOS
   sized for the CMFB switches. The load switches now have drivers of their own in ``ota1``,
   which load each phase line with one small gate.

State grew by 1.3 to 2.9% a step with the load switches on P1
   With the load switches opening on P1's fall, ``settle_step_error`` at tt read 1.28, 1.56 and
   2.91% for 8, 16 and 40 um NMOS (wired, 27 C), against 0.75% without the load. The state was
   already wrong at the end of the integration phase, and the error grew with the state. P1's
   fall also takes the holding feedback capacitor off the output, and the switches' channel
   charge reached it while its gates opened. A NOR latch set by P1 and cleared by P2 now holds
   the load on the output until P2 rises, inside the integration phase, where a charge on the
   output node settles out. ``settle_step_error`` then read 0.53% (16 um) and 0.43% (40 um).

Stability bench lost its operating point with ``ota1``
   ``ota_loop`` at slow and at ``ff_1v7_cold`` fell back to a transient operating point and
   gave -999 degrees for every case, with the node sets and iteration limits of the bench. The
   bench now finds the operating point in two steps: first with each resonator's outputs
   pinned to VCM through 1 ohm, then with the pins open, from node sets that the control block
   takes from the first step. The margins at tt came out the same as with the old bench.

``ota_ac`` lost its operating point with both amplifiers in one deck
   At slow, 1.7 V and -40 C the second level of the sweep did not converge once ``ota1`` joined
   ``ota`` in the deck. Node sets on the bias lines and the inputs fixed it. Node sets on the
   outputs as well sent the +0.6 V level at tt, 1.7 V and 85 C to a wrong solution (-53 dB for
   ``ota``), so the outputs are left free. ``ota``'s figures at the other levels did not move.

Settling aim of 17 ns missed at slow
   The first resonator was to settle in at most 17 ns extracted at every corner and temperature
   end, which on the schematic means about 15 ns with the wire loads. Attempts, each with
   ``ota1``'s 72 um pair on a 760 uA tail:

   1. 200 fF fixed output capacitors and a 0.8 pF sampling-phase load: 10.8 to 11.7 ns at fast,
      14.2 to 14.8 ns at tt and 16.8 to 18.9 ns at slow (wired); fully wired 16.3 ns at tt and
      19.5 and 18.5 ns at slow, -40 and 85 C.
   2. The same OTA with four times wider join gates and twice wider dump gates in a development
      copy of ``p2p1``: 18.6 ns at slow, -40 C (wired), against 18.9 ns.
   3. No fixed output capacitors and a 1 pF sampling-phase load (the cell as committed): 10.0
      to 10.9 ns at fast, 13.3 to 13.8 ns at tt and 15.6 to 17.7 ns at slow (wired); fully
      wired 15.3 ns at tt and 18.6 ns at slow, -40 C.

   The slow corner at -40 C binds. There the error falls by only 0.64 to 0.67 a nanosecond from
   4 ns on (attempt 3), tau = 2.4 ns, against 1.4 ns for the 112 MHz integration-phase
   crossover of ``ota_loop``. In attempt 1 the fast corner's last millivolts decayed at 0.78 a
   nanosecond. The term that is slower than the loop was not found. ``settling`` stays in
   ``signoff/pending`` until the redrawn ``res1`` is extracted.

First resonator's layout
------------------------

Path B's bottom plates coupled 14 to 15 fF into path A's
   The extraction of ``res1`` (``make layout``) gave 14.16 and 15.12 fF between the two paths'
   bottom plates and 20.48 and 19.58 fF between their top plates, P and N side. In the input
   row path A's and path B's units sent their bottom plates into the channel they shared, so
   two met2 tracks ran 0.38 um apart from the input row down to the buses, and outside the
   ring the two paths' top-plate buses and the trunks under them were neighbours over the
   whole height of the array and the switch rows. The input row's bottom plates now go to
   channels of their own, and a VSSA bus, strip or track lies between the paths' buses, trunks
   and switch-row tracks. The figures are now 0.84 and 1.16 fF (bottom plates) and 4.64 and
   3.80 fF (top plates), most of the rest on the row track that passes the other path's units
   in the array.

Model measurements
------------------

First resonator's settling share applied twice
   The coefficient fit read the first stage's state at the fall of p1e, which is what res2
   samples, and measured ``r1_settle`` from there to the fall of p1. The model then took that
   share off the state once more in what res2 sees. The first stage is now fitted on its
   settled output at the fall of p1, and ``r1_settle`` gives res2's sample from it
   (``doc/model.rst``, Equations).

Carry term outside every test
   Flipping the carry's sign in ``model/tatra_loop.sv`` left all 27 model tests passing. The
   rough parameter set of ``tests/test_model.py`` now has a carry in both stages, and its
   one-period reference adds it, so the sign flipped or the carry taken from the dumped or the
   integrating capacitor each fail. An unmeasured model parameter used to keep its ideal value
   without a word, and now stops the bench with its name.

Chopped deck's first fit left 1 mV of residual
   The first chopped run at tt (extracted ``res1``) fitted one input-minus-DAC charge per path
   and left 1.0 mV rms, the size of the charge itself. The dumps' increments repeat every 12
   periods to 0.05 mV, because the charge depends on which of the three feedback capacitors
   integrates it: over the three capacitors of a path it spans 3.3 mV, around path means of
   -0.6 and -1.4 mV. Where the chop turns over, the input holds one level for three periods,
   and the next two dumps of each path differ by up to 1 mV. The fit now takes the charge and
   the offset per path and capacitor, and starts the second half after the turnover from its
   own states. The rerun leaves 0.43 mV rms over both halves, and on the first run the half
after the turnover alone fits to 0.03 mV. The states are read
   2 ns before the fall of p1e, where the output is flat, instead of on the p1 edge, which
   kicks it by up to 0.3 mV.

Noise transient stopped at the hold release
   With the random sources stepping every 0.25 ns from t = 0, one step fell on the 2 ns
   breakpoint of the start-up hold, and ngspice stopped with a time step of 3e-22 s. The
   sources now start a third of a step late. The first complete run had its noise window open
   over the end of p1, where the states are read, and was discarded.

Chopped path ratio against the path_weight bench
   At tt without mismatch the benches disagree by more than either resolves. The chopped deck
   (extracted ``res1``) gives -0.392% for (in_a/dac_a)/(in_b/dac_b) - 1 and -0.080% for
   in_a/in_b - 1. ``path_weight`` (the schematic network and OTA) gives -0.029% and -0.032%, and
   the 32-dump fit of the same extracted ``res1`` gives +0.519% and +0.296%. Within each path the
   chopped deck finds the input weight 0.3% (a) and 0.7% (b) over the DAC weight, and
   ``path_weight`` finds it 1.4% under. Three causes are open and none was separated in the time
   of these runs: the extracted against the schematic network, the per-capacitor spread of the
   input-minus-DAC charge (each weight of ``path_weight`` is taken on one dump, so on one
   feedback capacitor, and that spread is 1.6% of the DAC weight at tt), and a weight that
   depends on the input level (full scale in the chopped deck, 0.2 and 0.4 V in the fit). The
   per-sample table is below. An attempt to separate the first cause by running ``model_mm`` on
   the schematic (``signoff sim ... model_mm --schematic``) stopped in every sample, because the
   coefficient fit looks up the CMFB node by its flat name in the extracted netlist
   (``xota_cmfb``), which the schematic's ``res1`` does not have.

Model figures before the clock and OTA repairs
----------------------------------------------

These figures were made on the model fixes of this section's entries (chopped path weights in
``model_mm``, the noise that stays in the first resonator, one settle share, every parameter
measured), before the clock generator's early phase lines and the first resonator's new OTA. They
come from ``signoff sim`` runs of the ``model``, ``model_mm`` and ``path_weight`` benches on a copy
of the project's configuration whose model benches list ``p2p1`` (the noise transient needs it)
and allow 40 and 45 minutes. ``res1`` is extracted from the current layout and the other cells are
schematic. The machine ran other simulations beside them, so CPU minutes are those of a loaded
machine. They are to be rerun after the merge with ``make model_corners`` and
``make path_compare``.

.. list-table:: ``model`` bench, one run per corner
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Peak SNR in 200 kHz (``peak_snr_db``)
     - 64.79 dB
     - 60.42 dB
     - 66.35 dB
   * - IM3, two tones at -12 dBFS (``im3_dbc``)
     - -71.40 dBc
     - -68.68 dBc
     - -84.39 dBc
   * - Noise below the tone, whole-loop input (``noise_below_tone_db``)
     - 16.69 dB
     - 8.21 dB
     - 16.47 dB
   * - Same figure, mean and deviation over 36 tone phases
     - 14.03, 1.93 dB
     - 13.95, 2.09 dB
     - 14.44, 1.60 dB
   * - Image without mismatch, fitted weights (``image_nominal_dbc``)
     - -51.76 dBc
     - -49.56 dBc
     - -59.82 dBc
   * - First resonator, dump and carry (``r1_dump``, ``r1_carry``)
     - 1.00893, -0.481%
     - 1.00627, -1.084%
     - 1.00400, +0.058%
   * - Second resonator, dump and carry (``r2_dump``, ``r2_carry``)
     - 1.00544, -0.824%
     - 1.02445, -2.763%
     - 0.98978, +0.805%
   * - Noise per integration, first and second resonator (``r?_noise_v``)
     - 134, 278 uV
     - 113, 230 uV
     - 157, 329 uV
   * - Share of the OTA's closed-loop noise that stays (``ota_stored_share``)
     - 0.308
     - 0.336
     - 0.309
   * - CPU time of the bench (block decks and model)
     - 10.9 min
     - 10.0 min
     - 8.7 min

The whole loop was not rerun. Against its 12.71 dB at tt from the CI run of commit ae63338,
``model_agreement_db`` is 3.98 dB, over the 2 dB goal, where that CI run's model gave 0.09 dB.
The record is chaotic in the parameters: the same tt run's waveform fitted by the previous
coefficient code, whose weights differ by about 1e-5, gives 13.38 dB on the same record, and
the 36 tone phases scatter by 1.9 dB. The peak SNR at tt rises by 1.2 dB over the CI run's 63.6
dB with the smaller noise figure, and slow stays at 60.4 dB.

The chopped deck alone at tt without mismatch took 10.0 CPU minutes (96 periods), and gives a
path ratio of -0.392% and an input ratio of -0.080% (entry above). The noise estimate takes
about 3.5 CPU minutes of each run. ``path_weight`` takes 6.3 CPU minutes a run.

``model_mm`` was run on the first six mismatch samples only (``--samples 6``), and
``path_weight`` on the same six, because 20 samples of both did not fit the time of these runs.
A ``model_mm`` sample now takes about 15 CPU minutes instead of 4, of which the chopped deck is
8.7 and the noise estimate 3.5. Path ratio is (in_a/dac_a)/(in_b/dac_b) - 1 and input ratio
in_a/in_b - 1.

.. list-table:: ``model_mm`` and ``path_weight`` at tt, first six mismatch samples
   :header-rows: 1

   * - Sample
     - Image (``image_dbc``)
     - Path ratio, chopped
     - Path ratio, ``path_weight``
     - Path ratio, 32-dump fit
     - Input ratio, chopped
     - Input ratio, ``path_weight``
     - CPU minutes of ``model_mm``
   * - 1
     - -49.71 dBc
     - -0.270%
     - -0.075%
     - +0.429%
     - -0.008%
     - +0.124%
     - 15.3
   * - 2
     - -54.52 dBc
     - -0.307%
     - +0.076%
     - +0.288%
     - -0.073%
     - -0.095%
     - 15.4
   * - 3
     - -50.74 dBc
     - -0.468%
     - +0.248%
     - +0.237%
     - -0.177%
     - +0.206%
     - 14.7
   * - 4
     - -53.78 dBc
     - -0.362%
     - +0.131%
     - +0.720%
     - +0.042%
     - -0.281%
     - 14.8
   * - 5
     - -54.97 dBc
     - -0.345%
     - +0.099%
     - +0.646%
     - +0.024%
     - -0.006%
     - 11.5
   * - 6
     - -55.80 dBc
     - -0.306%
     - -0.262%
     - +0.661%
     - -0.048%
     - -0.585%
     - 11.4

The image is -55.80 to -49.71 dBc, with sample 1 over the specification's -50 dBc. The mean is
-53.25 dBc over the six and -52.74 dBc over the first five, which ``image_mean`` judges. The
chopped path ratio stays between -0.47 and -0.27% on every sample (deviation 0.07%), close to
its -0.39% without mismatch, and sample 1, whose image is the largest, has the smallest, so the
image is no longer set by the first resonator's path ratio but by another path difference (the
input gates' lag or the second resonator). ``path_weight`` scatters from -0.26 to +0.25% around
its -0.03%, and the two benches differ by 0.04 to 0.72% sample by sample, beyond its 0.15%
resolution. The 32-dump fit of the same runs gives +0.24 to +0.72%. Which of the three the
circuit has is the open question of the entry above. The six samples of ``model_mm`` took 83 CPU
minutes together and the six of ``path_weight`` 25.

CI cost
-------

Whole loop twice as dear with the new clock generator
   With the early virtual-ground lines (318 MOSFETs in the clock generator instead of 228),
   ``ota1`` and its load-switch latch, and the redrawn ``res1``, the loop deck at ngspice's own
   trtol of 1 ran for more than 88 CPU minutes a corner in a loaded CI run of commit 4c6c0ce
   without ending, against 38 to 42 before; a fresh-clone ``make loop_tt`` of the same commit
   reached 91 CPU minutes at tt, with the CI run beside it, before it was stopped. At that cost
   a CI run cannot end within two hours on 8 cores. ngspice lowers trtol from 7 to 1 for the
   whole deck because of the sequencer's XSPICE devices, and every other deck of the project
   runs at 7, so the loop deck now sets it back (``set xtrtol=7``). At trtol 7 the three corners
   give tones of -5.97, -5.96 and -5.92 dBFS and 15.30, 15.22 and 15.05 dB of noise below the
   tone (tt, slow, fast), with 201 to 209 timepoints a period and about 60 CPU minutes a corner
   beside ten other simulations. The same comparison at trtol 1 on the present circuit is still
   to be made (``make loop_tolerance`` runs both and writes ``doc/loop_tolerance.csv``), because
   those runs did not end in this landing's time.

Mismatch samples four times dearer
   ``model_mm`` with the chopped deck took 15 to 16 CPU minutes a sample in the loaded CI run
   (56 growth dumps, 70 periods of the whole first and second resonator with the clock
   generator), against about 4 with the coefficient fit alone, and ``path_weight`` took 8 CPU
   minutes a sample with the new clock generator, against 3.6. The chopped deck now runs 40
   growth dumps (0.073% resolution), and the noise decks are left out of the mismatch samples,
   where thermal noise puts no tone at the image frequency.

Planted model fault rerun twenty samples
   ``p2p2_dac_b_from_a`` was aimed at ``image_mean``, a mismatch row that signoff reruns two
   samples at a time after every other bench. It now aims at the project's own row
   ``image_nominal`` of the ``model`` bench, one run at tt. The patch was rewritten for the
   networks as pages (path B's instances take path A's latch).

Layout differed from build to build
   Two builds of one commit gave GDS files that differed beyond their timestamps, and extracted
   netlists that differed in 1591 lines (coupling capacitors moved by up to a few percent), so
   every CI run simulated another chaotic record of the loop. The trunk router breaks ties in
   the order of a Python set, and string hashing is seeded afresh in every process. The router
   now takes its nets in sorted order and breaks ties by name. Builds under different hash seeds
   then extract the same netlist to the byte, and that layout passes DRC, LVS and the planted
   layout fault (``signoff run signoff/res1.toml --only drc,lvs,pex,faults``). The loop and
   model figures of this landing were made on earlier builds, before the fix.

Wake-up deck three times dearer than its figures need
   ``wake`` simulates the whole macro with the sequencer as kit cells (about 1330 MOSFETs), and
   ran for 2.4 us with ngspice's default sparse solver: 18.4 CPU minutes at tt, 27 C on its own
   (``signoff sim signoff/tatra.toml wake --corner tt --at temp=27``), and nine such runs in
   every CI run. With ``.option klu`` the same run took 8.7 minutes of analysis, with 7450
   accepted timepoints against 7447 and every figure equal to the printed digit. Device bypass takes another fifth off.
   It moves the VDDA current averages by 0.14% at tt and 0.2% at slow, equally in both windows,
   so the bias error moves by less than its own scatter from one period to the next.

   DVALID rises 29 clocks after the release, at 1.6755 us at tt and at slow, -40 C. From the
   third period after it, the per-period VDDA current at slow scatters between 0.07% and 0.16%
   from its value at DVALID with no trend, and VBN and the source-gate voltage on VBP stay within
   0.15 mV (a 1% change of the OTA current is about 1.1 mV). The run now ends at 2.0 us, six
   periods after DVALID, and costs 6.1 CPU minutes at tt, 6.3 at slow and 6.4 at fast, 85 C.
   The figures:

   ========================  ==============  ==============  ===============  ===============
   run                       tt wake (us)    tt bias (%)     slow wake (us)   slow bias (%)
   ========================  ==============  ==============  ===============  ===============
   2.4 us, default solver    1.4704          0.025           not run          not run
   2.4 us, KLU               1.4704          0.025           1.4705           0.170
   2.4 us, KLU and bypass    1.4704          0.025           1.4705           0.157
   2.0 us, KLU and bypass    1.4704          0.013           1.4705           0.168
   ========================  ==============  ==============  ===============  ===============

   Averaged from the written waveform of the 2.4 us run with bypass at slow, the windows ending
   3 to 14 periods after DVALID give 0.07% to 0.16%, and the one ending six periods after it,
   which the 2.0 us run takes as final, gives 0.16%, at the top of that band. A DVALID
   later than 1.8 us would leave fewer than four periods, and the deck then prints no bias
   error, so ``wake_bias`` fails instead of comparing a window with itself. A DVALID after
   2.0 us fails both rows through the failed measure. Note that a sequencer with a longer wake
   count (1.6 to 2 us, still inside the specification's limit) would fail this way, so the run
   must grow with the count.

``pd`` with KLU
   ``pd`` took 1.7 CPU minutes at tt, 0.4 of them reading the netlist. With KLU it takes 1.1 at
   tt, 1.06 at slow and 0.9 at fast, and ``ipd_ua`` reads 0.009144 uA at tt against 0.009163
   before. A 50 ns step took it down by another 11 s and moved ``ipd_ua`` by 0.8%, so the 10 ns
   step stays.

Whole loop with KLU and device bypass
   A 45-period cut of the loop deck at tt (res1 extracted, 728 MOSFETs, trtol 7) took 460 s with
   ngspice's default sparse solver, 430 s with ``bypass=1``, 246 s with ``klu`` and 213 s with
   both, with the same 8,750 timepoints and 37,700 iterations in every case. Matrix factoring
   went from 153 s to 33 s, and bypass took the device loading from 181 s to 149 s. The deck now
   sets ``.option klu bypass=1``. The three corners then ran in 29.3 (tt), 30.8 (slow) and 29.0
   (fast) CPU minutes with five to seven other simulations beside them, against about 60 before,
   and gave tones of -5.97, -5.96 and -5.93 dBFS, noise below the tone of 13.73, 13.05 and
   14.59 dB and 4.69 mW at tt (``signoff sim`` of the loop bench at each corner, commit
   e00d797). The noise figures moved from 15.30, 15.22 and 15.05 dB with the old solver: the
   record is chaotic in the last digits of the solution, and the moves stay within the 1.6 to
   2.1 dB spread that one 256-point record shows over tone phases. Gear integration on the same
   cut took 13,800 timepoints and 353 s, and a 2 ns largest step 7,960 timepoints and 211 s,
   so neither was taken. The aim of 20 CPU minutes a corner is not met.

KLU in the noise transient and the comparator deck
   ``.option klu`` halves ``coef.sp`` and ``chopped.sp`` (about 190 and 325 CPU seconds against
   310 and 550 at tt with the same timepoints, development runs ``build/dev/base_mm`` and
   ``build/dev/klu_mm``), but it did not work in the two other transient decks of the model bench.
   ``noise_tran.sp`` stopped at 0.13 ns, the first step of its random sources, with a time step
   too small on a rotating capacitor's gate (``xnetq.k0n_g``), and ``comp_offset.sp`` took six
   times the Newton iterations (97 CPU seconds against 17, development run ``build/dev/klu_tt``).
   Both decks keep ngspice's default solver.

OTA curve and divider decks ran twice
   The model bench ran ``ota_curve.sp`` twice, because the gain curve read its two series through
   a generator that started the deck once for each, and ``feedback_factor.sp`` twice, once for
   the OTA figures and once for the noise figures. Each now runs once a bench run.

Block bench cost
----------------

The clocked block benches (``clkgen``, ``p2p_charge``, ``path_weight``, ``res_coef`` and
``settle``) take their supplies, references, bias, clock generator, reset and schedule from
``benches/clocked_fixture.spice``, and each deck sets its own timing (``tper``, ``tr``, ``t0``
and ``tdl``). With the fixture every figure of the five is the same to the last printed digit.
The figures below come from ``signoff sim`` at tt on commits 4a9ca01 (before) and 02f875e
(after). The variants in between were the earlier run's ``run.sp``, edited and rerun with
ngspice. CPU times are from single runs at tt with one ngspice thread, while two other
worktrees ran their own simulations on the same 8 cores.

Block benches held to 0.1 ns steps
   ``path_weight`` and ``res_coef`` ran ``.tran 0.1n``, which caps ngspice's step at 0.1 ns, and
   ``clkgen`` capped it at 0.05 ns with ``maxstep``. ``path_weight`` took 9.9 CPU minutes
   nominal and 9.2 to 10.1 for each of mismatch samples 1 to 3, ``res_coef`` 11.2 and
   ``clkgen`` 4.2. Every figure of ``path_weight`` and ``res_coef`` is read while the outputs
   are held, so both now run KLU (``.option klu``) at a 1 ns step and take 2.9 to 3.1 and 3.3
   CPU minutes. The nominal path ratio error went from 0.023 to 0.014%, and the figures of
   samples 1 to 3 moved by at most 0.022%, within the bench's 0.15% resolution. Sample 1's ratio
   error went from 0.205 to 0.199%, so that sample now meets the 0.2% row by less than the bench
   resolves, and sample 2 still misses it (0.225 before, 0.203% after). The coefficients of
   ``res_coef`` moved by at most 0.0001. ``clkgen`` keeps its 0.1 ns step, with KLU and without
   the 0.05 ns cap, takes 2.0 to 2.3 CPU minutes and gives the same dead times and leads to
   0.0001 ns and the same held charges within 0.01%.

Larger steps move the clock generator's dead time
   With KLU at a 0.3 or 1 ns step, ``clkgen`` read 1.070 and 1.072 ns of dead time from p1 to
   p2 instead of 1.017 ns, and a virtual-ground lead of 0.704 ns instead of 0.729 ns for the
   K capacitors. Both are beyond the 0.02 ns to which the dead times were compared, so the
   bench stays at 0.1 ns.

KLU moves the settling figure at slow
   ``settle`` with KLU gave the same settling figure at tt and 27 C within 0.001 ns, but at slow
   and -40 C the end of the up step moved by 1.5 mV, the settling figure from 17.77 to 18.54 ns
   and the step error from 0.251 to 0.328%. The bench keeps ngspice's own solver and its 4.3 CPU
   minutes a run. With two reset periods instead of four (both with KLU) it read 16.15 ns instead
   of 14.15 ns at tt, so its figures still depend on the state that the reset leaves. The two
   solvers find different operating points at slow and -40 C. With KLU the clock generator's K,
   DAC and dump lines (i0 to i2, u0 to u2, dpb and their complements) start at the other rail. By
   150 ns, inside the reset, both runs have the same line levels, yet the resonator output
   differs by 0.6 mV after the first dump and by 1.4 mV after the second. We take it that charge
   which the operating point leaves on nodes that the reset never switches carries into the
   measured steps. Until the reset clears that charge, the bench's figures hold only for
   ngspice's own solver. The run now ends 30 ns into period 6 instead of at its end, which gave
   the same figures to the last printed digit at tt 27 C and slow -40 C and removes about 4% of
   its timepoints.

KLU slows the stability bench
   ``ota_loop`` (an operating point and four AC sweeps) took 53 CPU seconds with KLU against 41
   without, with margins within 0.0001 degree, so it keeps the default solver. ``comp_dec``
   took 4.6 CPU seconds with KLU against 5.6 and gave the same figures, so it uses KLU.

Planted network fault caught by a model run of 15 minutes
   ``p2p2_dac_b_from_a`` aimed at ``image_nominal``, so signoff reran the whole ``model`` bench
   at tt after every other check (about 15 CPU minutes, with the layout drawn again for a cell
   that is not drawn), at the end of the run where nothing else can share its time. It now aims
   at ``res2_dac_weight``, a row of the project's own on ``res_coef`` (the second resonator's
   DAC weight within 4% of its designed 0.25), which runs at each corner in about 3 CPU
   minutes. With the patch applied to a copy, ``res_coef`` at tt gave a DAC weight of 0.041 and
   an input weight of 0.173 (0.2497 and 0.4933 clean), so both of the second resonator's new
   rows miss (``signoff sim`` of ``res_coef`` at tt on a patched copy of commit 5f00d08). ``image_nominal`` stays as a row of the model bench.

CI still four times its CPU aim
   The CI run of commit 8b25561 (fresh clone, empty HOME, 8 cores) ended green in 79 minutes
   against more than 120 for the previous landing, but its simulations took about 600 CPU
   minutes against the aim of 150, and a loop corner took 35.7 against 20. ``model_mm`` (189),
   the three loops (107), ``settle`` in both configurations (97), ``wake`` (68),
   ``path_weight`` (66) and ``model`` (45) make up nearly all of it. On a 2-core machine this
   run would not end within two hours. What is left to try, none of it done here: the mismatch
   samples still run both the coefficient fit and the chopped deck (about 90 periods of both
   resonators with the clock generator); the settling bench cannot take KLU until its reset
   clears the start state; ``noise_tran.sp`` spends most of its 7 minutes on the breakpoints of
   its random sources outside the noise window; ``wake`` would save 18 CPU minutes with the
   sequencer as its d_cosim model, which was measured and not taken, because this is the only
   run of the synthesized sequencer's transistors through power-up; and the two settling
   benches simulate the same extracted cell for the two configurations, whose locked limits
   both hold the settling row.
