# Sirdop receive channel: build, tests and sign-off.
#   make build     the controller for the co-simulation (Verilator libraries for ngspice d_cosim,
#                  N_ENS = 64 and 4: make cosim), the controller's recorded lines for the chain
#                  deck (make lines), the drawn LNA (build/gds/sirdop_lna.gds) and its extraction
#                  with merged fingers
#   make test      pytest and the controller's self-checking Icarus bench
#   make signoff   signoff run on every configuration in signoff/ (last line decides)
#   make system    the whole channel at tt (system deck, one thread)
#   make flow      the controller through the kit's stock OpenROAD flow (flow/run.sh, one core
#                  unless FLOW_CORES=N: 11 minutes without tracking, 31 with; files under build/flow)
# Records too long for CI (outside signoff/; their results are copied into doc/records.md, failures
# too):
#   make crossed   every block's shortest bench at the crossed corners of records/crossed.toml
#   make -j4 records   the system deck at tt under three fixed mismatch seeds, the no-clutter and
#                  zero-charge acquisitions at tt and ff_hot, and the channel's no-clutter residue
#                  (chain_zero) over 30 fixed mismatch seeds at tt
#   make records-sweep     the model over clutter phase, amplitude and an unlocked tone, every corner
#   make records-tracking  a static clutter through three short ensembles on transistors, every corner
#   make records-samples   the model at tt under 30 fixed mismatch samples (residue centre, suppression)

PYTHON ?= python3
include rtl/Makefile.inc

COSIM_SO  := $(RTL_BUILD)/sirdop_ctrl_cosim.so
COSIM_SO4 := $(RTL_BUILD)/sirdop_ctrl_cosim_ens4.so

.PHONY: all build test signoff system flow pending clean crossed records records-seeds records-zero cosim
all: build test

build: cosim lines layout extract

# The co-simulation libraries: N_ENS = 64 (the product) and N_ENS = 4 (short tracking decks).
cosim: $(COSIM_SO) $(COSIM_SO4)

# ngspice's vlnggen script runs Verilator (default flags, no host-specific tuning) in the current
# folder and names the library after the first .v file; it wants .v names, hence the copies.
# $(call vlnggen,FOLDER,VERILATOR FLAGS) builds FOLDER/sirdop_ctrl_cosim.so and renames it to $@, so
# that a run still using the old library keeps its copy.
define vlnggen
	rm -rf $(1) && mkdir -p $(1)
	cp $(RTL_COSIM) $(1)/sirdop_ctrl_cosim.v
	cp $(RTL_SRC) $(1)/sirdop_ctrl.v
	cd $(1) && ngspice vlnggen -- -sv -Wno-fatal $(2) --top-module sirdop_ctrl_cosim \
	    sirdop_ctrl_cosim.v sirdop_ctrl.v > vlnggen.log 2>&1
	test -f $(1)/sirdop_ctrl_cosim.so || { cat $(1)/vlnggen.log; exit 1; }
	cp $(1)/sirdop_ctrl_cosim.so $@.tmp && mv $@.tmp $@
endef

$(COSIM_SO): $(RTL_COSIM) $(RTL_SRC) | $(RTL_BUILD)
	$(call vlnggen,$(RTL_BUILD)/vl,)

$(COSIM_SO4): $(RTL_COSIM) $(RTL_SRC) | $(RTL_BUILD)
	$(call vlnggen,$(RTL_BUILD)/vl_ens4,-GN_ENS=4)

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
	signoff sim records/records.toml chain_zero --corner tt --samples 30 --seed 1 -j 2 \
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

# The controller's lines for the chain bench (benches/chain.sp): the RTL with the product's
# N_WAIT (4) under model/tb_rnm.sv's scripted comparator acquires the code sets of
# benches/chain.codes, and sirdop/lines.py cuts whole cycles out of its recording into an ngspice
# d_source file.
.PHONY: lines
LINES_DEPS := model/tb_rnm.sv model/sirdop_rnm.sv $(RTL_SRC) benches/chain.codes sirdop/lines.py
lines: build/lines/chain.lines
build/lines/chain.lines: $(LINES_DEPS)
	mkdir -p build/lines
	iverilog -g2012 -P tb_rnm.N_WAIT=4 -s tb_rnm -o build/lines/tb_rnm_w4.vvp model/tb_rnm.sv \
	    model/sirdop_rnm.sv $(RTL_SRC)
	cd build/lines && vvp -N tb_rnm_w4.vvp +script=../../benches/chain.codes +hold=3 \
	    +lines=chain.dump +ctrl_log=chain.ctrl +cycles=200 > tb_rnm.log
	$(PYTHON) -m sirdop.lines chain build/lines/chain.dump build/lines/chain.ctrl $@.tmp
	mv $@.tmp $@

# the model at tt under 30 fixed mismatch samples: the acquired residue's centre (review R4-3) and
# the suppression (rows model_residue_centre and suppression_mismatch, which CI runs with 10)
.PHONY: records-samples
records-samples: build
	@mkdir -p build/records
	signoff sim signoff/sirdop.toml model --corner tt --samples 30 -j 5 --out build/records/samples \
	  > build/records/samples.log 2>&1; grep -E "^model|^row" build/records/samples.log

# a static clutter through three ensembles of four cycles at every corner (benches/tracking.sp)
.PHONY: records-tracking
records-tracking: build
	@mkdir -p build/records
	signoff sim records/records.toml tracking -j 4 --samples 0 --out build/records/tracking \
	  > build/records/tracking.log 2>&1; grep -E "^tracking|ensemble" build/records/tracking.log

# the model at every corner: clutter phase 0-350 deg, 20-200 mVpk, an unlocked tone (sirdop/sweep.py)
.PHONY: records-sweep
records-sweep: build
	@mkdir -p build/records
	signoff sim records/records.toml sweep -j 4 --samples 0 --out build/records/sweep \
	  > build/records/sweep.log 2>&1; grep -E "^sweep" build/records/sweep.log
