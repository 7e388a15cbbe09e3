# LOFEM build: netlist the leaf schematics, run the chain, run the tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists chain test pytest signoff clean

all: chain

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "netlisting $< failed"; exit 1; }

chain: netlists
	signoff sim signoff/lofem.toml conv_7128 --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
