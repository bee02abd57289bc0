Loop model
==========

The loop model is a real-number SystemVerilog model of the modulator (``model/tatra_loop.sv``,
run in Icarus by ``model/sim.py``). It exists for the records that the transistor loop cannot
give in CI time: peak SNR and IM3 on 2^16 and 2^18 points, the path image over a mismatch run,
and overload. Its parameters are never typed in. Every run of the ``model`` and ``model_mm``
benches first simulates the blocks at its corner or mismatch sample, through the header and
netlist that signoff gives it (``res1`` drawn and extracted, the other cells schematic), and
writes what it found to ``params.txt`` in its run folder.

Equations
---------

The model keeps one module a block: the input ``sampler``, two instances of ``resonator``, the
``comparator`` and the ``dac`` latches. Voltages are differential, d is +1 or -1, and p is the
path (a samples in even periods, b in odd ones). In the period n each resonator computes

.. code-block:: text

   v1[n] = -r1_dump v1[n-2] - r1_in_p x_p[n-1] + r1_dac_p VREF d[n-2] + r1_off_p + r1_carry v1[n-1]
   v2[n] = -r2_dump v2[n-2] - r2_in_p v1[n-2]  + r2_dac_p VREF d[n-2] + r2_off_p + r2_carry v2[n-1]
   d[n]  = sgn(v2[n] + comp_offset_v + comp_hyst_v d[n-1] / 2)

with VREF = 0.8 V. The three feedback capacitors K0, K1 and K2 are separate state registers and
rotate as in the circuit. Each result is then bent by the OTA's gain curve,
``v = v_lin (1 + 1/(A0 beta)) / (1 + 1/(A(v) beta))`` with ``1/A(v)`` growing with ``v^2`` from
the centre gain to the gain at ``edge_v``, clipped at the measured swing ``clip_v``, and given
thermal noise of rms ``noise_v`` from a fixed seed. The next stage and the comparator see
``v[n] - settle (v[n] - v[n-1])``. For the first resonator v is the settled output at the end
of p1, and ``r1_settle`` gives what res2 samples at the fall of p1e. For the second resonator v
is the output at the fall of p1e, where its feedback capacitor is held, and ``r2_settle`` gives
what the comparator strobes. Each settle share is applied once, in what the next block sees.
The sampler takes each side of the input at ``t_m - lag(v_side)``, where the lag of each path at
VCM and its first- and second-order change with the side's voltage come from the input gates.

The three feedback capacitors share one dump share and one carry per stage, so their
mismatch, whose images fall at fin +- fs/3 outside the band, is not drawn.

With the ideal parameters of ``model/params.py`` the model's bitstream equals the ideal
difference equations of ``model/ideal_loop.py`` bit for bit (``tests/test_model.py``).

Where the parameters come from
------------------------------

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck (``benches/model/``)
     - How
   * - ``r?_in_p``, ``r?_dac_p``, ``r?_off_p``, ``r?_dump``, ``r?_carry``, ``r?_settle``
     - ``coef.sp``
     - ``res1``, ``res2``, ``clkgen`` and ``bias`` with the DAC bits and a random input pattern
       driven from sources for 40 periods, fitted by least squares (``model/resonator_fit.py``).
       The bits are those that the ideal loop would decide, so the states stay in their normal
       range.
   * - ``r?_a0_db``, ``r?_a_edge_db``, ``r?_clip_v``
     - ``ota_curve.sp``
     - the schematic ``ota`` with its output held at 65 levels by a DC feedback, gain at 10 Hz;
       the swing is where the gain has fallen 20 dB below the centre
   * - ``r?_beta``
     - ``feedback_factor.sp``
     - the capacitive divider at the virtual ground of the extracted ``res1`` and of ``res2`` in
       the integration phase
   * - ``comp_offset_v``, ``comp_hyst_v``
     - ``comp_offset.sp``
     - bisection of the decision threshold after a high and after a low decision, strobed at
       20 MHz
   * - ``lag_?_s``, ``lag_slope_s_per_v``, ``lag_curve_s_per_v2``
     - ``sampler_lag.sp``
     - each input gate's resistance on the extracted ``res1`` from 0.5 to 1.3 V, times its own
       input capacitor, fitted over VCM +-0.2 V
   * - ``r1_in_?``, ``r1_dac_?`` on a mismatch sample (``model_mm``)
     - ``chopped.sp``
     - ``res1``, ``res2``, ``clkgen`` and ``bias`` with a chopped full-scale input and matched DAC
       bits for 96 periods (``model/chopped.py``, below)
   * - ``r?_noise_v``
     - ``noise.sp``, ``noise_tran.sp``
     - an estimate: kT/C of the sampled, dumped and reset capacitors at the corner's
       temperature, plus the OTA noise that stays in the state (below)

A model parameter that no deck measured stops the bench with an error that names it.

The noise figure is an estimate because ngspice has no periodic noise analysis and its devices
are silent in a transient. The OTA's noise at its output while it integrates does not all stay
in the state. What stays is the charge that the capacitors leaving the virtual ground take with
them at the end of p2, roughly beta (Ci + Cdump) / Cf of the output noise. We measure it on the
first resonator with ``noise_tran.sp``. Two schematic copies of the resonator (the OTA and
``p2p1`` with the extracted wire loads of ``res1``) run on one clock with an idle full-scale input
matched by the DAC. The noisy copy has a seeded ``trrandom`` source in series with each OTA
input, sized from the white output density of ``noise.sp`` at 20 MHz times beta, and switched on
from the start of p2 to 2 ns into p1. Both copies are read where their outputs have settled
quietly, and each integration's share of the difference, d[n] + d[n-2], gives the rms over 16
shares (about 18% statistical error). The second resonator's closed-loop OTA noise is scaled by
the share found on the first. The switches' own thermal noise is the kT/C term. In the
development run at tt (``signoff sim`` of the ``model`` bench, extracted ``res1``) 89 uV of the
OTA's 290 uV stays, a share of 0.31, and with 100 uV of kT/C the first resonator's noise per
integration is 134 uV where it was 307 uV. The whole noise estimate costs 3.5 to 5 CPU minutes a
corner, most of it in the transient.

Chopped path weights
--------------------

The image of the path mismatch depends on (in_a/dac_a)/(in_b/dac_b), which the 32-dump fit of
``coef.sp`` finds only to a few tenths of a percent. On a mismatch sample the model therefore
takes the first resonator's path weights from ``chopped.sp``. Its input is a full-scale square
wave at fs/4 (+, +, -, - on consecutive samples), so each path sees a sign that alternates from
one of its samples to the next, and the DAC bits follow it. Each dump then leaves only the path's
input-minus-DAC charge g = VREF (dac - in) and its offset. Because the dump inverts the held
state, g piles up from dump to dump while the offset does not, and the states stay within about
35 mV. Halfway through the 40 growth dumps the chop turns over, so that the states come back and
the dump share, which bends a one-way ramp, can be fitted apart from g.

``model/chopped.py`` fits the growth by output error: each half from its own two start states,
the dump share by a one-dimensional search, and g and an offset for each path and feedback
capacitor (dump modulo 6). A short tail then flips one bit and one input per path, each undone
two dumps later, which gives VREF (in + dac) to a few tenths of a percent by an equation-error
fit. The ratio in/dac = (sum - g)/(sum + g) needs the sum only that well, because g is a
percent of it. With a 1 mV read error on synthetic states, the path ratio comes back to 0.073%
rms (``tests/test_chopped.py``), against 0.76% for the 32-dump fit. That error alone would put an
image near -69 dBc, 19 dB under the specification's limit. 56 growth dumps give 0.037% and 82
give 0.022%, at about two CPU minutes a sample for every 16 dumps, which the CI run's twenty
samples cannot afford. The states are read 2 ns
before the fall of p1e, where the output is flat to a few microvolts.

On transistors the input-minus-DAC charge depends on which feedback capacitor integrates it. In a
development run of the chopped deck at tt (extracted ``res1``), g ranges over 3.3 mV between the
capacitors, against path means of -0.61 mV (a) and -1.40 mV (b), and the fit leaves 0.43 mV rms. The model keeps one weight per path, the mean over its capacitors. The rest, like the
capacitors' own mismatch, moves the signal by fs/3 and fs/6, outside the band.

Benches
-------

``model`` (every corner) prints ``peak_snr_db`` (tone at 5.0800 MHz, 2^16 points, Hann,
4.9 to 5.1 MHz with the image bins left out, best of 13 levels from -12 to -1 dBFS),
``im3_dbc`` (two -12 dBFS tones at 4.955 and 5.005 MHz on 2^18 points, the larger product at
4.905 or 5.055 MHz against one tone) and ``noise_below_tone_db`` for exactly the whole-loop
deck's stimulus and record (tone phase 281 degrees, 320 outputs, 64 dropped, 256 Hann). That
record is run without thermal noise, because the transistor transient has none either, and
the spread of the same figure over 36 tone phases is printed beside it. It also prints the
overload recovery (+3 dBFS for 200 clocks, then -6 dBFS) and the peak states at -3 dBFS.
``model_mm`` repeats the block decks on each mismatch sample except the two noise decks (thermal
noise puts no tone at the image frequency), adds ``chopped.sp``, and prints
``image_dbc`` of a -6 dBFS tone at 5.0800 MHz with the chopped path ratio
(``path_ratio_pct``) beside it. Every other deck is kept on each sample, because none was shown
to be unchanged by mismatch.

Results
-------

From the CI run of commit 8b25561 (``bash .ci/run`` on a fresh clone):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Peak SNR in 200 kHz (``peak_snr_db``)
     - 65.41 dB
     - 66.66 dB
     - 65.25 dB
   * - IM3 (``im3_dbc``)
     - -77.33 dBc
     - -73.12 dBc
     - -80.51 dBc
   * - Noise below the tone, whole-loop record (``noise_below_tone_db``)
     - 11.87 dB
     - 15.12 dB
     - 17.71 dB
   * - Same figure over 36 tone phases, mean and deviation
     - 14.66, 1.67 dB
     - 14.22, 1.52 dB
     - 14.40, 1.50 dB
   * - Image without mismatch (``image_nominal_dbc``)
     - -66.64 dBc
     - -66.43 dBc
     - -58.27 dBc
   * - Overload recovery, +3 dBFS for 200 clocks then -6 dBFS
     - 22 clocks
     - 20 clocks
     - 20 clocks
   * - v1 and v2 peaks at -3 dBFS, differential
     - 0.62, 0.57 V
     - 0.59, 0.50 V
     - 0.62, 0.59 V
   * - CPU time of one run under CI load (block decks and model)
     - 14.9 min
     - 14.7 min
     - 15.1 min

The transistor loop gives 13.73 dB below the tone at tt in the same CI run, so the model agrees
within 1.86 dB (``model_agreement_db``, limit 2 dB). The two records are equal for 175 of their
294 outputs and part for good at edge 28 (``doc/model_vs_loop.txt``), so the agreement still
rests on one chaotic record, as the spread over tone phases shows.

On the mismatch run of CI the image is -84.1 to -64.0 dBc over the 20 samples, and the mean of
the first five is -70.4 dBc, with the first resonator's path weights from the chopped deck
(chopped path ratio -0.027 to +0.077%). The 200-sample distribution of ``make mc`` in
``doc/image_mc.csv`` (mean -52.2 dBc, worst -45.3 dBc) was made at commit 8df01ce on the fitted
weights, before the chopped deck, and has not been remade.

The peak SNR falls short of the specification's 68 dB because the ideal loop reaches only
66.3 dB on the same sweep. With the early virtual-ground lines and the first resonator's own
OTA, the model comes within 0.9 dB of the ideal loop at tt and 1.05 dB at fast, and at slow,
where the OTA's noise is lowest, it lands 0.4 dB above it on this sweep.

Cost
----

Most of the model benches' CPU time goes into three transients: ``coef.sp`` (32 dumps) and
``chopped.sp`` (54 dumps) of both resonators with the clock generator, and ``noise_tran.sp``
(22 periods of two copies of the first resonator). The two resonator decks use ngspice's KLU
solver, which takes the same timepoints in about 60% of the time. ``noise_tran.sp`` and
``comp_offset.sp`` keep the default solver (Design failures, section "KLU in the noise
transient and the comparator deck"), and ``noise.sp`` must never get KLU, which breaks
``.noise``. ``feedback_factor.sp`` and ``ota_curve.sp`` run once a bench run.

The resonator decks take 2 ns as their largest step. In ``coef.sp`` at tt, 517 of the 5415
timepoints are at that step and cover 61% of the record, and the rest follow the clock edges
with a median step of 80 ps. A run of ``coef.sp`` with a largest step of 10 ns (mismatch
sample 2, ``build/dev/tstep``) took 4.5% fewer timepoints and 1.6% less time, and moved the
offsets by 0.1% and the weights by up to 0.02%. ``chopped.sp`` with 10 ns took 2.5% less time
and moved the path weights by up to 0.028%, within its resolution but far more than KLU did.
Both decks keep 2 ns.
``noise_tran.sp`` never reaches its largest step of 0.4 ns, because each of its random sources'
steps is a breakpoint.

A mismatch sample leaves out only the two noise decks. The image comes from the differences
between path A and path B: the input and DAC weights of the first resonator (``chopped.sp``) and
of the second (``coef.sp``), and each path's sampler lag (``sampler_lag.sp``). The OTA curve,
the feedback factors and the comparator do not put a tone at the image frequency, but the model
takes every parameter from a deck, and those three decks cost about 25 CPU seconds a sample.

CPU seconds of each deck at tt, development runs beside up to eight other simulations of the
project (load average 7 to 9 on 8 cores). The model runs of ``model`` are Icarus, the rest
ngspice. Before is ``build/dev/base_tt`` and ``build/dev/base_mm``, after is
``build/dev/klu_tt2`` and ``build/dev/klu_mm`` (mismatch samples 1, 2 and 3).

.. list-table::
   :header-rows: 1

   * - Deck
     - ``model`` before
     - ``model`` after
     - ``model_mm`` before
     - ``model_mm`` after
   * - ``coef.sp``
     - 326
     - 196
     - 289, 330, 314
     - 195, 187, 185
   * - ``chopped.sp``
     -
     -
     - 526, 571, 564
     - 329, 322, 312
   * - ``ota_curve.sp``
     - 2.8 + 2.5
     - 1.9
     - 3.3 + 3.2, 3.2 + 2.9, 2.9 + 2.7
     - 3.0, 3.1, 2.8
   * - ``feedback_factor.sp``
     - 2.3 + 2.2
     - 2.4
     - 2.1, 2.7, 2.0
     - 2.1, 2.5, 2.1
   * - ``comp_offset.sp``
     - 17.1
     - 16.8
     - 18.6, 17.6, 18.4
     - 17.2, 18.5, 19.1
   * - ``sampler_lag.sp``
     - 2.2
     - 2.6
     - 2.7, 2.0, 3.2
     - 3.0, 2.3, 3.7
   * - ``noise.sp``
     - 1.3
     - 0.9
     -
     -
   * - ``noise_tran.sp``
     - 436
     - 420
     -
     -
   * - Model runs
     - 211
     - 221
     - about 12
     - about 12
   * - Whole bench (``cpu_minutes``)
     - 16.75 min
     - 14.37 min
     - 14.24, 15.71, 15.31 min
     - 9.30, 9.14, 8.94 min

On the mismatch samples the chopped path weights moved by at most 0.004% (``r1_dac_b`` of
sample 3), against the deck's resolution of 0.073%, and the path ratio by at most 0.0042
points. The coefficient fit's parameters at tt moved by less than one standard error of that
fit (the largest, 0.7 of one, is ``r2_dump``). Images of -64.34, -80.31 and -69.74 dBc became
-64.11, -82.42 and -68.05 dBc, and ``image_nominal_dbc`` went from -65.42 to -66.64 dBc. Below
about -69 dBc an image is under the chopped deck's own resolution, and the loop model, like the
transistor loop, turns any change of its parameters into another chaotic record.

At tt KLU moved ``noise_below_tone_db`` from 12.27 to 11.87 dB, ``im3_dbc`` from -79.09 to
-77.33 dBc, ``peak_snr_db`` from 65.56 to 65.41 dB and ``image_nominal_dbc`` from -65.42 to
-66.64 dBc. Moving only ``r1_carry`` of the run before by -4.6e-5, a thirtieth of its fit's
standard error, gives 14.80 dB, -77.16 dBc and -64.99 dBc on the same model runs
(``build/dev/sensitivity``), so these figures move by more than that on any change below the
fit's resolution. With the planted fault ``p2p2_dac_b_from_a`` and KLU, ``image_nominal_dbc`` is
-28.72 dBc (``build/dev/fault_tt``), and the row is missed.
