# broadrailref
SIGNOFF ?= signoff
CONFIG  := signoff/broadrailref.toml
CORNER  ?= typical
SEEDS   ?= 40
VDD     ?=
TEMP    ?=
JOBS    ?= $(shell echo $$(( $$(nproc) + 2 )))

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
COSIM := build/rtl/brr_cal_cosim.vvp

.PHONY: all rtl tran mc psrr line tempco stability headroom slowramp gain dip model_dac railoff offset_null model logic logic-rtl test signoff plots noise clean

all: rtl

# controller for d_cosim
rtl: $(COSIM)

$(COSIM): rtl/brr_cal.sv rtl/brr_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/brr_cal_cosim.sv rtl/brr_cal.sv

# single runs while designing, on the extracted core
tran: rtl pex
	$(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER) $(AT)

# signoff sim also judges the nominal row, which belongs to the typical corner, at
# slow, and exits 1 there. mc_runs.py then fails instead on any seed without its figures.
MC_SIM_RUNS := build/signoff/broadrailref.sim.mc/spec/mc

mc: pex
	-$(SIGNOFF) sim -j $(JOBS) $(CONFIG) mc --corner $(if $(filter typical,$(CORNER)),slow,$(CORNER)) --samples $(SEEDS) $(AT)
	python3 scripts/mc_runs.py $(MC_SIM_RUNS)

psrr line tempco stability headroom slowramp gain dip model_dac: pex
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) $(AT)

railoff offset_null: rtl pex
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) $(AT)

# datasheet plots, each from its own runs under build/plots
PLOT_DIR    := build/plots
PLOT_PYTHON := build/venv/bin/python
CORNERS     := typical slow fast
STARTUP_RUN := $(PLOT_DIR)/startup/spec/startup/typical_temp_27.0_vdd_3.3
TEMPCO_RUNS := $(foreach corner,$(CORNERS),$(PLOT_DIR)/tempco/spec/tempco/$(corner)_vdd_3.3)
PSRR_RUNS   := $(foreach corner,$(CORNERS),$(PLOT_DIR)/psrr/spec/psrr/$(corner)) \
               $(foreach corner,typical fast,$(PLOT_DIR)/psrr/spec/psrr/$(corner)_vdd_2.97)
MC_RUNS     := $(PLOT_DIR)/mc/spec/mc

# The nominal row of mc is defined at typical and misses at slow, so signoff
# exits 1 on the mc runs. plot_calibration.py checks every seed's run instead.
plots: rtl pex plots-layout $(PLOT_PYTHON)
	$(SIGNOFF) sim --out $(PLOT_DIR)/startup $(CONFIG) startup --corner typical --at temp=27 --at vdd=3.3
	$(SIGNOFF) sim -j $(JOBS) --out $(PLOT_DIR)/tempco $(CONFIG) tempco --corner typical,slow,fast
	$(SIGNOFF) sim -j $(JOBS) --out $(PLOT_DIR)/psrr $(CONFIG) psrr --corner typical,slow,fast
	-$(SIGNOFF) sim -j $(JOBS) --out $(PLOT_DIR)/mc $(CONFIG) mc --corner slow --samples $(SEEDS)
	$(PLOT_PYTHON) scripts/plot_startup.py $(STARTUP_RUN)/waves.txt doc/plots/startup_typical.png
	$(PLOT_PYTHON) scripts/plot_tempco.py doc/plots/vref_temperature.png $(TEMPCO_RUNS)
	$(PLOT_PYTHON) scripts/plot_psrr.py doc/plots/psrr.png $(PSRR_RUNS)
	$(PLOT_PYTHON) scripts/plot_calibration.py doc/plots/vref_calibration.png $(MC_RUNS) \
		--samples $(SEEDS) --temps 0,110

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

# VREF output noise, an estimate from .noise, and one rppd strip against 4kTR
noise: pex
	$(SIGNOFF) sim benches/blocks/blocks.toml noise noise_rppd --corner $(CORNER)

# model fitted from the transistors at one corner, compared seed by seed
MODEL_SEEDS ?= 8
MODEL_RUNS  := build/signoff/broadrailref.sim.model/spec/model

model: pex
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) model --corner $(CORNER) --samples $(MODEL_SEEDS) $(AT)
	@printf '%-36s %6s %6s %10s\n' run transistors model error_mv
	@for run in $(MODEL_RUNS)/*/; do \
	  awk -v run=$$(basename $$run) '$$2 == "=" { value[$$1] = $$3 } \
	    END { printf "%-36s %6s %6s %10s\n", run, value["code_transistors"], value["code_model"], value["vref_error_mv"] }' \
	    $$run/command.log; \
	done

# controller tests, calibration bench and reset test in Icarus, then the OpenROAD flow
logic: logic-rtl
	sh flow/run.sh

logic-rtl:
	$(MAKE) -C tests/logic

# project tests, the drawn core, then the whole sign-off of both configurations
# The flow runs once, as bench flow of the sign-off.
test: rtl logic-rtl test-rules test-scripts layout lvs pex check-rules signoff

signoff: rtl pex
	$(SIGNOFF) run -j $(JOBS) signoff/core.toml
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# brr_core layout: draw, DRC, LVS, C-only extraction, plot, rule checks
PYTHON_EXE ?= python3
KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC      := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
CORE_DIR   := build/layout
CORE_GDS   := $(CORE_DIR)/brr_core.gds

.PHONY: layout lvs pex plots-layout check-rules test-rules test-scripts

layout: $(CORE_DIR)/drc.ok

$(CORE_GDS): layout/brr_core.tcl scripts/add_extblock.py
	mkdir -p $(CORE_DIR)
	$(MAGIC) layout/brr_core.tcl > $(CORE_DIR)/draw.log 2>&1 || (tail -20 $(CORE_DIR)/draw.log; exit 1)
	grep -q "^brr_core bbox" $(CORE_DIR)/draw.log
	$(PYTHON_EXE) scripts/add_extblock.py $(CORE_DIR)/brr_core_magic.gds $@

# Magic's errors are counted by place, and only those in the core's own drawing fail
# here. Inside the kit cells the KLayout deck, which gates, passes them.
$(CORE_DIR)/drc.ok: $(CORE_GDS) scripts/core_magic_drc.tcl scripts/magic_drc_places.py
	rm -f $@ $(CORE_DIR)/magic_drc.txt
	CORE_DIR=$(CORE_DIR) $(MAGIC) scripts/core_magic_drc.tcl > $(CORE_DIR)/magic_drc.log 2>&1 || (tail -20 $(CORE_DIR)/magic_drc.log; exit 1)
	$(PYTHON_EXE) scripts/magic_drc_places.py --gate-own --own-list $(CORE_DIR)/magic_drc_own.txt $(CORE_DIR)/magic_drc.txt
	rm -rf $(CORE_DIR)/drc
	python3 $(KIT)/klayout/tech/drc/run_drc.py --path=$(CORE_GDS) --topcell=brr_core \
		--run_dir=$(CORE_DIR)/drc --mp=1 --no_density > $(CORE_DIR)/klayout_drc.log 2>&1 || true
	grep -q "DRC Check Passed" $(CORE_DIR)/klayout_drc.log || (grep "Violated rules" $(CORE_DIR)/klayout_drc.log; exit 1)
	@echo "klayout_drc_errors = 0"
	touch $@

lvs: $(CORE_GDS) netlist/brr_core.spice scripts/core_extract.tcl scripts/lvs_mend.py scripts/core_lvs_setup.tcl
	CORE_EXTRACT=lvs $(MAGIC) scripts/core_extract.tcl > $(CORE_DIR)/extract_lvs.log 2>&1
	python3 scripts/lvs_mend.py --lvs --ports netlist/brr_core.spice $(CORE_DIR)/lvs/brr_core_raw.spice $(CORE_DIR)/lvs/brr_core.spice
	netgen -batch lvs "$(CORE_DIR)/lvs/brr_core.spice brr_core" "netlist/brr_core.spice brr_core" \
		scripts/core_lvs_setup.tcl $(CORE_DIR)/lvs/lvs.out > $(CORE_DIR)/lvs/netgen.log 2>&1
	grep -q "Circuits match uniquely" $(CORE_DIR)/lvs/lvs.out || (grep -A3 "Final result" $(CORE_DIR)/lvs/netgen.log; exit 1)
	grep -q "Circuits match uniquely" $(CORE_DIR)/lvs/netgen.log && ! grep -q "property errors" $(CORE_DIR)/lvs/netgen.log
	@echo "lvs: circuits match uniquely"

pex: $(CORE_GDS) netlist/brr_core.spice scripts/core_extract.tcl scripts/lvs_mend.py
	CORE_EXTRACT=pex $(MAGIC) scripts/core_extract.tcl > $(CORE_DIR)/extract_pex.log 2>&1
	python3 scripts/lvs_mend.py --ports netlist/brr_core.spice $(CORE_DIR)/pex/brr_core_raw.spice $(CORE_DIR)/brr_core_pex.spice
	@awk '/^C/ {value = $$4; sub(/f$$/, "", value); total += value} END {printf "wiring_fF = %.1f\n", total}' $(CORE_DIR)/brr_core_pex.spice

plots-layout: $(CORE_GDS) scripts/plot_layout.py
	mkdir -p doc/plots
	klayout -zz -r scripts/plot_layout.py -rd gds=$(CORE_GDS) -rd png=doc/plots/core_layout.png

check-rules: $(CORE_GDS) scripts/check_rules.py
	$(PYTHON_EXE) scripts/check_rules.py $(CORE_GDS)

test-rules:
	$(PYTHON_EXE) tests/layout/test_check_rules.py

# the scripts that compute figures, each on inputs with known answers and on broken inputs
test-scripts: rtl
	python3 tests/model/test_model_fit.py
	python3 tests/flow/test_figures.py
	python3 tests/logic/test_calbench.py
	python3 tests/mc/test_mc_runs.py
	python3 tests/plots/test_plots.py
	python3 tests/blocks/test_noise_share.py
	python3 tests/blocks/test_spread_budget.py
	python3 tests/offset_null/test_offset_null_gap.py
	python3 tests/layout/test_lvs_mend.py
	python3 tests/layout/test_magic_drc_places.py
