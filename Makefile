# spshift build

CELLS := sp_tap_dh sp_lsup_cm_x1
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIG := signoff/spshift.toml

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK := ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/spshift_site.lef
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all gds lef netlists extract views template-check test check signoff handcheck datasheet clean

all: netlists gds lef extract

# Schematic netlists, written by xschem
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch scripts/netlist.sh xschem/xschemrc
	@mkdir -p $(@D)
	bash scripts/netlist.sh $* $@

# Layout
gds: $(GDS)

build/gds/%.gds: spshift/layout/%.py spshift/layout/*.py spshift/template.py netlists/%.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd out=$@

# LEF abstracts
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds spshift/views/lef.py spshift/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m spshift.views.lef $< $* -o $@

build/lef/spshift_site.lef: spshift/views/lef.py spshift/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m spshift.views.lef --site -o $@

# Extraction by signoff
extract: gds
	signoff extract $(CONFIG) $(CELLS)

# Copy rebuilt views over the committed ones
views: lef netlists
	cp build/lef/*.lef lef/
	cp build/netlists/*.spice netlists/

# Ten-point study of the current-mode candidates, every registered one unless CANDIDATES lists some
STUDY_WORKERS ?= $(shell n=$$(nproc); echo $$(( n < 8 ? n : 8 )))
STUDY_DRAW ?= cm_fixed cm_second

.PHONY: study
study:
	$(PYTHON) -m spshift.studies.study --workers $(STUDY_WORKERS) --draw $(STUDY_DRAW) $(if $(CANDIDATES),--candidates $(CANDIDATES))

template-check: gds
	@for cell in $(CELLS); do \
	  $(PYTHON) -m spshift.checks.template_check --gds build/gds/$$cell.gds --lef lef/$$cell.lef $$cell || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(CONFIG)

# Second simulations of the bench figures, on the signoff run
handcheck:
	$(PYTHON) -m spshift.benches.handcheck

# Extracted and pre-layout figures of the benches into doc/datasheet.md
# signoff sim exits with 1 when a row has no value on the schematic, which the section lists with its
# reason; any other status stops here.
datasheet:
	signoff sim $(CONFIG) delay slew clock ripple history --schematic --out build/signoff/schematic; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m spshift.benches.datasheet

check: test template-check signoff
	$(MAKE) handcheck

clean:
	rm -rf build
