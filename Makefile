# ---------------------------------------------------------------------------
# Makefile : leodll benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG ?= signoff/leodll.toml
BENCH  ?= loop
CORNER ?= tt

.PHONY: sim lock test unit signoff ideal crossings tuning model-lock comb ripple step comb-seed

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# typical-corner settling run of the loop bench (behavioural line, the rest transistors), with its plot
lock:
	signoff sim $(CONFIG) loop --corner tt --at fref=1e9 --out build/lock
	python3 doc/plots/lock_plot.py $$(ls build/lock/spec/loop/tt*/settle.data | head -n 1) \
	  doc/plots/lock_tt.png --period 1e-9 --title "loop bench settling run, tt, 1 GHz (make lock)"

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

# short block benches at the crossed corners, recorded in doc/crossings.md
crossings:
	bash benches/crossings.sh

# tuning curves of every band at the three corners
tuning:
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) line --corner $$corner -j 2 --out build/tuning/$$corner || exit 1; \
	  python3 doc/plots/tuning_plot.py build/tuning/$$corner doc/plots/tuning_$$corner.png \
	    --title "line bench, $$corner corner, schematic (make tuning)" || exit 1; \
	done

# the model's lock from reset at 750 MHz, fitted at tt, with its plot (a
# missed row of the model bench does not stop it, a missing fit does)
model-lock:
	-signoff sim $(CONFIG) model --corner tt -j 2 --out build/model_tt
	test -s build/model_tt/spec/model/tt/plusargs.txt
	iverilog -g2012 -o build/model_tt/tb_model.vvp model/*.sv rtl/*.sv tb/tb_model.sv
	vvp -n build/model_tt/tb_model.vvp $$(cat build/model_tt/spec/model/tt/plusargs.txt) +ref_mhz=750 +trace=1 \
	  > build/model_tt/trace.log
	python3 doc/plots/model_lock_plot.py build/model_tt/trace.log doc/plots/model_lock_tt.png \
	  --title "model fitted at tt, lock from reset at 750 MHz (make model-lock)"

# one long bench of CI on its own: every corner, condition and sample
comb ripple step:
	signoff sim $(CONFIG) $@ -j 8 --out build/sweeps/$@

# the comb bench's worst condition with another draw of mismatch samples
SEED ?= 2
comb-seed:
	signoff sim $(CONFIG) comb --corner slow --at fref=1e9 --at offset=-8e-12 --seed $(SEED) -j 8 \
	  --out build/sweeps/comb_seed$(SEED)
