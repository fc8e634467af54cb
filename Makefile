PDK_ROOT ?= /opt/pdk
# the environment may name another kit
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := tgswitch dbuf arbiter loopgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)

COSIM := build/cosim/puf_ctrl_cosim.so

.PHONY: all cells cosim rtl test loop clean

all: cells cosim spice/sor.spice benches/harness.spice

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $(CURDIR)/$<
	test -s $@

cosim: $(COSIM)

# vlnggen names the library after its first .v argument and exits 0 when
# Verilator fails, so the wrapper goes in as a .v link and the result is tested
$(COSIM): rtl/puf_ctrl_cosim.sv rtl/puf_ctrl.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s $(CURDIR)/rtl/puf_ctrl_cosim.sv build/cosim/puf_ctrl_cosim.v
	cd build/cosim && ngspice -b vlnggen puf_ctrl_cosim.v $(CURDIR)/rtl/puf_ctrl.sv > vlnggen.log 2>&1
	test -s $@

spice/sor.spice: spice/sor.py
	python3 $<

benches/harness.spice: benches/harness.py
	python3 $<

rtl:
	python3 benches/rtl.py

# whole loop at typical, two challenges on one mismatch sample
loop: all
	signoff sim signoff/atrloopkey.toml loop --corner tt --samples 1

test: all
	python3 -m pytest -q tests
	signoff run signoff/atrloopkey.toml

clean:
	rm -rf build
