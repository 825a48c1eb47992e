# Sirdop receive channel: build, tests and sign-off.
#   make build     the controller for the co-simulation (Verilator library for ngspice d_cosim), the
#                  drawn LNA (build/gds/sirdop_lna.gds) and its extraction with merged fingers
#   make test      pytest and the controller's self-checking Icarus bench
#   make signoff   signoff run on every configuration in signoff/ (last line decides)
#   make system    the whole channel at tt (system deck, one thread)
#   make flow      the controller through the kit's stock OpenROAD flow (flow/run.sh, one core
#                  unless FLOW_CORES=N: 11 minutes without tracking, 31 with; files under build/flow)
# Records too long for CI (outside signoff/, results written into doc/ by hand, failures too):
#   make crossed   every block's shortest bench at the crossed corners of records/crossed.toml
#   make -j4 records   the system deck at tt under three fixed mismatch seeds, the no-clutter and
#                  zero-charge acquisitions at tt and ff_hot, and the channel's no-clutter residue
#                  (chain_zero) over 30 fixed mismatch seeds at tt

PYTHON ?= python3
include rtl/Makefile.inc

COSIM_SO := $(RTL_BUILD)/sirdop_ctrl_cosim.so

.PHONY: all build test signoff system flow pending clean crossed records records-seeds records-zero
all: build test

build: $(COSIM_SO) layout extract

# ngspice's vlnggen script runs Verilator (default flags, no host-specific tuning) in the current
# folder and names the library after the first .v file; it wants .v names, hence the copies.
$(COSIM_SO): $(RTL_COSIM) $(RTL_SRC) | $(RTL_BUILD)
	rm -rf $(RTL_BUILD)/vl && mkdir -p $(RTL_BUILD)/vl
	cp $(RTL_COSIM) $(RTL_BUILD)/vl/sirdop_ctrl_cosim.v
	cp $(RTL_SRC) $(RTL_BUILD)/vl/sirdop_ctrl.v
	cd $(RTL_BUILD)/vl && ngspice vlnggen -- -sv -Wno-fatal --top-module sirdop_ctrl_cosim \
	    sirdop_ctrl_cosim.v sirdop_ctrl.v > vlnggen.log 2>&1
	test -f $(RTL_BUILD)/vl/sirdop_ctrl_cosim.so || { cat $(RTL_BUILD)/vl/vlnggen.log; exit 1; }
	# replaced by a rename, so that a run still using the old library keeps its copy
	cp $(RTL_BUILD)/vl/sirdop_ctrl_cosim.so $@.tmp && mv $@.tmp $@

test: rtl-test
	$(PYTHON) -m pytest -q

system: build
	signoff sim signoff/sirdop.toml system --corner tt

signoff: build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit $$?; done

CROSSED_CORNERS := ss_0c_lo ss_0c_hi ff_70c_lo ss_rc_lo ff_rc_hi sf fs
CROSSED_BENCHES := lna_loop dacbuf_loop boxcar_loop bias noise dac
crossed: build
	@mkdir -p build/records/crossed
	@for c in $(CROSSED_CORNERS); do for b in $(CROSSED_BENCHES); do \
	  echo "== $$b at $$c"; \
	  signoff sim records/crossed.toml $$b --corner $$c --samples 0 -j 1 --out build/records/crossed/$$b.$$c \
	    > build/records/crossed/$$b.$$c.log 2>&1; grep -E "^$$b $$c" build/records/crossed/$$b.$$c.log \
	    || tail -n 3 build/records/crossed/$$b.$$c.log; \
	done; done

# `make -j4 records` runs the parts side by side; each signoff run below uses one core a run
REC_ACQ := tt.full-0 tt.dphase-90 ff_hot.full-0 ff_hot.dphase-90
records: records-seeds records-zero $(addprefix records-acq.,$(REC_ACQ))

records-seeds: build
	@mkdir -p build/records
	signoff sim signoff/sirdop.toml system --corner tt --samples 3 --seed 1 -j 4 \
	  --out build/records/seeds > build/records/seeds.log 2>&1; grep -E "^system|^row" build/records/seeds.log

records-zero: build
	@mkdir -p build/records
	signoff sim signoff/sirdop.toml chain_zero --corner tt --samples 30 --seed 1 -j 2 \
	  --out build/records/chain_zero > build/records/chain_zero.log 2>&1; grep -E "^chain_zero" build/records/chain_zero.log

records-acq.%: build
	@mkdir -p build/records
	signoff sim signoff/sirdop.toml system --corner $(word 1,$(subst ., ,$*)) \
	  --at $(subst -,=,$(word 2,$(subst ., ,$*))) -j 1 \
	  --out build/records/acq.$* > build/records/acq.$*.log 2>&1; grep -E "^system|code of" build/records/acq.$*.log \
	  || tail -n 3 build/records/acq.$*.log

# The flow needs only the RTL; signoff runs the same script as the bench "flow"
flow:
	bash flow/run.sh

pending:
	@cat signoff/pending

clean:
	rm -rf build

# The LNA drawn: build/gds/sirdop_lna.gds from layout/sirdop_lna.py (Magic's generators, klayout.db).
# Always redrawn (a few seconds). The picture doc/lna_layout.png: klayout -zz -r layout/lna_png.py
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout extract
layout:
	$(LAYOUT_PYTHON) layout/sirdop_lna.py

# The drawn LNA's extraction (Magic, through signoff's extract), with its parallel fingers merged
# into one device each: the netlist every channel bench simulates (layout/merge_fingers.py).
extract: layout
	signoff extract layout/extract.toml sirdop_lna > build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/sirdop_lna.spice build/extracted/sirdop_lna.merged.spice
