# neuramp: a trimmed neural recording channel on IHP SG13G2.
#   make            netlists, then the channel at the typical corner and its results table
#   make netlists   xschem netlists of the leaf cells under build/netlists/, the drawn cells' layouts
#                   and extractions (build/layout/, build/extracted/), the MIM script
#                   build/mim_r1.ngs (and build/mim_r1_pseudores.ngs for the cell alone) and the
#                   servo bench's split copy of pseudores (build/netlists/pseudores_loop.spice)
#                   (generated, never committed)
#   make check      what .ci/run calls: netlists, layouts, pytest, the sign-off runs of each drawn cell
#                   (signoff/CELL.toml) and of the channel (signoff/neuramp.toml), the pending list
#   make venv       build/venv, the Python of the trim procedure and the tests (made by the targets
#                   that need it)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota caparray pseudores bias
NETLISTS := $(CELLS:%=build/netlists/%.spice)

# The trim procedure, the trim and model benches and the tests run in a virtual environment,
# build/venv, with numpy, scipy and pytest from PyPI, made by the first target that needs it from
# the python3 found on PATH without build/venv/bin (which needs its venv module: Debian's
# python3-venv). Its bin comes first on PATH in every recipe, since signoff runs those benches as
# `python3 -m trim.bench` and `python3 -m model.bench`. `make clean` removes it with build/.
VENV := build/venv
BASE_PYTHON := $(shell PATH='$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))' command -v python3)
VENV_PACKAGES := numpy scipy pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3

.PHONY: all netlists layout typical check test signoff pending clean venv
all: typical

venv: $(VENV)/installed

$(VENV)/installed:
	@test -n "$(BASE_PYTHON)" || { echo "no python3 on PATH to make $(VENV) from"; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV) || { echo "$(BASE_PYTHON) -m venv failed (Debian: python3-venv)"; exit 1; }
	$(VENV)/bin/pip install -q --no-cache-dir $(VENV_PACKAGES)
	$(VENV)/bin/python3 -c 'import numpy, scipy, pytest'
	echo "$(VENV_PACKAGES)" > $@

BENCHES := ac passband biasword hpf noise channel stability startup settle psrr cmrr offset pseudores servo trim

# The channel at the typical corner, one bench after another, each printing its rows (schematic).
typical: netlists venv
	@for b in $(BENCHES); do signoff sim signoff/neuramp.toml $$b --corner tt --samples 0 || exit 1; done

test: venv
	$(PYTHON) -m pytest -q tests

# The whole sign-off; its last line is the verdict (only SIGNOFF PASS is signed off), then the
# pending list (rows not met yet and parts not built yet).
signoff: netlists venv
	signoff run signoff/neuramp.toml

pending:
	@echo "== signoff/pending: not met, or not built yet =="
	@cat signoff/pending

check: netlists venv
	$(MAKE) test
	@status=0; for c in $(DRAWN); do signoff run signoff/$$c.toml || status=$$?; done; \
	  signoff run signoff/neuramp.toml || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

netlists: $(NETLISTS) build/mim_r1.ngs

# Cells drawn so far: signoff/neuramp.toml gives each its layout, and every bench simulates its C-only
# extraction (signoff extract: the same Magic extraction and the same device names as signoff run).
DRAWN := ota caparray
SIM_NETLISTS := $(foreach c,$(CELLS),$(if $(filter $(c),$(DRAWN)),build/extracted/$(c).spice,build/netlists/$(c).spice))

build/extracted/%.spice: build/layout/%.gds build/netlists/%.spice signoff/neuramp.toml
	signoff extract signoff/neuramp.toml $*
	@test -s $@ || { echo "signoff extract wrote no netlist for $*"; exit 1; }

# The operating-point recipe's script (design review R18): every MIM unit's series resistor at 1 kOhm,
# generated from the netlists that the benches simulate (the extracted ones for the drawn cells, whose
# instance names Magic gives); never committed. A run with `signoff sim --schematic` needs the
# schematic's names: make netlists DRAWN=
build/mim_r1.ngs: benches/include/mim_r1.awk cells/neuramp.spice $(SIM_NETLISTS) FORCE
	awk -f benches/include/mim_r1.awk cells/neuramp.spice $(SIM_NETLISTS) > $@.tmp && mv $@.tmp $@
.PHONY: FORCE
FORCE:

# The servo bench's netlist (design review R38; benches/blocks/pseudores_servo.sp): the pseudores
# netlist that the benches simulate, with the servo's loop split at D into D and DX (a subckt of its
# own name, pseudores_loop, which signoff keeps); generated, never committed.
PSEUDORES_SIM := $(filter %/pseudores.spice,$(SIM_NETLISTS))
netlists: build/netlists/pseudores_loop.spice
build/netlists/pseudores_loop.spice: benches/include/servo_loop.awk $(PSEUDORES_SIM)
	awk -f benches/include/servo_loop.awk $(PSEUDORES_SIM) > $@.tmp && mv $@.tmp $@

# The pseudores bench's MIM script (design review R18, the cell alone as xdut): every MIM unit's
# series resistor at 1 kOhm, from the netlist simulated; generated, never committed.
netlists: build/mim_r1_pseudores.ngs
build/mim_r1_pseudores.ngs: benches/include/mim_r1_cell.awk $(PSEUDORES_SIM)
	awk -v path=xdut -f benches/include/mim_r1_cell.awk $(PSEUDORES_SIM) > $@.tmp && mv $@.tmp $@

# The behavioural model (architecture, "Model"): model/neuramp.va compiled by OpenVAF into the OSDI
# library that ngspice loads (osdi build/model/neuramp.osdi); the model bench (signoff/neuramp.toml,
# bench "model") loads it, so the netlists target builds it too.
.PHONY: model
model: build/model/neuramp.osdi
netlists: build/model/neuramp.osdi

build/model/neuramp.osdi: model/neuramp.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/neuramp.log 2>&1 || { cat build/model/neuramp.log; exit 1; }
	@test -s $@ || { echo "openvaf wrote no library for the model"; cat build/model/neuramp.log; exit 1; }

# Trim yield on model dies, outside CI (model/trim_yield.py; results and failures in doc/trim-yield.md):
# the model bench at tt, and at ss_cold and ff_hot both at the tester's 27 C and 1.2 V and at their own
# supply and temperature (build/signoff/model_RUN/), one run after another; then the trim procedure on
# N_DIES model dies (SEED, NOISE_VRMS at OUT) built from those runs' parameters.
N_DIES ?= 100
SEED ?= 1
NOISE_VRMS ?= 1e-3,0
YIELD_RUNS := tt:tt:own ss:ss_cold:tester ss:ss_cold:own ff:ff_hot:tester ff:ff_hot:own
.PHONY: trim-yield
trim-yield: netlists venv
	@for r in $(YIELD_RUNS); do set -- $$(echo $$r | tr : ' '); \
	  at=""; [ $$3 = tester ] && at="--at temp=27 --at vdd=1.2"; out=build/signoff/model_$$1_$$3; \
	  [ $$1 = tt ] && out=build/signoff/model_tt; \
	  signoff sim --out $$out signoff/neuramp.toml model --corner $$2 --samples 0 $$at || exit 1; done
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 N_DIES=$(N_DIES) SEED=$(SEED) NOISE_VRMS=$(NOISE_VRMS) \
	  $(PYTHON) -m model.trim_yield

# xschem needs a .xschem folder in HOME; start the runs one after another (make -j is not used here).
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(CURDIR)/build/netlists $< > build/netlists/$*.log 2>&1 || { cat build/netlists/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlists/$*.log; exit 1; }

# Crossings of the specification's ranges, outside CI (doc/crossings.md; corners in
# benches/crossings.toml): each block's shortest bench once at each crossing, schematic, no mismatch.
# bias: biasword (4.6 s at tt, against startup's 18.7 s); ota: stability; pseudores: pseudores; the
# channel with caparray: ac and passband, and hpf for the lower cutoff's range. The last three corners and hpf at
# ff_hot complete the pairs for fL at a held VCTRL over 0..70 C (design review R12).
# At most CROSS_JOBS simulations at once (the machine is shared), each on one core and in its own
# folder build/crossings/CORNER/BENCH (signoff's --out), its output in build/crossings/CORNER/BENCH.log;
# never committed. A run that fails does not stop the others. build/crossings/status.txt gives each
# run's exit status, "met" (every row met), "missed" (rows printed, one or more missed) or "FAILED"
# (an error, or no row printed), and its seconds; the target fails at the end unless all are met.
CROSS_CONFIG := benches/crossings.toml
CROSS_CORNERS := x_ss_0c_108 x_ff_70c_108 x_ff_0c_132 x_ss_70c_132 x_ff_passives_wcs x_ss_passives_bcs \
  x_ss_70c_108 x_ss_0c_132 x_ff_0c_108
CROSS_BENCHES := biasword stability pseudores ac passband hpf
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(c):$(b))) ff_hot:hpf
CROSS_JOBS := 2

.PHONY: crossings
crossings: netlists
	@mkdir -p build/crossings && rm -f build/crossings/status.txt
	@for r in $(CROSS_RUNS); do echo "$${r%%:*} $${r##*:}"; done | \
	  xargs -L 1 -P $(CROSS_JOBS) sh -c 'mkdir -p build/crossings/$$0; log=build/crossings/$$0/$$1.log; \
	    t0=$$(date +%s); \
	    signoff sim -j 1 --out build/crossings/$$0/$$1 $(CROSS_CONFIG) $$1 --corner $$0 --samples 0 \
	      > $$log 2>&1; r=$$?; \
	    if [ $$r -eq 0 ] && grep -q "^row " $$log; then v=met; \
	    elif grep -q "^row .*missed" $$log && ! grep -i -q "error\|fail" $$log; then v=missed; \
	    else v=FAILED; fi; \
	    echo "$$0 $$1 exit $$r $$v $$(( $$(date +%s) - t0 )) s" | tee -a build/crossings/status.txt'
	@echo "== crossings: rows missed and failures (build/crossings/CORNER/BENCH.log) =="
	@grep -v " met " build/crossings/status.txt | while read c b rest; do echo "$$c $$b: $$rest"; \
	  grep -i -E "^row .*missed|error|fail" build/crossings/$$c/$$b.log | sed 's/^/  /'; done
	@! grep -q -v " met " build/crossings/status.txt

# Recovery from a +-50 mV electrode offset step without fast settle, outside CI (design review R37,
# R47; results and failures in doc/offset-recovery.md): the offset bench with FS left low and a 2.5 s
# record, at tt, ss_cold and ff_hot, each in its own folder build/offset-nofs/CORNER (never
# committed), at most CROSS_JOBS at once. The FS rows are not printed by these runs (signoff sim
# exits 1 then, and the target goes on); the times are t_recover_nofs_pos_ms and t_recover_nofs_neg_ms.
.PHONY: offset-nofs
offset-nofs: netlists
	@mkdir -p build/offset-nofs
	@for c in tt ss_cold ff_hot; do echo $$c; done | xargs -P $(CROSS_JOBS) -I{} sh -c \
	  'signoff sim -j 1 --out build/offset-nofs/{} signoff/neuramp.toml offset --corner {} --samples 0 \
	    --at nofs=1 --at trec=2.5 > build/offset-nofs/{}.log 2>&1; echo "{} exit $$?"'
	@grep -h "t_recover_nofs\|offset:" build/offset-nofs/*/spec/offset/*/run.log

# Layouts of the core (architecture, "Layout"): each layout/CELL.tcl is a Magic script that places the
# kit's device generators and writes build/layout/CELL.gds (generated, never committed).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/*_fix.*)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; cat build/layout/$*.log; exit 1; }

# The layouts' pictures (doc/img/CELL_layout.png, committed): KLayout's viewer in batch mode.
.PHONY: layout-png
layout-png: $(LAYOUTS)
	@mkdir -p doc/img
	for c in $(DRAWN); do klayout -b -r layout/render_png.py -rd gds=build/layout/$$c.gds \
	  -rd png=doc/img/$${c}_layout.png || exit 1; done

# The datasheet's curves, outside CI (doc/img/curve_*.png, committed): the runs under build/curves/
# (signoff sim on benches/curves.toml, extracted core), then doc/curves.py draws them. Needs
# matplotlib and numpy (CURVES_PYTHON: a Python that has them; by default the python3 that comes
# first on PATH without build/venv, which has no matplotlib). A run that misses a row still draws
# (signoff sim exits 1 then, hence the '-'); a run that leaves no data stops doc/curves.py.
CURVES_PYTHON ?= $(BASE_PYTHON)
.PHONY: curves
curves: netlists
	-signoff sim -j 1 --out build/curves/gain_curve benches/curves.toml gain_curve --corner tt --samples 0
	-signoff sim -j 1 --out build/curves/noise_curve benches/curves.toml noise_curve --corner tt --samples 0
	-signoff sim -j 3 --out build/curves/hpf benches/curves.toml hpf --corner tt,ss_cold,ff_hot --samples 0
	-signoff sim -j 3 --out build/curves/channel benches/curves.toml channel --corner tt,ss_cold,ff_hot --samples 0
	$(CURVES_PYTHON) doc/curves.py

clean:
	rm -rf build
