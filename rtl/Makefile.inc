# Loop controller RTL: the self-checking Icarus bench (the d_cosim library is built by the
# project Makefile through Verilator).
# Included by the project Makefile; paths are relative to the project root.

RTL_BUILD ?= build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp

RTL_SRC   := rtl/sirdop_ctrl.sv
RTL_COSIM := rtl/sirdop_ctrl_cosim.sv
RTL_TB    := rtl/tb_sirdop_ctrl.sv

.PHONY: rtl-test logic

# Bench (about 50 s): prints checks, failures, reset_unknowns; exits non-zero on any failure or unknown.
rtl-test: $(RTL_BUILD)/tb_sirdop_ctrl.vvp
	$(VVP) -N $<

$(RTL_BUILD)/tb_sirdop_ctrl.vvp: $(RTL_TB) $(RTL_COSIM) $(RTL_SRC) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_sirdop_ctrl -o $@ $(RTL_TB) $(RTL_COSIM) $(RTL_SRC)

$(RTL_BUILD):
	mkdir -p $@

# The logic bench: the controller around the channel's real-number model (three units, about 90 s);
# signoff runs it as bench "logic". Prints failures, checks and reset_unknowns.
logic:
	bash benches/logic.sh
