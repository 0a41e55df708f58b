# ---------------------------------------------------------------------------
# Makefile : leodll benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG ?= signoff/leodll.toml
BENCH  ?= loop
CORNER ?= tt

.PHONY: sim lock test unit signoff ideal

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# typical-corner lock of the whole transistor loop, with its plot
lock:
	signoff sim $(CONFIG) loop --corner tt --at fref=1e9
	python3 doc/plots/lock_plot.py $(firstword $(wildcard build/signoff/leodll.sim.loop/spec/loop/tt*/loop.data)) \
	  doc/plots/lock_tt.png --period 1e-9 --title "loop bench, tt, 1 GHz (make lock)"

# behavioural loop
ideal:
	mkdir -p build/ideal && cd build/ideal && ngspice -b ../../benches/loop_ideal.sp

unit:
	python3 -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff
