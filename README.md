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

The figures come from `signoff run signoff/tatra.toml` and `signoff run signoff/res1.toml` in
one `bash .ci/run` on a fresh clone of commit ae63338 with an empty HOME (5212 s on 8 cores,
exit 0, both configurations SIGNOFF OPEN). The one later change to a gate, `image_mean` over
the first 5 samples instead of 20 (commit 6fd974e), was checked with `signoff sim
signoff/tatra.toml model_mm --samples 5` alone, not by a second CI run: -53.5 dBc on the
working tree, -26.5 dBc on a copy with the planted fault's patch. `doc/datasheet.rst` has the table per corner. "Schematic" means transistors with
junction areas and estimated wire loads; "extracted" means `res1` from its layout
(`doc/layout.rst`), Magic's capacitance extraction with the parallel fingers of each MOSFET
merged (`layout/merge_fingers.py`). Every deck that holds `res1` simulates it extracted, so the
whole loop, `settle`, `wake`, `pd` and `clkgen` are extracted in `res1` and schematic elsewhere. The loop model
(`doc/model.rst`) takes its parameters from block simulations at each corner and mismatch
sample. Every miss stands in `signoff/pending`.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| Whole loop, tone level at typical (`loop_tone_tt`) | -7 to -5 dBFS | -5.83 dBFS | tt | extracted res1 | `loop` at tt |
| Whole loop, noise 4 to 6 MHz below the tone at typical (`loop_noise_tt`) | at least 12 dB | 12.7 dB | tt | extracted res1 | `loop` at tt |
| Whole loop, tone level (`loop_tone`) | -7 to -5 dBFS | -5.77 to -5.91 dBFS | tt, slow, fast | extracted res1 | `loop` |
| Whole loop, noise below the tone (`loop_noise`) | at least 12 dB | 12.7 dB (worst; slow 14.0, fast 13.9) | tt, slow, fast | extracted res1 | `loop` |
| Active power, converting (`power`) | at most 6 mW | 4.18 mW (references 0.001 mW apart) | tt | extracted res1 | `loop` at tt |
| First-integrator settling to 0.1% (`settling`), both configurations | at most 20 ns | 17.95 to 21.32 ns, missed at tt and slow (pending) | every corner, -40 to 85 C | extracted res1 | `settle` |
| End value against the ideal step (`settle_step_error`, own row) | at most 1% | 0.72% (worst) | every corner, -40 to 85 C | extracted res1 | `settle` |
| Power-down release to DVALID (`wake`) | at most 2 us | 1.47 us | every corner, -40 to 85 C | extracted res1 | `wake` |
| Bias error at DVALID (`wake_bias`) | at most 1% | 0.11% (worst) | every corner, -40 to 85 C | extracted res1 | `wake` |
| Power-down current (`pd_current`) | at most 5 uA | 0.12 uA | fast (binding) | extracted res1 | `pd` |
| OTA differential phase margin (`ota_pm`) | at least 60 deg | 63.8 deg (worst: res2, sampling phase, slow) | every corner | schematic with res1's extracted wiring | `ota_loop` |
| OTA common-mode phase margin (`ota_cm_pm`) | at least 45 deg | 85.3 deg (worst) | every corner | schematic | `ota_loop` |
| OTA gain at the centre (`ota_gain`, own row) | at least 60 dB | 57.8 to 61.6 dB, 6 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac` |
| OTA gain over +-0.3 V a side (`ota_gain_swing`, own row) | at least 60 dB | 46.1 to 60.1 dB, 11 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac` |
| Bias start-up (`bias_start`) | 0.99 to 1.01 | 0.99991 to 1.00015 | every corner, -40 to 85 C | schematic | `startup` |
| Path mismatch, input and DAC ratio (`path_ratio_err`, own row) | at most 0.2% | 0.54% worst of 20 samples, 11 over (pending) | tt, 20 samples | schematic | `path_weight` |
| Path mismatch, input weight (`path_in_err`, own row) | at most 0.63% | 0.59% worst of 20 samples | tt, 20 samples | schematic | `path_weight` |
| Schedule-change charge on a held capacitor (`clk_held_charge`, own row) | at most 1 fC | 1.3 to 5.8 fC (pending; 0.0003 fC with res1 schematic) | every corner | extracted res1 | `clkgen` |
| Dead times p1 to p2 / p2 to p1 (own rows) | at least 0.3 ns | 0.43 / 0.41 ns (worst, fast) | every corner | extracted res1 | `clkgen` |
| Peak SNR in 200 kHz (`peak_snr`) | at least 68 dB | 63.6 / 60.6 / 63.7 dB at tt / slow / fast (pending; the ideal loop gives 66.3 dB) | every corner | model | `model` |
| Path image, mismatch run (`image`) | at most -50 dBc | -48.8 dBc worst of 20 samples, 7 over (pending) | tt, 20 samples | model | `model_mm` |
| Path image, mean of the first 5 samples (`image_mean`, own row) | at most -50 dBc | -53.7 dBc (-52.4 over all 20) | tt, 5 samples | model | `model_mm` |
| IM3, two tones at -12 dBFS (`im3`) | at most -72 dBc | -73.7 / -68.7 / -79.1 dBc at tt / slow / fast (pending) | every corner | model | `model` |
| Model against transistors, noise below the tone (`model_agreement_db`) | within 2 dB | 0.09 dB (model 12.80 dB, transistors 12.71 dB) | tt | model and extracted res1 | `model`, `loop` |
| Sequencer bench failures (`seq_bench`) | 0 | 0 of 584 checks | | RTL | `seq_tb` |
| Sequencer unknown outputs after reset (`seq_reset`) | 0 | 0 | | RTL and kit-cell netlist | `seq_reset` |
| Sequencer setup / hold slack, slow (`seq_setup_slow`, `seq_hold_slow`) | at least 0 | 9.30 / 0.60 ns | ss, -40 C, 1.60 V Liberty | routed | `seq_flow` |
| Sequencer setup / hold slack, fast (`seq_setup_fast`, `seq_hold_fast`) | at least 0 | 9.77 / 0.16 ns | ff, -40 C, 1.95 V Liberty | routed | `seq_flow` |
| Sequencer router violations (`seq_route`) | 0 | 0 | | routed | `seq_flow` |
| Layout of `res1`: DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, match | | drawn | `signoff run signoff/res1.toml` |
| Area and wiring of `res1` (`res1.area_um2`, `res1.wiring_fF`) | | 63977 um2, 4704 fF | | drawn | `signoff run signoff/res1.toml` |

The stability figures are per resonator and phase in `ota_loop`'s output; at tt the smallest
margins are 86.4 (res1 integration), 75.2 (res1 sampling), 83.2 (res2 integration) and 73.7 deg
(res2 sampling), and at slow 87.5, 66.8, 80.7 and 63.8 deg (fast: 86.0, 76.2, 83.4 and 75.2). The OTA's gain curve, the
crossed corners (`make crossings`, `doc/corners.rst`) and the settling analysis are in
`doc/ota.rst`, `doc/corners.rst` and `doc/failures.rst`.

The whole-loop rows come from one 256-point record, so they scatter with the tone's phase. The
phase is fixed by a written rule, before any transistor run, on the project's ideal loop
(`python3 -m model.loop_deck`, record in `model/tone_phase.txt`): it is the phase whose ideal
noise figure is the median over 360 one-degree phases, counted from the power-down release. With
the deck's timing (release at 205 ns, RST_INT falling 26 edges later) this is 281 degrees, where
the ideal loop puts the noise 14.1 dB below the tone. Over the 360 phases the ideal figure has a
mean of 14.2 dB, a standard deviation of 1.9 dB, and 12.8% of phases fall below 12 dB. The
phase is never retuned. The record is also chaotic in the simulator's tolerances: the same tt
deck with ngspice's default trtol of 7 for its XSPICE devices (it lowers it to 1 by itself)
took 187 instead of 427 timepoints a period and gave the same tone within 0.003 dB but 8.5 dB
of noise below it, so the deck keeps ngspice's own choice.

![Spectrum of the whole loop at tt](doc/loop_spectrum_tt.png)

The whole-loop deck holds 612 MOSFETs, with `res1` extracted. It takes 432 to 450 timepoints a
50 ns period (`loop`'s `timepoints_per_period`), of which 324 to 338 are accepted and about 280
fall in the 4 ns after each clock edge (`doc/clkgen.rst` has the table). In the CI run above a
corner took 53.8 (fast), 55.5 (tt) and 59.2 (slow) CPU minutes with the other simulations
beside it (37.6 to 41.5 in the lighter CI run of commit 0506c99), and the bench allows 120. A
whole CI run needed 87 minutes on 8 cores, 24 of them for the planted model fault's rerun of 20
mismatch samples, now cut to 5, and would need far more than CI's two hours on a 2-core machine.

## Sign-off

The project is signed off by `signoff`, a sign-off command installed on the design machines
(`signoff help`). The project needs it: `.ci/run` runs `signoff run` on every configuration in
`signoff/`, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, which CI prints. `signoff/tatra.limits.toml`
is an unchanged copy of the locked limits.

## Commands

On a fresh machine, `make loop_tt` is the first command: it installs the Python packages, builds
the sequencer and the layout of `res1`, runs the whole loop at typical with `res1` extracted and
writes its spectrum to `doc/loop_spectrum_tt.png`.

| Command | What it does |
|---|---|
| `make loop_tt` | the whole loop at typical, and its spectrum in `doc/loop_spectrum_tt.png` |
| `make setup` | installs the Python packages that the scripts import (numpy, pytest, gdstk, matplotlib) |
| `bash .ci/run` | installs the Python packages (numpy, pytest, gdstk, matplotlib), builds everything, runs the tests and the whole sign-off (87 minutes on 8 cores for ae63338) |
| `make layout` | draws `res1` into `build/gds/res1.gds`, writes `doc/res1_layout.png`, extracts it and merges its fingers |
| `make crossings` | runs the block benches at the crossed corners of the supply and temperature ranges and rewrites the table in `doc/corners.rst` (outside CI) |
| `make model_corners` | the `model` bench at the three corners (block simulations, then the loop model) |
| `make sweep` | SNR against input level at the three corners, `doc/snr_sweep.csv` and `.png` |
| `make mc` | `model_mm` on 200 mismatch samples, `doc/image_mc.csv` and `.png` |
| `make path_compare` | the chopped path weights of `model_mm` against `path_weight`, per mismatch sample |
| `make snr_attempts` | the recorded attempts at the peak SNR row, `doc/snr_attempts.csv` |
| `make first_diff` | model against the `loop` run at tt (run `make loop_tt` first): first differing clock and both spectra, `doc/model_vs_loop.txt` and `doc/loop_vs_model_tt.png` |
| `make waves` | the settling and wake-up waveforms of the datasheet |

`make` installs the Python packages, then builds the gm/ID tables (`build/gmid/`), the
sequencer's Icarus model and kit-cell netlist (`build/seq/`) and the layout of `res1`. `make sizing` prints the sizes that the cells use, with their reasons.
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
| `ota` | `cells/ota.spice` | folded cascode, lvt input pair, own-well PMOS cascodes, SC CMFB (second resonator) | VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBPC VBP P1 P1B P2 P2B |
| `ota1` | `cells/ota1.spice` | the first resonator's OTA: 1.5 times the pair and tail, about 1 pF a side switched onto the outputs in the sampling phase | as `ota` |
| `p2p1`, `p2p2` | `cells/p2p1.spice`, `cells/p2p2.spice` | pseudo-2-path input, DAC and rotating feedback networks | VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN VREFP VREFN VCM, switch phases, DA DAB DB DBB |
| `comp` | `cells/comp.spice` | StrongARM, SR latch, one DAC latch per path | VDDD VSSD INP INN STRB LA LB RST Q QB DA DAB DB DBB |
| `clkgen` | `cells/clkgen.spice` | non-overlap generator, schedule latches and gating, phase drivers | VDDD VSSD CLK RST S0..S5, phase bus |
| `seq` | `rtl/seq.sv` | wake-up count and one-hot six-period schedule | CLK PD RST_INT DVALID S0..S5 |
| `res1`, `res2` | `cells/res1.spice`, `cells/res2.spice` | `ota1` with `p2p1`, `ota` with `p2p2`; `res1` is drawn by `layout/res1.py` | see `doc/p2p.rst` |
| `tatra_top` | `cells/tatra_top.spice` | the macro | as the port table above |

Ports that differ from the plan: `comp` has a RST input, which clears the SR latch and both DAC
latches in reset. The phase bus carries TA/TB (top-plate gates that open after p1e and before
the input gates), GA/GB and IkE (the virtual-ground gates, which open before the gates on the
other plate) and RS (reset) besides the plan's phases; `doc/clkgen.rst` lists it. `seq` has
two views with the same subcircuit name and ports: its SystemVerilog through ngspice's d_cosim
and Icarus for the whole-loop deck (`cells/seq_cosim.spice`), and its Yosys netlist of kit cells
for the `wake` and `pd` decks (`build/seq/seq_hd.spice`).

## Documents

- `doc/datasheet.rst`: the macro's datasheet, with its results per corner and main curves.
- `doc/model.rst`: the loop model, its equations and where each parameter comes from.
- `doc/design_review.rst`: the review of the plan, finding by finding.
- `doc/failures.rst`: each design failure met, with cause and fix.
- `doc/ota.rst`, `doc/bias.rst`, `doc/comp.rst`, `doc/p2p.rst`, `doc/clkgen.rst`: the blocks,
  with each block's charge errors and why none of them repeats at fs/4.
- `doc/layout.rst`: the drawn first resonator, its array map and extracted figures.
- `doc/corners.rst`: the block benches at the crossed corners.

## Layout of the repository

`cells/` hand-written SPICE, one block a file; `layout/` the gdstk script of `res1`; `benches/` ngspice decks and their post scripts; `crossings/` the configuration of the crossed corners;
`sizing/` gm/ID tables and sizing scripts; `rtl/` SystemVerilog; `model/` the ideal loop, the
spectrum code, the tone-phase rule and the SystemVerilog loop model with its benches; `flow/seq/` the sequencer's synthesis and OpenROAD flow;
`tests/` unit tests, logic benches, test cases (`tests/cases/`, written by the project) and
planted faults (`tests/faults/`); `signoff/` the configuration, its locked limits and the
pending list.

Python packages: numpy, pytest, gdstk (layout) and matplotlib (plots only), all from PyPI. The layout picture uses KLayout's Python module (`$PYTHON_EXE`).
