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

rtl-bench:
	mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_TEST_DIR)/cal_sar_tb.vvp \
		rtl/tests/cal_sar_tb.sv $(RTL_SOURCES)
	vvp -n $(RTL_TEST_DIR)/cal_sar_tb.vvp > $(RTL_TEST_DIR)/cal_sar_tb.log 2>&1 \
		|| { cat $(RTL_TEST_DIR)/cal_sar_tb.log; exit 1; }
	grep '^FAIL' $(RTL_TEST_DIR)/cal_sar_tb.log || true
	grep -E '^failures = [0-9]+$$' $(RTL_TEST_DIR)/cal_sar_tb.log \
		|| { echo "rtl-bench: no failure count in the log"; exit 1; }

rtl-reset:
	mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_TEST_DIR)/cal_sar_reset_tb.vvp \
		rtl/tests/cal_sar_reset_tb.sv $(RTL_SOURCES)
	vvp -n $(RTL_TEST_DIR)/cal_sar_reset_tb.vvp > $(RTL_TEST_DIR)/cal_sar_reset_tb.log 2>&1 \
		|| { cat $(RTL_TEST_DIR)/cal_sar_reset_tb.log; exit 1; }
	grep '^unknown output' $(RTL_TEST_DIR)/cal_sar_reset_tb.log || true
	grep -E '^reset_unknowns = [0-9]+$$' $(RTL_TEST_DIR)/cal_sar_reset_tb.log \
		|| { echo "rtl-reset: no unknown count in the log"; exit 1; }

# stock OpenROAD flow, about five minutes on two cores
flow:
	sh flow/run_flow.sh
