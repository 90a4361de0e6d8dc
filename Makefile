# pinmargin set-up, main job and tests

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: venv study test signoff pytest pending

venv: $(STAMP)

$(STAMP): requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -r requirements.txt
	$(BIN)/python -m pip install --quiet --no-deps -e .
	touch $@

# Main job: supply study, calibration, inverter check, stress classes and aged netlists
study: venv
	$(BIN)/python -m pinmargin ring study --report doc/reports/ring_study.md
	$(BIN)/python -m pinmargin age --report doc/reports/stress_classification.md

# Tests: signoff whole, then pytest, then the open items
test: venv
	@$(MAKE) --no-print-directory signoff pytest pending

signoff: venv
	@start=$$(date +%s); signoff run signoff/pinmargin.toml; status=$$?; \
	echo "step signoff: $$(( $$(date +%s) - start )) s"; exit $$status

pytest: venv
	@start=$$(date +%s); $(BIN)/python -m pytest -q -p no:cacheprovider tests; status=$$?; \
	echo "step pytest: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending
