# Ducaro build

override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

# Python with the packages in requirements.txt, made on first use
VENV := $(CURDIR)/build/venv
PYTHON ?= $(VENV)/bin/python
export PYTHON
PYENV := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BLOCKS := ducaro_amp ducaro_alc ducaro_bias ducaro_bank ducaro_squarer
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/wiring.tcl,$(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
CELL_MODELS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
COSIM := build/logic/ducaro_ctrl.vvp
MERGED := $(DRAWN:%=build/merged/%.spice)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/ducaro.sim.xo/spec/xo/tt
MODEL_RUNS := build/signoff/ducaro/spec/model
FLOW_GDS := build/flow/results/ihp-sg13g2/ducaro_ctrl/base/6_final.gds

.PHONY: all netlists layouts layout-plots sim check test signoff converge kicks windup settling balance-mismatch dipole-codes supply \
  noise-corners negres-corners datasheet-plots crossings clean \
  logic flow flow-plot running-write

all: netlists layouts

# Make the virtual environment, with the system's packages for KLayout's module
$(VENV)/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS) $(COSIM)

# Netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@ names a missing symbol"; exit 1; }

# Compile the control logic for d_cosim in the whole circuit
# Icarus gives SystemVerilog a $unit scope ahead of the top module, where
# d_cosim looks for the ports, so Yosys first writes the block as plain
# Verilog. Only the clock gate is taken from the kit's models, because
# Icarus refuses the ifnone edge paths of other cells in the same file.
$(COSIM): logic/ducaro_ctrl_cosim.v logic/ducaro_ctrl.sv logic/cosim.ys
	@mkdir -p build/logic
	yosys -q -s logic/cosim.ys
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $(CELL_MODELS)/sg13g2_stdcell.v; } \
	  > build/logic/sg13g2_lgcp_1.v
	@grep -q '^endmodule' build/logic/sg13g2_lgcp_1.v || { echo "no sg13g2_lgcp_1 in the kit's models"; exit 1; }
	iverilog -s ducaro_ctrl_cosim -o $@ logic/ducaro_ctrl_cosim.v build/logic/ducaro_ctrl.v \
	  build/logic/sg13g2_lgcp_1.v $(CELL_MODELS)/sg13g2_udp.v
	@! grep -q '"\$$unit"' $@ || { echo "$@ has a \$$unit scope, which hides the ports from d_cosim"; exit 1; }

layouts: $(LAYOUTS) $(MERGED)

# Draw one cell in Magic, then add the resistor markers that Magic leaves out
build/gds/%.gds: layout/%.tcl $(wildcard layout/wiring.tcl) tools/gds_markers.py $(PYENV)
	@mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log; echo "magic failed on $<"; exit 1; }
	@! grep -q '^Error' build/layout/$*.log || { grep '^Error' build/layout/$*.log; exit 1; }
	$(PYTHON) tools/gds_markers.py build/layout/$*.gds $@

# Extract a drawn cell and merge its parallel fingers, which Magic writes one
# device each and which would slow every whole-circuit run about twenty times
build/merged/%.spice: build/gds/%.gds build/xschem/%.spice tools/merge_fingers.py $(PYENV)
	@mkdir -p build/merged
	signoff extract -D merged= signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Layout pictures for the documents
layout-plots: $(LAYOUTS) $(PYENV)
	for cell in $(DRAWN); do $(PYTHON) tools/plot_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Whole circuit at tt, figures and a plot of XI, XO and CLK
sim: netlists layouts $(PYENV)
	signoff sim signoff/ducaro.toml xo --corner tt
	$(PYTHON) tools/plot_xo.py $(SIM_RUN)/xo_wave.txt build/xo_tt.png

# Control logic bench: RTL against the model, then gate level with the
# kit's slow and fast cell delays
logic: $(PYENV)
	$(PYTHON) tools/logic_bench.py

# Stock flow on the control logic, and the picture of the routed block
flow: $(PYENV)
	$(PYTHON) tools/flow.py

flow-plot: flow
	$(PYTHON) tools/plot_layout.py $(FLOW_GDS) doc/ducaro_ctrl_layout.png 400

# Tests: build, every sign-off configuration, own tests
check: netlists layouts test signoff

signoff: netlists layouts $(PYENV)
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: $(PYENV)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# xo frequency at 250, 125 and 62.5 ps steps, run once outside CI
converge: netlists
	tools/converge.sh

# xo at tt with kicks of 0.90 and 1.10 of balance, run once outside CI
kicks: netlists
	tools/kicks.sh

# Whole circuit at ff_hot started wound up, 150 us, run once outside CI
windup: netlists layouts
	tools/windup.sh

# Whole circuit at ff_hot and Rm 10 ohm started from the balance VCTRL at
# 0.8 of the balance current, 200 us, run once outside CI
# The 125 ps step halves the run time. It moves the frequency by about
# 60 ppm against 62.5 ps, and the swing by at most 0.1 mV over the 81 us
# that a 62.5 ps run reached.
settling: netlists layouts
	WINDUP_LABEL=settling WINDUP_OUT=build/settling WINDUP_US=200 WINDUP_REPORT_US=1 \
	  WINDUP_RM=10 WINDUP_KICK=0.8 WINDUP_START=balance WINDUP_STEP_PS=125 nice -n 19 tools/windup.sh

# dipole balance at tt over all 32 codes, run once outside CI
# The bench's 30-minute limit stopped two runs of 16 codes in the last pass,
# so four runs of 8 codes share the two cores.
dipole-codes: netlists layouts
	signoff sim signoff/ducaro.toml dipole --corner tt --samples 0 -j 2 --out build/dipole_codes \
	  --at code_first=0,8,16,24 --at code_count=8 --at code_stride=1
	grep -h "^dipole: code .*\(Rm\|slope\|load\)" build/dipole_codes/spec/dipole/*/run.log

# xo at tt at the supply's ends and middle, run once outside CI
supply: netlists layouts
	signoff sim signoff/ducaro.toml xo --corner tt --at vdd=1.08,1.2,1.32 --samples 0 -j 1 --out build/xo_supply
	grep -H "^freq_offset_ppm" build/xo_supply/spec/xo/*/run.log

# noise and negres at the five corners, for the plots
noise-corners: netlists layouts
	signoff sim signoff/ducaro.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/noise

negres-corners: netlists layouts
	signoff sim signoff/ducaro.toml negres --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1 --out build/negres

# Datasheet plots from the runs above
datasheet-plots: $(PYENV)
	$(PYTHON) tools/plot_datasheet.py --out doc --rd build/negres build/dipole_codes \
	  --codes build/dipole_codes --supply build/xo_supply --noise build/noise \
	  --load $(MODEL_RUNS) --rd_model $(MODEL_RUNS) --start $(MODEL_RUNS) \
	  --settling $(MODEL_RUNS) build/settling/run

# balance at ff_hot with 10 mismatch samples, run once outside CI
balance-mismatch: netlists
	signoff sim signoff/ducaro.toml balance --corner ff_hot --samples 10 -j 3 --out build/balance_ff_hot

# Shortest block benches at the crossings of the ranges, run once outside CI
crossings: netlists
	tools/crossings.sh

# Whole circuit writing code 16 to 15 and back while running, at ss_cold
# and ff_hot, run once outside CI; make -j2 runs both corners at once
running-write: running-write-ss_cold running-write-ff_hot

running-write-%: netlists layouts $(PYENV)
	$(PYTHON) tools/running_write.py $*
