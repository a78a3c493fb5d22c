PYTHON_BASE ?= python3.11
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
CELLS_SOURCES := $(wildcard dipsel/*.py dipsel/cells/*.py dipsel/layout/*.py dipsel/tech/*.py dipsel/checks/*.py \
	dipsel/views/lef.py dipsel/tech/rules.toml cells/*.cdl)

# LIBRARY
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
TYPICAL := tt_025C_1v80
CELLS := dipsel__pgen_1 dipsel__plat_1 dipsel__dplat_1
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1
BANK_CELLS := sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__mux2_1
KIT_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
CHAR_SOURCES := $(wildcard dipsel/char/*.py) signoff/dipsel.limits.toml
LIBS := $(foreach corner,$(CORNERS),build/lib/dipsel__$(corner).lib build/lib/kitref__$(corner).lib)
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(cell).v)

.PHONY: all views check release extract characterise libraries test pytest signoff clean

all: check characterise
	cp build/lef/*.lef lef/
	cp build/reports/contacts.md reports/contacts.md
	cp build/reports/separation.md reports/separation.md
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(PYTHON) -m dipsel.views.comparison $(foreach corner,$(CORNERS),--pair lib/dipsel__$(corner).lib lib/kitref__$(corner).lib) \
		--cells dipsel__plat_1 sky130_fd_sc_hd__dlxtp_1 --pulse dipsel__pgen_1 --run "make at $$(git rev-parse --short HEAD)" --out doc/comparison.md
	$(PYTHON) -m dipsel.views.comparison $(foreach corner,$(CORNERS),--pair lib/dipsel__$(corner).lib lib/kitref__$(corner).lib) \
		--cells dipsel__dplat_1 sky130_fd_sc_hd__dlxtp_1 --run "make at $$(git rev-parse --short HEAD)" --out doc/comparison_dplat_1.md

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-input --disable-pip-version-check -r requirements.txt
	touch $@

views: build/views.done

build/views.done: $(VENV)/installed $(CELLS_SOURCES)
	$(PYTHON) -m dipsel.build --gds build/gds --lef build/lef
	touch $@

# LAYOUT GATE
# Relaxed rules, contacts and node separation of every cell against the layout limits and the dipsel-own:layout rows.
check: views
	$(PYTHON) -m dipsel.checks.layout --gds build/gds --out build/reports

release: views characterise
	$(PYTHON) -m dipsel.checks.layout --gds build/gds --out build/reports --release
	signoff run signoff/dipsel.toml --release
	signoff run signoff/kitref.toml --release

# EXTRACTION
# The bank bench drives and loads the latches with BANK_CELLS, which are extracted but not characterised.
extract: $(foreach cell,$(CELLS) $(KIT_CELLS) $(BANK_CELLS),build/extracted/$(cell).spice)

build/extracted/sky130_fd_sc_hd__%.spice: signoff/kitref.toml
	signoff extract signoff/kitref.toml sky130_fd_sc_hd__$*

build/extracted/%.spice: build/views.done signoff/dipsel.toml cells/%.cdl
	signoff extract signoff/dipsel.toml $*

# CHARACTERISATION
# One ngspice session per cell and corner, each in its own folder, as many at once as there are cores.
characterise: views extract
	@start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS) libraries; status=$$?; \
	echo "=== characterisation took $$(( $$(date +%s) - start )) s"; exit $$status

libraries: $(LIBS) $(VERILOG)

# A pulse generator's minimum CLK phases are found at its rated load of extracted latches.
RATED_LOAD_dipsel__pgen_1 := build/extracted/dipsel__dplat_1.spice

define CHARACTERISE
build/char/$(1)/$(2).json: build/extracted/$(2).spice $(RATED_LOAD_$(2)) $(CHAR_SOURCES)
	$(PYTHON) -m dipsel.char.characterise $(2) $(1) --netlist $$< --out $$@ $(addprefix --load-netlist ,$(RATED_LOAD_$(2)))
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS) $(KIT_CELLS),$(eval $(call CHARACTERISE,$(corner),$(cell)))))

build/lib/dipsel__%.lib: $(foreach cell,$(CELLS),build/char/%/$(cell).json) dipsel/views/liberty.py
	$(PYTHON) -m dipsel.views.liberty $(filter %.json,$^) --library dipsel__$* \
		$(addprefix --lef ,$(wildcard build/lef/*.lef)) --out $@

build/lib/kitref__%.lib: $(foreach cell,$(KIT_CELLS),build/char/%/$(cell).json) dipsel/views/liberty.py
	$(PYTHON) -m dipsel.views.liberty $(filter %.json,$^) --library kitref__$* --lef $(KIT_LEF) --out $@

build/verilog/%.v: build/lib/dipsel__$(TYPICAL).lib dipsel/views/verilog.py
	$(PYTHON) -m dipsel.views.verilog $* --liberty $< --out build/verilog

# CHECKS
# make test builds into build/ only, so that signoff compares the committed views with fresh ones
test: characterise pytest check signoff

pytest: $(VENV)/installed views extract
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "=== pytest took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: check characterise
	@start=$$(date +%s); signoff run signoff/dipsel.toml; status=$$?; \
	echo "=== signoff run of dipsel took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/kitref.toml; status=$$?; \
	echo "=== signoff run of kitref took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
