# Set-up and the main targets. Every target makes its own virtual environment first.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
JOBS ?= $(shell nproc)
BUILD ?= build

# the CI sample: the six cells at equal rails in both flavours, both shifters at the LH corner and tap_1 at
# the HL corner, plain
CI_CELLS := lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_8 lpflow_inputisolatch_1 \
	lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
LH_CELLS := lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1
HL_CELLS := lpflow_lsbuf_lh_hl_isowell_tap_1

.PHONY: libs extracted write test check clean

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

libs: $(VENV)/installed
	$(VENV)/bin/scaline --build $(BUILD) characterise --corner tt_025C_1v80 --flavour plain --cells $(CI_CELLS) --jobs $(JOBS)
	$(VENV)/bin/scaline --build $(BUILD) characterise --corner tt_025C_1v80_in1v40 --flavour plain --cells $(LH_CELLS) --jobs $(JOBS)
	$(VENV)/bin/scaline --build $(BUILD) characterise --corner tt_025C_1v40_in1v80 --flavour plain --cells $(HL_CELLS) --jobs $(JOBS)
	$(VENV)/bin/scaline --build $(BUILD) extract
	$(VENV)/bin/scaline --build $(BUILD) characterise --corner tt_025C_1v80 --flavour extracted --cells $(CI_CELLS) --jobs $(JOBS)
	$(VENV)/bin/scaline --build $(BUILD) check-constraints --corner tt_025C_1v80
	$(VENV)/bin/scaline --build $(BUILD) check-constraints --corner tt_025C_1v80 --flavour extracted
	$(VENV)/bin/scaline --build $(BUILD) rails

# the two-rail typical corners in the extracted flavour, beyond the CI sample
extracted: libs
	$(VENV)/bin/scaline --build $(BUILD) characterise --corner tt_025C_1v80_in1v40 --flavour extracted --cells $(LH_CELLS) --jobs $(JOBS)
	$(VENV)/bin/scaline --build $(BUILD) characterise --corner tt_025C_1v40_in1v80 --flavour extracted --cells $(HL_CELLS) --jobs $(JOBS)
	$(VENV)/bin/scaline --build $(BUILD) rails

write: $(VENV)/installed
	$(VENV)/bin/scaline --build $(BUILD) write
	$(VENV)/bin/scaline --build $(BUILD) write --flavour extracted

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

check:
	bash .ci/run

clean:
	rm -rf $(BUILD)
