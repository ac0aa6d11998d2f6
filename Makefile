# ==============================================================================
# Makefile  Levra benches, design-review runs and tests
# ==============================================================================
CONFIG  ?= signoff/levra.toml
CORNER  ?= tt
SIM      = signoff sim $(CONFIG)
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

BENCHES = cds_gain ota_ac settling stability output_cm noise power offset channel startup \
          switch pixel lag ota_op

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

bias:
	mkdir -p $(REVIEW)
	for c in tt ss_hot ff_cold; do \
	  $(SIM_OUT) $(REVIEW)/bias_$$c cds_gain settling output_cm stability power \
	    --corner $$c --samples 0 --at ibias=0.8e-6,1.2e-6; done \
	  | tee $(REVIEW)/bias.txt
