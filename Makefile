PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q --no_x

.PHONY: netlists
netlists: $(NETLISTS)

# xschem wants its user folder even when only netlisting
build/spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Magic in batch mode; each script writes build/layout/CELL.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := tusmix_core tusmix_bias

.PHONY: layout
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
		rm -f build/layout/$$cell.gds; \
		echo "$(MAGIC) layout/$$cell.tcl"; \
		$(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { echo "Magic wrote no layout; see build/layout/$$cell.log"; exit 1; }; \
	done

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check signoff main flow gainlaw gainlaw-corners convergence crossings datasheet clean
all: netlists

test: netlists
	python3 -m pytest -q tests

# the whole macro at typical, printing its conversion gain
main: netlists layout
	signoff sim signoff/tusmix.toml mixer --corner tt --samples 0

# the SAR logic through the stock OpenROAD flow into build/sar_flow, printing its figures
flow:
	flow/run.sh

signoff: netlists layout
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# gain against code with the LO on, at typical; recorded in doc/gainlaw.*
gainlaw: netlists layout
	python3 -m tusmix.gainlaw --corner tt --out doc

# the law at slow and fast, and at tt with the input inductor at 80% and 120%, on the signal path alone
gainlaw-corners: netlists layout
	python3 -m tusmix.gainlaw --bench core --tmax 1e-12 --corner slow --out doc
	python3 -m tusmix.gainlaw --bench core --tmax 1e-12 --corner fast --out doc
	python3 -m tusmix.gainlaw --bench core --tmax 1e-12 --corner tt --lscale 0.8 --out doc
	python3 -m tusmix.gainlaw --bench core --tmax 1e-12 --corner tt --lscale 1.2 --out doc

# mixer gain at codes 0 and 31 against the maximum time step, 0.25 ps as the reference
convergence: netlists layout
	python3 -m tusmix.convergence --corner tt --out doc

# each block's shortest bench at the crossings of the corner ranges
crossings: netlists layout
	python3 -m tusmix.crossings --out doc/crossings.rst

# figures table and plots of doc/datasheet.rst from a finished sign-off run; COMMIT names the
# commit that the run was made on, where report.json does not hold it
SIGNOFF_RUN ?= build/signoff/tusmix
DATASHEET_COMMIT := $(if $(COMMIT),--commit $(COMMIT))
datasheet:
	python3 -m tusmix.datasheet $(SIGNOFF_RUN) --out doc/datasheet_figures.rst $(DATASHEET_COMMIT)
	python3 -m tusmix.plots $(SIGNOFF_RUN) --out doc $(DATASHEET_COMMIT)

clean:
	rm -rf build

# the README's test command: build from source, run the tests, then sign-off
check: netlists layout test signoff
