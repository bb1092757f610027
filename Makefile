# Kunara build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := kunara_cg kunara_ai kunara_buf kunara_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise burst stability startup power headroom
CORNER ?= tt_1v80_27

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3

.PHONY: all netlist layout sim test model model-test linearity headroom crossings sweep long-sleep schematic plots picture datasheet blocks clean

all: netlist

netlist: $(NETLISTS) build/netlist/kunara.spice

# the drawn top cell's netlist: flat like its extraction, and without the wire loads
build/netlist/kunara.spice: $(NETLISTS) spice/kunara.spice spice/flatten.tcl
	grep -v -e '^\.include kunara_wl.spice' -e '^xwl ' spice/kunara.spice > build/netlist/kunara_top.spice
	tclsh spice/flatten.tcl build/netlist/kunara_top.spice $@ $(NETLISTS)

# each leaf in Magic, then the top cell that places and joins them
layout: netlist
	@for cell in $(CELLS) kunara; do \
		echo "== layout $$cell"; \
		(cd layout && $(MAGIC) $$cell.tcl > ../build/layout_$$cell.log 2>&1) || { tail -20 build/layout_$$cell.log; exit 1; }; \
		grep -q "^Error" build/layout_$$cell.log && { grep "^Error" build/layout_$$cell.log; exit 1; }; \
		test -f layout/$$cell.mag || { echo "no layout/$$cell.mag"; exit 1; }; \
	done; true

# netlist a leaf with its .subckt lines live, so that plain decks can use it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

# every bench at one corner, one after another
sim: netlist
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim signoff/kunara.toml $$bench --corner $(CORNER) || exit 1; \
	done

# the model's parameters at the five corners, from the extracted top cell (model/kunara_corners.svh is made here)
MODEL_CORNERS := tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85
MODEL_JOBS ?= 5
model: netlist layout
	tclsh meas/model_table.tcl model/kunara_corners.svh "$(MODEL_CORNERS)" $(MODEL_JOBS)

# two-tone intercept and second harmonic at the typical and the worst corner, transistors beside
# the model, outside CI (doc/linearity.md is made here)
linearity: netlist layout
	tclsh sweeps/linearity.tcl doc/linearity.md 2

# the model's own self-checking testbench in Icarus
model-test:
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -o build/model/kunara_tb.vvp model/kunara.sv model/kunara_meter.sv model/kunara_tb.sv
	vvp -n build/model/kunara_tb.vvp

# the measurement cases, then the whole sign-off of each configuration
test: netlist layout model-test
	tclsh tests/run.tcl
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Vds - Vdsat of every stacked device at slow, 1.62 V, -40 C, from the schematic
headroom: netlist
	signoff sim signoff/kunara.toml headroom --corner ss_1v62_m40 --schematic
	tclsh meas/headroom_table.tcl build/signoff/kunara.sim.headroom/spec/headroom/ss_1v62_m40/command.log build/headroom.md

# noise, stability and the burst at the crossings of the corners, outside CI, one process a crossing
# (make sweep runs sparam and headroom there); about 15 minutes on 8 cores
CROSSINGS := ss_1v98_m40 ff_1v62_85 ff_1v62_m40 ss_1v62_85_rclow ff_1v98_85_rchigh ss_1v62_m40_rclow ff_1v62_85_rchigh
crossings: netlist layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		tclsh sweeps/rows.tcl sweeps/crossings.toml build/crossings/$$corner.md extracted \
			"noise stability burst" $$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	@{ head -n 2 build/crossings/ss_1v98_m40.md; for corner in $(CROSSINGS); do tail -n +3 build/crossings/$$corner.md; done; } > doc/crossings.md
	@grep -h "rows missed" build/crossings/*.log

# trim codes 000, 100 and 111 at the five corners and the crossings, outside CI; headroom at the
# extreme codes only where the headroom table is thinnest, because each run takes minutes
SWEEP_CORNERS := tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85 \
	ss_1v98_m40 ff_1v62_85 ff_1v62_m40 ss_1v62_85_rclow ff_1v98_85_rchigh ss_1v62_m40_rclow ff_1v62_85_rchigh
HEADROOM_CORNERS := ss_1v62_m40 ss_1v62_85 ff_1v98_85 ff_1v62_85
sweep: netlist layout
	tclsh sweeps/trim.tcl sweeps/crossings.toml doc/sweep_sparam.md sparam \
		"s21_db f_high_mhz f_low_mhz peaking_db s11_max_db k_min" "0 4 7" "$(SWEEP_CORNERS)"
	tclsh sweeps/trim.tcl sweeps/crossings.toml doc/sweep_headroom.md headroom \
		"margin_mv vdsm_cg_mt_mv vdsm_cg_mcg_mv vdsm_cg_mcas_mv vdsm_ai_mpl_mv vdsm_ai_m2_mv vdsm_ai_m3_mv vdsm_ai_ms_mv vdsm_buf_msk_mv" "0 7" "$(HEADROOM_CORNERS)"

# a 1 ms sleep at the fast, hot corner on the extracted top cell, outside CI (about 15 minutes)
long-sleep: netlist layout
	tclsh sweeps/long_sleep.tcl doc/long_sleep.md ff_1v98_85

# every bench at the five corners on the flat schematic with no wire loads, for the results' schematic column
schematic: netlist
	tclsh sweeps/rows.tcl signoff/kunara.toml build/schematic.md schematic \
		"$(BENCHES)" "tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85"

# the active inductor's curves at the typical corner, from the schematic (doc/aiq.png is made here)
plots: netlist
	signoff sim signoff/kunara_schematic.toml aiq --corner tt_1v80_27 > build/plots_aiq.log 2>&1 || { tail build/plots_aiq.log; exit 1; }
	tclsh meas/plots.tcl build/signoff doc tt_1v80_27

# the top cell's picture for the README (doc/layout.png), from the GDS that Magic writes
picture: layout
	cd layout && echo 'load kunara; gds write ../build/kunara.gds; quit -noprompt' | $(MAGIC) > ../build/picture.log 2>&1
	$(PYTHON_EXE) layout/picture.py build/kunara.gds doc/layout.png

# the leaves' own benches at the typical corner, with plain ngspice
blocks: netlist
	@mkdir -p build/blocks
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit build/blocks/.spiceinit
	@for bench in cg buf bias; do \
		echo "== $$bench"; \
		SPICE_USERINIT_DIR=$(CURDIR)/build/blocks ngspice -b benches/blocks/$$bench.sp > build/blocks/$$bench.log 2>&1 || exit 1; \
		grep -E '^[a-z0-9_]+ = ' build/blocks/$$bench.log; \
	done

# the datasheet's tables and curves and the README's results table, from the last whole run of
# signoff/kunara.toml and from make schematic
RUN ?= build/signoff/kunara
RUN_NAME ?= signoff run signoff/kunara.toml in $(RUN)
SCHEMATIC ?= build/schematic.md
datasheet:
	tclsh meas/datasheet.tcl $(RUN) $(SCHEMATIC) doc "$(RUN_NAME)" README.md
	tclsh meas/datasheet_plots.tcl $(RUN) doc

clean:
	rm -rf build
