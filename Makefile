# ============================================================================
# Makefile  Pelora netlists, benches and sign-off
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := acm_amp acm_tail acm_out ota_miller tia_fb tia_core tia_bias alc_dac alc_cmp tia_gain
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := acm_amp acm_tail acm_out tia_fb tia_core tia_bias
SIGNED   := tia_core acm_out tia_bias
TOPS     := tia_core tia_bias
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
DOCS     := $(wildcard doc/*.rst doc/records/*.rst)

.PHONY: all netlist rtl layout check test docs rules rules-test signoff release pending clean

all: netlist rtl layout
	@for bench in dc ac encoder; do \
	  signoff sim signoff/pelora.toml $$bench --corner tt --samples 0 || exit 1; done

netlist: $(NETLISTS)

# ----------------------------------------------------------------------------
# Schematics to SPICE
# ----------------------------------------------------------------------------
# xschem writes the top cell's .subckt as a comment. It is restored here so
# that a deck can include the netlist by hand as well.

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) \
	  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)" $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Search logic for d_cosim
# ----------------------------------------------------------------------------
# ngspice loads the compiled logic through its Icarus link, and the deck
# names this file by its path from the project's root.

rtl: build/sar/alc_sar_cosim.vvp

build/sar/alc_sar_cosim.vvp: rtl/alc_sar_cosim.sv rtl/alc_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/alc_sar_cosim.sv rtl/alc_sar.sv

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each drawn cell is one Magic run in build/layout, children first, since a
# parent reads its children's .mag files there. Magic goes on after a Tcl
# error, so its log is searched for one. The GDS of every cell that signoff
# judges then gets EXTBlock over its rppd bodies, which LVS needs.

layout: build/layout/built

build/layout/built: $(wildcard layout/*.tcl) scripts/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  echo "magic $$cell"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) || exit 1; \
	  if grep -q "Error" build/layout/$$cell.log; then \
	    grep "Error" build/layout/$$cell.log; exit 1; fi; \
	  test -s build/layout/$$cell.gds || { echo "no GDS of $$cell"; exit 1; }; \
	done
	@for cell in $(SIGNED); do \
	  $(PYTHON) scripts/extblock.py build/layout/$$cell.gds build/layout/$$cell.fixed.gds || exit 1; \
	done
	touch $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: netlist
	tclsh tests/run.tcl
	tclsh tests/model_test.tcl
	tclsh tests/records_test.tcl
	tclsh tests/operating_test.tcl
	bash tests/sar/cases.sh
	$(MAKE) --no-print-directory docs

# Each document must parse without a warning of docutils, so that no table
# of the datasheet or the records is lost to an edit. The system python3
# carries docutils (.ci/run installs python3-docutils).
docs:
	python3 tests/doc_check_test.py
	python3 scripts/doc_check.py $(DOCS)

# The rule script reads each top cell before EXTBlock is added, which neither rule
# looks at.

rules: layout
	@status=0; for cell in $(TOPS); do \
	  $(PYTHON) scripts/layout_rules.py build/layout/$$cell.gds $$cell || status=1; done; exit $$status

rules-test:
	$(PYTHON) tests/layout_rules_test.py

signoff: netlist rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The release bars add to every check that nothing may stand open, so make
# check asks for them only while signoff/pending is empty.
release: netlist rtl layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config --release || status=1; done; exit $$status

pending:
	@if [ -s signoff/pending ]; then echo "signoff/pending:"; cat signoff/pending; \
	  else echo "signoff/pending: no open rows"; fi

check: netlist test rules-test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	  $(MAKE) --no-print-directory rules || status=1; \
	  if [ -s signoff/pending ]; then \
	    echo "release bars skipped: signoff/pending holds $$(grep -c . signoff/pending) open rows"; \
	  else $(MAKE) --no-print-directory release || status=1; fi; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Outside CI. Only the spec check is run, because this configuration cannot
# include the locked limits that the lock check asks for. The report is
# written whatever the verdict, and the target then fails with signoff.

.PHONY: crossings

crossings: netlist layout
	tclsh crossings/report_test.tcl
	@status=0; \
	  signoff run crossings/crossings.toml --only spec --out build/crossings/run -j 4 || status=$$?; \
	  tclsh crossings/report.tcl build/crossings/run doc/crossings.rst || exit 1; \
	  exit $$status

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Outside CI. The plots need matplotlib, which is installed from PyPI into
# build/venv and never into the system's Python. The layout pictures are
# made from the GDS before EXTBlock.

.PHONY: plots

VENV      := build/venv
PLOTS_RUN := build/plots

plots: netlist layout
	@$(VENV)/bin/python -c "import matplotlib, numpy" 2>/dev/null || \
	  { python3 -m venv $(VENV) && $(VENV)/bin/pip install -q matplotlib; }
	signoff sim signoff/pelora.toml model --out $(PLOTS_RUN) -j 2
	$(VENV)/bin/python scripts/datasheet_plots.py $(PLOTS_RUN) doc/plots
	@for cell in $(TOPS); do \
	  $(PYTHON) scripts/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# Outside CI. The model bench fits the model at each corner, and its run
# folder holds the corner's header and transistor netlists as well. The DC
# record runs on the transistors and on the model, the encoder record on the
# model. A record is written with its misses, the other corners still run,
# and the target then fails.

DC_CORNERS      ?= tt ss_cold ss_hot ff_cold ff_hot
ENCODER_CORNERS ?= tt ss_hot
RECORD_CORNERS  := $(DC_CORNERS) $(filter-out $(DC_CORNERS),$(ENCODER_CORNERS))

.PHONY: records records-test

records: netlist layout records-test
	@status=0; for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/pelora.toml model --corner $$corner \
	    --out build/records/$$corner/fit -j 1 || { status=1; continue; }; \
	  case " $(DC_CORNERS) " in *" $$corner "*) \
	    tclsh records/record.tcl dc_transfer $$corner build/records/$$corner/fit \
	      doc/records/dc_transfer_$$corner.rst || status=1 ;; esac; \
	  case " $(ENCODER_CORNERS) " in *" $$corner "*) \
	    tclsh records/record.tcl encoder $$corner build/records/$$corner/fit \
	      doc/records/encoder_$$corner.rst || status=1 ;; esac; \
	done; exit $$status

records-test:
	tclsh tests/records_test.tcl

# ----------------------------------------------------------------------------
# Operating figures
# ----------------------------------------------------------------------------
# Outside CI. The model bench's run folder of each corner holds the corner's
# header and the extracted netlists. It is made as by make records, and made
# again only when its inputs are newer than its stamp.

OPERATING_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
OPERATING_FITS    := $(OPERATING_CORNERS:%=build/records/%/fit.done)

.PHONY: operating operating-test

operating: netlist layout operating-test $(OPERATING_FITS)
	tclsh records/operating.tcl build/records doc/records/operating.rst

build/records/%/fit.done: build/layout/built $(NETLISTS) spice/pelora_tia.spice \
		signoff/pelora.toml model/fit.tcl model/measure.tcl
	signoff sim signoff/pelora.toml model --corner $* --out build/records/$*/fit -j 1
	touch $@

operating-test:
	tclsh tests/operating_test.tcl
