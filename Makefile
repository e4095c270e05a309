CELLS = bias ota cmfb_amp cm_sense fbnet gain_drv boost pd_drv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = cmfb_amp ota
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# xschem and pip keep their settings under HOME, which a CI job may leave unset
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all netlist layout placement plots sim test requirements ekv checks crossings characterise clean

all: netlist layout

netlist: $(NETLISTS)

build/xschem/%.spice: leaves/%.spice xschem/sch_from_spice.py xschem/netlist.sh
	bash xschem/netlist.sh $*

# each drawn leaf's script writes CELL.gds into the folder it runs in
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log >&2; echo "layout: magic failed on $*" >&2; exit 1; }
	@[ -s $@ ] || { cat build/layout/$*.log >&2; echo "layout: no $@ written" >&2; exit 1; }

# the input pair's common centroid, the tail's balance and the end dummies, read from the GDS
placement: build/layout/ota.gds
	$(PYTHON_EXE) layout/centroid.py build/layout/ota.gds --cell ota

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

# the packages go in before anything is built, so that no step runs without them; pytest runs
# beside the placement check and the sign-off runs (one core; its tests write only in their own
# temporary folders), its log follows them, and either failing fails the target
test: requirements
	$(MAKE) --no-print-directory netlist layout
	@mkdir -p build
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

clean:
	rm -rf build
