SIGNOFF ?= signoff
CONFIG ?= signoff/madix.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: gain test signoff check pending corners split crossings clean

# main job: channel-2 conversion gain at the typical corner
gain:
	$(SIGNOFF) sim $(CONFIG) gain --corner $(CORNER) -j 1 --out build/sim/gain

test:
	$(PYTHON) -m pytest -q tests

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

check: test signoff

# one bench at every locked corner, each in its own run folder
corners:
	@test -n "$(BENCH)" || { echo "usage: make corners BENCH=name"; exit 2; }
	@pids=""; for corner in tt ss_cold ss_hot ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $$corner -j 1 --out build/sim/$(BENCH)_$$corner & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# start-up split against one run at the 5 ps step throughout, at tt
split:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt -j 1 --out build/sim/startup_split
	$(SIGNOFF) sim $(CONFIG) startup_fine --corner tt -j 1 --out build/sim/startup_fine

# shortest benches at the crossings that the locked corners leave out; results in build/crossings/summary.txt
CROSSINGS = ss_low_passives_hot ss_low_passives_cold ff_high_passives_cold ff_high_passives_hot
crossings:
	@mkdir -p build/crossings
	@pids=""; for corner in $(CROSSINGS); do for bench in gain match testmode; do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$${bench}_$$corner \
	    > build/crossings/$${bench}_$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/crossings/*.txt | grep -E "^row " | tee build/crossings/summary.txt; \
	[ $$status = 0 ] || echo "a crossing run missed a row or did not run; see build/crossings/*.txt"; exit $$status

clean:
	rm -rf build
