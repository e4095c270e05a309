CELLS = bias ota cmfb_amp cm_sense fbnet gain_drv boost pd_drv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = cmfb_amp ota cm_sense boost bias fbnet gain_drv pd_drv
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# xschem and pip keep their settings under HOME, which a CI job may leave unset
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all netlist layout placement plots sim test requirements ekv checks crossings characterise clean
.PHONY: bias-states
.PHONY: ctrl ctrl-report ctrl-clean

all: netlist layout ctrl cosim

netlist: $(NETLISTS)

build/xschem/%.spice: leaves/%.spice xschem/sch_from_spice.py xschem/netlist.sh
	bash xschem/netlist.sh $*

# each drawn leaf's script writes CELL.gds into the folder it runs in
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/buffer_band.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log >&2; echo "layout: magic failed on $*" >&2; exit 1; }
	@[ -s $@ ] || { cat build/layout/$*.log >&2; echo "layout: no $@ written" >&2; exit 1; }

# the input pair's common centroid, the tail's balance and the end dummies, read from the GDS;
# the bias core's 1 : 4 nfets on one centroid with their end dummies; fbnet's Rin and paths on
# one centroid a side, the sides mirrored, a dummy at each end of every row
placement: build/layout/ota.gds build/layout/bias.gds build/layout/fbnet.gds
	$(PYTHON_EXE) layout/centroid.py build/layout/ota.gds --cell ota
	$(PYTHON_EXE) layout/centroid.py build/layout/bias.gds --cell bias --check bias
	$(PYTHON_EXE) layout/centroid.py build/layout/fbnet.gds --cell fbnet --check fbnet

# doc/plots/*.png (committed; written by these scripts only): the layouts from the drawn
# leaves, the datasheet's curves from the last `signoff run signoff/wealdamp.toml`
plots: layout
	$(PYTHON_EXE) doc/plots/layout_png.py
	python3 doc/plots/plots.py build/signoff/wealdamp/spec doc/plots

# closed-loop transient at typical: start-up, gain and output common mode, on the drawn ota and cmfb_amp
sim: netlist layout
	signoff sim signoff/wealdamp.toml tran --corner tt

requirements:
	python3 -m pip install -r requirements.txt

# the packages go in before anything is built, so that no step runs without them; the control
# block's flow runs beside the netlists and layouts (log in build/ctrl.log); pytest runs
# beside the placement check and the sign-off runs (one core; its tests write only in their own
# temporary folders), its log follows them, and either failing fails the target
test: requirements
	@mkdir -p build
	@$(MAKE) --no-print-directory ctrl >build/ctrl.log 2>&1 & flow=$$!; \
	$(MAKE) --no-print-directory netlist layout cosim || { wait $$flow; exit 1; }; \
	wait $$flow || { cat build/ctrl.log >&2; echo "test: make ctrl failed" >&2; exit 1; }
	@python3 -m pytest -q tests >build/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	$(MAKE) --no-print-directory placement || status=1; \
	if [ $$status = 0 ]; then \
		for config in $(CONFIGS); do \
			echo "signoff run $$config"; \
			signoff run $$config || { status=1; break; }; \
		done; \
	fi; \
	wait $$tests; tests_status=$$?; \
	echo "python3 -m pytest -q tests"; cat build/pytest.log; \
	[ $$tests_status = 0 ] || echo "test: pytest failed" >&2; \
	[ $$status = 0 ] || echo "test: the placement check or a sign-off run failed" >&2; \
	[ $$status = 0 ] && [ $$tests_status = 0 ]

# kappa, VT0 and Is of the three device kinds at every corner (about a minute)
ekv: ekv/params.md

ekv/params.md: ekv/fit.py ekv/sweep.py
	python3 ekv/fit.py --build build/ekv

# design checks that no row uses: the mirrors' step responses, the headroom at ss_cold
checks: netlist
	@for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/wealdamp.toml sw_step --corner $$corner || exit 1; \
		signoff sim signoff/wealdamp.toml bias_sw_step --corner $$corner || exit 1; \
	done
	signoff sim signoff/wealdamp.toml headroom --corner ss_cold
	signoff sim signoff/wealdamp.toml headroom_vdsat --corner ss_cold --schematic

# the bias's start-up from 72 held states of its floating nodes, at tt, ss and ff, 1.62 and 1.98 V,
# -40, 27 and 85 C: 1296 runs of the extracted leaf, outside CI (about 5 minutes on 8 cores); the
# rows bias_states of signoff/bias.toml hold 24 of the states at its corners in CI
bias-states: netlist layout
	signoff sim signoff/bias.toml bias_states --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 \
		--at temp=-40,27,85 --at g_drop=0,0.35,0.7 --at vn0=0,0.2,0.35 --at b0=0,1 --at a0=0,0.6 \
		--at su_drop=0,0.65

# the crossings beyond the signed-off corners, once, outside CI; figures go to doc/design_review.rst
CROSSINGS = ss_cold_low ff_hot_1v62 ff_cold ss_hot_1v98
CROSSING_BENCHES = ota_ac cl_ac noise loop_dm loop_cm thd input_seq bias_sw_step pd_supply wake
# gain, bandwidth and phase margins at the ends of the gain range
CROSSING_GAIN_BENCHES = tran cl_ac loop_dm loop_cm
crossings: netlist layout
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings.toml tran --corner $$corner --at icm_shift=-0.2,0,0.5 || exit 1; \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim signoff/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
		for bench in $(CROSSING_GAIN_BENCHES); do \
			signoff sim signoff/crossings.toml $$bench --corner $$corner --at gset=1,8 || exit 1; \
		done; \
	done >build/crossings/crossings.log 2>&1; status=$$?; cat build/crossings/crossings.log; exit $$status

# the datasheet's figures that no row holds: supply current and the full-scale step at every corner, outside CI
characterise: netlist layout
	mkdir -p build/characterise
	@for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/wealdamp.toml supply_corners --corner $$corner || exit 1; \
		signoff sim signoff/wealdamp.toml fullscale --corner $$corner || exit 1; \
	done >build/characterise/characterise.log 2>&1; status=$$?; cat build/characterise/characterise.log; exit $$status

# the control block through the kit's stock OpenROAD flow (sky130hd), in build/ctrl: the routed
# netlist for the gate-level benches, its GDS and LEF at stable paths; a change of the RTL or of
# flow/ctrl starts the flow afresh
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
CTRL_RESULTS = build/ctrl/results/sky130hd/ctrl/base
# idle OpenMP threads sleep: spinning, 8 of them took global placement from 2 s to 25 s on a busy host
CTRL_ORFS = TMPDIR=/tmp OMP_WAIT_POLICY=passive $(MAKE) --no-print-directory -C build/ctrl -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/ctrl/config.mk FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) \
	NUM_CORES=$(NUM_CORES)

ctrl: build/ctrl/wealdamp_ctrl.v build/ctrl/wealdamp_ctrl.gds build/ctrl/wealdamp_ctrl.lef

build/ctrl/.inputs: rtl/wealdamp_ctrl.sv $(wildcard flow/ctrl/*)
	rm -rf build/ctrl
	mkdir -p build/ctrl
	touch $@

$(CTRL_RESULTS)/6_final.odb: build/ctrl/.inputs
	$(CTRL_ORFS) finish

$(CTRL_RESULTS)/wealdamp_ctrl.lef: $(CTRL_RESULTS)/6_final.odb
	$(CTRL_ORFS) generate_abstract

build/ctrl/wealdamp_ctrl.v: $(CTRL_RESULTS)/6_final.odb
	cp $(CTRL_RESULTS)/6_final.v $@

build/ctrl/wealdamp_ctrl.gds: $(CTRL_RESULTS)/6_final.odb
	cp $(CTRL_RESULTS)/6_final.gds $@

build/ctrl/wealdamp_ctrl.lef: $(CTRL_RESULTS)/wealdamp_ctrl.lef
	cp $< $@

# violations, slack at both corners with a 5 % derate, cells, area and VDDD current, from the routed block
ctrl-report: ctrl
	python3 flow/ctrl_report.py

ctrl-clean:
	rm -rf build/ctrl

clean:
	rm -rf build

# the control block for the transistor benches' d_cosim (ivlng): the RTL with the kit's cell models
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM = build/cosim/wealdamp_ctrl_cosim.vvp
.PHONY: cosim
cosim: $(COSIM)

$(COSIM): benches/ctrl_cosim.sv rtl/wealdamp_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -s wealdamp_ctrl_cosim -o $@ \
		benches/ctrl_cosim.sv rtl/wealdamp_ctrl.sv $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
