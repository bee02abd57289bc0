# Tatra-Twopath

Tatra-Twopath is a hard-macro IF digitizer for a narrowband receiver on SKY130. It is a
fourth-order switched-capacitor bandpass delta-sigma modulator with a 1-bit output, clocked at
20 MHz, with its noise notch at 5 MHz and a 200 kHz signal band (OSR 50). Each of its two
resonators is a fully differential pseudo-2-path integrator: the even and odd samples live on
capacitors that take turns around one OTA, so the notch sits at fs/4 whatever the capacitor
ratios. The macro powers down between receive slots and wakes up in a defined number of clocks.
The loop and the pseudo-2-path resonators follow the published two-path bandpass modulators;
the datasheet's section "Design background and comparison" names them and sets their figures
beside this macro's.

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

The figures below come from the CI run of commit 8b25561 (`bash .ci/run` on a fresh clone
with an empty HOME, 8 cores, 79 minutes): `res1` ended SIGNOFF PASS and `tatra` SIGNOFF OPEN,
with every open item listed in `signoff/pending`. "Schematic" means transistors with junction
areas and estimated wire loads; "extracted" means `res1` from its layout (`doc/layout.rst`),
Magic's capacitance extraction with the parallel fingers of each MOSFET merged
(`layout/merge_fingers.py`). Every deck that holds `res1` simulates it extracted. The loop model
(`doc/model.rst`) takes its parameters from block simulations at each corner and mismatch
sample. The datasheet (`doc/datasheet.rst`) has the same rows per corner.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| Whole loop, tone level (`loop_tone`, `loop_tone_tt`) | -7 to -5 dBFS | -5.97 / -5.96 / -5.93 dBFS | tt / slow / fast | extracted res1 | `loop`, CI run of 8b25561 |
| Whole loop, noise 4 to 6 MHz below the tone (`loop_noise`, `loop_noise_tt`) | at least 12 dB | 13.73 / 13.05 / 14.59 dB | tt / slow / fast | extracted res1 | `loop`, CI run of 8b25561 |
| Active power, converting (`power`) | at most 6 mW | 4.69 mW | tt | extracted res1 | `loop`, CI run of 8b25561 |
| Model against transistors, noise below the tone (`model_agreement_db`) | within 2 dB | 1.86 dB (model 11.87 dB, transistors 13.73 dB) | tt | model and extracted res1 | `model`, `loop`, CI run of 8b25561 |
| First-integrator settling to 0.1% from the rise of the internal phase p2 (`settling`), both configurations | at most 20 ns | 14.87 / 17.77 / 12.28 ns (worst over -40 to 85 C) | tt / slow / fast | extracted res1 | `settle`, CI run of 8b25561 |
| End value against the ideal step (`settle_step_error`, own row) | at most 1% | 0.40 / 0.58 / 0.43% | tt / slow / fast, -40 to 85 C | extracted res1 | `settle`, CI run of 8b25561 |
| Power-down release to DVALID (`wake`) | at most 2 us | 1.470 us | every corner, -40 to 85 C | extracted res1 | `wake`, CI run of 8b25561 |
| Bias error at DVALID (`wake_bias`) | at most 1% | 0.15 / 0.17 / 0.07% | tt / slow / fast, -40 to 85 C | extracted res1 | `wake`, CI run of 8b25561 |
| Power-down current (`pd_current`) | at most 5 uA | 0.009 / 0.005 / 0.138 uA | tt / slow / fast | extracted res1 | `pd`, CI run of 8b25561 |
| OTA differential phase margin (`ota_pm`) | at least 60 deg | 73.7 / 63.8 / 75.2 deg (worst: res2, sampling phase) | tt / slow / fast | schematic with res1's extracted wiring | `ota_loop`, CI run of 8b25561 |
| OTA common-mode phase margin (`ota_cm_pm`) | at least 45 deg | 87.0 / 85.3 / 89.0 deg | tt / slow / fast | schematic | `ota_loop`, CI run of 8b25561 |
| OTA gain at the centre (`ota_gain`, own row) | at least 60 dB | 57.8 to 61.6 dB, 6 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac`, CI run of 8b25561 |
| OTA gain over +-0.3 V a side (`ota_gain_swing`, own row) | at least 60 dB | 46.1 to 60.1 dB, 11 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac`, CI run of 8b25561 |
| First resonator's OTA gain at the centre (`ota1_gain`, own row) | at least 60 dB | 58.9 to 62.8 dB, 3 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac`, CI run of 8b25561 |
| First resonator's OTA gain over +-0.3 V a side (`ota1_gain_swing`, own row) | at least 60 dB | 46.4 to 61.2 dB, 9 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac`, CI run of 8b25561 |
| Bias start-up (`bias_start`) | 0.99 to 1.01 | 0.9999 to 1.0000 | every corner, -40 to 85 C | schematic | `startup`, CI run of 8b25561 |
| Second resonator's input and DAC weights (`res2_in_weight`, `res2_dac_weight`, own rows) | 0.48 to 0.52, 0.24 to 0.26 | 0.485 to 0.496, 0.248 to 0.250 | every corner | schematic | `res_coef`, CI run of 8b25561 |
| Path mismatch, input and DAC ratio (`path_ratio_err`, own row) | at most 0.2% | 0.002 to 0.67%, 8 of 20 over (pending) | tt, 20 samples | schematic | `path_weight`, CI run of 8b25561 |
| Path mismatch, input weight (`path_in_err`, own row) | at most 0.63% | 0.009 to 0.64%, 1 of 20 over (pending) | tt, 20 samples | schematic | `path_weight`, CI run of 8b25561 |
| Held charge at a schedule change (`clk_held_charge`, own row) | at most 1 fC | under 0.001 fC | every corner | res2's schematic network, extracted res1 beside it | `clkgen`, CI run of 8b25561 |
| Lead of the virtual-ground gates (`clk_vg_lead`, own row) | at least 0.15 ns | 0.40 / 0.48 / 0.34 ns | tt / slow / fast | extracted res1 | `clkgen`, CI run of 8b25561 |
| Dead times p1 to p2 / p2 to p1 (own rows) | at least 0.3 ns | 0.77 / 0.56 ns (worst, fast) | every corner | extracted res1 | `clkgen`, CI run of 8b25561 |
| Peak SNR in 200 kHz (`peak_snr`) | at least 68 dB | 65.41 / 66.66 / 65.25 dB (pending, out of reach: the ideal loop gives 66.3 dB) | tt / slow / fast | model | `model`, CI run of 8b25561 |
| IM3, two tones at -12 dBFS at 4.955 and 5.005 MHz, one 2^18-point record at one tone phase (`im3`) | at most -72 dBc | -77.3 / -73.1 / -80.5 dBc | tt / slow / fast | model | `model`, CI run of 8b25561 |
| Path image, mismatch run (`image`) | at most -50 dBc | -84.1 to -64.0 dBc (also under the -60 dBc stretch) | tt, 20 samples | model | `model_mm`, CI run of 8b25561 |
| Path image, mean of the first 5 samples (`image_mean`, own row) | at most -50 dBc | -70.4 dBc | tt, 5 samples | model | `model_mm`, CI run of 8b25561 |
| Path image without mismatch (`image_nominal`, own row) | at most -50 dBc | -66.6 dBc | tt | model | `model`, CI run of 8b25561 |
| Sequencer bench failures (`seq_bench`) and unknown outputs after reset (`seq_reset`) | 0 | 0 and 0 | | RTL and kit-cell netlist | `seq_tb`, `seq_reset`, CI run of 8b25561 |
| Sequencer setup / hold slack, slow (`seq_setup_slow`, `seq_hold_slow`) | at least 0 | 9.30 / 0.60 ns | ss, -40 C, 1.60 V Liberty | routed | `seq_flow`, CI run of 8b25561 |
| Sequencer setup / hold slack, fast (`seq_setup_fast`, `seq_hold_fast`) | at least 0 | 9.77 / 0.16 ns | ff, -40 C, 1.95 V Liberty | routed | `seq_flow`, CI run of 8b25561 |
| Sequencer router violations (`seq_route`) | 0 | 0 | | routed | `seq_flow`, CI run of 8b25561 |
| Layout of `res1`: DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, match | | drawn | `drc` and `lvs` of `signoff run signoff/res1.toml`, CI run of 8b25561 |
| Area of `res1` (`res1.area_um2`) | | 76647 um2 | | drawn | `signoff run signoff/res1.toml`, CI run of 8b25561 |

The stability figures are per resonator and phase in `ota_loop`'s output. The OTA's gain curve,
the crossed corners (`make crossings`) and the settling analysis are in `doc/ota.rst`,
`doc/corners.rst` and `doc/failures.rst`.

The whole-loop rows come from one 256-point record at a tone phase fixed by a written rule, so
they scatter by about 2 dB with the phase and with the simulator's last digits. The datasheet's
results section tells how the phase was chosen and what the deck's solver settings cost.
The IM3 figure is also one record at one tone phase, and no other phases were run, so its
distance to -72 dBc is not a measured margin (datasheet, section Results).

![Spectrum of the whole loop at tt](doc/loop_spectrum_tt.png)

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
| `bash .ci/run` | installs the Python packages (numpy, pytest, gdstk, matplotlib), builds everything, runs the tests and the whole sign-off, and prints each bench's cost (79 minutes on 8 cores for 8b25561) |
| `make layout` | draws `res1` into `build/gds/res1.gds`, extracts it and merges its fingers |
| `make layout_picture` | draws `res1` and writes its picture, `doc/res1_layout.png` |
| `make crossings` | runs the block benches at the crossed corners of the supply and temperature ranges and rewrites the table in `doc/corners.rst` (outside CI) |
| `make model_corners` | the `model` bench at the three corners (block simulations, then the loop model) |
| `make sweep` | SNR against input level at the three corners, `doc/snr_sweep.csv` and `.png` |
| `make mc` | `model_mm` on 200 mismatch samples, `doc/image_mc.csv` and `.png` |
| `make path_compare` | the chopped path weights of `model_mm` against `path_weight`, per mismatch sample |
| `make snr_attempts` | the recorded attempts at the peak SNR row, `doc/snr_attempts.csv` |
| `make first_diff` | model against the `loop` run at tt (run `make loop_tt` first): first differing clock and both spectra, `doc/model_vs_loop.txt` and `doc/loop_vs_model_tt.png` |
| `make waves` | the settling and wake-up waveforms of the datasheet |

One CI run (commit 8b25561, fresh clone, empty HOME, 8 cores, `tatra` on all of them and `res1`
on one beside it) took 79 minutes and about 600 CPU minutes of simulation, as
`benches/run_cost.py` printed at its end. Benches under a minute print no CPU time.

| Bench | Runs | CPU minutes | Each |
|---|---|---|---|
| `model_mm` | 20 | 189 | 9.4 |
| `loop` | 3 | 107 | 35.7 |
| `settle` (both configurations) | 18 | 97 | 5.4 |
| `wake` | 9 | 68 | 7.5 |
| `path_weight` | 20 | 66 | 3.3 |
| `model` | 3 | 45 | 14.9 |
| `res_coef` (and its planted fault) | 6 | 18 | 3.0 |
| `clkgen` | 3 | 8 | 2.7 |
| `pd`, `startup`, `ota_loop`, `ota_ac`, the sequencer benches and the other two faults | 34 | about 15 (wall) | |

The aim of 150 CPU minutes a run is not met; the causes and what was tried are in
`doc/failures.rst` ("CI cost" and "Block bench cost").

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
| CLK | input | 20 MHz clock, 50% duty; a period is CLK high (p1) then low (p2) |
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
