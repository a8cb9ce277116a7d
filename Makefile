# ----------------------------------------------------------------------
# Makefile: build, test and sign off the auctile cells
# ----------------------------------------------------------------------

VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
RUN     := PYTHONPATH=$(CURDIR) $(PYTHON)
FOLDERS := cells tests/cases/sweep
CELLS   := $(foreach folder,$(FOLDERS),$(wildcard $(folder)/*.yaml))
SOURCES := $(wildcard auctile/*.py)
SEARCH  := $(foreach folder,$(FOLDERS),--cells $(folder))

.PHONY: all views update-netlists test test-check check signoff clean

all: views

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------

$(VENV)/pyvenv.cfg: pyproject.toml
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check "klayout>=0.30" "PyYAML>=6" "pytest>=7"

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

views: build/.views

build/.views: $(VENV)/pyvenv.cfg $(CELLS) $(SOURCES)
	$(RUN) -m auctile build $(SEARCH) --out build
	touch $@

update-netlists: views
	cp build/netlist/*.spice netlist/

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

test: $(VENV)/pyvenv.cfg
	$(RUN) -m pytest -q tests

test-check: $(VENV)/pyvenv.cfg
	$(RUN) -m pytest -q tests/test_check.py

check: views
	$(RUN) -m auctile check $(SEARCH) --gds build/gds

signoff: views
	signoff run signoff/ramp_adc.toml

clean:
	rm -rf build
