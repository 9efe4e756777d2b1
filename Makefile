# Ducaro build

override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BLOCKS := ducaro_amp ducaro_alc ducaro_bias ducaro_bank ducaro_squarer
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim check test signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build
