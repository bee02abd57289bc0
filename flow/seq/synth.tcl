# seq onto sky130_fd_sc_hd, for the kit-cell view of the short decks
# Run as: yosys -c flow/seq/synth.tcl, with SEQ_LIB (Liberty) and SEQ_OUT (output folder) set.
yosys -import

set lib $::env(SEQ_LIB)
set out $::env(SEQ_OUT)

read_slang rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten

# Mapping
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt -purge
abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

tee -o $out/seq_hd.stat stat -liberty $lib
write_json $out/seq_hd.json
write_verilog -noattr $out/seq_hd.v
