XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := gloss_core gloss_opamp gloss_feedback gloss_buffer gloss_dac gloss_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
JOBS     ?= 2

.PHONY: all netlists schematics rtl test controller-test signoff crossings clean

all: netlists rtl layout logic-cells

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem folder; runs started together need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the dac and the feedback string are regular arrays, typed out by scripts and committed
schematics:
	$(PYTHON) xschem/generators/gloss_dac.py
	$(PYTHON) xschem/generators/gloss_feedback.py

# each block's layout, drawn by the kit's device generators in magic from layout/BLOCK.tcl
# magic exits 0 after a script error, so the gds is removed first and checked after
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/gloss_*.tcl))

.PHONY: layout layout-png

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

FRONT_END := $(foreach block,core feedback opamp buffer comparator dac,build/layout/gloss_$(block).gds)

layout-png: $(FRONT_END)
	$(PYTHON_EXE) layout/render_png.py build/layout/gloss_core.gds doc/gloss_core_layout.png
	$(PYTHON_EXE) layout/render_front_end.py doc/gloss_front_end.png $(FRONT_END)

rtl: build/rtl/gloss_cal.vvp

build/rtl/gloss_cal.vvp: rtl/gloss_cal.sv spice/gloss_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s gloss_cal_cosim -o $@ $^

# the controller in the kit's cells at transistor level, for the supply bench
HD_REF   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB   := $(HD_REF)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD_REF)/spice/sky130_fd_sc_hd.spice
# power-domain (lpflow) and probe cells are left out, as in the flow
HD_AVOID := -dont_use *__lpflow_* -dont_use *__probe*

.PHONY: logic-cells

logic-cells: build/logic/gloss_cal_cells.spice

build/logic/gloss_cal.json: rtl/gloss_cal.sv
	@mkdir -p $(@D)
	yosys -q -l $(@D)/gloss_cal_synth.log -p 'read_slang $<; synth -top gloss_cal -flatten' \
		-p 'dfflibmap -liberty $(HD_LIB) $(HD_AVOID); abc -liberty $(HD_LIB) $(HD_AVOID); opt_clean -purge' \
		-p 'tee -o $(@D)/gloss_cal_cells.stat stat -liberty $(HD_LIB); write_json $@'

build/logic/gloss_cal_cells.spice: build/logic/gloss_cal.json benches/cell_netlist.py
	$(PYTHON) benches/cell_netlist.py $< $(HD_SPICE) gloss_cal $@

# the controller around the model, and its reset test, as signoff runs them
controller-test:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py reset

test: all controller-test
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# crossings of the ranges outside the sign-off corners, run once outside CI
CROSSINGS := ss_m20C_1v62,ff_85C_1v62,ff_m20C_1v98_rc_high,ss_85C_1v62_rc_low
crossings: all
	signoff sim crossings/gloss_crossings.toml tap loop dac comparator supply --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks
	signoff sim crossings/gloss_crossings.toml chain --corner tt_27C_1v80 --at f_rf=0.5e9,3e9 -j $(JOBS) --out build/crossings/band
	signoff sim crossings/gloss_crossings.toml overload --corner ss_m20C_1v62,tt_27C_1v80 --samples 0 -j $(JOBS) --out build/crossings/overload

.PHONY: flow

# the whole flow and its timing, into build/flow
flow:
	env -u SIGNOFF_DIR $(PYTHON) flow/gloss_flow.py

# datasheet curves from a sign-off run and the band crossings; matplotlib is not on these
# machines, so it goes into a venv of its own here and never into ci
PLOT_VENV := build/plot-venv
SIGNOFF_OUT ?= build/signoff/gloss
BAND_OUT ?= build/crossings/band

.PHONY: plots

plots:
	test -x $(PLOT_VENV)/bin/python || $(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(PLOT_VENV)/bin/python python/gloss_plots.py $(SIGNOFF_OUT) $(BAND_OUT) doc
