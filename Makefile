# pinmargin set-up, main job and tests

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
JOBS ?=
SIGNOFF_RUN ?= signoff run signoff/pinmargin.toml
# One test process a usable CPU, each test file in one process, so that its module fixtures run once
PYTEST_WORKERS ?= $(shell nproc)
PYTEST_RUN ?= $(BIN)/python -m pytest -q -p no:cacheprovider -n $(PYTEST_WORKERS) --dist loadfile --durations=20 tests
SAMPLE_RUN ?= $(MAKE) --no-print-directory ci-sample
SURROGATE_RUN ?= $(MAKE) --no-print-directory surrogate
REPORT ?=
REPORT_OPTION := $(if $(REPORT),--report $(REPORT))
SIGNOFF_REPORT ?=
SURROGATE_REPORT ?=
SURROGATE_REPORT_OPTION := $(if $(SURROGATE_REPORT),--report $(SURROGATE_REPORT))
SIGNOFF_REPORT_OPTION := $(if $(SIGNOFF_REPORT),--signoff-report $(SIGNOFF_REPORT))
UNSEEN ?= 0
# An earlier library report to set make library's decks and times against; copy it out of doc/reports first
EARLIER_REPORT ?=
EARLIER_OPTION := $(if $(EARLIER_REPORT),--earlier-report $(EARLIER_REPORT))
JOBS_OPTION := $(if $(JOBS),--jobs $(JOBS))
# The source state is recorded once, because the first step of a job rewrites tracked files
JOB_STATE = PINMARGIN_JOB_STATE="$$($(BIN)/python -c 'from pinmargin.report import source_state; print(source_state())')"

.PHONY: venv study library grids ci-sample surrogate test signoff pytest pending

venv: $(STAMP)

$(STAMP): requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -r requirements.txt
	$(BIN)/python -m pip install --quiet --no-deps -e .
	touch $@

# Main job: supply study, calibration, inverter check, stress classes and aged netlists
study: venv
	export $(JOB_STATE); \
	$(BIN)/python -m pinmargin $(JOBS_OPTION) ring study --report doc/reports/ring_study.md && \
	$(BIN)/python -m pinmargin $(JOBS_OPTION) age --report doc/reports/stress_classification.md

# Main job: every cell of [sample.library] at the four TT corners, its report and the library sign-off
library: venv
	export $(JOB_STATE); \
	$(BIN)/python -m pinmargin $(JOBS_OPTION) age --sample library && \
	$(BIN)/python -m pinmargin $(JOBS_OPTION) library --report doc/reports/library.md \
		--signoff signoff/pinmargin_library.toml $(EARLIER_OPTION)

# Delay and constraint grids of the CI sample, or of CELLS, grown at the fresh corner and committed; never run in CI
grids: venv
	$(BIN)/python -m pinmargin $(JOBS_OPTION) grids $(if $(CELLS),--cells $(CELLS))

# CI sample: netlists from the committed calibration, then both CI corners' Liberty
ci-sample: venv
	@scripts/timed_step ci-sample $(SHELL) -c '$(BIN)/python -m pinmargin $(JOBS_OPTION) age --cells DFFHQNx1_ASAP7_75t_R && \
	$(BIN)/python -m pinmargin $(JOBS_OPTION) characterize --sample ci --lib-dir build/lib/ci --unseen $(UNSEEN) $(REPORT_OPTION) $(SIGNOFF_REPORT_OPTION)'

# Surrogate of [surrogate] cell and corner on the CI sample's netlists; SURROGATE_REPORT=doc/reports/surrogate.md
# writes the committed report
surrogate: venv
	@scripts/timed_step surrogate $(SHELL) -c '$(BIN)/python -m pinmargin $(JOBS_OPTION) surrogate $(SURROGATE_REPORT_OPTION)'

# Tests: the CI sample and the surrogate, whose decks signoff then reads from the cache, signoff whole, then pytest even when signoff failed, then the open items
test: venv
	@status=0; \
	$(SAMPLE_RUN) || status=1; \
	$(SURROGATE_RUN) || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then echo "make test: the CI sample, the surrogate, signoff or pytest failed"; fi; \
	exit $$status

signoff: venv
	@scripts/timed_step signoff $(SHELL) -c '$(SIGNOFF_RUN)'

pytest: venv
	@scripts/timed_step pytest $(SHELL) -c '$(PYTEST_RUN)'

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending
