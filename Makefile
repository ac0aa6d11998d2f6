# ==============================================================================
# Makefile  Levra benches, design-review runs and tests
# ==============================================================================
CONFIG  ?= signoff/levra.toml
CORNER  ?= tt
SIM      = signoff sim $(CONFIG)
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

BENCHES = cds_gain ota_ac settling stability output_cm noise power offset channel startup \
          vocm_source overexposure supply switch pixel lag ota_op

.PHONY: all test unit layout layout-picture extract signoff pending review mismatch crossings bias $(BENCHES)

all: channel

# ------------------------------------------------------------------------------
# One bench at one corner (make settling CORNER=ss_cold)
# ------------------------------------------------------------------------------
$(BENCHES): build/extracted/levra_ota_edges.spice
	$(SIM) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Whole sign-off and tests
# ------------------------------------------------------------------------------
test: unit pending extract signoff

unit:
	python3 -m unittest discover -s tests -t . -v

# ------------------------------------------------------------------------------
# Channel model
# ------------------------------------------------------------------------------
# The model's testbench names its parameter files from the project's root. The
# unit tests run it too, so make test leaves this target out.
MODEL_BUILD = build/model

.PHONY: model-test linearity

model-test:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $(MODEL_BUILD)/levra_channel_tb.vvp model/levra_channel.sv tests/levra_channel_tb.sv
	vvp $(MODEL_BUILD)/levra_channel_tb.vvp

# Every corner's parameter file comes from the model bench's own run folder,
# which is made afresh so that it follows the circuit.
LINEARITY         = build/linearity
LINEARITY_CORNERS = tt ss_cold ss_hot ff_cold ff_hot_low

linearity: build/extracted/levra_ota_edges.spice
	mkdir -p $(LINEARITY)
	iverilog -g2012 -o $(LINEARITY)/linearity_model.vvp model/levra_channel.sv benches/linearity_model.sv
	for c in $(LINEARITY_CORNERS); do \
	  params=$(LINEARITY)/$$c/spec/model/$$c/model_parameters.txt; \
	  rm -f $$params; \
	  $(SIM) model --corner $$c --samples 0 -j 1 --out $(LINEARITY)/$$c || exit 1; \
	  test -f $$params || { echo "no $$params"; exit 1; }; \
	  echo "== linearity $$c"; \
	  vvp $(LINEARITY)/linearity_model.vvp +levra_params=$$params +linearity_out=$(LINEARITY)/$$c.txt || exit 1; \
	  python3 -m measure.linearity $(LINEARITY)/$$c.txt --csv $(LINEARITY)/$$c.csv || exit 1; done

# datasheet curves, outside CI
# The script runs its benches with signoff sim and reads the model's linearity
# files, and needs matplotlib.
.PHONY: datasheet

datasheet: build/extracted/levra_ota_edges.spice linearity
	python3 doc/plots.py

# ------------------------------------------------------------------------------
# Drawn OTA and the project's extraction
# ------------------------------------------------------------------------------
# Magic's netlist leaves out the legs' edge capacitance, so leg_edges.py adds it
# and both configurations simulate its output.
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/levra_ota.py

# the committed PNG, outside CI
layout-picture:
	$(PYTHON_EXE) layout/levra_ota.py --picture

extract: layout
	signoff extract signoff/ota.toml levra_ota -D edges=
	python3 layout/leg_edges.py build/extracted/levra_ota.spice build/extracted/levra_ota_edges.spice

build/extracted/levra_ota_edges.spice: layout/levra_ota.py layout/leg_edges.py cells/levra_ota.sp
	$(MAKE) extract

# every configuration in signoff/, stopping at the first that fails
signoff:
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# ------------------------------------------------------------------------------
# Design-review runs, outside CI
# ------------------------------------------------------------------------------
REVIEW = build/review

review:
	mkdir -p $(REVIEW)
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) switch --corner $$c; done  | tee $(REVIEW)/switch.txt
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) startup --corner $$c; done | tee $(REVIEW)/startup.txt
	for c in tt ss_cold; do $(SIM) pixel --corner $$c; done                  | tee $(REVIEW)/pixel.txt
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) channel --corner $$c; done | tee $(REVIEW)/channel.txt
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) ota_ac --corner $$c; done | tee $(REVIEW)/ota_ac.txt
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) ota_op --corner $$c --schematic; done | tee $(REVIEW)/ota_op.txt
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) stability --corner $$c; done | tee $(REVIEW)/stability.txt
	for c in ss_cold ss_hot; do $(SIM) settling --corner $$c; done          | tee $(REVIEW)/settling.txt
	$(SIM) lag --corner ss_cold      | tee $(REVIEW)/lag.txt

# ------------------------------------------------------------------------------
# Corner, mismatch and bias runs, outside CI
# ------------------------------------------------------------------------------
JOBS      ?= 6
CROSSINGS  = ff_hot_low ss_rc_low ff_rc_high
SIM_OUT    = $(SIM) -j $(JOBS) --out

mismatch:
	mkdir -p $(REVIEW)
	for c in ss_cold ss_hot ff_cold; do \
	  $(SIM_OUT) $(REVIEW)/mismatch_$$c cds_gain output_cm offset --corner $$c --samples 20; done \
	  | tee $(REVIEW)/mismatch.txt

crossings:
	mkdir -p $(REVIEW)
	for c in $(CROSSINGS); do \
	  signoff sim review/crossings.toml switch ota_ac stability output_cm startup channel \
	    --corner $$c --samples 0 -j $(JOBS) --out $(REVIEW)/crossings_$$c; done \
	  | tee $(REVIEW)/crossings.txt

# IBIAS at the two ends of the range that the datasheet states
BIAS_BENCHES = cds_gain ota_ac settling stability output_cm power channel startup \
               vocm_source overexposure supply dark noise

bias:
	mkdir -p $(REVIEW)
	for c in tt ss_cold ss_hot ff_cold ff_hot_low; do \
	  $(SIM_OUT) $(REVIEW)/bias_$$c $(BIAS_BENCHES) \
	    --corner $$c --samples 0 --at ibias=0.8e-6,1.05e-6; done \
	  | tee $(REVIEW)/bias.txt
