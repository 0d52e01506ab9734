# ctdsm build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CORNER ?= typ

.PHONY: all setup rtl layout layout-plot test tone signoff benches records tone-timing characterise crossings datasheet clean

all: rtl

# python packages the benches and tests import
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# sequencer and output encoder, for d_cosim and as kit cells for the benches that load clk0
# insbuf puts a kit buffer between clk and clkout, which the RTL connects directly.
LOGIC_RTL := rtl/wake_seq.sv rtl/therm2bin.sv rtl/ctdsm_logic.sv

rtl: build/rtl/ctdsm_logic.vvp build/rtl/ctdsm_logic.sp

build/rtl/ctdsm_logic.vvp: $(LOGIC_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/ctdsm_logic.json: $(LOGIC_RTL)
	mkdir -p build/rtl
	yosys -q -p "read_slang $^; synth -top ctdsm_logic -flatten; dfflibmap -liberty $(LIBERTY); opt_merge; \
		abc -liberty $(LIBERTY); opt_clean -purge; insbuf -buf sg13g2_buf_1 A X o:*; write_json $@"

build/rtl/ctdsm_logic.sp: build/rtl/ctdsm_logic.json scripts/gate_spice.py
	$(PYTHON) scripts/gate_spice.py $< --top ctdsm_logic --name ctdsm_logic \
		--library $(STDCELLS)/spice/sg13g2_stdcell.spice --output $@

# amp1 and integ1 from the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/integ1.py

# picture of both cells for doc/layout.rst
layout-plot: layout
	klayout -zz -r layout/plot.py

test: setup rtl
	$(PYTHON) -m pytest -q tests

# whole modulator converting a -3 dBFS tone
tone: setup rtl layout
	signoff sim signoff/ctdsm.toml tone --corner $(CORNER)

signoff: setup rtl layout
	signoff run signoff/ctdsm.toml

# trim_branch places integ1's trim unit on its own, and the extraction of integ1 keeps no such cell
SCHEMATIC_ONLY := trim_branch
schematic_flag = $(if $(filter $(1),$(SCHEMATIC_ONLY)),--schematic)

# block characterisation benches, outside CI
benches: setup rtl layout
	$(foreach bench,flash ckgen dac1_step trim_switch dac_charge dac_centroid trim_branch swing1 swing2 trim, \
		for corner in typ slow fast; do \
			signoff sim benches/blocks.toml $(bench) $(call schematic_flag,$(bench)) --corner $$corner; \
		done;)

# block figures for the loop model at every corner and over eight mismatch samples at typical
# Each corner is its own call, because signoff sim stops a deck that never uses {vdd} (ckgen and
# dac_charge run from VDDD alone) when the corners of one call differ in vdd. The benches are
# independent, so make -j runs several at once.
CHARACTERISE_BENCHES := flash stab1 stab2 swing1 swing2 dac_charge trim_branch trim ckgen
CHARACTERISE_OUT ?= build/characterise

characterise: setup rtl layout
	rm -rf $(CHARACTERISE_OUT)
	mkdir -p $(CHARACTERISE_OUT)
	echo "$$(git rev-parse HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')" > $(CHARACTERISE_OUT)/commit.txt
	$(MAKE) $(CHARACTERISE_BENCHES:%=$(CHARACTERISE_OUT)/%.done)
	$(PYTHON) scripts/characterise.py $(CHARACTERISE_OUT) --output doc/characterisation_table.txt

$(CHARACTERISE_OUT)/%.done:
	mkdir -p $(CHARACTERISE_OUT)/$*
	for corner in typ slow fast; do \
		signoff sim benches/blocks.toml $* $(call schematic_flag,$*) --corner $$corner -j 1 --out $(CHARACTERISE_OUT)/$*/$$corner \
			> $(CHARACTERISE_OUT)/$*/$$corner.txt 2>&1 || echo "$*: $$corner run failed"; \
	done
	signoff sim benches/blocks.toml $* $(call schematic_flag,$*) --corner typ --samples 8 -j 2 --out $(CHARACTERISE_OUT)/$*/samples \
		> $(CHARACTERISE_OUT)/$*/samples.txt 2>&1 || echo "$*: sample runs failed"
	touch $@

# long tone records at every corner and on the schematic at typical, and the gear setting against CI's
records: setup rtl layout
	for corner in typ slow fast; do signoff sim benches/records.toml tone_long --corner $$corner --out build/records/long-$$corner; done
	signoff sim benches/records.toml tone_long --corner typ --schematic --out build/records/long-typ-schematic
	for corner in typ slow; do signoff sim benches/records.toml tone_gear7 --corner $$corner --out build/records/gear7-$$corner; done

# CI's tone record on the stock ngspice build, for its CPU per period
tone-timing: setup rtl layout
	for corner in typ slow fast; do FARM_NGSPICE=0 signoff sim benches/records.toml tone_timing --corner $$corner --out build/records/timing-$$corner; done

# every block's shortest bench at the five crossings, and the tone run where the trim code is highest
CROSSINGS := slow_hot fast_low fast_cold slow_mos_fast_rc fast_mos_slow_rc
crossings: setup rtl
	for corner in $(CROSSINGS); do \
		for bench in startup trim_branch trim stab1 stab2 flash ckgen dac_charge; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner; \
		done; \
	done
	signoff sim benches/crossings.toml tone --corner slow_mos_fast_rc --out build/crossings/tone-slow_mos_fast_rc

# datasheet curves from the loop model with the block runs at typ, and the long transistor record if there is one
DATASHEET_OUT := build/datasheet
TRANSISTOR_CODES ?= $(wildcard build/records/long-typ/spec/tone_long/typ/codes.txt)
TRANSISTOR_LABEL ?= make records, typ, extracted

datasheet: setup rtl layout
	rm -rf $(DATASHEET_OUT)
	signoff sim benches/blocks.toml model_blocks --corner typ --out $(DATASHEET_OUT)/blocks
	$(PYTHON) scripts/datasheet.py $(DATASHEET_OUT)/blocks/spec/model_blocks/typ/blocks.json \
		--source "model_blocks at typ, commit $$(git rev-parse --short HEAD)" --output doc \
		$(if $(TRANSISTOR_CODES),--transistor $(TRANSISTOR_CODES) --transistor-label "$(TRANSISTOR_LABEL)") \
		> $(DATASHEET_OUT)/curves.json

clean:
	rm -rf build
