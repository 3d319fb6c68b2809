# Set-up and the main targets. Every target makes its own virtual environment first.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
JOBS ?= $(shell nproc)
BUILD ?= build
SCALINE = $(VENV)/bin/scaline --build $(BUILD)

# a dask.distributed scheduler's address runs the build's jobs on that cluster
SCHEDULER ?=
SCHEDULER_OPTION = $(if $(SCHEDULER),--scheduler $(SCHEDULER))

.PHONY: libs ci-libs grids release write test check clean

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# the twelve deliverable files of the plan, in one worker pool, on the committed grids of grids/
libs: $(VENV)/installed
	$(SCALINE) extract
	$(SCALINE) build --jobs $(JOBS) $(SCHEDULER_OPTION)
	$(SCALINE) check-constraints --corner tt_025C_1v80
	$(SCALINE) check-constraints --corner tt_025C_1v80 --flavour extracted
	$(SCALINE) check-constraints --corner ss_n40C_1v76 --flavour extracted
	$(SCALINE) check-constraints --corner ff_n40C_1v95
	$(SCALINE) rails
	$(SCALINE) limits

# what CI builds: the plan's sample ci (plan.toml), in one worker pool
ci-libs: $(VENV)/installed
	$(SCALINE) extract
	$(SCALINE) build --sample ci --jobs $(JOBS) $(SCHEDULER_OPTION)
	$(SCALINE) check-constraints --corner tt_025C_1v80
	$(SCALINE) check-constraints --corner tt_025C_1v80 --flavour extracted
	$(SCALINE) check-constraints --corner ff_n40C_1v95
	$(SCALINE) rails
	$(SCALINE) limits

# every table refined again from the kit grid, and the grids written into grids/ (commit them)
grids: $(VENV)/installed
	$(VENV)/bin/scaline --build $(BUILD)/refine extract
	$(VENV)/bin/scaline --build $(BUILD)/refine refine --jobs $(JOBS)

# every deliverable, every committed grid derived again, the merge of every netlist, every own
# check, and every full configuration with --release; any miss, changed grid or pending row fails it
release: libs
	$(VENV)/bin/scaline --build $(BUILD)/refine extract
	$(VENV)/bin/scaline --build $(BUILD)/refine refine --check --jobs $(JOBS)
	$(SCALINE) merge-check --jobs $(JOBS)
	$(SCALINE) release --jobs $(JOBS)

write: $(VENV)/installed
	$(SCALINE) write
	$(SCALINE) write --flavour extracted

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

check:
	bash .ci/run

clean:
	rm -rf $(BUILD)
