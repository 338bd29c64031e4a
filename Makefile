# solsic: receive front end (LNA + carrier self-interference canceller), IHP SG13G2.
#   make          netlists and the drawn vm, then the whole circuit at tt, 915 MHz: model pick, transient, cancellation
#   make test     tests of the measurement code
#   make layout   the drawn vm (Magic, then the resistors' EXTBlock)
#   make model    the canceller model compiled in Icarus
#   make trim     the trim search beside the model's pick, the three cancel benches at tt
#   make plots    the datasheet's plots from the last signoff run (LABEL names the run; matplotlib)
#   make sweeps   the model's sweeps too long for CI, at tt, into doc/model-sweeps.md (LABEL names the run)
#   make check    what CI runs: netlists and layout from source, tests, then signoff run on each configuration
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := lna cmfeed cdiv hvbuf ppf vm bias vmbias
NETDIR     := build/netlist
# the kit's xschemrc reads PDK; design/ holds the project's own sub-cell symbols
export PDK := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/design
NETLISTS   := $(CELLS:%=$(NETDIR)/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists check main clean blocks test model trim plots sweeps
all: netlists main

netlists: $(NETLISTS)

# xschem writes CELL.spice as a .subckt with the schematic's pins; sub-schematics are expanded in it.
$(NETDIR)/%.spice: design/%.sch $(wildcard design/*.sch design/*.sym)
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETDIR) $< >$(NETDIR)/$*.log 2>&1 || { cat $(NETDIR)/$*.log; exit 1; }
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: a symbol has no schematic"; exit 1; }

main: netlists layout
	signoff sim signoff/solsic.toml cancel_915 --corner tt --samples 0

test:
	python3 -m unittest discover -s tests -v

# run it as vvp -n build/model/solsic_model.vvp +params=FILE +cases=FILE (model/solsic_model_run.sv)
model: build/model/solsic_model.vvp

build/model/solsic_model.vvp: model/solsic_model.sv model/solsic_model_run.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# the configurations run side by side (the drawn array's checks are short and fill the cores that the
# long cancel benches leave); each log is printed whole once both have ended
check: netlists layout test
	@mkdir -p build; for c in $(CONFIGS); do signoff run $$c >build/$$(basename $$c .toml).signoff.log 2>&1 & done; wait
	@status=0; for c in $(CONFIGS); do log=build/$$(basename $$c .toml).signoff.log; echo "== signoff run $$c"; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; done; exit $$status

# The trim search that picked the codes before the model, kept for comparison: each cancel bench at
# tt with the model's pick, then with the trim search on the same header and netlist.
TRIM := cancel_860:860e6:45 cancel_915:915e6:160 cancel_960:960e6:290
trim: netlists layout
	@for x in $(TRIM); do IFS=: read bench freq phase <<< "$$x"; \
	  signoff sim signoff/solsic.toml $$bench --corner tt --samples 0 || exit 1; \
	  run=$(CURDIR)/build/signoff/solsic.sim.$$bench/spec/$$bench/tt; mkdir -p build/trim; \
	  SIGNOFF_HEADER=$$run/header.spice SIGNOFF_NETLIST=$$run/cells.spice SIGNOFF_CORNER=tt \
	    SIGNOFF_DIR=$(CURDIR)/build/trim/$$bench python3 benches/cancel.py --freq $$freq --phase $$phase \
	    --pick trim >build/trim/$$bench.figures || exit 1; \
	  echo "== $$bench, model's pick"; cat $$run/command.log | grep ' = '; \
	  echo "== $$bench, trim search"; cat build/trim/$$bench.figures; done

LABEL ?= this work tree

# Sweeps of the model at tt from model_sweep's own characterisation: every code at every step, the
# large-signal curves, the band over phases and powers (about 4 minutes after the run).
sweeps: netlists layout
	signoff sim signoff/solsic.toml model_sweep --corner tt --samples 0
	python3 model/sweeps.py build/signoff/solsic.sim.model_sweep/spec/model_sweep/tt/model.params \
	  doc/model-sweeps.md "$(LABEL)"

PLOT_PYTHON ?= python3
plots:
	$(PLOT_PYTHON) doc/plots.py build/signoff/solsic "$(LABEL)"

clean:
	rm -rf build spec

# the drawn vm: Magic draws it from the kit's generators, then KLayout adds the rppd's EXTBlock,
# which Magic leaves out of its GDS
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/vm.gds

build/layout/vm.gds: layout/vm.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vm.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
