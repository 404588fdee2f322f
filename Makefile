# plaq lane
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
PACKAGES := numpy scipy matplotlib pytest pillow
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
LANE_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := ser_plane clk_buf tx_leg pad_esd rx_term vref_dac slicer_decisions slicer_trim slicer_overdrive dqs_rx zq oe_split vref_tie
SIM := signoff sim signoff/lane.toml
BLOCK_SIM := signoff sim signoff/dev/blocks.toml
CROSS_SIM := signoff sim signoff/dev/crossed.toml
CROSSED := slow_cold fast_hot_low slow_bcs fast_wcs
CROSS_BENCHES := $(BLOCKS) strobe_delay
SWEPT := sf fs $(CROSSED)
LOCKED := typical slow fast
SLICER_PROBES := slicer_decisions slicer_trim slicer_overdrive
ZQ_PROBES := zq
# The lane leads so that its long run starts first under make -j.
SWEEP_RUNS := lane.slow_cold $(foreach bench,model calibration,$(addprefix $(bench).,$(SWEPT))) \
              $(foreach bench,$(SLICER_PROBES) $(ZQ_PROBES),$(addprefix $(bench).,$(LOCKED) $(SWEPT)))
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LEG_GDS := build/gds/tx_leg.gds
LEG_EXTRACTED := build/extracted/tx_leg.merged.spice

.PHONY: test venv unit layout layout-plot extracted signoff lane strobe-delay flow channel eye trace margin replot blocks $(BLOCKS) cross sweep \
        clean

# Unit tests beside every signoff configuration
# The unit tests hold one core for about 3 minutes, which signoff's first benches can spare, so they no
# longer delay its start.
test: venv layout extracted
	@$(MAKE) --no-print-directory -j2 unit signoff

# Python environment of the benches and tests
# Debian's python3 refuses pip outside a virtual environment (PEP 668), and its venv module is a separate package.
venv: $(VENV)/installed

$(VENV)/installed:
	@$(BASE_PYTHON) -c "import ensurepip, venv" 2>/dev/null || { \
	  echo "installing python3-venv"; apt-get update -q && apt-get install -y -q python3-venv; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

unit: venv
	$(PYTHON) -m pytest -q tests

# Leg layout, remade whenever its script changes, and its picture
layout: $(LEG_GDS)

$(LEG_GDS): layout/tx_leg.py
	$(KLAYOUT) -r layout/tx_leg.py

layout-plot:
	$(KLAYOUT) -rd picture=doc/plots/tx_leg_layout.png -r layout/tx_leg.py

# Extracted leg for the lane, with Magic's 442 single fingers merged into the schematic's 68 devices
# Every lane deck holds four legs, and the single fingers made the lane's transient 70% longer.
extracted: $(LEG_EXTRACTED)

$(LEG_EXTRACTED): $(LEG_GDS) cells/tx_leg.sp layout/merge_fingers.py
	signoff extract signoff/leg.toml tx_leg
	$(BASE_PYTHON) layout/merge_fingers.py build/extracted/tx_leg.spice $@

signoff: venv layout extracted
	@echo "pending items (signoff/pending):"; cat signoff/pending; echo
	@status=0; for config in $(LANE_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Lane at one corner, with each row's verdict
lane: venv extracted
	$(SIM) lane --corner $(CORNER)

strobe-delay: venv
	$(SIM) strobe_delay --corner $(CORNER)

# Logic through the OpenROAD flow, timed at the slow and fast Liberty corners
flow: venv
	$(SIM) flow --out build/flow-sim

# Channel decks and their plot
channel: venv
	$(PYTHON) channel/fit.py --plot doc/plots/channel_loss.png

# Typical eye at the slicer inputs
eye: venv extracted
	PLAQ_EYE_PLOT=$(CURDIR)/doc/plots/eye_typical.png $(SIM) lane --corner typical

# Training trace on the model and the lane's margin scan, at the slow corner
trace: venv extracted
	PLAQ_TRACE_PLOT=$(CURDIR)/doc/plots/training_slow.png $(SIM) model --corner slow

margin: venv extracted
	PLAQ_MARGIN_PLOT=$(CURDIR)/doc/plots/margin_slow.png $(SIM) lane --corner slow

# Eye and margin scan drawn again from existing lane run folders, without simulating
# SPEC holds one folder a bench and corner, as signoff run leaves them; RUN_NAME names the run in the titles.
SPEC ?= build/signoff/lane/spec
RUN_NAME ?=
replot: venv
	$(PYTHON) -m benches.lane replot $(SPEC)/lane/typical --eye doc/plots/eye_typical.png --run "$(RUN_NAME)"
	$(PYTHON) -m benches.lane replot $(SPEC)/lane/slow --margin doc/plots/margin_slow.png --run "$(RUN_NAME)"
	$(PYTHON) -m benches.plots trace $(SPEC)/model/slow doc/plots/training_slow.png --run "$(RUN_NAME)"

# Block benches at one corner
blocks: $(BLOCKS)

$(BLOCKS): venv extracted
	$(BLOCK_SIM) $@ --corner $(CORNER)

# Block benches at the crossed corners, every result kept under build/cross, failures too
# Benches run side by side with make -j, each bench takes its corners in turn, and each corner keeps its
# own run folder (build/cross/run.BENCH.CORNER) with the bench's whole log.
cross: $(addprefix cross-,$(CROSS_BENCHES))
	@cat $(foreach bench,$(CROSS_BENCHES),build/cross/$(bench).txt) > build/cross/results.txt
	@echo "crossed-corner results in build/cross/results.txt"

cross-%: venv extracted
	@mkdir -p build/cross; : > build/cross/$*.txt
	@for corner in $(CROSSED); do \
	  echo "== $* $$corner" >> build/cross/$*.txt; \
	  $(CROSS_SIM) $* --corner $$corner --out build/cross/run.$*.$$corner > build/cross/$*.$$corner.log 2>&1; \
	  echo "exit $$?" >> build/cross/$*.$$corner.log; \
	  tail -n 25 build/cross/$*.$$corner.log >> build/cross/$*.txt; \
	done

# Model and calibration at the skewed and crossed corners, the slicer and ZQ comparator probes at every
# corner, and the transistor lane at slow and cold
# Each bench and corner is its own job under make -j, in its own run folder (build/sweep/run.BENCH.CORNER)
# with its whole log. signoff's summary holds only the "name = value" figures, so the results also take
# the bench's own log without its ngspice lines. A failed run keeps its exit code and the tail of its log,
# ngspice lines included.
# The lane runs at slow and cold alone, the slowest corner, where the first-cut slicer missed decisions
# at the low and high common modes.
sweep: $(addprefix sweep-,$(SWEEP_RUNS))
	@cat $(foreach run,$(SWEEP_RUNS),build/sweep/$(run).txt) > build/sweep/results.txt
	@echo "sweep results in build/sweep/results.txt"

sweep-%: venv extracted
	@mkdir -p build/sweep
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	  log=build/sweep/$*.log; result=build/sweep/$*.txt; \
	  bench_log=build/sweep/run.$*/spec/$$bench/$$corner/command.log; \
	  echo "sweep $$bench at $$corner"; \
	  case " $(LOCKED) " in *" $$corner "*) sim="$(BLOCK_SIM)";; *) sim="$(CROSS_SIM)";; esac; \
	  $$sim $$bench --corner $$corner --out build/sweep/run.$* > $$log 2>&1; status=$$?; \
	  echo "exit $$status" >> $$log; \
	  { echo "== $$bench $$corner"; grep -v '^ngspice ' $$log; \
	    if [ -f $$bench_log ]; then echo "-- bench log, without its ngspice lines"; grep -v '^ngspice ' $$bench_log; \
	    else echo "-- no bench log at $$bench_log"; fi; \
	    if [ $$status -ne 0 ]; then echo "-- failed, exit $$status, last 25 lines of the bench log"; \
	      tail -n 25 $$bench_log 2>&1; fi; \
	  } > $$result; \
	  echo "sweep $$bench at $$corner: exit $$status"

clean:
	rm -rf build
