# LOFEM build: netlist the leaf schematics, run the chain, run the tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(LAYOUTS:%=build/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists lvs-netlists layouts chain test pytest signoff clean

all: chain

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "netlisting $< failed"; exit 1; }

# the same cells without their estimated wire loads (lvs_ignore), for LVS against the drawn blocks
lvs-netlists: $(LVS_NETLISTS)

build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' --rcfile $(XSCHEMRC) -o build/lvs -N $*.spice $<
	@test -s $@ || { echo "netlisting $< for LVS failed"; exit 1; }

# each drawn block: layout/BLOCK.tcl places the kit's devices and wires them in Magic, and writes
# build/layout/BLOCK.gds; layout/finish_gds.py, where present, adds the layers Magic leaves out
layouts: $(GDS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/*.py)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }
	@if [ -f layout/finish_gds.py ]; then python3 layout/finish_gds.py $@; fi

chain: netlists
	signoff sim signoff/lofem.toml conv_7128 --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists lvs-netlists layouts
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
