Tatra-Twopath datasheet
=======================

Tatra-Twopath is an IF digitizer macro for a narrowband receiver on SKY130, with 1.8 V devices
only. It is a fourth-order switched-capacitor bandpass delta-sigma modulator clocked at 20 MHz.
Its noise notch sits at 5 MHz and its 1-bit output carries a 200 kHz band around it (4.9 to
5.1 MHz, OSR 50). Each of its two resonators is a pseudo-2-path integrator: the even and odd
samples are held on capacitors that take turns around one OTA, so the notch stays at fs/4
whatever the capacitor ratios. The macro powers down between receive slots and is back to valid
data within 2 us.

Features
--------

- Fourth-order bandpass loop, NTF (1 + z^-2)^2, STF z^-4, 1-bit output at 20 MHz
- Two pseudo-2-path resonators, one folded-cascode OTA each, common-centroid capacitor arrays
- Differential input, 0 dBFS = 0.8 V peak differential, input sampled by transmission gates
- Power-down with a defined wake-up: DVALID 30 clocks after PD falls
- 4.7 mW at 1.8 V and 27 C while converting, 0.14 uA powered down at the fast, hot corner

Ports and pin timing
--------------------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Use
   * - VDDA, VSSA
     - supply
     - analog, 1.7 to 1.9 V
   * - VDDD, VSSD
     - supply
     - clocks and logic, same voltage as VDDA
   * - INP, INN
     - input
     - differential IF input around VCM; 0 dBFS is 0.8 V peak differential
   * - VCM
     - input
     - 0.9 V common-mode reference
   * - VREFP, VREFN
     - input
     - 1.3 V and 0.5 V DAC references
   * - CLK
     - input
     - 20 MHz, 50% duty; a period is CLK high (p1) then CLK low (p2)
   * - PD
     - input
     - power-down, active high; must be high until the supplies are valid
   * - DOUT
     - output
     - bitstream, 1 for d = +1; changes within 10 ns of the rising CLK edge, sample it on the
       falling edge
   * - DVALID
     - output
     - high once DOUT carries converted input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply, VDDA and VDDD
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 20 MHz, 50% duty cycle (the only duty cycle simulated; see Clock under Application)
   * - References
     - VREFP 1.3 V, VREFN 0.5 V, VCM 0.9 V, each through at most 10 ohm
   * - Input source impedance
     - 100 ohm a side (as simulated)
   * - Process
     - tt, ss and ff transistors across the supply and temperature ranges above, the
       specification's corners. At the sf corner, -40 C and 1.7 V, the comparator's DAC latches
       cannot load a 0 over a 1, so the DAC stops following the comparator and the loop cannot
       work. No bench of the project runs the sf or fs corners.

Results
-------

The corners are ``tt`` (1.8 V, 27 C), ``slow`` (ss, high passives, 1.7 V, -40 C) and ``fast``
(ff, low passives, 1.9 V, 85 C). "Model" means the loop model with parameters from block
simulations at that corner (``doc/model.rst``), "extracted" means ``res1`` from its layout with
the rest as schematic, and "schematic" means transistors with junction areas and estimated
wire loads. The table below was generated from the values of the CI run of commit 8b25561
(``doc/results_table.py``), and rows over their limits are listed in ``signoff/pending`` with
their reasons. Overload of +3 dBFS for 200 clocks is recovered in 22, 20 and 20 clocks at tt,
slow and fast (loop model, ``model`` in the same run).

.. include:: results_table.rst

Whole-loop record
   The whole-loop rows come from one 256-point record, so they scatter with the tone's phase.
   The phase was fixed by a written rule on the ideal loop before any transistor run
   (``python3 -m model.loop_deck``, record in ``model/tone_phase.txt``): it is the phase whose
   ideal noise figure is the median over 360 one-degree phases, counted from the power-down
   release. With the deck's timing (release at 205 ns, RST_INT falling 26 edges later) this is
   281 degrees, where the ideal loop puts the noise 14.1 dB below the tone. Over the 360 phases
   the ideal figure has a mean of 14.2 dB and a standard deviation of 1.9 dB, and 12.8% of
   phases fall below 12 dB. The phase is never retuned.

   The record is chaotic in the simulator's last digits too. ngspice lowers trtol from 7 to 1
   for the whole deck when it holds XSPICE devices (the sequencer's d_cosim), and every other
   deck runs at 7. With the present clock generator the deck at trtol 1 did not end within 88
   CPU minutes a corner, so it sets trtol back to 7 (``make loop_tolerance`` compares both
   settings over eight phases, and has not been run). The deck also solves with KLU and
   bypasses idle devices. Its 728 MOSFETs (``res1`` extracted) take 201 to 209 timepoints a
   50 ns period, 106 to 125 of them in the 4 ns after each clock edge, and 29 to 31 CPU minutes
   a corner with five to seven other simulations beside it (``signoff sim`` of the loop bench at
   each corner, commit e00d797). Moving from ngspice's default solver to KLU moved the noise
   below the tone from 15.30, 15.22 and 15.05 dB to 13.73, 13.05 and 14.59 dB (tt, slow, fast)
   and the tone by at most 0.01 dB, within the record's spread over phases.

IM3 record
   The ``im3`` row is one 2^18-point record of the loop model with two -12 dBFS tones at 4.955
   and 5.005 MHz, each at one fixed starting phase ("Loop model", section Benches). Like the
   whole-loop record it is chaotic, and the in-band products of a 1-bit loop move with the
   tones' phases and with parameter changes below the coefficient fit's resolution. The change
   of solver alone moved the tt figure from -79.09 to -77.33 dBc ("Loop model", section
   Results). No other tone phases were run, so the distance from each figure to -72 dBc is not
   a measured margin.

Power-down and wake-up
----------------------

While PD is high the bias generator is off with its gates at the rails, the OTAs and the
comparator carry no current and the sequencer holds both resonators in reset. When PD falls the
bias starts, the sequencer counts 24 clocks after a two-flop synchronizer, releases the
resonators and raises DVALID four clocks later, when the first sampled input reaches DOUT.
At every corner and at -40, 27 and 85 C DVALID rises at most 1.4705 us after PD falls, with
the analog supply current then within 0.17% of its final value (``wake`` in the CI run of
commit 8b25561). Powered down with the clock stopped and the references disconnected, the
macro draws 0.14 uA at the fast, hot corner (``pd``, same run). The plot is the ``wake`` run at tt
and 27 C of the same CI run (``benches/plot_waves.py``; ``make waves`` makes its own).

.. image:: wake_tt.png
   :width: 500

Application
-----------

References
   Every dump connects one path's input capacitors to VREFP on one side and VREFN on the other
   (0.5 pF a side in the first resonator, the 0.1 pF DAC half in the second), so each reference
   delivers one charge packet a clock at the start of p2, and its size follows the input and the
   bit. In the whole loop at tt, with 10 ohm in series with each reference and no decoupling,
   the packets were:

   ======= ============= ===================
   Pin     Mean current  Charge per clock
   ======= ============= ===================
   VREFP   5.9 uA        0.15 to 0.51 pC
   VREFN   -6.4 uA       -0.17 to -0.52 pC
   VCM     -3.9 uA       -0.18 to -0.23 pC
   ======= ============= ===================

   (``benches/loop_references.py`` on the ``loop`` run at tt by ``signoff sim`` at commit
   e00d797; a negative current leaves the macro.) A reference that moves with its packet
   modulates the DAC weight with the signal, so it must recover within the clock. The rows were
   met with the 10 ohm sources above. With a decoupling capacitor instead, a 0.5 pC packet steps
   a 1 nF capacitor by 0.5 mV, which is 0.06% of the 0.8 V full scale before it recovers.

Input drive
   Each input pin charges 0.5 pF in p1 through the input gates (50 ohm at tt and 166 ohm at
   slow, ``sampler_ron``). With the simulated 100 ohm source the time constant is at most
   0.13 ns, and the input settles to 0.1% within about 1 ns of the 24 ns in p1. The input common
   mode is VCM (0.9 V), the level at which every loop run was made, and each pin may swing from
   0.5 to 1.3 V, where the input gates stay under 170 ohm at slow.

Clock
   CLK was simulated at 20 MHz with 0.2 ns edges through 50 ohm and a 50% duty cycle, and no
   other duty cycle was simulated. The phases and their dead times (at least 0.56 ns) are made
   inside the macro, so the input edges need not be faster than that. The first resonator
   integrates in the internal phase p2, while CLK is low, and takes up to 17.8 ns to settle
   (slow, -40 C), counted from the rise of p2. The clock generator delays p2's rise after CLK
   falls by more than its fall after CLK rises, because p2 waits for the last p1 line to fall,
   and p2 is therefore shorter than CLK low. At slow, p2 rises 3.9 ns after CLK falls and falls
   0.6 ns after CLK rises, and it lasts 21.7 of the 25 ns of CLK low (``clkgen`` at slow,
   ``signoff sim`` at commit f0844b8). A 62% duty cycle would leave p2 about 15.7 ns at slow,
   which is shorter than the settling time. We recommend keeping the duty cycle at 50%.

Decimation
   DOUT carries the band at fs/4 = 5 MHz. Multiplying the bitstream by (1, 0, -1, 0) for I and
   (0, 1, 0, -1) for Q moves the band centre to DC without a multiplier, and turns the noise
   transfer function (1 + z^-2)^2 into (1 - z^-2)^2, second-order shaping around DC. A
   third-order CIC on I and Q decimating by 25 (to 800 kHz) followed by a droop-correcting FIR
   decimating by 4 gives the 200 kHz band at 200 kS/s complex. Note that the path image of a
   tone at 5 MHz + f lies at 5 MHz - f, so after the mix it sits at -f inside the band, which is
   why its limit is -50 dBc.

Design background and comparison
--------------------------------

The loop is the lowpass-to-bandpass mapping z^-1 -> -z^-2 of a second-order 1-bit loop, which
puts the noise zeros of (1 + z^-2)^2 at fs/4 (Keskin, Moon and Temes, "A 0.9-V 10.7-MHz 3.6-mW
Bandpass Delta-Sigma Modulator Using Unity-Gain-Reset Opamps", section 2; Schreier and Temes,
"Understanding Delta-Sigma Data Converters", the chapter on bandpass modulators). Each resonator
is the differential pseudo-2-path integrator of the z -> -z^N family (Yesilyurt, "Novel
Switched-Capacitor Circuits for Delta-Sigma Modulators", section 4.3.2, with its gain and
mismatch needs in section 5.4.3 and its clock generation in section 6.4). Two paths that take
turns on one OTA follow the two-path bandpass modulator of Ong and Wooley ("A Two-Path Bandpass
Sigma-Delta Modulator for Digital IF Extraction at 20 MHz"). As in the Keskin paper (section
4.2), each path samples the input and the DAC on the same capacitor, so its capacitor mismatch
sits inside the loop.

The published two-path and fourth-order switched-capacitor modulators in Table 1 of the Keskin
paper were measured on silicon. The figures of this macro are simulated (transistors, with the
first resonator extracted, and the loop model for SNR, IM3 and image), and its supply is twice
theirs, so the rows below compare the specification points rather than rank the designs.

.. list-table::
   :header-rows: 1

   * - Design
     - Process, supply
     - Clock, centre
     - Band
     - Peak SNR
     - Power
   * - This macro (simulated)
     - SKY130, 1.8 V
     - 20 MHz, 5 MHz
     - 200 kHz
     - 65.4 dB (model, tt)
     - 4.7 mW
   * - Keskin, Moon and Temes, 4th order (measured)
     - 0.35 um, 0.8 V
     - 20 MHz, 5 MHz
     - 100 kHz
     - 35.7 dB (SNDR 35.4 dB)
     - 2.4 mW
   * - Keskin, Moon and Temes, 4th order (measured)
     - 0.35 um, 0.9 V
     - 42.8 MHz, 10.7 MHz
     - 200 kHz
     - 34.7 dB (SNDR 32.4 dB)
     - 3.6 mW
   * - Chang et al., two-path 4th order (measured, from Table 1 of the Keskin paper)
     - 0.25 um, 0.8 V
     - 5 MHz, 1.25 MHz
     - 30 kHz
     - SNDR 61 dB
     - 2.5 mW

Curves
------

The curves below come from the runs of the CI run of commit 8b25561, except the image over 200
mismatch samples, which was made on the circuit of commit 8df01ce, before the first resonator's
OTA, the early virtual-ground lines and the redrawn ``res1``, and has not been remade.

SNR against input level, loop model at the three corners (``model/sweep.py`` on the parameters of the ``model`` runs of that CI run; ``make sweep`` makes its own):

.. image:: snr_sweep.png
   :width: 500

Whole loop on transistors at tt against the model on the same input (``model/compare.py`` on
the ``loop`` and ``model`` runs at tt of that CI run: 175 of 294 outputs equal, first difference
at edge 28, noise below the tone 13.73 and 11.87 dB):

.. image:: loop_vs_model_tt.png
   :width: 500

Path image over 200 mismatch samples at tt (``make mc``, ``signoff sim signoff/tatra.toml model_mm --samples 200`` at commit 8df01ce: mean -52.2 dBc, standard deviation 3.2 dB, worst -45.3 dBc, 57 of 200 over -50 dBc):

.. image:: image_mc.png
   :width: 500

Settling of the extracted first resonator at tt, 27 C (``benches/plot_waves.py`` on the ``settle`` run of that CI run's ``res1`` configuration; ``make waves`` makes its own):

.. image:: settle_tt.png
   :width: 500

Layout of the first resonator (``make layout_picture``), 198.0 x 387.0 um:

.. image:: res1_layout.png
   :width: 400
