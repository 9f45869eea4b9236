SIGNOFF ?= signoff
CONFIG ?= signoff/madix.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: gain test model layout extract signoff check pending corners split crossings clean

# main job: channel-2 conversion gain at the typical corner
gain: model extract
	$(SIGNOFF) sim $(CONFIG) gain --corner $(CORNER) -j 1 --out build/sim/gain

test:
	$(PYTHON) -m pytest -q tests

# verilog-a model, compiled for every ngspice run of the configuration
model: build/model/madix.osdi

build/model/madix.osdi: model/madix.va
	@mkdir -p build/model
	openvaf $< -o $@

# every configuration, whole; the open items are printed whatever the verdict
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

check: model extract test signoff

# one bench at every locked corner, each in its own run folder
corners: model
	@test -n "$(BENCH)" || { echo "usage: make corners BENCH=name"; exit 2; }
	@pids=""; for corner in tt ss_cold ss_hot ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $$corner -j 1 --out build/sim/$(BENCH)_$$corner & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# start-up split against one run at the 5 ps step throughout, at tt
split: model
	$(SIGNOFF) sim $(CONFIG) startup --corner tt -j 1 --out build/sim/startup_split
	$(SIGNOFF) sim $(CONFIG) startup_fine --corner tt -j 1 --out build/sim/startup_fine

# every block's shortest bench at the crossings that the locked corners leave out, at most JOBS runs at once;
# results in build/crossings/summary.txt
CROSSINGS = ss_low_passives_hot ss_low_passives_cold ff_high_passives_cold ff_high_passives_hot
CROSSING_BENCHES = gain match testmode lo_block bias_block startup stability
crossings: model
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c '$(SIGNOFF) sim crossings/crossings.toml $$0 --corner $$1 -j 1 --out build/crossings/$${0}_$$1 \
	    > build/crossings/$${0}_$$1.txt 2>&1' || status=1; \
	cat build/crossings/*.txt | grep -E "^(row |[a-z_]+ [a-z_]+: )" | tee build/crossings/summary.txt; \
	[ $$status = 0 ] || echo "a crossing run missed a row or did not run; see build/crossings/*.txt"; exit $$status

# long sweeps outside CI, each written up in its folder's summary.txt with a plot in doc/plots. The summary
# is written even when a point misses its row, and the exit status is then 1 (2 for a missing point).
LO_DBM = -3,-2,-1,0,1,2,3
LO_CORNERS = tt,ss_hot
SAMPLES ?= 64

.PHONY: lo_power mismatch

lo_power: model extract
	@alo=$$($(PYTHON) doc/sweeps.py alo --dbm=$(LO_DBM)) || exit 2; status=0; \
	$(SIGNOFF) sim $(CONFIG) gain --corner $(LO_CORNERS) --at alo=$$alo -j $(JOBS) --out build/lo_power || status=$$?; \
	$(PYTHON) doc/sweeps.py --config $(CONFIG) --sim-status $$status --plot doc/plots/gain_lo_power.png \
	  lo_power build/lo_power --corners $(LO_CORNERS) --dbm=$(LO_DBM)

mismatch: model extract
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) isolation ripple testmode --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mismatch || status=$$?; \
	$(PYTHON) doc/sweeps.py --config $(CONFIG) --sim-status $$status --plot doc/plots/mismatch.png mismatch build/mismatch --samples $(SAMPLES)

# drawn blocks: gds from the layout scripts, then Magic's extraction with each transistor's fingers merged
DRAWN = mixer_core mixer_core_iq lo_pair lo_buffer if_buffer if_buffer_iq bias test_mux test_mux_iq pulldowns
LAYOUTS = core lo_buffer if_buffer bias test_mux
layout:
	@for script in $(LAYOUTS); do $(PYTHON) layout/$$script.py || exit 1; done

extract: layout
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	@for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

clean:
	rm -rf build

# test controller: the testbench, then the stock OpenROAD flow, which rewrites cells/test_ctrl.spice
.PHONY: logic logic-tb logic-flow
logic: logic-tb logic-flow

logic-tb:
	$(PYTHON) tb/run.py build/logic/tb

logic-flow:
	$(PYTHON) flow/run.py build/logic/flow --write
