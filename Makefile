# neuramp: a trimmed neural recording channel on IHP SG13G2.
#   make            netlists, then the channel at the typical corner and its results table
#   make netlists   xschem netlists of the leaf cells under build/netlists/ (never committed)
#   make check      what .ci/run calls: netlists, pytest, the whole sign-off run, the pending list

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota caparray pseudores bias
NETLISTS := $(CELLS:%=build/netlists/%.spice)
PYTHON ?= python3

.PHONY: all netlists typical check test signoff pending clean
all: typical

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME; start the runs one after another (make -j is not used here).
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(CURDIR)/build/netlists $< > build/netlists/$*.log 2>&1 || { cat build/netlists/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlists/$*.log; exit 1; }

clean:
	rm -rf build
