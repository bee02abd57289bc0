Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. A second review of the plan later added three cases (R2-1 to R2-3), and a review of the first
transistor landing five more (L1 to L5). Each row gives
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
     - ``loop`` prints its MOSFET count, timepoints and CPU minutes.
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
       for the sequencer's XSPICE devices; keeping its default halves the timepoints but moved
       the chaotic noise figure by 4 dB, so the deck keeps ngspice's choice. ``minutes`` is twice
       the time measured under a full sign-off run, and ``res1``'s extracted fingers are merged.
     - ``loop`` prints its MOSFETs, timepoints a period and CPU minutes (``doc/clkgen.rst``).
   * - L5
     - One 256-point record of a chaotic loop cannot be matched by a model that is right only
       on average.
     - Breaks ``model_agreement_db`` at random
     - Left to the loop model, which must follow the transistor loop sample by sample.
     - ``model_agreement_db`` (0.60 dB at tt); ``make first_diff``: the bits part at the
       second clock, on fitted offsets of 0.1 mV, and after 16 clocks with those at zero,
       as with the ideal loop (``doc/model.rst``).

