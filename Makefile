# solsic: receive front end (LNA + carrier self-interference canceller), IHP SG13G2.
#   make          netlists, then the whole circuit at tt, 915 MHz: trim, transient, cancellation
#   make test     tests of the measurement code
#   make check    what CI runs: netlists from source, tests, then signoff run on each configuration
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

.PHONY: all netlists check main clean blocks test
all: netlists main

netlists: $(NETLISTS)

# xschem writes CELL.spice as a .subckt with the schematic's pins; sub-schematics are expanded in it.
$(NETDIR)/%.spice: design/%.sch $(wildcard design/*.sch design/*.sym)
	@mkdir -p $(NETDIR) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETDIR) $< >$(NETDIR)/$*.log 2>&1 || { cat $(NETDIR)/$*.log; exit 1; }
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: a symbol has no schematic"; exit 1; }

main: netlists
	signoff sim signoff/solsic.toml cancel_915 --corner tt --samples 0

test:
	python3 -m unittest discover -s tests -v

check: netlists test
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c | tee build/$$(basename $$c .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$c .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; done

clean:
	rm -rf build spec
