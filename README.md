# Tatra-Twopath

Tatra-Twopath is a hard-macro IF digitizer for a narrowband receiver on SKY130. It is a
fourth-order switched-capacitor bandpass delta-sigma modulator with a 1-bit output, clocked at
20 MHz, with its noise notch at 5 MHz and a 200 kHz signal band (OSR 50). Each of its two
resonators is a fully differential pseudo-2-path integrator: the even and odd samples live on
capacitors that take turns around one OTA, so the notch sits at fs/4 whatever the capacitor
ratios. The macro powers down between receive slots and wakes up in a defined number of clocks.

```
           +---------------- res1 ----------------+   +-------------- res2 --------------+
 INP/INN ->| p2p1: 2 paths x Ci1, K0..K2 rotating |-->| p2p2: 2 paths x Ci2 halves, K0..K2|--+
           |        ota (folded cascode, SC CMFB) |   |        ota                        |  |
           +-----^-------------------^------------+   +-----^---------------^-------------+  |
                 | DA/DB (DAC bits)  | phases                | DA/DB         | phases        |
                 +-------------------+----------+------------+---------------+               |
                                                |                                            v
  CLK --> seq (wake count, S0..S5) --> clkgen (non-overlap, schedule gating) --> comp (StrongARM,
  PD  --> bias (beta multiplier, PD) --> OTA bias lines              SR latch, DAC latches) --> DOUT
```

## Results

The figures come from `signoff run signoff/tatra.toml` in the CI run of commit f6ca2e6
(28 minutes on 8 cores), and each row names the bench behind it. "Schematic" means transistors
with estimated wire loads and junction areas; nothing is drawn or extracted yet. The model rows
wait for the loop model and stand in `signoff/pending`.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| Whole loop, tone level at typical (`loop_tone_tt`) | -7 to -5 dBFS | -6.05 dBFS | tt | schematic | `loop` at tt |
| Whole loop, noise 4 to 6 MHz below the tone at typical (`loop_noise_tt`) | at least 12 dB | 16.3 dB | tt | schematic | `loop` at tt |
| Whole loop, tone level (`loop_tone`) | -7 to -5 dBFS | -6.08 dBFS (worst) | tt, slow, fast | schematic | `loop` |
| Whole loop, noise below the tone (`loop_noise`) | at least 12 dB | 13.4 dB (worst) | tt, slow, fast | schematic | `loop` |
| Active power, converting (`power`) | at most 6 mW | 3.82 mW (references 0.004 mW apart) | tt | schematic | `loop` at tt |
| First-integrator settling to 0.1% (`settling`) | at most 20 ns | 12.4 ns (worst) | every corner, -40 to 85 C | schematic | `settle` |
| Power-down release to DVALID (`wake`) | at most 2 us | 1.47 us | every corner, -40 to 85 C | schematic | `wake` |
| Bias error at DVALID (`wake_bias`) | at most 1% | 0.05% (worst) | every corner, -40 to 85 C | schematic | `wake` |
| Power-down current (`pd_current`) | at most 5 uA | 0.12 uA | fast (binding) | schematic | `pd` |
| OTA differential phase margin (`ota_pm`) | at least 60 deg | 64.3 deg (worst of four phases and stages) | every corner | schematic | `ota_loop` |
| OTA common-mode phase margin (`ota_cm_pm`) | at least 45 deg | 74.9 deg (worst) | every corner | schematic | `ota_loop` |
| Bias start-up (`bias_start`) | 0.99 to 1.01 | 0.9999 (worst) | every corner, -40 to 85 C | schematic | `startup` |
| Peak SNR in 200 kHz (`peak_snr`) | at least 68 dB | not measured; the ideal loop gives 65.8 dB | | model (not built) | pending |
| Path image, mismatch run (`image`) | at most -50 dBc | not measured | | model (not built) | pending |
| IM3, two tones at -12 dBFS (`im3`) | at most -72 dBc | not measured | | model (not built) | pending |
| Model against transistors, noise (`model_agreement_db`) | within 2 dB | not measured | tt | model (not built) | pending |
| Sequencer bench failures (`seq_bench`) | 0 | 0 of 584 checks | | RTL | `seq_tb` |
| Sequencer unknown outputs after reset (`seq_reset`) | 0 | 0 | | RTL and kit-cell netlist | `seq_reset` |
| Sequencer setup / hold slack, slow (`seq_setup_slow`, `seq_hold_slow`) | at least 0 | 9.30 / 0.60 ns | ss, -40 C, 1.60 V Liberty | routed | `seq_flow` |
| Sequencer setup / hold slack, fast (`seq_setup_fast`, `seq_hold_fast`) | at least 0 | 9.77 / 0.16 ns | ff, -40 C, 1.95 V Liberty | routed | `seq_flow` |
| Sequencer router violations (`seq_route`) | 0 | 0 | | routed | `seq_flow` |
| Schedule-change charge on a held input capacitor (own row) | at most 1 fC | 0.0011 fC (worst) | every corner | schematic | `clkgen` |

The whole-loop rows come from one 256-point record, so they scatter with the tone's phase. The
phase is fixed by a written rule, before any transistor run, on the project's ideal loop
(`python3 -m model.loop_deck`, record in `model/tone_phase.txt`): it is the phase whose ideal
noise figure is the median over 360 one-degree phases, counted from the power-down release. With
the deck's timing (release at 205 ns, RST_INT falling 26 edges later) this is 281 degrees, where
the ideal loop puts the noise 14.1 dB below the tone. Over the 360 phases the ideal figure has a
mean of 14.2 dB, a standard deviation of 1.9 dB, and 12.8% of phases fall below 12 dB. The
phase is never retuned.

![Spectrum of the whole loop at tt](doc/loop_spectrum_tt.png)

The whole-loop deck holds 566 MOSFETs (the OTAs, bias, comparator, clock generator, both
networks and the output drivers; `seq` runs as SystemVerilog). It takes 450 to 520 timepoints a
50 ns period (fast to slow), three times the plan's 150, because some 30 phase lines switch at staggered times
around each clock edge. A MOSFET costs about 17 us of CPU per timepoint here rather than the
planned 40, so a corner takes 21.5 CPU minutes alone at tt and 24 to 28 minutes with the rest
of CI running beside it, and the bench allows 45.

Open items besides the model rows: the OTA's open-loop gain is 58.6 dB at the centre of its
swing at tt and 46 dB at its edge at fast, short of the plan's 60 dB budget (see
`doc/failures.rst`); nothing is drawn yet; `peak_snr` cannot reach 68 dB with this loop (the
ideal loop peaks near 66 dB).

## Sign-off

The project is signed off by `signoff`, a sign-off command installed on the design machines
(`signoff help`). The project needs it: `.ci/run` runs `signoff run` on every configuration in
`signoff/`, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, which CI prints. `signoff/tatra.limits.toml`
is an unchanged copy of the locked limits.

## Commands

| Command | What it does |
|---|---|
| `bash .ci/run` | builds everything, runs the tests and the whole sign-off (28 minutes on 8 cores) |
| `make loop_tt` | the whole loop at the typical corner, and its spectrum in `doc/loop_spectrum_tt.png` |

`make` builds the gm/ID tables (`build/gmid/`) and the sequencer's Icarus model and kit-cell
netlist (`build/seq/`). `make sizing` prints the sizes that the cells use, with their reasons.
`make phase` rewrites the tone-phase record, `make cases` the bitstream test cases.

## Ports of the macro

| Port | Direction | Use |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.7 to 1.9 V |
| VDDD, VSSD | supply | clocks and logic, same voltage as VDDA |
| INP, INN | input | differential IF input, common mode VCM; 0 dBFS is 0.8 V peak differential |
| VCM | input | 0.9 V common-mode reference |
| VREFP, VREFN | input | 1.3 V and 0.5 V DAC references |
| CLK | input | 20 MHz clock; a period is CLK high (p1) then low (p2) |
| PD | input | power-down, active high; must be high until the supplies are valid |
| DOUT | output | bit stream; changes within 10 ns of the rising CLK edge, sample it on the falling edge |
| DVALID | output | high once DOUT carries converted input, 30 clocks after PD falls |

## Blocks

| Cell | File | Contents | Ports |
|---|---|---|---|
| `bias` | `cells/bias.spice` | beta multiplier, `res_high_po`, start-up, power-down | VDDA VSSA PD VBN VBNC VBPC VBP |
| `ota` | `cells/ota.spice` | folded cascode, lvt input pair, SC CMFB | VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B |
| `p2p1`, `p2p2` | `cells/p2p1.spice`, `cells/p2p2.spice` | pseudo-2-path input, DAC and rotating feedback networks | VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM, switch phases, DA DAB DB DBB |
| `comp` | `cells/comp.spice` | StrongARM, SR latch, one DAC latch per path | VDDD VSSD INP INN STRB LA LB RST Q QB DA DAB DB DBB |
| `clkgen` | `cells/clkgen.spice` | non-overlap generator, schedule latches and gating, phase drivers | VDDD VSSD CLK RST S0..S5, phase bus |
| `seq` | `rtl/seq.sv` | wake-up count and one-hot six-period schedule | CLK PD RST_INT DVALID S0..S5 |
| `res1`, `res2` | `cells/res1.spice`, `cells/res2.spice` | an `ota` with `p2p1` or `p2p2` | see `doc/p2p.rst` |
| `tatra_top` | `cells/tatra_top.spice` | the macro | as the port table above |

Ports that differ from the plan: `comp` has a RST input, which clears the SR latch and both DAC
latches in reset. The phase bus carries TA/TB (top-plate gates that open after p1e and before
the input gates) and RS (reset) besides the plan's phases; `doc/clkgen.rst` lists it. `seq` has
two views with the same subcircuit name and ports: its SystemVerilog through ngspice's d_cosim
and Icarus for the whole-loop deck (`cells/seq_cosim.spice`), and its Yosys netlist of kit cells
for the `wake` and `pd` decks (`build/seq/seq_hd.spice`).

## Documents

- `doc/design_review.rst`: the review of the plan, finding by finding.
- `doc/failures.rst`: each design failure met, with cause and fix.
- `doc/ota.rst`, `doc/bias.rst`, `doc/comp.rst`, `doc/p2p.rst`, `doc/clkgen.rst`: the blocks,
  with each block's charge errors and why none of them repeats at fs/4.

## Layout of the repository

`cells/` hand-written SPICE, one block a file; `benches/` ngspice decks and their post scripts;
`sizing/` gm/ID tables and sizing scripts; `rtl/` SystemVerilog; `model/` the ideal loop, the
spectrum code and the tone-phase rule; `flow/seq/` the sequencer's synthesis and OpenROAD flow;
`tests/` unit tests, logic benches, test cases (`tests/cases/`, written by the project) and
planted faults (`tests/faults/`); `signoff/` the configuration, its locked limits and the
pending list.

Python packages: numpy, pytest and matplotlib (plots only), all from PyPI.
