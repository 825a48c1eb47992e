# Sirdop receive channel: build, tests and sign-off.
#   make build     the controller for the co-simulation (Verilator library for ngspice d_cosim)
#   make test      pytest and the controller's self-checking Icarus bench
#   make signoff   signoff run on every configuration in signoff/ (last line decides)
#   make system    the whole channel at tt (system deck, one thread)

PYTHON ?= python3
include rtl/Makefile.inc

COSIM_SO := $(RTL_BUILD)/sirdop_ctrl_cosim.so

.PHONY: all build test signoff system pending clean
all: build test

build: $(COSIM_SO)

# ngspice's vlnggen script runs Verilator (default flags, no host-specific tuning) in the current
# folder and names the library after the first .v file; it wants .v names, hence the copies.
$(COSIM_SO): $(RTL_COSIM) $(RTL_SRC) | $(RTL_BUILD)
	rm -rf $(RTL_BUILD)/vl && mkdir -p $(RTL_BUILD)/vl
	cp $(RTL_COSIM) $(RTL_BUILD)/vl/sirdop_ctrl_cosim.v
	cp $(RTL_SRC) $(RTL_BUILD)/vl/sirdop_ctrl.v
	cd $(RTL_BUILD)/vl && ngspice vlnggen -- -sv -Wno-fatal --top-module sirdop_ctrl_cosim \
	    sirdop_ctrl_cosim.v sirdop_ctrl.v > vlnggen.log 2>&1
	test -f $(RTL_BUILD)/vl/sirdop_ctrl_cosim.so || { cat $(RTL_BUILD)/vl/vlnggen.log; exit 1; }
	cp $(RTL_BUILD)/vl/sirdop_ctrl_cosim.so $@

test: rtl-test
	$(PYTHON) -m pytest -q

system: build
	signoff sim signoff/sirdop.toml system --corner tt

signoff: build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit $$?; done

pending:
	@cat signoff/pending

clean:
	rm -rf build

# The LNA drawn: build/gds/sirdop_lna.gds from layout/sirdop_lna.py (Magic's generators, klayout.db).
# Always redrawn (a few seconds). The picture doc/lna_layout.png: klayout -zz -r layout/lna_png.py
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout
layout:
	$(LAYOUT_PYTHON) layout/sirdop_lna.py
