# Prindel

SHELL := bash
SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/prindel.toml
DRAWN := signoff/int1.toml

.PHONY: all sim test unit layout signoff pending diagram clean crossings sweep model-check plots porting noise-check offset-mc chop-step chop-sqnr

all: test

# modulator at typical: density and SNDR
sim: layout
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner tt
	$(SIGNOFF) sim $(CONFIG) mod_sine --corner tt

# open items, unit tests and the drawn configurations beside the sign-off of signoff/prindel.toml
# The unit tests and signoff/int1.toml run in the background on one core each while
# signoff/prindel.toml runs. Their logs are printed after the runs, a failure of either
# fails the target, and the last line repeats the verdict of signoff/prindel.toml.
test: layout
	@mkdir -p build; rm -f build/unit.log build/drawn.log build/prindel.log
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@$(PYTHON) -m pytest -q -p no:cacheprovider tests > build/unit.log 2>&1 & unit=$$!; \
	$(SIGNOFF) run $(DRAWN) -j 1 > build/drawn.log 2>&1 & drawn=$$!; \
	status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) | tee build/prindel.log; [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	wait $$drawn || { echo "signoff run $(DRAWN) failed"; status=1; }; \
	echo "Drawn configuration (build/drawn.log):"; cat build/drawn.log; \
	wait $$unit || { echo "unit tests failed"; status=1; }; \
	echo "Unit tests (build/unit.log):"; cat build/unit.log; \
	tail -n 1 build/prindel.log; \
	exit $$status

# drawn cells into build/gds
layout:
	$(KLAYOUT_PYTHON) layout/prindel_layout.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run $(DRAWN) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# single runs outside CI at the crossing corners, one log a run in build/crossings
crossings:
	@mkdir -p build/crossings; failed=""; \
	run() { name=$$1; shift; echo "crossings: $$name"; start=$$(date +%s); \
	  $(SIGNOFF) sim "$$@" --schematic -j 1 --out build/crossings/$$name > build/crossings/$$name.log 2>&1 || failed="$$failed $$name"; \
	  echo "took $$(( $$(date +%s) - start )) s" >> build/crossings/$$name.log; grep -v "^Not a sign-off" build/crossings/$$name.log; }; \
	for bench in amp_dc loop_pm startup settle sample leak cm comp phases mod_dc; do \
	  run $$bench.ff_hot_1v62 $(CONFIG) $$bench --corner ff_hot --at vdd=1.62; \
	  run $$bench.ss_cold_1v98 $(CONFIG) $$bench --corner ss_cold --at vdd=1.98; \
	  run $$bench.ss_cold_rc_low crossings/prindel_crossings.toml $$bench --corner ss_cold_rc_low; \
	  run $$bench.ff_hot_rc_high crossings/prindel_crossings.toml $$bench --corner ff_hot_rc_high; \
	done; \
	for corner in ss_cold tt ff_hot; do run tg_ron.$$corner crossings/prindel_crossings.toml tg_ron --corner $$corner; done; \
	for corner in ss_cold ff_hot; do run offset.$$corner.30 $(CONFIG) offset --samples 30 --corner $$corner; done; \
	if [ -n "$$failed" ]; then echo "crossings: missed or failed:$$failed"; exit 1; fi

# first-integrator offset over 100 mismatch samples at tt, extracted, outside CI
# With --seed the samples are a draw of their own (ngspice seeds 10001 to 10100 for
# OFFSET_SEED = 1), apart from the offset row's 30 samples.
OFFSET_SEED ?= 1
offset-mc: layout
	@mkdir -p build/offset-mc
	$(SIGNOFF) sim $(CONFIG) offset --samples 100 --corner tt --seed $(OFFSET_SEED) -j $(JOBS) \
	  --out build/offset-mc/run | tee build/offset-mc/offset.log; exit $${PIPESTATUS[0]}

# porting variants on a copy, schematic, logs in build/porting
# Each variant undoes one change from the published design, and the bench that forced
# the change runs on it beside the unchanged design. A variant may miss its row; only a
# run that prints no figure fails the target.
porting:
	@mkdir -p build/porting; failed=""; \
	run() { name=$$1; patch=$$2; bench=$$3; corners=$$4; copy=build/porting/$$name; \
	  echo "porting: $$name"; rm -rf $$copy; mkdir -p $$copy; \
	  git ls-files | tar -cf - -T - | tar -xf - -C $$copy; \
	  if [ -n "$$patch" ]; then patch -s -d $$copy -p1 < porting/$$patch.patch || { failed="$$failed $$name"; return; }; fi; \
	  (cd $$copy && $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corners --schematic -j 1 --out build/run) \
	    > build/porting/$$name.log 2>&1; \
	  for corner in $${corners//,/ }; do \
	    grep -q "^$$bench $$corner: " build/porting/$$name.log || failed="$$failed $$name.$$corner"; done; \
	  grep -v "^Not a sign-off" build/porting/$$name.log; }; \
	run cm_published no_ccm_path cm ss_cold,ff_hot; \
	run cm_prindel "" cm ss_cold,ff_hot; \
	run leak_published pseudo_across leak ff_hot; \
	run leak_prindel "" leak ff_hot; \
	if [ -n "$$failed" ]; then echo "porting: failed:$$failed"; exit 1; fi

# stored noise of the first integrator from seeded gate sources, typical and fast-hot
noise-check: layout
	$(SIGNOFF) sim crossings/prindel_crossings.toml noise_check --corner tt,ff_hot -j 2 --out build/noise-check

# model sweeps over input level at every corner, DC input at typical, and overload recovery
# on the model at every corner and on transistors at typical, recorded in doc/model-sweep.md
# The transistor overload deck runs first and alone, so that the model benches' block decks,
# which run at once, do not share its core. A model run fails the target unless its
# own table shows every row measured and every binding row met; a missed stretch row passes.
# The record is written after a failed run too, and names it.
sweep: layout
	@mkdir -p build/sweep; rm -f build/sweep/times.txt; failed=""; \
	echo "sweep: transistor overload record at tt"; start=$$(date +%s); \
	$(SIGNOFF) sim crossings/prindel_crossings.toml overload --corner tt -j 1 --out build/sweep/overload_tt \
	  > build/sweep/overload_tt.log 2>&1 || failed="$$failed overload_tt"; \
	echo "overload_tt $$(( $$(date +%s) - start ))" >> build/sweep/times.txt; \
	echo "sweep: overload_tt took $$(( $$(date +%s) - start )) s"; grep -v "^Not a sign-off" build/sweep/overload_tt.log; \
	for corner in tt ss_cold ff_hot; do echo "sweep: model bench at $$corner"; start=$$(date +%s); \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1 --out build/sweep/model_$$corner \
	    > build/sweep/model_$$corner.log 2>&1; \
	  echo "model_$$corner $$(( $$(date +%s) - start ))" >> build/sweep/times.txt; \
	  echo "sweep: model_$$corner took $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) model/run_status.py build/sweep/model_$$corner || failed="$$failed model_$$corner"; done; \
	$(PYTHON) model/sweep.py --runs build/sweep --times build/sweep/times.txt --failed "$$failed" || failed="$$failed record"; \
	if [ -n "$$failed" ]; then echo "sweep: failed:$$failed"; exit 1; fi

# the model restarted every cycle from the transistors' states on the mod_sine record at
# ss_cold and ff_hot, into doc/model-check.md
# The model benches give the parameters, then both transistor records (about 25 minutes
# each) run side by side. The check runs and writes its record even after a failed step.
model-check: layout
	@mkdir -p build/model-check; rm -f build/model-check/times.txt; failed=""; \
	timed() { name=$$1; shift; start=$$(date +%s); "$$@" > build/model-check/$$name.log 2>&1; status=$$?; \
	  echo "$$name $$(( $$(date +%s) - start ))" >> build/model-check/times.txt; \
	  echo "model-check: $$name took $$(( $$(date +%s) - start )) s"; return $$status; }; \
	for corner in ss_cold ff_hot; do echo "model-check: model bench at $$corner"; \
	  timed model_$$corner $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1 --out build/model-check/model_$$corner; \
	  $(PYTHON) model/run_status.py build/model-check/model_$$corner || failed="$$failed model_$$corner"; done; \
	echo "model-check: transistor records at ss_cold and ff_hot"; \
	timed transistors $(SIGNOFF) sim crossings/prindel_crossings.toml model_check --corner ss_cold,ff_hot -j 2 \
	  --out build/model-check/transistors || failed="$$failed transistors"; \
	grep -v "^Not a sign-off" build/model-check/transistors.log; \
	$(PYTHON) model/model_check.py --runs build/model-check --times build/model-check/times.txt || failed="$$failed check"; \
	if [ -n "$$failed" ]; then echo "model-check: failed:$$failed"; exit 1; fi

# state lost at one chop transition, extracted first amplifier, logs in build/chop
chop-step: layout
	@mkdir -p build/chop; failed=""; \
	for corner in tt ss_cold ff_hot; do echo "chop-step: $$corner"; \
	  $(SIGNOFF) sim crossings/prindel_crossings.toml chop_step --corner $$corner -j 1 --out build/chop/$$corner \
	    > build/chop/$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  grep "^chop_step $$corner: " build/chop/$$corner.log || failed="$$failed $$corner"; done; \
	if [ -n "$$failed" ]; then echo "chop-step: failed:$$failed"; exit 1; fi

# model SQNR against the chop transition's state loss, ideal loop
chop-sqnr:
	$(PYTHON) model/chop_sweep.py

# datasheet plots from the sweeps and the last agree (tt) and settle (ss_cold) runs
plots:
	$(PYTHON) doc/plots.py

# block diagram for the README
diagram: doc/block_diagram.png

doc/block_diagram.png: doc/block_diagram.dot
	dot -Tpng -Gdpi=80 $< -o $@

clean:
	rm -rf build
