# ==============================================================================
# Makefile   Namquill build, simulation and sign-off steps
# ==============================================================================

SHELL        := /bin/bash
PYTHON       ?= python3
XSCHEMRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG       := signoff/namquill.toml
CELLS        := comparator cdac tgate drv topsw
NETLISTS     := $(CELLS:%=build/cells/%.spice)
COSIM        := build/cosim/sar_cosim.so
RTL          := rtl/sar_cosim.sv rtl/sar_ctrl.sv
KIT_VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS   := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: all setup build netlists cosim layout extracted layout-plot check pytest signoff pending demo ron noise-devices mismatch model-spread reference logic flow plots crossings extracted-table kickback clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: netlists cosim layout extracted

netlists: $(NETLISTS)

# xschem refuses to start without its user folder, and undo in memory keeps
# parallel runs from sharing one undo file
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat $(@D)/$*.xschem.log; rm -f $@; exit 1; }

cosim: $(COSIM)

# drawn cells, GDS under build/layout only; each script sources the helpers
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN        := comparator tgate topsw drv

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.magic.log 2>&1 \
	    || { cat $(@D)/$*.magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.magic.log; exit 1; }

# each drawn cell as the benches outside the sign-off simulate it, written by
# the sign-off's own extraction from the cell's configuration
extracted: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds build/cells/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 \
	    || { cat build/layout/$*.extract.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.extract.log; exit 1; }

# pictures of the drawn cells, committed with this generator
layout-plot: $(DRAWN:%=docs/%-layout.png)

docs/%-layout.png: build/layout/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

$(COSIM): $(RTL) $(KIT_MODELS) rtl/build_cosim.sh
	bash rtl/build_cosim.sh $(abspath $(@D)) $(KIT_MODELS) $(abspath $(RTL))

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: pytest signoff pending

# each part prints its wall and CPU time, which the README records
CPU_TIME     = TIMEFORMAT="cpu time of $(1): %R s wall, %U s user, %S s system"

pytest: build
	@$(call CPU_TIME,pytest); time $(PYTHON) -m pytest -q tests

signoff: build
	@set -o pipefail; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*.corners.toml) continue;; esac; \
	    $(call CPU_TIME,$$config); \
	    time signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)\b' || exit 1; \
	done

pending:
	@echo "---- signoff/pending: open items ----"; cat signoff/pending

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

# six DC levels at the typical corner, code against ideal and against the model
demo: build
	signoff sim $(CONFIG) convert --corner tt --at vin=-1.425,-0.855,-0.285,0.285,0.855,1.425

# input and top-plate switch on-resistance at ss_cold, recorded in docs
ron: extracted
	$(PYTHON) benches/switch_ron.py --corner ss_cold --out docs/switch-ron.md

# input-pair currents at the .noise state against the transient, schematic only
noise-devices: netlists
	$(PYTHON) benches/noise_devices.py

# six DC levels at tt over seeds 1 to 20, recorded in docs
mismatch: build
	$(PYTHON) benches/mismatch.py --samples 20 --out docs/mismatch-codes.md

# the model's code spread on the same seeds against the transistor record above
model-spread: build
	$(PYTHON) benches/model_spread.py --samples 20 --out docs/model-spread.md

# six DC levels at tt with 20 ps steps over every evaluation against the
# sign-off's settings, recorded in docs; about 12 CPU-minutes a level
reference: build
	$(PYTHON) benches/decision_reference.py --out docs/decision-reference.md

# the controller's cocotb bench in Icarus, outside the sign-off
logic:
	$(PYTHON) benches/logic_tb.py

# the controller through the stock OpenROAD flow, run folder build/flow
flow:
	$(PYTHON) flow/logic_flow.py

# datasheet plots from the last signoff run of $(CONFIG), committed with this generator
plots:
	$(PYTHON) benches/datasheet_plots.py --out docs/plots

# the four crossings of the specification's ranges, recorded in docs
crossings: build
	-signoff run signoff/crossings.toml
	$(PYTHON) benches/crossings_table.py --out docs/crossings.md

# the converter with its leaf cells extracted against a schematic run, from
# the sign-off folders of both (SCHEMATIC_RUN, and build/signoff), in docs
extracted-table:
	$(PYTHON) benches/extracted_table.py --schematic $(SCHEMATIC_RUN) --schematic-name "$(SCHEMATIC_NAME)" \
	    --extracted-name "$(EXTRACTED_NAME)" --out docs/extracted.md

# kickback at every corner and crossing, read from the last sign-off runs
kickback:
	$(PYTHON) benches/kick_table.py --out docs/kickback.md

clean:
	rm -rf build
