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

The figures below come from `signoff sim` and `signoff run` of the configurations in
`signoff/`, at commits 4c6c0ce and later of this landing, each naming its bench. A whole
`bash .ci/run` of commit 4c6c0ce ran on a fresh clone with an empty HOME, with other
simulations beside it: its `res1` configuration ended SIGNOFF PASS (DRC, LVS, the planted layout
fault and the settling rows), and its `tatra` run was stopped after 125 minutes, before its three
loops and the last mismatch samples had ended; the figures of the benches that it finished are
quoted from it ("CI" below). "Schematic" means transistors with junction areas and estimated
wire loads; "extracted" means `res1` from its layout (`doc/layout.rst`), Magic's capacitance
extraction with the parallel fingers of each MOSFET merged (`layout/merge_fingers.py`). Every
deck that holds `res1` simulates it extracted. The loop model (`doc/model.rst`) takes its
parameters from block simulations at each corner and mismatch sample. Every miss stands in
`signoff/pending`.

| Figure | Limit | Value | Corner | From | Run |
|---|---|---|---|---|---|
| Whole loop, tone level at typical (`loop_tone_tt`) | -7 to -5 dBFS | -5.97 dBFS | tt | extracted res1 | `loop` at tt, `signoff sim` |
| Whole loop, noise 4 to 6 MHz below the tone at typical (`loop_noise_tt`) | at least 12 dB | 15.30 dB | tt | extracted res1 | `loop` at tt, `signoff sim` |
| Whole loop, tone level (`loop_tone`) | -7 to -5 dBFS | -5.92 to -5.97 dBFS | tt, slow, fast | extracted res1 | `loop`, `signoff sim` |
| Whole loop, noise below the tone (`loop_noise`) | at least 12 dB | 15.05 to 15.30 dB | tt, slow, fast | extracted res1 | `loop`, `signoff sim` |
| Active power, converting (`power`) | at most 6 mW | 4.68 mW | tt | extracted res1 | `loop` at tt, `signoff sim` |
| Model against transistors, noise below the tone (`model_agreement_db`) | within 2 dB | 3.03 dB (model 12.27 dB, transistors 15.30 dB; pending) | tt | model and extracted res1 | `model` (CI), `loop` |
| First-integrator settling to 0.1% (`settling`), both configurations | at most 20 ns | 10.94 to 17.77 ns (slow, -40 C binds) | every corner, -40 to 85 C | extracted res1 | `settle`, CI |
| End value against the ideal step (`settle_step_error`, own row) | at most 1% | 0.58% (worst) | every corner, -40 to 85 C | extracted res1 | `settle`, CI |
| Power-down release to DVALID (`wake`) | at most 2 us | 1.4705 us | every corner, -40 to 85 C | extracted res1 | `wake`, CI |
| Bias error at DVALID (`wake_bias`) | at most 1% | 0.17% (worst, slow, -40 C) | every corner, -40 to 85 C | extracted res1 | `wake`, CI |
| Power-down current (`pd_current`) | at most 5 uA | 0.138 uA | fast (binding) | extracted res1 | `pd`, CI |
| OTA differential phase margin (`ota_pm`) | at least 60 deg | 63.8 deg (worst: res2, sampling phase, slow) | every corner | schematic with res1's extracted wiring | `ota_loop`, CI |
| OTA common-mode phase margin (`ota_cm_pm`) | at least 45 deg | 85.3 deg (worst) | every corner | schematic | `ota_loop`, CI |
| OTA gain at the centre (`ota_gain`, own row) | at least 60 dB | 57.8 to 61.6 dB, 6 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac` |
| OTA gain over +-0.3 V a side (`ota_gain_swing`, own row) | at least 60 dB | 46.1 to 60.1 dB, 11 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac` |
| First resonator's OTA gain at the centre (`ota1_gain`, own row) | at least 60 dB | 58.9 to 62.8 dB, 3 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac` |
| First resonator's OTA gain over +-0.3 V a side (`ota1_gain_swing`, own row) | at least 60 dB | 46.4 to 61.2 dB, 9 of 12 under (pending) | every corner at 1.7/1.9 V, -40/85 C | schematic | `ota_ac` |
| Bias start-up (`bias_start`) | 0.99 to 1.01 | 0.99991 to 1.00015 | every corner, -40 to 85 C | schematic | `startup`, CI |
| Path mismatch, input and DAC ratio (`path_ratio_err`, own row) | at most 0.2% | 0.007 to 0.66%, 9 of 20 over (pending) | tt, 20 samples | schematic | `path_weight`, `signoff sim` |
| Path mismatch, input weight (`path_in_err`, own row) | at most 0.63% | 0.009 to 0.66%, 1 of 20 over (pending) | tt, 20 samples | schematic | `path_weight`, `signoff sim` |
| Held charge at a schedule change (`clk_held_charge`, own row) | at most 1 fC | under 0.001 fC | every corner | res2's schematic network, extracted res1 beside it | `clkgen` |
| Lead of the virtual-ground gates (`clk_vg_lead`, own row) | at least 0.15 ns | 0.34 / 0.40 / 0.48 ns at fast / tt / slow | every corner | extracted res1 | `clkgen` |
| Dead times p1 to p2 / p2 to p1 (own rows) | at least 0.3 ns | 0.77 / 0.56 ns (worst, fast) | every corner | extracted res1 | `clkgen` |
| Peak SNR in 200 kHz (`peak_snr`) | at least 68 dB | 65.15 / 66.11 / 65.37 dB at tt / slow / fast (pending, out of reach: the ideal loop gives 66.3 dB) | every corner | model | `model`, CI |
| IM3, two tones at -12 dBFS (`im3`) | at most -72 dBc | -87.3 / -74.0 / -77.3 dBc at tt / slow / fast | every corner | model | `model`, CI |
| Path image without mismatch (`image_nominal`, own row) | at most -50 dBc | -66.3 dBc | tt | model | `model`, CI |
| Path image, mismatch run (`image`) | at most -50 dBc | -78.4 to -62.5 dBc on the first 12 of 20 samples (56 growth dumps; CI stopped before the rest) | tt, 20 samples | model | `model_mm`, CI |
| Path image, mean of the first 5 samples (`image_mean`, own row) | at most -50 dBc | -69.6 dBc (56 growth dumps) | tt, 5 samples | model | `model_mm`, CI |
| Sequencer bench failures (`seq_bench`) | 0 | 0 of 584 checks | | RTL | `seq_tb`, CI run of ae63338 (the sequencer has not changed since) |
| Sequencer unknown outputs after reset (`seq_reset`) | 0 | 0 | | RTL and kit-cell netlist | `seq_reset`, CI run of ae63338 (the sequencer has not changed since) |
| Sequencer setup / hold slack, slow (`seq_setup_slow`, `seq_hold_slow`) | at least 0 | 9.30 / 0.60 ns | ss, -40 C, 1.60 V Liberty | routed | `seq_flow`, CI run of ae63338 (the sequencer has not changed since) |
| Sequencer setup / hold slack, fast (`seq_setup_fast`, `seq_hold_fast`) | at least 0 | 9.77 / 0.16 ns | ff, -40 C, 1.95 V Liberty | routed | `seq_flow`, CI run of ae63338 (the sequencer has not changed since) |
| Sequencer router violations (`seq_route`) | 0 | 0 | | routed | `seq_flow`, CI run of ae63338 (the sequencer has not changed since) |
| Layout of `res1`: DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, match | | drawn | `signoff run signoff/res1.toml`, CI |
| Area and wiring of `res1` (`res1.area_um2`, `res1.wiring_fF`) | | 76647 um2, 5116 fF | | drawn | `signoff run signoff/res1.toml`, CI |

The stability figures are per resonator and phase in `ota_loop`'s output; at tt the smallest
margins are 84.4 (res1 integration), 75.7 (res1 sampling), 83.2 (res2 integration) and 73.7 deg
(res2 sampling), and at slow 87.1, 71.7, 80.7 and 63.8 deg (fast: 83.4, 76.3, 83.4 and 75.2), from
the CI run of commit 4c6c0ce. The OTA's gain curve, the
crossed corners (`make crossings`, `doc/corners.rst`) and the settling analysis are in
`doc/ota.rst`, `doc/corners.rst` and `doc/failures.rst`.

The whole-loop rows come from one 256-point record at a tone phase fixed by a written rule, so
they scatter by about 2 dB with the phase and with the simulator's last digits. The datasheet's
results section tells how the phase was chosen and what the deck's solver settings cost.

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
| `bash .ci/run` | installs the Python packages (numpy, pytest, gdstk, matplotlib), builds everything, runs the tests and the whole sign-off (87 minutes on 8 cores for ae63338; the present circuit costs more, see `doc/failures.rst`, "CI cost") |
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
