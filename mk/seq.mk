# seq: the Icarus model for d_cosim and the kit-cell netlist for the short decks

PYTHON ?= python3
IVERILOG ?= iverilog
YOSYS ?= yosys
SEQ_HD_LIB ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_HD_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq
seq: build/seq/seq.vvp build/seq/seq_hd.spice

build/seq/seq.vvp: rtl/seq.sv rtl/seq_cosim_wrap.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s seq_cosim_wrap $^

# abc needs a writable TMPDIR.
build/seq/seq_hd.json build/seq/seq_hd.v &: rtl/seq.sv flow/seq/synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp SEQ_LIB=$(SEQ_HD_LIB) SEQ_OUT=build/seq $(YOSYS) -q -l build/seq/synth.log -c flow/seq/synth.tcl

build/seq/seq_hd.spice: build/seq/seq_hd.json flow/seq/to_spice.py
	$(PYTHON) flow/seq/to_spice.py $< $(SEQ_HD_SPICE) $@
