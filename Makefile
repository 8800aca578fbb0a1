PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := sample_switch comparator plate_driver trim_driver trim_reset
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists synth test pytest signoff convert-tt convert-nogate plots clean

all: netlists synth

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

synth: build/synth/sar_ctrl.spice

# yosys abc hangs with a long TMPDIR
build/synth/sar_ctrl.v: rtl/sar_ctrl.sv synth/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -c synth/synth.tcl -l build/synth/yosys.log

build/synth/sar_ctrl.spice: build/synth/sar_ctrl.v synth/spice_netlist.py
	python3 synth/spice_netlist.py build/synth/sar_ctrl.v -o $@

# the README's test command: build from source, sign off, then the project's tests
# The stand-in for the convert rows runs beside signoff, since each takes about 25 minutes.
test: all
	$(MAKE) -j2 signoff convert-nogate
	$(MAKE) pytest

signoff:
	signoff run signoff/comet_sar.toml

pytest:
	python3 -m pytest -q tests

# one whole conversion at tt, printing its codes
convert-tt: all
	signoff sim signoff/comet_sar.toml convert --corner tt

# the convert bench on the kit's MOS cards with their gate-to-channel current off
CORNER ?= tt
convert-nogate: all
	python3 benches/convert_nogate.py --corner $(CORNER)

plots: all
	python3 doc/plots/plot_conversion.py

clean:
	rm -rf build
