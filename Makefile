# JESCAP build.
#   make rtl        controller for ngspice's d_cosim: build/rtl/jescap_cosim.vvp
#   make test-rtl   self-checking Icarus bench of the controller (tests/rtl/)
#   make cosim      d_cosim smoke deck at tt (benches/cells/cosim_tb.sp, signoff sim)
#   make regulation the main job: the regulation bench at tt, both rails at 1 mA, its figures
#   make lightload  the light-load rows' points at tt, one at a time (signoff sim, outside CI)
#   make unload     the 1-to-0 mA steps at tt, outside CI: their 3.2 us runs exceed a run's
#                   20-minute budget, so no row of the configuration runs them yet
#   make extra      the project's rows that CI does not run (benches/extra.toml): start-up with
#                   the full load and a re-enable, the unequal loads (signoff sim, outside CI)
#   make plots      doc/regulation_tt.png and doc/startup_tt.png from the regulation and startup
#                   runs at tt (`make regulation` and a startup `signoff sim` first;
#                   needs numpy and matplotlib, which CI does not use)
#   make unit       unit tests: measurement code (tests/test_*.py) and the controller bench
#   make test       what CI runs: clean build, unit tests, `signoff run` on each configuration
#                   in signoff/ (whole), then signoff/pending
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

.PHONY: all rtl test-rtl cosim clean regulation lightload unload extra plots unit test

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
	signoff sim benches/cells/blocks.toml cosim_tb --corner tt

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

regulation: rtl
	signoff sim signoff/jescap.toml regulation --corner tt --samples 0 --at i20=1e-3 --at i13=1e-3

REG_TT := build/signoff/jescap.sim.regulation/spec/regulation/tt_i13_0.001_i20_0.001
ST_TT := build/signoff/jescap.sim.startup/spec/startup/tt
plots:
	python3 benches/plot_regulation.py $(REG_TT) doc/regulation_tt.png \
	  "regulation, tt, 1 mA / 1 mA, schematic"
	python3 benches/plot_startup.py $(ST_TT) doc/startup_tt.png \
	  "startup, tt, no load, schematic"

lightload: rtl
	for i in 5e-5 1.5e-4 4e-4; do \
	  signoff sim benches/extra.toml lightload --corner tt --samples 0 --at ild=$$i || exit 1; done

unload: rtl
	for r in 20 13; do \
	  signoff sim benches/extra.toml unload --corner tt --samples 0 --at unload=$$r || exit 1; done

# startup_full's runs are the startup deck at full = 1, run here through signoff/jescap.toml:
# through benches/extra.toml, --at full=1 would also join full = 1 to startup_reenable's
# reen = 1 at each corner named (three runs no row asks for).
extra: rtl
	signoff sim signoff/jescap.toml startup --corner tt,slow_cold,fast_hot --samples 0 --at full=1
	signoff sim benches/extra.toml startup --corner tt --samples 0 --at reen=1
	signoff sim benches/extra.toml regulation --corner tt,fast_hot --samples 0 \
	  --at i20=1e-3 --at i13=3e-4
	signoff sim benches/extra.toml regulation --corner tt,fast_hot --samples 0 \
	  --at i20=3e-4 --at i13=1e-3

unit: test-rtl
	python3 tests/run_tests.py

# Every configuration but the locked limits files; signoff's exit status decides, and the
# pending list is printed whatever it says.
test:
	$(MAKE) clean
	$(MAKE) all
	$(MAKE) unit
	status=0; for cfg in signoff/*.toml; do \
	  case "$$cfg" in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$cfg"; signoff run "$$cfg" || status=1; \
	done; \
	echo "signoff/pending (what is not met or not built yet):"; cat signoff/pending; \
	exit $$status
