CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all transfer test pytest signoff blocks crossings powerup yield thermometer-yield thermometer-terms psrr-tran system-cpu gradient layout layout-plot logic flow clean model-fits model-records datasheet-plots vddl-float

all: transfer

transfer:
	signoff sim signoff/twila.toml function --corner tt
	@$(PYTHON) tools/transfer.py build/signoff/twila.sim.function/spec/function/tt/function.txt

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed whole once all have ended
signoff:
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; exit $$status

BLOCK_BENCHES := $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name = / {gsub(/"/, "", $$3); print $$3; bench = 0}' benches/blocks.toml)
CORNERS := tt ss ff ss_hot ff_cold

blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner || exit 1; done; done

# records under runs/, failures too: each file starts with its command and ends with its exit status
CROSSINGS := ff_hot_low ss_cold_high ff_cold_nominal fs_cold fs_hot sf_cold sf_hot
CROSSING_BENCHES := ptat_dc saturation atest_dc shift_dc slope_terms
record = mkdir -p runs/$(1) && { echo "$$ $(2)"; $(2) 2>&1; echo "exit status $$?"; } > runs/$(1)/$(3).txt

crossings:
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    $(call record,crossings,signoff sim benches/blocks.toml $$bench --corner $$corner,$${bench}_$$corner); done; done
	@for corner in fs_cold sf_cold; do \
	    $(call record,crossings,signoff sim benches/blocks.toml yield_trimmed --corner $$corner,trimmed_$$corner); done

powerup:
	@for corner in $(CORNERS) ff_cold_nominal; do \
	    $(call record,powerup,signoff sim benches/blocks.toml powerup --corner $$corner,$$corner); done

# each record ends with the summary of its values.csv: mean, sigma and abs(mean) + 3 sigma a reading
yield_run = signoff sim benches/blocks.toml yield_trimmed --corner $(1) -j 4 --out build/yield.$(1) && $(PYTHON) tools/yield_summary.py build/yield.$(1)/spec/values.csv

yield:
	@$(call record,yield,$(call yield_run,tt),tt)
	@$(call record,yield,$(call yield_run,fs_low_3v0),fs)

# the readout's 30 samples at tt, two at a time
thermometer-yield:
	@$(call record,thermometer,signoff sim benches/blocks.toml thermometer --corner tt -j 2 --out build/thermometer.tt && $(PYTHON) tools/yield_summary.py build/thermometer.tt/spec/values.csv --rows thermometer_ --limit 2,tt)

# the readout's mismatch terms by device group at tt
thermometer-terms:
	@$(call record,thermometer,signoff sim benches/blocks.toml thermometer_terms --corner tt --out build/thermometer_terms.tt,terms)

psrr-tran:
	@$(call record,psrr,signoff sim benches/blocks.toml psrr_tran --corner tt --out build/psrr_tran.tt,tt)

system-cpu:
	@$(call record,system,signoff sim signoff/twila.toml system --corner ss --out build/system.ss && grep -h '^note: cpu time' build/system.ss/spec/system/ss/command.log,ss_cpu)

# output change per C with twila_ptat and twila_load 1 C warmer than twila_diff, every block extracted
gradient: layout
	@for temp in -40 27 125; do \
	    $(call record,gradient,signoff sim benches/drawn.toml gradient --corner tt --at temp=$$temp --out build/gradient.$$temp,tt_$$temp); done

# the shifters and the vddl detector drawn, vddl present, at 0 V and floating
vddl-float: layout
	@for corner in $(CORNERS) sf_cold fs_cold; do \
	    $(call record,vddl_float,signoff sim benches/drawn.toml shift_dc --corner $$corner,$$corner); done

logic:
	$(PYTHON) benches/logic/run.py

flow:
	$(PYTHON) flow/run.py

# model records: the model bench at every corner and at both ends of the range at tt, then the
# long records on the compiled model with those fits
MODEL_FIT = build/model.fit_$(1)/spec/model/$(2)/twila_model.json
MODEL_TT_FITS := $(call MODEL_FIT,tt_m40,tt_temp_-40.0) $(call MODEL_FIT,tt,tt) $(call MODEL_FIT,tt_125,tt_temp_125.0)

model-fits:
	@for corner in $(CORNERS); do \
	    $(call record,model,signoff sim signoff/twila.toml model --corner $$corner --out build/model.fit_$$corner,fit_$$corner); done
	@$(call record,model,signoff sim signoff/twila.toml model --corner tt --at temp=-40 --out build/model.fit_tt_m40,fit_tt_m40)
	@$(call record,model,signoff sim signoff/twila.toml model --corner tt --at temp=125 --out build/model.fit_tt_125,fit_tt_125)

model-records:
	@$(call record,model,$(PYTHON) tools/model_records.py staircase $(foreach corner,$(CORNERS),$(call MODEL_FIT,$(corner),$(corner))),staircase)
	@$(call record,model,$(PYTHON) tools/model_records.py temperature $(MODEL_TT_FITS),temperature)
	@$(call record,model,$(PYTHON) tools/model_records.py yield --parts 1000 $(MODEL_TT_FITS),yield)

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/twila_*.tcl))

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds) build/layout/twila.gds

# the macro reads every block's GDS, pins and marks
build/layout/twila.gds: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@# magic exits 0 after a script error, and the script writes the GDS last
	@if grep -q "Error parsing" build/layout/$*.log || ! test -s $@; then \
	    tail -20 build/layout/$*.log; rm -f $@; exit 1; fi

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

# needs matplotlib and a whole run of signoff/twila.toml in build/signoff/twila
datasheet-plots:
	python3 tools/datasheet_plots.py build/signoff/twila runs/model/temperature.txt

clean:
	rm -rf build
