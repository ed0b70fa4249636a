PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home
SIGNOFF ?= signoff
PYTHON_EXE ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/sequencer.sv
COSIM := build/rtl/sequencer_cosim.vvp
RESET_TEST := build/rtl/sequencer_reset.vvp

.PHONY: all netlists rtl test clean crossed clockstop layout reset-test wake-extracted

all: netlists rtl
	$(SIGNOFF) sim signoff/hvgm.toml latch --corner tt

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, so give it a private HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

rtl: $(COSIM) $(RESET_TEST)

# the wrapper comes first, so its timescale also covers the sequencer
$(COSIM): benches/sequencer_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

# the RTL comes first here, because the testbench casts to the states of its package
$(RESET_TEST): $(RTL) benches/sequencer_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s sequencer_reset $^

reset-test: $(RESET_TEST)
	vvp -n $<

clean:
	rm -rf build

# muxn_core and muxp_core drawn by Magic, pair_core placing both, and its picture in doc/
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/pair_core.gds doc/pair_core.png

build/layout/muxn_core.gds: layout/muxn.tcl layout/draw.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/muxn.tcl < /dev/null > build/layout/muxn.log 2>&1
	@test -s $@ || { tail -20 build/layout/muxn.log; exit 1; }

build/layout/muxp_core.gds: layout/muxp.tcl layout/draw.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/muxp.tcl < /dev/null > build/layout/muxp.log 2>&1
	@test -s $@ || { tail -20 build/layout/muxp.log; exit 1; }

build/layout/pair_core.gds: layout/pair.tcl layout/draw.tcl build/layout/muxn_core.gds build/layout/muxp_core.gds
	$(MAGIC) layout/pair.tcl < /dev/null > build/layout/pair.log 2>&1
	@test -s $@ || { tail -20 build/layout/pair.log; exit 1; }

doc/pair_core.png: build/layout/pair_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

CONFIGS := signoff/hvgm.toml signoff/pair_core.toml

# unit tests, every sign-off configuration, then what is still open
test: netlists rtl layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# crossed corners, outside CI: each block's shortest bench at every corner of
# sweeps/crossed.toml, figures kept in build/crossed/
CROSSED_CORNERS := sf_cold sf_hot fs_cold fs_hot ss_cold_high_supply ff_hot_low_supply ss_low_passives ff_high_passives
CROSSED_BENCHES := pump limiter negpeak latch

# one bench at a time per folder, because signoff empties a bench's run folder first
crossed: $(addprefix build/crossed/,$(CROSSED_BENCHES))
	@cat $(addprefix build/crossed/,$(CROSSED_BENCHES))

build/crossed/%: netlists rtl
	@mkdir -p build/crossed
	@rm -f $@
	@for corner in $(CROSSED_CORNERS); do \
	  $(SIGNOFF) sim sweeps/crossed.toml $* --corner $$corner > $@.$$corner.log 2>&1 \
	    || echo "$* $$corner: signoff sim failed" >> $@; \
	  grep -h -e "^$* $$corner: " -e "^row " $@.$$corner.log >> $@ || echo "$* $$corner: no figures" >> $@; \
	done

# both pairs woken together from zero on the extracted cores, then held at 2 kHz,
# outside CI, at the corners of sweeps/wake_extracted.toml
WAKE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot tt_cold_low_supply

wake-extracted: netlists rtl layout
	@mkdir -p build/wake_extracted
	@for corner in $(WAKE_CORNERS); do \
	  $(SIGNOFF) sim sweeps/wake_extracted.toml wake_hold --corner $$corner > build/wake_extracted/$$corner.log 2>&1 \
	    || echo "wake_hold $$corner: signoff sim failed"; \
	  grep -h -e "^wake_hold $$corner: " -e "^row " build/wake_extracted/$$corner.log || echo "wake_hold $$corner: no figures"; \
	done

# clock stopped with both pairs held, outside CI
clockstop: netlists rtl
	@mkdir -p build/clockstop
	@for corner in ss_hot ff_hot; do \
	  $(SIGNOFF) sim sweeps/clockstop.toml clockstop --corner $$corner > build/clockstop/$$corner.log 2>&1 \
	    || echo "clockstop $$corner: signoff sim failed"; \
	  grep -h -e "^clockstop $$corner: " -e "^stress: " build/clockstop/$$corner.log || echo "clockstop $$corner: no figures"; \
	done
