# Set-up and the main targets. Every target makes its own virtual environment first.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
JOBS ?= $(shell nproc)
BUILD ?= build
SCALINE = $(VENV)/bin/scaline --build $(BUILD)

ALL_CELLS := lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_8 lpflow_inputisolatch_1 \
	lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
LH_CELLS := lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
HL_CELLS := lpflow_lsbuf_lh_hl_isowell_tap_1

# the CI sample, cut by one cell to fit 45 minutes on two cores (doc/design.rst, CI)
CI_CELLS := lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_inputisolatch_1 lpflow_lsbuf_lh_isowell_4 \
	lpflow_lsbuf_lh_hl_isowell_tap_1

.PHONY: libs ci-libs release write test check clean

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# the twelve deliverable files of the plan
libs: $(VENV)/installed
	$(SCALINE) extract
	$(SCALINE) characterise --corner tt_025C_1v80 --flavour plain --cells $(ALL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v80 --flavour extracted --cells $(ALL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ss_n40C_1v76 --flavour extracted --cells $(ALL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ff_n40C_1v95 --flavour plain --cells $(ALL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v80_in1v40 --flavour plain --cells $(LH_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v80_in1v40 --flavour extracted --cells $(LH_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ss_n40C_1v76_in1v35 --flavour extracted --cells $(LH_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ff_n40C_1v95_in1v56 --flavour plain --cells $(LH_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v40_in1v80 --flavour plain --cells $(HL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v40_in1v80 --flavour extracted --cells $(HL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ss_n40C_1v35_in1v76 --flavour extracted --cells $(HL_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ff_n40C_1v56_in1v95 --flavour plain --cells $(HL_CELLS) --jobs $(JOBS)
	$(SCALINE) check-constraints --corner tt_025C_1v80
	$(SCALINE) check-constraints --corner tt_025C_1v80 --flavour extracted
	$(SCALINE) check-constraints --corner ss_n40C_1v76 --flavour extracted
	$(SCALINE) check-constraints --corner ff_n40C_1v95
	$(SCALINE) rails
	$(SCALINE) limits

# what CI builds: the typical corner in both flavours, the fast corner plain, and the two-rail
# typical corners plain
ci-libs: $(VENV)/installed
	$(SCALINE) extract
	$(SCALINE) characterise --corner tt_025C_1v80 --flavour plain --cells $(CI_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v80 --flavour extracted --cells $(CI_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner ff_n40C_1v95 --flavour plain --cells $(CI_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v80_in1v40 --flavour plain --cells $(LH_CELLS) --jobs $(JOBS)
	$(SCALINE) characterise --corner tt_025C_1v40_in1v80 --flavour plain --cells $(HL_CELLS) --jobs $(JOBS)
	$(SCALINE) check-constraints --corner tt_025C_1v80
	$(SCALINE) check-constraints --corner tt_025C_1v80 --flavour extracted
	$(SCALINE) check-constraints --corner ff_n40C_1v95
	$(SCALINE) rails
	$(SCALINE) limits

# every deliverable, every own check, and every full configuration with --release; any miss or
# pending row fails it
release: libs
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
