PYTHON_BASE ?= python3.11
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS_SOURCES := $(wildcard dipsel/*.py dipsel/*/*.py dipsel/tech/rules.toml cells/*.cdl)

.PHONY: all views test pytest signoff clean

all: views
	cp build/lef/*.lef lef/
	cp build/reports/contacts.md reports/contacts.md

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-input --disable-pip-version-check -r requirements.txt
	touch $@

views: build/views.done

build/views.done: $(VENV)/installed $(CELLS_SOURCES)
	$(PYTHON) -m dipsel.build --gds build/gds --lef build/lef
	$(PYTHON) -m dipsel.checks.layout --gds build/gds --report build/reports/contacts.md
	touch $@

# make test builds into build/ only, so that signoff compares the committed views with fresh ones
test: pytest signoff

pytest: $(VENV)/installed views
	@start=$$(date +%s); $(PYTHON) -m pytest -q; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s"

signoff: views
	@start=$$(date +%s); signoff run signoff/dipsel.toml; \
	echo "=== signoff run took $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
