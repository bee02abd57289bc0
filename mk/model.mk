# Loop model: the long runs, with their results kept in doc/
# signoff sim exits non-zero when a row is missed, which these records must survive; a run that
# gave no figures still stops the target at the script that reads them.

PYTHON ?= python3
MODEL_RUNS = build/signoff/tatra.sim.model/spec/model
MM_RUNS = build/signoff/tatra.sim.model_mm/spec/model_mm
LOOP_TT = build/signoff/tatra.sim.loop/spec/loop/tt

.PHONY: model_corners sweep mc snr_attempts first_diff waves path_compare loop_tolerance

# model bench at the three corners (block simulations included)
model_corners: layout
	-signoff sim signoff/tatra.toml model

# SNR against input level at the three corners, on the parameters of those runs
sweep: model_corners
	$(PYTHON) -m model.sweep $(MODEL_RUNS) doc/snr_sweep.csv doc/snr_sweep.png

# image of 200 mismatch samples at tt
mc: layout
	-signoff sim signoff/tatra.toml model_mm --samples 200
	$(PYTHON) -m model.mc_summary $(MM_RUNS) doc/image_mc.csv doc/image_mc.png

# chopped path weights of model_mm against the path_weight bench on the 20 samples at tt
PW_RUNS = build/signoff/tatra.sim.path_weight/spec/path_weight
path_compare: layout
	-signoff sim signoff/tatra.toml path_weight --samples 20
	-signoff sim signoff/tatra.toml model_mm --samples 20
	$(PYTHON) -m model.path_compare $(PW_RUNS) $(MM_RUNS) doc/path_compare.csv

# the three recorded attempts at the peak SNR row, on the tt parameters
snr_attempts: model_corners
	$(PYTHON) -m model.snr_attempts $(MODEL_RUNS)/tt doc/snr_attempts.csv

# model against the transistor loop at tt (the loop run of `make loop_tt` or of CI): first
# differing clock and both spectra
first_diff: model_corners
	$(PYTHON) -m model.compare $(LOOP_TT)/loop.bits $(MODEL_RUNS)/tt doc/model_vs_loop.txt doc/loop_vs_model_tt.png

# datasheet waveforms: settling of the extracted res1 and wake-up, both at tt and 27 C
SETTLE_RUN = build/signoff/res1.sim.settle/spec/settle/tt_temp_27.0
WAKE_RUN = build/signoff/tatra.sim.wake/spec/wake/tt_temp_27.0
waves: layout seq
	-signoff sim signoff/res1.toml settle --corner tt --at temp=27
	$(PYTHON) benches/plot_waves.py settle $(SETTLE_RUN) doc/settle_tt.png
	-signoff sim signoff/tatra.toml wake --corner tt --at temp=27
	$(PYTHON) benches/plot_waves.py wake $(WAKE_RUN) doc/wake_tt.png

# whole loop at the three corners with the deck's transient tolerance and with ngspice's trtol
# of 1, which it takes for itself when a deck holds XSPICE devices: tone, noise, power and cost
# side by side in doc/loop_tolerance.csv
TOLERANCE = build/tolerance
loop_tolerance: setup seq layout
	@mkdir -p $(TOLERANCE)
	sed '/^set xtrtol=7$$/d' benches/loop.sp > $(TOLERANCE)/loop_trtol1.sp
	sed 's|deck = "benches/loop.sp"|deck = "$(TOLERANCE)/loop_trtol1.sp"|' signoff/tatra.toml > $(TOLERANCE)/trtol1.toml
	-signoff sim signoff/tatra.toml loop --out $(TOLERANCE)/loose
	-signoff sim $(TOLERANCE)/trtol1.toml loop --out $(TOLERANCE)/tight
	$(PYTHON) benches/loop_tolerance.py $(TOLERANCE)/loose/spec/loop $(TOLERANCE)/tight/spec/loop doc/loop_tolerance.csv
