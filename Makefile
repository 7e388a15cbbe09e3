# LOFEM build: netlist the leaf schematics, run the chain, run the tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(LAYOUTS:%=build/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
CROSSINGS := ff_hot_lowv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := sparam lna_noise balun_ac conv_3432 conv_7128 conv_7920 compress cmfb_loop ifbuf_ac bias_op supply
DATASHEET_BENCHES := conv_sweep compress_sweep ports_op
DATASHEET_JOBS ?= 3
# the model bench runs two ngspice decks at once, so the signoff run takes fewer cores than the sweeps
SIGNOFF_JOBS ?= 2

.PHONY: all netlists lvs-netlists layouts symbols chain leaf-cost test pytest wide-space signoff crossings twotone datasheet clean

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

build/layout/%.gds: layout/%.tcl layout/common.tcl $(wildcard layout/*.py)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }
	@if [ -f layout/finish_gds.py ]; then python3 layout/finish_gds.py $@; fi

# the leaf and IP symbols, committed; tests/test_symbols.py checks that they are current
symbols:
	python3 xschem/symbols.py

chain: netlists lvs-netlists layouts
	signoff sim signoff/lofem.toml conv_7128 --corner tt

test: pytest wide-space signoff

pytest:
	python3 -m pytest -q tests

# the kit's rules on the space beside wide metal lines, which the kit's KLayout deck in
# signoff's drc check does not report where both lines are wide (layout/wide_space.py)
wide-space: layouts
	python3 layout/wide_space.py $(GDS)

signoff: netlists lvs-netlists layouts
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# each block's shortest bench at the crossing corners, outside CI
# signoff run and sim exit 1 when a row misses, and the table must still be written then.
crossings: netlists lvs-netlists layouts
	signoff run -j 4 crossings/lofem_crossings.toml || test $$? -eq 1
	for corner in $(CROSSINGS); do \
	  signoff sim -j 4 crossings/lofem_crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner || test $$? -eq 1 || exit 1; \
	done
	python3 crossings/table.py doc/crossings.md build/signoff/lofem_crossings/report.json $(CROSSINGS:%=build/crossings/%)

# what each drawn leaf's wiring costs the chain's gain at ss_hot and 7920 MHz, outside CI
leaf-cost: netlists lvs-netlists layouts
	python3 datasheet/leaf_cost.py doc/leaf_cost.md

# the chain's two-tone IIP3 beside the model's at tt and ss_cold, outside CI
# The corners run side by side, and the report records a failed run rather than stopping.
TWOTONE_CORNERS := tt ss_cold

twotone: netlists lvs-netlists layouts
	@for corner in $(TWOTONE_CORNERS); do twotone/run.sh $$corner & done; wait
	python3 twotone/report.py doc/twotone.md build/twotone $(TWOTONE_CORNERS)

# datasheet tables and plots from one signoff run and the datasheet sweeps, outside CI
# The sweeps' rows only record curves, so their exit 1 is let through, and the scripts
# refuse a curve that lacks a point.
# the drawn leaves' own configurations, whose figures the datasheet sets beside the chain's
LEAF_CONFIGS := lna ifbuf cmfb bias

datasheet: netlists lvs-netlists layouts
	for leaf in $(LEAF_CONFIGS); do signoff run -j $(SIGNOFF_JOBS) signoff/$$leaf.toml || exit 1; done
	signoff run -j $(SIGNOFF_JOBS) signoff/lofem.toml
	signoff sim -j $(DATASHEET_JOBS) datasheet/lofem_datasheet.toml $(DATASHEET_BENCHES) --out build/datasheet/sweeps || test $$? -eq 1
	python3 datasheet/table.py doc/datasheet.md
	python3 datasheet/plots.py doc/plots
	for layout in $(LAYOUTS); do \
	  python3 layout/render_png.py build/layout/$$layout.gds doc/plots/layout_$$layout.png 800 || exit 1; \
	  test -s doc/plots/layout_$$layout.png || { echo "no picture of $$layout"; exit 1; }; \
	done

clean:
	rm -rf build
