# Calibration logic: d_cosim library, own testbenches and the OpenROAD flow

RTL_SOURCES := rtl/cal_sar.sv
COSIM_DIR   := build/cosim
COSIM_LIB   := $(COSIM_DIR)/cal_cosim.so
RTL_TEST_DIR := build/rtl

.PHONY: cosim rtl-test rtl-lint rtl-bench rtl-reset flow

# d_cosim library
# vlnggen names its output after the first argument ending in .v, so the wrapper
# is linked in under that name. It refuses to run beside a stale inputs.h.
cosim: $(COSIM_LIB)

$(COSIM_LIB): rtl/cal_cosim.sv $(RTL_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/cal_cosim.sv $(COSIM_DIR)/cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_cosim --x-initial-edge \
		cal_cosim.v ../../rtl/cal_sar.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $(COSIM_LIB) || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }

# own testbench and reset test, with the logic linted first
rtl-test: rtl-lint rtl-bench rtl-reset

rtl-lint:
	verilator --lint-only --quiet-stats -Wall --top-module cal_sar $(RTL_SOURCES)

# One Icarus testbench, rtl/tests/$(1).sv: its log must end with a count line "$(3) = N";
# lines starting with $(2) are shown.
define icarus_bench
	mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_TEST_DIR)/$(1).vvp \
		rtl/tests/$(1).sv $(RTL_SOURCES)
	vvp -n $(RTL_TEST_DIR)/$(1).vvp > $(RTL_TEST_DIR)/$(1).log 2>&1 \
		|| { cat $(RTL_TEST_DIR)/$(1).log; exit 1; }
	grep '^$(2)' $(RTL_TEST_DIR)/$(1).log || true
	grep -E '^$(3) = [0-9]+$$' $(RTL_TEST_DIR)/$(1).log \
		|| { echo "$@: no '$(3)' count in the log"; exit 1; }
endef

rtl-bench:
	$(call icarus_bench,cal_sar_tb,FAIL,failures)

rtl-reset:
	$(call icarus_bench,cal_sar_reset_tb,unknown output,reset_unknowns)

# stock OpenROAD flow, about five minutes on two cores
flow:
	sh flow/run_flow.sh
