export PDK_ROOT ?= /opt/pdk

CELLS := atrestboost_bias atrestboost_gm atrestboost_output atrestboost_mcs atrestboost_fcs
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout rules picture wakeup test model plots crossings deadzone handover mismatch

all: wakeup

netlists: $(NETLISTS)

# xschem exits with status 10 after a good batch netlist, so the netlist itself is checked
# instead, and it writes none when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "no netlist for $*, see build/xschem/$*.log"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$*: a symbol is missing, see $@"; rm -f $@; exit 1; }
	@drawn=$$(grep -c '^C {sg13g2_pr/' $<); written=$$(grep -c '^X' $@); \
	[ "$$drawn" -eq "$$written" ] || { echo "$*: $$drawn devices drawn, $$written written"; rm -f $@; exit 1; }

layout: build/layout/atrestboost_core.gds build/layout/atrestboost_core.spice

# magic exits 0 after a failed script, so the GDS itself is checked
build/layout/atrestboost_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/atrestboost_core.tcl > magic.log 2>&1 < /dev/null || true
	@test -s $@ || { echo "no GDS of the core, see build/layout/magic.log"; exit 1; }

build/layout/atrestboost_core.spice: $(NETLISTS) spice/atrestboost_core.spice
	@mkdir -p build/layout
	cat $(NETLISTS) spice/atrestboost_core.spice > $@

rules: build/layout/atrestboost_core.gds
	@mkdir -p build/rules
	klayout -b -r layout/rules.drc -rd gds=$< -rd top=atrestboost_core -rd report=build/rules/atrestboost_core.lyrdb

picture: build/layout/atrestboost_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/img/layout.png

wakeup: layout
	signoff sim signoff/atrestboost.toml wakeup --corner tt

test: netlists layout
	@tclsh tests/run.tcl $(CONFIGS)

model:
	SIGNOFF_DIR=build/model tclsh model/testbench.tcl

# datasheet curves from benches at tt; the schematics and the layout as pictures
plots: layout
	tclsh doc/plots.tcl
	for cell in $(CELLS); do sh xschem/picture.sh $$cell doc/img/$$cell.png || exit 1; done
	sh xschem/picture.sh atrestboost doc/img/atrestboost_symbol.png
	klayout -zz -r layout/picture.py -rd gds=build/layout/atrestboost_core.gds -rd png=doc/img/layout.png

# sweeps outside sign-off; doc/corners.rst records their results
crossings: layout
	tclsh sweeps/run.tcl build/sweeps/crossings sweeps/crossings.jobs

deadzone: layout
	tclsh sweeps/run.tcl build/sweeps/deadzone sweeps/deadzone.jobs

handover: layout
	signoff sim sweeps/sweeps.toml handover --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/sweeps/handover

mismatch: layout
	signoff sim signoff/atrestboost.toml offset --samples 300 --schematic --out build/sweeps/mismatch
