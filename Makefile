CELLS := atrestboost_bias atrestboost_gm atrestboost_output atrestboost_mcs atrestboost_fcs
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists wakeup test

all: wakeup

netlists: $(NETLISTS)

# xschem exits with status 10 after a good batch netlist, so the netlist itself is checked
# instead, and it writes none when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "no netlist for $*, see build/xschem/$*.log"; exit 1; }

wakeup: netlists
	signoff sim signoff/atrestboost.toml wakeup --corner tt

test: netlists
	@tclsh tests/run.tcl $(CONFIGS)
