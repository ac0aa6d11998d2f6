# ==============================================================================
# Makefile  Levra benches, design-review runs and tests
# ==============================================================================
CONFIG  ?= signoff/levra.toml
CORNER  ?= tt
SIM      = signoff sim $(CONFIG)

BENCHES = cds_gain ota_ac settling stability output_cm noise power offset channel startup \
          switch pixel lag

.PHONY: all test unit signoff pending review $(BENCHES)

all: channel

# ------------------------------------------------------------------------------
# One bench at one corner (make settling CORNER=ss_cold)
# ------------------------------------------------------------------------------
$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Whole sign-off and tests
# ------------------------------------------------------------------------------
test: unit signoff pending

unit:
	python3 -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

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
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) ota_ac --corner $$c --schematic; done | tee $(REVIEW)/ota_ac.txt
	for c in tt ss_cold ss_hot ff_cold; do $(SIM) stability --corner $$c; done | tee $(REVIEW)/stability.txt
	$(SIM) settling --corner ss_cold | tee $(REVIEW)/settling.txt
	$(SIM) lag --corner ss_cold      | tee $(REVIEW)/lag.txt
