CELLS = bias ota cmfb_amp cm_sense fbnet
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim test ekv checks clean

all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: leaves/%.spice xschem/sch_from_spice.py xschem/netlist.sh
	bash xschem/netlist.sh $*

# closed-loop transient at typical: start-up, gain and output common mode
sim: netlist
	signoff sim signoff/wealdamp.toml tran --corner tt

test: netlist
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
