CELLS = bias ota cmfb_amp cm_sense fbnet
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS = $(CELLS:%=build/xschem/%.spice)
DRAWN = cmfb_amp ota
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout sim test ekv checks clean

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

# closed-loop transient at typical: start-up, gain and output common mode
sim: netlist
	signoff sim signoff/wealdamp.toml tran --corner tt

test: netlist layout
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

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

clean:
	rm -rf build
