# kokloop — make targets. The test command of the README is `make check`.
#
#   make test    the tests of the benches' measurement code (pytest)
#   make check   the tests, then signoff run, whole, on each configuration in signoff/ (CI)
#   make lock    the whole transistor loop at typical, until settled: its figures and plot
#   make lock-corners  the same at the slow and fast corners (hours)
#   make plots   doc/plots/*.png (a tt 25 C vco run, and the last make lock)
#   make sweeps  the oscillator bench at every corner and both temperature ends
#   make blocks  every block's design bench (benches/blocks.toml) at tt, ss and ff
#
# Figures come from signoff's runs under build/signoff/; nothing here judges
# them: only signoff's last line, SIGNOFF PASS, is a sign-off.

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff
# signoff runs at most four benches at once: eight ngspice runs on this
# machine's eight cores take up to twice as long each, and the CI budget is
# counted in core-minutes.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all build test check lock lock-corners plots sweeps blocks clean

all: build

# Nothing is compiled yet: the circuits are SPICE sources. The build step
# checks that every configuration reads and that the lock copy is current.
build:
	@for c in $(CONFIGS); do signoff validate $$c || exit 1; done
	signoff lock

test:
	$(PYTHON) -m pytest tests -v

check: build test
	@mkdir -p build; cores=$$(nproc); echo "check: $$cores cores, $(JOBS) runs at once, $$(date -u +%FT%TZ)"; \
	rc=0; : > build/verdicts.txt; for c in $(CONFIGS); do \
	  t0=$$(date +%s); signoff run -j $(JOBS) $$c 2>&1 | tee build/signoff-run.log; r=$${PIPESTATUS[0]}; \
	  [ $$r -eq 0 ] || rc=$$r; t1=$$(date +%s); \
	  tail -n 1 build/signoff-run.log >> build/verdicts.txt; \
	  echo "check: $$c took $$((t1 - t0)) s on $$cores cores"; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$c .toml) | tee build/bench-times.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	done; \
	echo "== signoff/pending (figures not met yet, parts not built yet) =="; \
	grep -vE '^\s*(#|$$)' signoff/pending; \
	echo "== verdicts (only SIGNOFF PASS is signed off) =="; \
	cat build/verdicts.txt; \
	exit $$rc

lock:
	signoff sim benches/lock_whole.toml lock --corner tt
	$(PYTHON) doc/plots/lock.py build/signoff/lock-whole.sim.lock/spec/lock/tt

lock-corners:
	for c in ss ff; do signoff sim benches/lock_whole.toml lock --corner $$c || exit 1; done

# One call for all six points, since each call empties the bench's folder.
sweeps:
	signoff sim signoff/kokloop.toml vco --corner tt,ss,ff --at temp=-40,125 -j $(JOBS)

BLOCK_BENCHES := $(shell sed -n 's/^name = "\(.*_tb\)"$$/\1/p' benches/blocks.toml)

# One call a bench takes all three corners, since each call empties the
# bench's folder under build/signoff/ and would drop the corner before it.
blocks:
	@for b in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$b --corner tt,ss,ff || exit 1; \
	done

# tuning.png: every band at tt, 25 C (its own vco run); lock.png: the last `make lock`
plots:
	signoff sim signoff/kokloop.toml vco --corner tt --at temp=25
	$(PYTHON) doc/plots/tuning.py build/signoff/kokloop.sim.vco/spec/vco/tt_temp_25.0
	$(PYTHON) doc/plots/lock.py build/signoff/lock-whole.sim.lock/spec/lock/tt

clean:
	rm -rf build
