CONFIG := signoff/khurep.toml
CORNERS := typ slow fast sf fs
CORNER ?= typ
VDD ?=
TM ?= 1
PYTHON ?= python3
BUILD := build

define need
$(if $(shell command -v $(1) 2>/dev/null),,$(error $(1) is not on PATH; the Khurep benches need it))
endef

define check_corner
$(if $(filter $(CORNER),$(CORNERS)),,$(error unknown corner '$(CORNER)'; use one of: $(CORNERS)))
endef

define check_vdd
$(if $(VDD),$(if $(shell $(PYTHON) -c "import sys; v=float('$(VDD)'); sys.exit(0 if 0.8<=v<=1.5 else 1)" 2>/dev/null && echo ok),,$(error VDD=$(VDD) is outside 0.8 to 1.5 V)))
endef

AT := $(if $(VDD),--at vdd=$(VDD))

.PHONY: bench help deps generate typ snm screen screen_reach macro_random crossings draw kit_lvs kit_drc layout extract bist datasheet test signoff clean

help:
	@echo "make typ | snm CORNER=slow VDD=1.08 | screen TM=1 | screen_reach | bench BENCH=march_row CORNER=slow | crossings | test | draw | layout | extract | bist | datasheet"

# DEPENDENCIES
deps:
	$(call need,$(PYTHON))
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# GENERATED NETLISTS
generate:
	$(PYTHON) scripts/gen_array.py circuits/array.spice
	$(PYTHON) scripts/gen_macro.py --bench common benches/macro_common.spice
	$(PYTHON) scripts/gen_macro.py benches/macro.sp
	$(PYTHON) scripts/gen_macro.py --bench random benches/macro_random.sp
	$(PYTHON) scripts/gen_macro.py --bench clock_high benches/clock_high.sp
	$(PYTHON) scripts/gen_macro.py --bench model benches/model_macro.sp
	$(PYTHON) scripts/gen_standby.py benches/standby.sp
	$(PYTHON) scripts/gen_standby.py --bench budget benches/leakage_budget.sp
	$(PYTHON) scripts/gen_march_row.py benches/march_row.sp
	$(PYTHON) scripts/gen_march_row.py --bench march_row_late benches/march_row_late.sp
	$(PYTHON) scripts/gen_bitline_wave.py benches/bitline.sp benches/bitline_wave.sp
	$(PYTHON) scripts/gen_screen_reach.py benches/bitline.sp benches/screen_reach.sp

# DESIGN RUNS
typ: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	signoff sim $(CONFIG) macro --corner typ
	@echo "run folder: $(BUILD)/signoff/khurep.sim.macro/spec/macro/typ"

snm: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	$(call check_corner)
	$(call check_vdd)
	signoff sim $(CONFIG) snm --corner $(CORNER) $(AT)
	$(PYTHON) -m khurep.snm_plot $(BUILD)/signoff/khurep.sim.snm/spec/snm/$(CORNER)* $(BUILD)/snm_$(CORNER).png
	@echo "butterflies and wordline sweep: $(BUILD)/snm_$(CORNER).png"

screen: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	$(call check_corner)
	@case "$(TM)" in 0|1|2|3) ;; *) echo "TM=$(TM) is outside 0 to 3" >&2; exit 2;; esac
	signoff sim $(CONFIG) bitline --corner $(CORNER) --at tm=$(TM) $(AT)

# TM SCREEN REACH
# Outside CI: the weakest read current that still fails at TM=11, at the five corners. Its trials
# alter the read cell's pass gate by its schematic name, which the extracted column renumbers.
screen_reach: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	$(PYTHON) scripts/gen_screen_reach.py benches/bitline.sp benches/screen_reach.sp
	signoff sim -j 3 --schematic --out $(BUILD)/screen_reach $(CONFIG) screen_reach --corner typ,slow,fast,sf,fs
	@echo "run folder: $(BUILD)/screen_reach/spec/screen_reach"

# RANDOM PATTERN
# Outside CI: the whole macro through the seeded random pattern over all 64 words, at the
# macro bench's options, at the five corners. Each run takes about twice the macro bench's time.
macro_random: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	signoff sim -j 4 --out $(BUILD)/macro_random $(CONFIG) macro_random --corner typ,slow,fast,sf,fs
	@echo "run folder: $(BUILD)/macro_random/spec/macro_random"

# ONE BENCH AT ONE CORNER, for the runs outside CI that the README records
# (march_row and standby at the corners where no row of the specification runs them).
BENCHES := macro bitline snm sa_offset tm_screen standby march_row march_row_late clock_high decode model input_stage
bench: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	$(call check_corner)
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "BENCH=$(BENCH) is none of: $(BENCHES)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)
	@echo "run folder: $(BUILD)/signoff/khurep.sim.$(BENCH)/spec/$(BENCH)"

# CROSSINGS
# The shortest bench of each block once at the corners that the ranges allow and that CI
# leaves out: slow and cold, fast and hot at the low supply, fast and hot at the high supply.
# The drawn column's own read comes from core.toml.
# The figures of each run stand in its spec/table.md, and the README records them.
CROSSING_BENCHES := bitline tm_screen sa_offset snm
crossings: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	signoff sim -j 3 --out $(BUILD)/crossings/slow_cold $(CONFIG) $(CROSSING_BENCHES) --corner slow --at temp=-40
	signoff sim -j 3 --out $(BUILD)/crossings/fast_hot_low $(CONFIG) $(CROSSING_BENCHES) --corner fast --at vdd=1.08 --at temp=105
	signoff sim -j 3 --out $(BUILD)/crossings/fast_hot_high $(CONFIG) $(CROSSING_BENCHES) --corner fast --at vdd=1.32 --at temp=105
	signoff sim --out $(BUILD)/crossings/column_slow_cold signoff/core.toml core_column --corner slow --at temp=-40
	signoff sim --out $(BUILD)/crossings/column_fast_hot_low signoff/core.toml core_column --corner fast --at vdd=1.08 --at temp=105
	signoff sim --out $(BUILD)/crossings/column_fast_hot_high signoff/core.toml core_column --corner fast --at vdd=1.32 --at temp=105
	@for run in slow_cold fast_hot_low fast_hot_high column_slow_cold column_fast_hot_low column_fast_hot_high; do \
	  echo "== $$run"; cat $(BUILD)/crossings/$$run/spec/table.md; done

# DRAWN CORE
# The kit's KLayout LVS reads MOS devices only as M cards and taps only as R cards with their
# area and perimeter, so kit_lvs_netlist rewrites the schematic's device cards for it, with
# every file that the schematic includes.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_LVS := $(KLAYOUT_PATH)/tech/lvs/run_lvs.py
KIT_DRC := $(KLAYOUT_PATH)/tech/drc/run_drc.py
CORE_CELLS := sense_amp sae_driver replica_column column
DRAWN := $(CORE_CELLS) array

# The sign-off runs simulate the extracted cells, so the test target draws them first.
draw:
	$(call need,klayout)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw_column.py

# The kit's KLayout LVS on each drawn cell; make test runs it too. The array is left out: its
# sixteen columns stand on one substrate, which the schematic's columns keep inside them, and the
# flat run takes over six minutes.
kit_lvs: deps draw
	@mkdir -p $(BUILD)/lvs
	@status=0; for cell in $(CORE_CELLS); do \
	  $(PYTHON) -m khurep.kit_lvs_netlist circuits/$$cell.spice --out $(BUILD)/lvs/$$cell.cdl || { status=1; continue; }; \
	  rm -rf $(BUILD)/lvs/$$cell; \
	  $(PYTHON) $(KIT_LVS) --layout=$(BUILD)/layout/$$cell.gds --netlist=$(BUILD)/lvs/$$cell.cdl \
	    --topcell=$$cell --run_dir=$(BUILD)/lvs/$$cell --run_mode=deep > $(BUILD)/lvs/$$cell.log 2>&1; \
	  if grep -q "Comparison mode: PASS" $(BUILD)/lvs/$$cell.log; then \
	    echo "KLayout LVS $$cell: netlists match"; \
	  else \
	    echo "KLayout LVS $$cell: MISMATCH, see $(BUILD)/lvs/$$cell.log and $(BUILD)/lvs/$$cell/$$cell.lvsdb" >&2; status=1; \
	  fi; \
	done; \
	exit $$status

# The kit's KLayout DRC on each drawn cell and on the array, less the density rules, which
# belong to the finished die.
kit_drc: deps draw
	@mkdir -p $(BUILD)/drc
	@status=0; for cell in $(DRAWN); do \
	  rm -rf $(BUILD)/drc/$$cell; \
	  $(PYTHON) $(KIT_DRC) --path=$(BUILD)/layout/$$cell.gds --topcell=$$cell --run_dir=$(BUILD)/drc/$$cell \
	    --no_density --mp=1 > $(BUILD)/drc/$$cell.log 2>&1; \
	  if grep -q "KLayout DRC Check Passed" $(BUILD)/drc/$$cell.log; then \
	    echo "KLayout DRC $$cell: no violation"; \
	  else \
	    echo "KLayout DRC $$cell: violations or no verdict, see $(BUILD)/drc/$$cell.log" >&2; status=1; \
	  fi; \
	done; \
	exit $$status

layout: deps draw kit_lvs kit_drc
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot_core.py
	$(PYTHON) -m khurep.layout_rules $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds)

extract:
	$(call need,signoff)
	@for cell in $(CORE_CELLS); do test -f $(BUILD)/layout/$$cell.gds || { echo "make extract: $(BUILD)/layout/$$cell.gds is missing; run make layout" >&2; exit 1; }; done
	signoff extract signoff/core.toml
	@echo "extracted netlists: $(foreach cell,$(CORE_CELLS),$(BUILD)/extracted/$(cell).spice)"

# MARCH C-
# The full March on the model, with its injected faults, and the reset test. A CORNER given on
# the command line adds the one-row March on transistors at that corner.
BIST_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER))
bist: deps $(if $(BIST_CORNER),draw)
	$(call need,iverilog)
	$(PYTHON) -m khurep.bist_rtl
ifneq ($(BIST_CORNER),)
	$(call need,signoff)
	$(call need,ngspice)
	$(call check_corner)
	signoff sim $(CONFIG) march_row --corner $(BIST_CORNER)
	@echo "run folder: $(BUILD)/signoff/khurep.sim.march_row/spec/march_row/$(BIST_CORNER)"
endif

# DATASHEET
# Written from the last signoff run, which make test leaves in build/signoff (SIGNOFF_RUN may
# name a CI run's folder instead), and from the input-stage and bitline waveform benches run
# here. layout_rules exits 1 on a failed rule, which the datasheet shows, so only its output is
# kept; a crash leaves a cell out and the datasheet stops on it.
DATASHEET := $(BUILD)/datasheet
SIGNOFF_RUN ?= $(BUILD)/signoff
datasheet: deps draw
	$(call need,signoff)
	$(call need,ngspice)
	@for config in khurep core; do test -f $(SIGNOFF_RUN)/$$config/report.json || { \
	  echo "make datasheet: $(SIGNOFF_RUN)/$$config/report.json is missing; run make test" >&2; exit 1; }; done
	$(PYTHON) scripts/gen_bitline_wave.py benches/bitline.sp benches/bitline_wave.sp
	signoff sim -j 2 --out $(DATASHEET)/input_stage $(CONFIG) input_stage --corner slow,fast
	signoff sim -j 2 --out $(DATASHEET)/bitline_wave $(CONFIG) bitline_wave --corner slow,typ,fast
	@mkdir -p $(DATASHEET)
	$(PYTHON) -m khurep.layout_rules $(foreach cell,$(DRAWN),$(BUILD)/layout/$(cell).gds) \
	  > $(DATASHEET)/layout_rules.txt || true
	$(PYTHON) -m khurep.snm_plot $(SIGNOFF_RUN)/khurep/spec/snm/slow_vdd_1.08_sample_* doc/datasheet_butterflies_slow.png
	$(PYTHON) -m khurep.plot_datasheet --signoff $(SIGNOFF_RUN) --waves $(DATASHEET)/bitline_wave --out doc
	$(PYTHON) -m khurep.datasheet --signoff $(SIGNOFF_RUN) --input-stage $(DATASHEET)/input_stage \
	  --layout-rules $(DATASHEET)/layout_rules.txt --layout $(BUILD)/layout --out doc/datasheet.md

# TESTS AND SIGN-OFF
test: deps draw kit_lvs
	$(call need,signoff)
	$(call need,ngspice)
	$(call need,iverilog)
	$(call need,openroad)
	$(PYTHON) -m pytest -q tests
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf $(BUILD)
