PDK_ROOT ?= /opt/pdk
# the environment may name another kit
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := tgswitch dbuf isobuf arbiter loopgate
NETLISTS := $(CELLS:%=build/xschem/%.spice)

COSIM := build/cosim/puf_ctrl_cosim.so

LAYOUTS := loopgate arbiter stage
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all cells cosim rtl flow test loop population plots clean layout rules crossings pictures

all: cells layout cosim spice/sor.spice benches/harness.spice benches/idle_mixed.spice

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $(CURDIR)/$<
	test -s $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic exits 0 after a Tcl error, so the old GDS goes first and the new one is tested
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# layout pictures for the documents
pictures: layout
	python3 layout/picture.py build/layout/arbiter.gds doc/arbiter_layout.png 1800
	python3 layout/picture.py build/layout/loopgate.gds doc/loopgate_layout.png 600
	python3 layout/picture.py build/layout/stage.gds doc/stage_layout.png 1600

# every cell drawn so far
rules:
	@set -- build/layout/*.gds; \
	if [ ! -e "$$1" ]; then echo "rules: no drawn layout in build/layout" >&2; exit 1; fi; \
	python3 layout/rules.py "$$@"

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

# the drawn stage's netlist as signoff simulates it, for the names of its inner nets
build/extracted/stage.spice: build/layout/stage.gds spice/stage.spice $(NETLISTS)
	signoff extract signoff/stage.toml stage
	test -s $@

benches/idle_mixed.spice benches/idle_reset.spice: benches/idle.py build/extracted/stage.spice
	python3 $<

rtl:
	python3 benches/rtl.py

# puf_ctrl through the kit's stock OpenROAD flow into build/flow, about 1.5 minutes on 4 cores
flow:
	python3 benches/flow.py

# whole loop at typical on two mismatch samples, each calibrated and run on two challenges
loop: all
	signoff sim signoff/atrloopkey.toml loop --corner tt --samples 2 -j 2 --out build/loop

# the datasheet's curves from their own runs, about 100 CPU-minutes. The model runs at ss_cold
# and ff_hot print no temperature flips, so signoff sim ends in an error there, and plots.py
# refuses a run whose files are missing.
plots: all
	signoff sim signoff/atrloopkey.toml arbiter --corner tt --samples 0 --out build/plots/arbiter
	-signoff sim signoff/atrloopkey.toml loop --corner tt --samples 3 -j 3 --out build/plots/loop
	-for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/atrloopkey.toml model --corner $$corner --out build/plots/model_$$corner; \
	done
	python3 doc/plots.py --arbiter build/plots/arbiter/spec/arbiter/tt --loop build/plots/loop/spec/loop \
	  --model build/plots/model_tt/spec/model/tt build/plots/model_ss_cold/spec/model/ss_cold \
	  build/plots/model_ff_hot/spec/model/ff_hot

# eight instances by sixteen challenges at ss_cold against the model, about 1.5 hours on 8
# cores, types out doc/population.rst
population: all
	-signoff sim signoff/population.toml population --corner ss_cold --samples 8 -j 8 --out build/population
	python3 benches/population_table.py build/population/spec/population > doc/population.rst

# Impulse sensitivities of the chain at three corners, then their check by seeded transient
# noise. It rewrites benches/chain_*.txt and doc/jitter_check.rst, runs outside CI and takes
# about 75 minutes on one core. The cells come from a nominal single-pass run, so that drawn cells
# enter as their extraction exactly as in the bench. That run's own post fails while the
# tables are stale, so its exit code is ignored and its cells.spice is tested instead.
JITTER_CORNERS := tt ss_cold ff_hot
JITTER_CELLS := build/jitter_check/netlists/spec/singlepass/tt/cells.spice
.PHONY: jitter-check
jitter-check: all
	rm -rf build/jitter_check/netlists
	-signoff sim signoff/atrloopkey.toml singlepass --corner tt --samples 0 --out build/jitter_check/netlists
	test -s $(JITTER_CELLS)
	python3 benches/chain.py --cells $(JITTER_CELLS) $(JITTER_CORNERS)
	python3 benches/jitter_check.py --cells $(JITTER_CELLS) $(JITTER_CORNERS)
	python3 benches/jitter_check.py --cells $(JITTER_CELLS) --document $(JITTER_CORNERS)

# Each block's shortest bench at the corner crossings, then the gain at a 1 ps step, outside
# CI, about 20 minutes on 4 cores and then 25 to 40 minutes of one core for each crossing. The
# table is written even when a row misses there, and make then fails with signoff's status.
crossings: all
	signoff sim signoff/crossings.toml arbiter loopgate gain --samples 0 -j 4 --out build/crossings; \
	status=$$?; \
	signoff sim signoff/crossings.toml gain_fine --samples 0 -j 4 --out build/crossings_fine; \
	fine=$$?; \
	python3 benches/crossings.py build/crossings/spec/values.csv build/crossings_fine/spec/values.csv \
	  && exit $$((status || fine))

test: all
	python3 -m pytest -q tests
	$(MAKE) rules
	signoff run signoff/arbiter.toml
	signoff run signoff/loopgate.toml
	signoff run signoff/stage.toml
	signoff run signoff/atrloopkey.toml

clean:
	rm -rf build
