PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS := bias vga rtps_loads inj_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/timeslotcanceller.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all netlists test check null corners sweeps mismatch clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

null: netlists
	signoff sim $(CONFIG) nullsearch --corner typical

corners: netlists
	signoff sim $(CONFIG) nullsearch wakeup noise --corner typical,slow,fast,slow_hot,fast_cold

sweeps: netlists
	signoff sim $(CONFIG) compression stability soa --corner typical,slow,fast,slow_hot,fast_cold -j $(JOBS)

mismatch: netlists
	signoff sim $(CONFIG) nullsearch --corner typical --samples 100 -j $(JOBS) --out build/mismatch/typical
	signoff sim $(CONFIG) nullsearch --corner slow_hot --samples 30 -j $(JOBS) --out build/mismatch/slow_hot

clean:
	rm -rf build
