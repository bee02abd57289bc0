Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. A second review of the plan later added three cases (R2-1 to R2-3), a review of the first
transistor landing five more (L1 to L5), and a review of the landing with the drawn first
resonator and the loop model seven more (R3-1 to R3-7). D1 is a fault outside the
specification's corners that the datasheet did not state. Each row gives
the failing case, how bad it is, what we changed, and the test or run that covers it. Runs are
named by bench and corner of ``signoff run signoff/tatra.toml`` unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The ideal (1 + z^-2)^2 loop with a 1-bit quantizer at OSR 50 peaks near 66 dB, so the
       specification's 68 dB peak SNR cannot be met by any circuit.
     - Breaks a limit
     - None possible within the loop. The budget is 66 dB ideal and 65 dB at the worst corner, and
       the ``peak_snr`` row stays in ``signoff/pending`` with its best figure.
     - ``tests/test_spectrum.py::test_ideal_bitstream_known_answer`` (65.8 dB at -3 dBFS,
       2^16 points); ``model`` (63.0, 60.1 and 63.8 dB at tt, slow and fast; ``make
       snr_attempts`` for the three recorded attempts).
   * - 2
     - With Co1 = 2 Ci1 the first resonator swings 0.62 V per side and steps 1.0 V between
       periods, beyond a folded cascode at 1.7 V and -40 C.
     - Breaks limits
     - Co1 = 4 Ci1, and stage 2's DAC is half its input coefficient (Ci2 in two halves). The ideal
       loop gives 0.32 V peak and a 0.49 V largest step per side at -3 dBFS.
     - ``settle`` at every corner and temperature end (0.51 V per side step).
   * - 3
     - A single 256-point record scatters by 1.9 dB over tone phases, so about one design in four
       misses a ``loop_noise`` row by chance.
     - Breaks limits at random
     - The tone phase is fixed once by a written rule (median of 360 phases of the ideal loop)
       before any transistor run, and never retuned.
     - ``python3 -m model.loop_deck`` (record in ``model/tone_phase.txt``); ``loop`` at tt.
   * - 4
     - Reset noise of the rotating feedback capacitors was left out of the noise budget.
     - Eats margin
     - The budget uses 24 kT/(OSR Ci1) with Ci1 = 0.5 pF.
     - ``model`` prints the noise of each stage by source (kT/C and OTA, an estimate from
       ``.noise``); the OTA dominates the first resonator, 290 against 100 uV at tt.
   * - 5
     - A small input transmission gate has 1 kohm at 0.9 V at the slow corner, and its
       signal-dependent lag gives IM3 of -69.6 dBc.
     - Breaks IM3 at slow
     - Input gates sized for at most 250 ohm at 0.9 V at the slow corner.
     - ``sampler_ron`` at every corner (166 ohm at 0.9 V at slow); ``model`` and ``model_mm``
       take each path's lag and its change with the level from the drawn gates, and ``im3``
       runs at every corner.
   * - 6
     - Faults aimed at the loop would double the longest run, and the loop run could pass
       signoff's time-out.
     - Breaks the CI aim
     - Faults aim at short rows only. The loop deck was timed and its ``minutes`` set from that.
     - ``loop`` prints its MOSFET count, timepoints and CPU minutes; CI prints every bench's
       runs and minutes (``benches/run_cost.py``). In the CI run of commit 8b25561 the three
       faults took 328 s and the whole run 79 minutes.
   * - 7
     - An unclipped loop never recovers from a +3 dBFS overload.
     - User-visible, no row
     - The model clips each resonator at its measured swing and gets an overload run.
     - ``model`` prints the recovery: 22, 44 and 18 clocks at tt, slow and fast.
   * - 8
     - DVALID at the fall of RST_INT flags four outputs made from the reset state.
     - Minor
     - DVALID rises four clocks after RST_INT falls, and the SR and DAC latches clear in reset.
     - ``seq_tb``; ``wake``.
   * - 9
     - The power table added to 4.5 mW but was labelled 5 mW.
     - Minor
     - Corrected.
     - ``loop`` (``power_mw``).
   * - 10
     - A loop deck with kit cells for its logic would need hours a corner.
     - Breaks CI
     - ``seq`` enters the long decks as SystemVerilog through d_cosim, and the deck is kept near
       600 MOSFETs.
     - ``loop`` prints its MOSFET count and CPU minutes.
   * - R2-1
     - The schedule state changes in the 0.5 ns gap between p2 and p1; a late edge lets p1 reopen
       the wrong sampling switch, an early one dumps the wrong capacitors.
     - Breaks the loop at fast
     - ``clkgen`` latches S during p1 for the p2 gates, and a copy advanced by one state during p2
       for the p1 gates, so no gate ever sees S change while its phase is high.
     - ``clkgen`` at every corner, with the project's own rows ``clk_held_charge`` (charge lost by
       a held input capacitor across the schedule change) and the two dead times; ``loop``.
   * - R2-2
     - Supplies ramping with PD already low leave ``seq`` in a random state, possibly with two
       paths sampling at once, until PD toggles.
     - Breaks the macro at power-up
     - The schedule ring corrects itself to S0 from any state that is not one-hot, and the port
       table states that PD must be high until the supplies are valid. The benches apply that.
     - ``seq_tb`` (corrupt-state recovery); ``wake`` and ``startup``.
   * - R2-3
     - ``ota_loop`` covered only the integration phase, where the feedback factor is lowest; in p1
       the feedback factor doubles and the crossover moves up.
     - Stability unshown
     - ``ota_loop`` runs both resonators in both phases, each with its own feedback and load, and
       prints the smallest margins.
     - ``ota_loop`` at every corner.
   * - L1
     - ``ota_loop`` tied Co straight to the virtual ground, leaving out the transmission gates
       whose resistance puts a pole near crossover. With them, the sampling phase had 47.8
       degrees (res1) and 34.0 degrees (res2) at tt against 60.
     - Breaks ``ota_pm``
     - The bench breaks the loop inside both resonators as built (ota core, CMFB, network and
       next stage, phases held at DC), with res1's extracted wiring on its virtual grounds and
       outputs. Wider feedback gates, 400 fF output capacitors and 0.5 pF of res2's own output
       load restore the margin (``doc/failures.rst``).
     - ``ota_loop`` at every corner (``ota_pm``, ``ota_cm_pm``).
   * - L2
     - VBPC followed VDDA and the folding branch was the difference of two unrelated mirrors,
       so the gain at the swing edge fell to 49.9 dB at 1.7 V (tt) and 38.8 dB at fast, 1.7 V,
       85 C.
     - Eats the gain budget
     - Replica-biased cascode lines, a cascoded VBP diode fed by a VBN mirror, mirrors drawn from
       unit fingers and regular-Vt PMOS cascodes in their own wells. Three recorded attempts; the
       gain still misses 60 dB at the hot edges (``doc/failures.rst``).
     - ``ota_ac`` with the project's own rows ``ota_gain`` and ``ota_gain_swing`` at 1.7 and
       1.9 V, -40 and 85 C; ``make crossings``.
   * - L3
     - ``settle`` judged p2 against its own end, so the next stage's charge in p1 and a
       compressed or clipped end value went unseen, and only one direction ran.
     - Hides a limit
     - ``settle`` steps both ways to +-0.30 V a side, judges p2 against its end and the next
       stage's charge in p1 against the value when p1e falls, and holds that value to the ideal
       step. It found the virtual grounds 0.3 V low, which the reset of the idle feedback
       capacitors mends; the row still misses at slow.
     - ``settle`` at every corner and temperature end, schematic (``signoff/tatra.toml``) and
       extracted (``signoff/res1.toml``), with the project's own row ``settle_step_error``.
   * - L4
     - The loop deck spent most of its timepoints in the 4 ns after each clock edge and timed
       out on a loaded machine.
     - Breaks CI under load
     - The clock generator's lines were reordered into single chains and its drivers made
       weaker (about 10% fewer timepoints). Half the cost comes from ngspice lowering trtol to 1
       for the sequencer's XSPICE devices. With the larger clock generator of R3-1 the deck at
       trtol 1 no longer ended within 88 CPU minutes a corner, so it now sets trtol back to 7, as
       every other deck runs (201 to 209 timepoints a period); the comparison of both settings on
       the present circuit is still to be run. The deck solves with KLU and bypasses idle
       devices, which halved it. ``minutes`` is at least twice the time measured under load,
       and ``res1``'s extracted fingers are merged.
     - ``loop`` prints its MOSFETs, timepoints a period and CPU minutes (``doc/clkgen.rst``):
       35.9, 36.7 and 34.5 CPU minutes at tt, slow and fast in the CI run of commit 8b25561,
       against an aim of 20; ``make loop_tolerance``, not yet run.
   * - L5
     - One 256-point record of a chaotic loop cannot be matched by a model that is right only
       on average.
     - Breaks ``model_agreement_db`` at random
     - Left to the loop model, which must follow the transistor loop sample by sample.
     - ``model_agreement_db`` (0.60 dB at tt); ``make first_diff``: the bits part at the
       second clock, on fitted offsets of 0.1 mV, and after 16 clocks with those at zero,
       as with the ideal loop (``doc/model.rst``).
   * - R3-1
     - The virtual-ground and output-side integrate gates of each feedback capacitor took the same
       Ik line, and for low outputs the output-side gate opened first, so its channel charge
       reached the still-connected virtual ground through the held capacitor. The top-plate gates
       to the virtual ground opened with the bottom-plate and DAC gates. The coefficient fit gave a
       dump share of 1.013 and a carry of -1.7% (res1) and 1.022 and -2.5% (res2) at slow.
     - Breaks ``im3`` at slow, costs 3 to 4 dB of SNR
     - ``clkgen`` has early lines for the virtual-ground side: IkE falls four stages ahead of Ik,
       GA and GB two stages ahead of DPA and DPB. Both networks take them on every gate that
       touches a virtual ground. The clock generator is now a page of gate instances.
     - ``clkgen`` with the project's own row ``clk_vg_lead`` (at least 0.15 ns) at every corner,
       and at the fast, cold, 1.7 V crossing (``make crossings``); the fitted dump and carry per
       corner in ``doc/p2p.rst``; ``im3`` at every corner.
   * - R3-2
     - The first integrator settled linearly with tau = 3.0 ns extracted, 20.9 ns to 0.1% at tt,
       because its feedback factor in the integration phase is about 0.37.
     - Breaks ``settling``
     - ``res1`` has an OTA of its own, ``ota1``: a 1.5 times larger pair and tail, with about 1 pF
       a side switched onto the outputs in the sampling phase only, so the sampling-phase crossover,
       where 60 degrees binds, stays where it was. ``ota_loop`` finds its operating point in two
       steps (outputs pinned to VCM, then released from node sets of the first step). The 17 ns
       aim is missed at slow; three attempts are in ``doc/failures.rst``.
     - ``settle`` at every corner and temperature end in both configurations, extracted;
       ``ota_loop``; ``ota_ac`` with the project's own rows ``ota1_gain`` and ``ota1_gain_swing``.
   * - R3-3
     - The first resonator's path weights came from a 32-dump fit that leaves about 1 mV rms, which
       scatters the path ratio by 0.76%, so the image figure measured the fit.
     - Hides ``image``
     - A chopped deck (full-scale input of alternating sign on each path, DAC bits matched) fits
       the growth of each path over 40 dumps and resolves the ratio to 0.073% on synthetic
       states with a 1 mV read error (0.022% over 82 dumps, which CI cannot afford on twenty
       samples). ``model_mm`` takes each sample's weights from it.
     - ``tests/test_chopped.py``; ``model_mm`` (20 samples at tt); ``make path_compare``
       against ``path_weight``.
   * - R3-4
     - ``noise.sp`` added the OTA's whole closed-loop output noise to the first resonator's state
       each integration, about twice what stays on the capacitors that leave the virtual ground.
     - Eats SNR margin on paper
     - A transient with seeded noise sources at the OTA's inputs and a quiet twin measures the share
       that stays (an estimate); the second resonator's OTA noise is scaled by the same share.
     - ``model``, which prints each stage's noise by source and the stored share.
   * - R3-5
     - ``clk_held_charge`` read the voltage across a held input capacitor whose bottom plate floats
       and follows path B's bottom plates through 14 to 15 fF of extracted wiring.
     - Reads a false miss
     - The bench integrates the channel currents of a held node's off switches, which is the only
       way it gains charge. The layout has grounded strips between path A's and path B's plate
       wiring, in the array and in the switch channels.
     - ``clkgen`` at every corner (``clk_held_charge``, ``held_k_fc``); the plate coupling in
       ``doc/layout.rst``.
   * - R3-6
     - ``make loop_tt`` failed on a fresh clone because it did not build the layout, and nothing but
       the CI script installed the Python packages.
     - A new user's first command fails
     - ``make setup`` installs the Python packages, and ``loop_tt`` depends on it and on the
       layout.
     - ``make loop_tt`` on a fresh clone with an empty HOME.
   * - R3-7
     - No test saw the model's carry term, a block parameter that no deck measured kept its ideal
       value silently, and the first resonator's settling share was applied twice.
     - Hides model faults
     - The tests' one-period reference step has the carry, so a flipped sign or the wrong
       capacitor fails them; a parameter that no deck measured stops the bench; the settling
       share is applied once, in what the second resonator sees.
     - ``tests/test_model.py``, ``tests/test_bench.py``.
   * - D1
     - At sf, -40 C, 1.7 V no DAC latch loads 0 over 1, so the loop fails.
     - Outside specified corners
     - The datasheet names the process corners.
     - A ``comp_dec`` copy loading 1 then 0 (commit 05008a6), which the committed bench lacks.
