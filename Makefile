PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/azuregauge.toml
TABLES := build/sizing
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all convert tables sizes check test clean layout lod extract crossings flow flow-image datasheet selftest-tran offset-drift

all: convert

$(TABLES)/done: sizing/gmid.py sizing/delay.py
	$(PYTHON) sizing/gmid.py $(TABLES)
	$(PYTHON) sizing/delay.py $(TABLES)
	touch $@

tables: $(TABLES)/done

sizes: tables
	$(PYTHON) sizing/size_ota.py $(TABLES)
	$(PYTHON) sizing/size_bias.py $(TABLES)
	$(PYTHON) sizing/size_switch.py $(TABLES)
	$(PYTHON) sizing/size_comparator.py $(TABLES)
	$(PYTHON) sizing/size_clock.py $(TABLES)

convert: sizes
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner tt
	$(PYTHON) model/loop.py 0.45

check:
	$(PYTHON) -m pytest -q tests

test: sizes check extract
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

build/layout/ota.gds: layout/ota.py layout/lod_check.py
	$(PYTHON) layout/ota.py $@

layout: build/layout/ota.gds

lod: layout
	$(PYTHON) layout/lod_check.py build/layout/ota.gds --markers build/layout/ota.lod.json

build/layout/ota.spice: build/layout/ota.gds layout/extract.tcl layout/set_mult.py
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl
	$(PYTHON) layout/set_mult.py $@ || { rm -f $@; exit 1; }

extract: build/layout/ota.spice

CROSSINGS := signoff/crossings/crossings.toml
CROSSED := ss_cold_high,ff_hot_low,ff_cold_high

# each block's shortest bench at the crossings, outside CI
# the corners after each colon are the passive crossings that are worst for that block
crossings: extract
	@failed=""; \
	for run in ota_loop:ss_lowrc_cold_low,ff_highrc_hot_low,ss_lowrc_hot_low \
		bootsw_ron:ss_lowrc_hot_low,ff_highrc_cold_high \
		comparator:ss_lowrc_cold_low,ff_highrc_hot_high \
		clock_phases:ss_lowrc_hot_high,ff_highrc_cold_low \
		bias_start:ss_lowrc_cold_low,ff_highrc_hot_high \
		integ_step:ss_lowrc_cold_low,ff_highrc_hot_low; do \
		bench=$${run%%:*}; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSED),$${run#*:} -j 5 \
			--out build/crossings/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings missed or not measured:$$failed"; exit 1; fi

flow:
	bash flow/run.sh

flow-image:
	$(PYTHON) flow/layout_png.py build/flow/orfs/results/sky130hd/adc/base/6_final.gds doc/adc_layout.png

COSIM := build/logic/selftest_cosim.vvp

# the testbench's top comes first, so that the controller takes its timescale
$(COSIM): benches/selftest_cosim.sv rtl/arbiter.sv rtl/selftest.sv
	mkdir -p $(@D)
	iverilog -g2012 -s selftest_cosim -o $@ $^

# the whole self-test on transistors at typical, outside CI
selftest-tran: extract $(COSIM)
	$(SIGNOFF) sim signoff/selftest/selftest.toml selftest_tran --corner tt --out build/runs/selftest_tran

# offset left after a calibration at tt, 27 C, 1.8 V: ten mismatch samples at the temperature and
# supply extremes, outside CI. the plain tt run shows that each sample keeps its seed at every corner
offset-drift: extract
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 10 -j 3 --out build/runs/drift/plain || status=1; \
	$(SIGNOFF) sim signoff/drift/drift.toml offset --corner tt,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high \
		--samples 10 -j 3 --out build/runs/drift/corners || status=1; \
	$(PYTHON) benches/drift.py build/runs/drift/corners build/runs/drift/plain 10 || status=1; \
	exit $$status

# the datasheet's table and curves from the last `make test`; RUN names that run
RUN ?= the last make test in this tree
datasheet:
	$(PYTHON) doc/results.py "$(RUN)" doc/results.rst \
		signoff/azuregauge.toml=build/signoff/azuregauge signoff/ota.toml=build/signoff/ota
	$(PYTHON) doc/plots.py build/signoff/azuregauge "$(RUN)"

clean:
	rm -rf build
