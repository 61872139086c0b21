# ZEBDA build and test entry points

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps top test pytest signoff pending crossed peak-mismatch internal-kick clean core-layout

all: cosim

include rtl/rtl.mk

# Python packages that the measurement scripts import
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null \
		|| $(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# The main job: power-up, calibration with the logic, idle and full drive at typical. The bench
# simulates the drawn core's extraction, so the core's GDS is built first.
top: deps cosim core-layout
	$(SIGNOFF) sim signoff/zebda.toml top --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed -e 's/^/  /' signoff/pending

# The drawn power-stage core. Magic writes the GDS, and a KLayout step adds the EXTBlock
# marker that Magic leaves out of the rppd cells, without which LVS finds no resistor.
MAGIC ?= magic
PYTHON_EXE ?= python3
CORE_GDS := build/core/core.gds

core-layout: $(CORE_GDS)

$(CORE_GDS): layout/core.tcl scripts/add_extblock.py
	@mkdir -p build/core
	cd build/core && CORE_GDS=$(abspath $@) $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(abspath layout/core.tcl) > magic.log 2>&1 || (tail -20 magic.log; false)
	@test -s $@ || (tail -20 build/core/magic.log; false)
	$(PYTHON_EXE) scripts/add_extblock.py $@

# Every configuration, whole, as CI runs it
signoff: deps cosim pending core-layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: pytest signoff

# Crossed corners, outside CI: each block's short bench once at every crossing of the ranges,
# one log a run in build/crossed. The rectifier takes about 5.5 minutes a run, so it runs at
# crossings 1 to 3 only.
CROSSED_CORNERS := x1_ff_hot x2_ss_bcs_cold x2_ss_bcs_hot x3_ff_wcs_cold x3_ff_wcs_hot \
	x4_hbt_wcs_cap_bcs_cold x4_hbt_wcs_cap_bcs_hot x5_hbt_bcs_cap_wcs_cold x5_hbt_bcs_cap_wcs_hot
CROSSED_BENCHES := idac6 bias comparator driver stage_stability core_ratio
CROSSED_RECTIFIER := x1_ff_hot x2_ss_bcs_cold x3_ff_wcs_hot
CROSSED_LOGS := $(foreach corner,$(CROSSED_RECTIFIER),build/crossed/rectifier-$(corner).log) \
	$(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)-$(corner).log))

crossed_config = $(if $(filter core_ratio,$(1)),corners/crossed_core.toml,corners/crossed.toml)
crossed_at = $(if $(filter stage_stability,$(1)),--at vdd=1.08$(comma)1.32)
comma := ,

crossed: $(CROSSED_LOGS)
	@grep -h "^row " $(CROSSED_LOGS) > build/crossed/rows.txt || true
	@cat build/crossed/rows.txt

# A run that fails keeps its log, and make carries on with the others under -k. The log holds
# what signoff printed, then every figure that the deck printed, since signoff shortens long lines.
build/crossed/%.log: corners/crossed.toml corners/crossed_core.toml $(CORE_GDS)
	@mkdir -p build/crossed
	$(eval bench := $(firstword $(subst -, ,$*)))
	$(eval corner := $(word 2,$(subst -, ,$*)))
	@echo "signoff sim $(call crossed_config,$(bench)) $(bench) --corner $(corner) $(call crossed_at,$(bench))" > $@.tmp
	@$(SIGNOFF) sim -j 1 --out build/crossed/run/$* $(call crossed_config,$(bench)) $(bench) \
		--corner $(corner) $(call crossed_at,$(bench)) >> $@.tmp 2>&1; status=$$?; \
	echo "exit status $$status" >> $@.tmp; \
	for log in $$(find build/crossed/run/$* -name run.log | sort); do \
		echo "figures of $$log" >> $@.tmp; \
		grep -E "^[a-z_0-9]+ += +[-+0-9.eE]+$$|^[a-z_0-9]+ += +nan|^[a-z_0-9]+ += +inf|Error|error" $$log >> $@.tmp; \
	done; \
	mv $@.tmp $@; test $$status -eq 0

clean:
	rm -rf build

# Peak searches over 40 fixed mismatch seeds at the two corners whose codes sit nearest the ends,
# outside CI; every sample's codes and offsets go to build/peak_mismatch/table.md, failures too
peak-mismatch:
	@mkdir -p build/peak_mismatch
	-$(SIGNOFF) sim corners/peak_mismatch.toml peak_trim --out build/peak_mismatch/run \
		> build/peak_mismatch/sim.log 2>&1
	@tail -4 build/peak_mismatch/sim.log
	$(PYTHON) scripts/peak_mismatch_table.py build/peak_mismatch/run > build/peak_mismatch/table.md

# One-sided kick at the main stage's bases with the peaks held on, at tt and outside CI: the
# transient cross-check of the internal stability row. The figures and the commit they came
# from go to build/internal_kick/result.txt.
KICK_RUN := build/internal_kick/run/spec/internal_kick/tt

internal-kick: $(CORE_GDS)
	@mkdir -p build/internal_kick
	@rm -rf build/internal_kick/run
	-$(SIGNOFF) sim -j 1 --out build/internal_kick/run corners/internal_kick.toml internal_kick --corner tt \
		> build/internal_kick/sim.log 2>&1
	@tail -3 build/internal_kick/sim.log
	@{ echo "signoff sim corners/internal_kick.toml internal_kick --corner tt, extracted core," \
		"commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
		$(PYTHON) benches/internal_kick.py $(KICK_RUN); } > build/internal_kick/result.txt
	@cat build/internal_kick/result.txt
