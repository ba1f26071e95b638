# ==============================================================================
# Makefile     MUSCAT slicer build, benches and checks
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
PYTHON_EXE ?= python3
CELLS   := tia stepgen core bias iobuf
DRAWN   := core tia stepgen bias iobuf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMDIR  := build/signoff/muscat.sim
BUILD   := build
NETDIR  := $(BUILD)/netlist
XHOME   := $(abspath $(BUILD)/xschem_home)
XSCHEM  := HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

# The first run needs neither the flow nor its routed netlist, which only the
# supply bench and the flow bench use.
all: netlist rtl layout
	signoff sim signoff/muscat.toml packet --corner tt
	@for run in $(SIMDIR).packet/spec/packet/*/; do \
	    echo "$$run"; SIGNOFF_DIR=$$run SIGNOFF_VDD=1.8 $(PYTHON) -m muscat.post packet; \
	done
	signoff sim signoff/muscat.toml acquire --corner tt --samples 0

build: netlist rtl layout gates

# ------------------------------------------------------------------------------
# Checks run by continuous integration
# ------------------------------------------------------------------------------

# The stock flow of the sequencer, which only the chain's configuration
# needs (its supply and flow benches), starts first and runs beside the
# Python packages' install into build/venv, the netlists, the layouts,
# pytest and the block configurations, two cores each. The flow's own
# Python step needs no package, so it runs before or after the install.
# The chain's configuration starts once the flow is done and takes every
# core.
CORES ?= $(shell nproc)
BLOCK_CONFIGS := $(filter-out signoff/muscat.toml,$(CONFIGS))

# The Python packages that the project imports, in build/venv. Put
# build/venv/bin first on PATH to use them, as .ci/run does.
venv: $(BUILD)/venv/installed

$(BUILD)/venv/installed: requirements.txt
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q -r requirements.txt
	touch $@

test:
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/signoff-*.status
	@$(MAKE) --no-print-directory gates > $(BUILD)/gates.log 2>&1 & gates=$$!; \
	$(MAKE) --no-print-directory venv netlist rtl layout && $(PYTHON) -m pytest -q || \
	    { wait $$gates; exit 1; }; \
	run() { name=$$(basename $$1 .toml); \
	        signoff run -j $$2 $$1 > $(BUILD)/signoff-$$name.log 2>&1; \
	        echo $$? > $(BUILD)/signoff-$$name.status; }; \
	for config in $(BLOCK_CONFIGS); do run $$config 2 & done; \
	if wait $$gates; then \
	    cat $(BUILD)/gates.log; run signoff/muscat.toml $(CORES) & \
	else \
	    cat $(BUILD)/gates.log; echo "error: the flow of the sequencer failed" >&2; \
	fi; \
	wait
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    test -f $(BUILD)/signoff-$$name.status || { echo "error: $$config did not run" >&2; exit 1; }; \
	    cat $(BUILD)/signoff-$$name.log; \
	    status=$$(cat $(BUILD)/signoff-$$name.status); \
	    verdict=$$(tail -n 1 $(BUILD)/signoff-$$name.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "error: $$config ended with '$$verdict' (exit $$status)" >&2; exit 1 ;; \
	    esac; \
	    test "$$status" = 0 || { echo "error: signoff exited with $$status" >&2; exit 1; }; \
	done
	@echo "== simulation time by bench (run folders' file times, planted faults not included)"
	@$(PYTHON) -m muscat.runtime $(foreach config,$(CONFIGS),$(BUILD)/signoff/$(basename $(notdir $(config)))/spec)
	@echo "== pending"; grep -vE '^\s*(#|$$)' signoff/pending

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# xschem writes the top cell as a commented subcircuit, so the markers are
# restored here to let the decks instantiate it by name.
RESTORE := awk '/^\*\*\.subckt /  { sub(/^\*\*/, ""); header = 1; print; next } \
	            header && /^\*\+/ { sub(/^\*/, ""); print; next } \
	            { header = 0 } \
	            /^\*\*\.ends/       { sub(/^\*\*/, "") } \
	            !/^\.end$$/        { print }'

$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	$(XSCHEM) -o $(abspath $(NETDIR)) -N $*.raw.spice $<
	@test -s $(NETDIR)/$*.raw.spice || { echo "error: xschem wrote no netlist for $*" >&2; exit 1; }
	$(RESTORE) $(NETDIR)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no subcircuit $*" >&2; exit 1; }

# A drawn cell is compared with a netlist that leaves out the schematic's
# wire-load estimates (lvs_ignore).
$(NETDIR)/%.lvs.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc $(NETDIR)/%.spice
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	$(XSCHEM) --tcl 'set lvs_ignore 1' -o $(abspath $(NETDIR)) -N $*.lvs.raw.spice $<
	@test -s $(NETDIR)/$*.lvs.raw.spice || { echo "error: xschem wrote no LVS netlist for $*" >&2; exit 1; }
	$(RESTORE) $(NETDIR)/$*.lvs.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no subcircuit $*" >&2; exit 1; }
	@! grep -q '^Cw' $@ || { echo "error: $@ still holds wire loads" >&2; exit 1; }

# The macro is compared with its own netlist less the wire-load estimates
# between blocks (cw_*), beside every block's LVS netlist.
MACRO_LVS := $(addprefix $(NETDIR)/,$(addsuffix .lvs.spice,$(CELLS)))

$(NETDIR)/muscat_analog.lvs.spice: spice/muscat_analog.sp $(MACRO_LVS)
	@mkdir -p $(NETDIR)
	{ echo '* muscat_analog.lvs.spice: written by make from spice/muscat_analog.sp'; \
	  cat $(MACRO_LVS); grep -iv '^cw_' $<; } > $@
	@grep -q '^\.subckt muscat_analog ' $@ || { echo "error: $@ holds no subcircuit muscat_analog" >&2; exit 1; }
	@! grep -qi '^cw' $@ || { echo "error: $@ still holds wire loads: $$(grep -i '^cw' $@ | tr '\n' ' ')" >&2; rm -f $@; exit 1; }

netlist: $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)) $(addsuffix .lvs.spice,$(DRAWN))) \
	$(NETDIR)/muscat_analog.lvs.spice

.PHONY: all build test netlist venv

$(NETDIR)/core.spice: $(wildcard xschem/preamp.sch xschem/latch.sch xschem/cpump.sch xschem/core_*.sch)

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------

LAYDIR  := $(BUILD)/layout
MAGIC   := HOME=$(XHOME) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS  := core_amp core_pump core_caps

# Each block script saves its cell and the generated devices in build/layout,
# where the core script finds them.
$(LAYDIR)/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(LAYDIR) $(XHOME)
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@rm -f $@
	$(MAGIC) $< > $(LAYDIR)/$*.log 2>&1 < /dev/null
	@grep -E '^$*: ' $(LAYDIR)/$*.log || true
	@test -s $@ || { echo "error: magic wrote no $@; see $(LAYDIR)/$*.log" >&2; exit 1; }

$(LAYDIR)/core.gds: $(addprefix $(LAYDIR)/,$(addsuffix .gds,$(BLOCKS)))

# The macro places the blocks as built, so it follows every one of them.
$(LAYDIR)/muscat_analog.gds: $(addprefix $(LAYDIR)/,$(addsuffix .gds,$(DRAWN)))

layout: $(addprefix $(LAYDIR)/,$(addsuffix .gds,$(DRAWN))) $(LAYDIR)/muscat_analog.gds

# The committed pictures of the layout, made from the built GDS
doc/core_layout.png: $(LAYDIR)/core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ --width 900

doc/macro_layout.png: $(LAYDIR)/muscat_analog.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ --width 900

.PHONY: layout

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

# The acquisition and threshold-error plots come from the latest
# 'signoff run signoff/muscat.toml', the bit-error ratio from 'make swing_model'.
plots:
	$(PYTHON) -m muscat.plots $(BUILD)/signoff/muscat doc \
	    --ber $(BUILD)/swing_model/spec/model/tt_ibg_1u/ber_code0.dat

.PHONY: plots

# ------------------------------------------------------------------------------
# Logic and its flow
# ------------------------------------------------------------------------------

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

rtl: $(BUILD)/rtl/sequencer.vvp

# The stock flow places and routes the sequencer, and its routed netlist on
# the kit's standard-cell SPICE is the sequencer of the supply bench.
FLOWDIR := $(BUILD)/flow
FLOWOUT := $(FLOWDIR)/results/sky130hd/sequencer/base

$(FLOWOUT)/6_final.v $(FLOWOUT)/6_final.def &: rtl/sequencer.sv $(wildcard flow/*)
	flow/run.sh $(FLOWDIR)

$(FLOWDIR)/sequencer.spice: $(FLOWOUT)/6_final.v $(FLOWOUT)/6_final.def rtl/sequencer.sv muscat/gates.py
	$(PYTHON) -m muscat.gates $(FLOWOUT)/6_final.v $@ --def $(FLOWOUT)/6_final.def

gates: $(FLOWDIR)/sequencer.spice

.PHONY: rtl gates

# ------------------------------------------------------------------------------
# Recorded sweeps (too long for continuous integration)
# ------------------------------------------------------------------------------

# Each target keeps what signoff sim printed, failures included. The fourth
# argument names the configuration, signoff/muscat.toml by default, and
# JOBS=N limits the runs at a time (all cores by default).
define record
	@mkdir -p results
	{ echo "# $(1).txt: written by 'make $(1)' from signoff sim, not by hand"; \
	  for bench in $(2); do \
	      signoff sim $(or $(4),signoff/muscat.toml) $$bench $(3) $(if $(JOBS),-j $(JOBS)) --out $(BUILD)/$(1) 2>&1; \
	      echo "# $$bench: exit status $$?"; \
	  done; } > results/$(1).txt
	cat results/$(1).txt
endef

# The sign-off runs of the drawn blocks alone and of the macro, each with its
# row table. The macro's configuration stands outside signoff/ while its
# packet runs do not fit the CI budget beside the chain's.
BLOCKCONFIGS := $(filter-out signoff/muscat.toml signoff/core.toml,$(CONFIGS)) benches/macro.toml

drawn: netlist layout
	@mkdir -p results
	{ echo "# drawn.txt: written by 'make drawn' from signoff run, not by hand"; \
	  for config in $(BLOCKCONFIGS); do \
	      name=$$(basename $$config .toml); \
	      signoff run -j 2 $$config 2>&1; echo "# $$config: exit status $$?"; \
	      cat $(BUILD)/signoff/$$name/spec/table.md 2>&1; \
	  done; } > results/drawn.txt
	cat results/drawn.txt

# Supply ramps of 0.2 and 10 us from 0 V with EN high, through READY and the
# threshold error, at the three corners, and the 100 us ramp on its own,
# because each of its runs simulates ten times as long as a 10 us ramp.
ramps: build
	$(call record,ramps,ramp,--at tramp=0.2u$(comma)10u)

ramps_100u: build
	$(call record,ramps_100u,ramp,--at tramp=100u)

# EN pulses of 30 ns in COARSE and in READY, each followed by a whole
# acquisition, then the threshold error, at the three corners.
pulses: build
	$(call record,pulses,pulses)

# A 50 mV supply step after READY, either way, against none: the threshold
# moves by the difference of thr_err_mv, at the three corners.
supply_step: build
	$(call record,supply_step,supply_step,--at dvdd=0$(comma)50m$(comma)-50m)

# The four SWING codes on the chain at tt, each with its own modulation, and
# on the model at the three corners (thr_err_code0_mv to thr_err_code3_mv and
# ready_model_us of the model bench).
swing: swing_chain swing_model

swing_chain: build
	$(call record,swing,acquire,--corner tt --samples 0 --at code=0$(comma)1$(comma)2$(comma)3)

swing_model: build
	$(call record,swing_model,model,--at ibg=1u$(comma)8u)

# The preamplifier's block bench at the three corners, on the schematic,
# because it probes nets inside the core. The pump's bench runs on the
# extraction in every sign-off run.
blocks: build
	$(call record,blocks,preamp,--schematic)

# The shortest bench of each block, and the chain's acquisition, at the
# crossings of process, supply, temperature and passives that the
# specification's ranges allow (benches/crossed.toml).
CROSSED := ss_cold_hv,ff_hot_lv,ss_hot_lv,ff_cold_lv,ss_cold_rc_low,ff_hot_rc_high

crossed: build
	$(call record,crossed,startup tia_loop core_acquire acquire,--corner $(CROSSED) --samples 0,benches/crossed.toml)

# Acquisition in mismatch away from tt: ten fixed-seed samples at ss_cold and
# ff_hot on both backgrounds, beside the nominal runs at those corners.
mismatch_corners: build
	$(call record,mismatch_corners,acquire,--corner ss_cold$(comma)ff_hot --samples 10)

# The cold start in mismatch: ten fixed-seed samples at ss_cold and ff_hot on
# 1 uA of background, beside the nominal runs (benches/coldstart_mismatch.toml).
coldstart_mismatch: build
	$(call record,coldstart_mismatch,coldstart,--corner ss_cold$(comma)ff_hot --samples 10 --at ibg=1u,benches/coldstart_mismatch.toml)

comma := ,

.PHONY: ramps ramps_100u blocks crossed pulses supply_step swing swing_chain swing_model mismatch_corners coldstart_mismatch drawn
