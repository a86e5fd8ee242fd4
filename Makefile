# ============================================================================
# Makefile    irolux pixel simulations and sign-off
# ============================================================================

SIGNOFF   ?= signoff
NGSPICE   ?= ngspice
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_MODEL := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice
CELLS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCH     ?= events
CORNER    ?= tt

.PHONY: all tools layout main bench unit test pending crossed model-records plots vdd-drop selftest-samples cosim clean

comma := ,
space := $(empty) $(empty)

all: tools layout cosim

# ---------------------------------------------------------------- tools and kit
tools:
	@command -v $(SIGNOFF) >/dev/null || { echo "error: '$(SIGNOFF)' not found; it is the project's sign-off tool"; exit 1; }
	@command -v $(NGSPICE) >/dev/null || { echo "error: '$(NGSPICE)' not found"; exit 1; }
	@command -v $(PYTHON)  >/dev/null || { echo "error: '$(PYTHON)' not found"; exit 1; }
	@for tool in iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "error: '$$tool' not found"; exit 1; }; \
	done
	@test -f $(FLOW_HOME)/Makefile || { echo "error: the OpenROAD flow not found in FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	@test -f $(KIT_MODEL) || { echo "error: sky130A models not found at $(KIT_MODEL); set PDK_ROOT"; exit 1; }
	@test -f $(CELLS_LIB) || { echo "error: sky130_fd_sc_hd netlists not found at $(CELLS_LIB); set PDK_ROOT"; exit 1; }

# ---------------------------------------------------------------- layout
# one GDS a drawn cell, which the sign-off extracts, and a picture of the core
layout:
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || { echo "error: $(PYTHON) has no klayout module (pip install klayout, or set PYTHON)"; exit 1; }
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/irolux_core.py build/gds --png doc/irolux_core.png

# ---------------------------------------------------------------- self-test co-simulation
# the sequencer compiled for d_cosim, which benches/selftest.sp loads
COSIM := build/irolux_selftest_cosim.vvp

cosim: $(COSIM)

$(COSIM): tb/irolux_selftest_cosim.sv rtl/irolux_selftest.sv
	@command -v iverilog >/dev/null || { echo "error: 'iverilog' not found"; exit 1; }
	@mkdir -p build
	iverilog -g2012 -s irolux_selftest_cosim -o $@ tb/irolux_selftest_cosim.sv rtl/irolux_selftest.sv

# ---------------------------------------------------------------- design work
# the whole pixel on the reference sequence at typical
main: tools layout cosim
	$(SIGNOFF) sim signoff/irolux.toml events --corner tt --samples 0

# one bench at one corner, without mismatch samples
bench: tools layout cosim
	$(SIGNOFF) sim signoff/irolux.toml $(BENCH) --corner $(CORNER) --samples 0

# ---------------------------------------------------------------- crossed corners
# Outside CI: each block's shortest testbench, the thresholds and the
# reference sequence at every crossing, tabled with failures in
# doc/crossed_corners.rst.
CROSSED         := ff_hot_low ss_cold_high sf_cold sf_hot fs_cold fs_hot ss_cold_rc_low ff_hot_rc_high
CROSSED_BENCHES := pr_loop preamp_range servo_loop buffer_ac buffer_loop ca_loop \
                   handshake_check dac_check ramp events
crossed: tools layout
	@mkdir -p build/crossed
	@for corner in $(CROSSED); do \
	  echo "crossed corner $$corner"; \
	  $(SIGNOFF) sim crossed/irolux_crossed.toml $(CROSSED_BENCHES) --corner $$corner \
	    --samples 0 --out build/crossed/$$corner > build/crossed/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) crossed/report.py build/crossed crossed/irolux_crossed.toml doc/crossed_corners.rst $(CROSSED)

# ---------------------------------------------------------------- model records
# Outside CI: the model bench at every corner, then the records too long for
# the transistors (threshold against light, events against step size, leak
# events), written to doc/model_records.rst with failures listed.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model-records: tools layout
	rm -rf build/model
	$(SIGNOFF) sim signoff/irolux.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	  -j 5 --samples 0 --out build/model
	$(PYTHON) model/records.py build/model/spec/model doc/model_records.rst doc/model_threshold.png \
	  $(MODEL_CORNERS)

# ---------------------------------------------------------------- datasheet plots
# Outside CI: thresholds at three photocurrents and five corners, the buffer
# cut-off over I_sf, and 20 mismatch samples, plotted with the model's curves
# into doc/ (run model-records first).
PLOT_CORNERS := $(subst $(space),$(comma),$(MODEL_CORNERS))
plots: tools layout
	rm -rf build/plots
	$(SIGNOFF) sim signoff/irolux.toml ramp --corner $(PLOT_CORNERS) --at iph=10p,100p,1u \
	  --samples 0 -j 8 --out build/plots/ramp
	@# the cut-off rows hold at 2 pA and 300 pA only, so a sweep misses them;
	@# plots.py fails on any run that printed no figure
	-$(SIGNOFF) sim signoff/irolux.toml buffer_ac --corner $(PLOT_CORNERS) \
	  --at isf=2p,5p,10p,20p,50p,100p,300p --samples 0 -j 8 --out build/plots/buffer
	$(SIGNOFF) sim signoff/irolux.toml ramp --corner tt --at iph=100p --samples 20 -j 8 \
	  --out build/plots/mismatch
	$(PYTHON) doc/plots.py build/plots build/model/spec/model doc

# ---------------------------------------------------------------- vdd drop
# Outside CI: the threshold shift of a pixel whose vdd sits below the bias
# generator's, and the change of that drop that fires an event, at the five
# corners, for the datasheet's array rules.
vdd-drop: tools layout
	rm -rf build/vdd_drop
	$(SIGNOFF) sim signoff/irolux.toml vdd_drop --corner $(PLOT_CORNERS) --samples 0 -j 5 \
	  --out build/vdd_drop

# ---------------------------------------------------------------- self-test on mismatch samples
# Outside CI: the sequencer through d_cosim on six mismatch samples at tt,
# ss_cold, ss_hot and ff_hot, each against single code steps, for the
# datasheet's self-test section. About 12 CPU minutes a run.
SAMPLE_CORNERS := tt,ss_cold,ss_hot,ff_hot
selftest-samples: tools layout cosim
	rm -rf build/selftest_samples
	$(SIGNOFF) sim signoff/irolux.toml selftest --corner $(SAMPLE_CORNERS) --samples 6 -j 8 \
	  --out build/selftest_samples

# ---------------------------------------------------------------- tests
unit: tools
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: layout cosim unit pending
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
