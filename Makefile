# JESCAP build.
#   make rtl        controller for ngspice's d_cosim: build/rtl/jescap_cosim.vvp
#   make test-rtl   self-checking Icarus bench of the controller (tests/rtl/)
#   make cosim      d_cosim smoke deck at tt (benches/cells/cosim_tb.sp)
#   make clean      remove what this Makefile builds
#
# Wrapper parameters can be overridden at build time, for example
#   make rtl RTL_PARAMS="-Pjescap_cosim.U=3 -Pjescap_cosim.CAL_WAIT=4"

IVERILOG   ?= iverilog
VVP        ?= vvp
IVFLAGS    := -g2012 -Wall
RTL_PARAMS ?=

BUILD      := build/rtl
RTL_SRC    := rtl/jescap_ctrl.sv rtl/jescap_cosim.sv
TB_SRC     := tests/rtl/jescap_ctrl_tb.sv

.PHONY: all rtl test-rtl cosim clean

all: rtl

rtl: $(BUILD)/jescap_cosim.vvp

$(BUILD)/jescap_cosim.vvp: $(RTL_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) $(RTL_PARAMS) -s jescap_cosim -o $@ $(RTL_SRC)

$(BUILD)/jescap_ctrl_tb.vvp: rtl/jescap_ctrl.sv $(TB_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s jescap_ctrl_tb -o $@ rtl/jescap_ctrl.sv $(TB_SRC)

# vvp exits non-zero when the bench calls $fatal on a failure.
test-rtl: $(BUILD)/jescap_ctrl_tb.vvp
	$(VVP) -n $<

cosim: rtl
	tools/unitsim benches/cells/cosim_tb.sp tt

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD) build/unit/cosim_tb_*
