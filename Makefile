# Thalm build and checks

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ring frozen starve divider capture pfd_pump pump_range arbiter paths preset hold restart
LONG_BENCHES := refstop enable_kick wake settle
LONG_CORNERS := tt ss ff
JOBS ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SETUP := build/setup.stamp

.PHONY: all setup loop benches long recover crossings check test signoff dev-loop plots model model-plots logic flow relock gds layout datasheet clean

all: check

# Install the Python packages that the scripts import
setup: $(SETUP)
$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Whole loop on transistors at one corner
# signoff sim exits non-zero when a row is missed, so the run counts as done only when
# the loop printed its figures; missed rows are listed in signoff/pending.
loop: $(SETUP) gds
	@mkdir -p build/loop
	-$(SIGNOFF) sim signoff/thalm.toml loop --corner $(CORNER) -j 1 --out build/loop/$(CORNER) | tee build/loop/$(CORNER).log
	@grep -q "^loop $(CORNER): locked=" build/loop/$(CORNER).log || { echo "make loop: the loop run gave no figures" >&2; exit 1; }

# Block benches at one corner
# A missed row does not stop the others; a bench that printed no figures fails the target.
benches: $(SETUP) gds
	@mkdir -p build/benches; failed=""; \
	for bench in $(BENCHES); do \
	  echo "benches: $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim signoff/thalm.toml $$bench --corner $(CORNER) -j $(JOBS) --out build/benches/$$bench/$(CORNER) | tee build/benches/$$bench.$(CORNER).log; \
	  grep -q "^$$bench $(CORNER)" build/benches/$$bench.$(CORNER).log || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "make benches: no figures from$$failed" >&2; exit 1; fi

# Runs too long for the sign-off run, at every corner, recorded in doc/long_runs.rst
# A missed row does not stop the other corners; a run that printed no figures fails the target.
long: $(SETUP) gds
	@mkdir -p build/long; failed=""; \
	for bench in $(LONG_BENCHES); do \
	  for corner in $(LONG_CORNERS); do \
	    echo "long: $$bench at $$corner"; \
	    $(SIGNOFF) sim bench/long.toml $$bench --corner $$corner -j 1 --out build/long/$$bench/$$corner | tee build/long/$$bench.$$corner.log; \
	    grep -q "^$$bench $$corner" build/long/$$bench.$$corner.log || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "make long: no figures from$$failed" >&2; exit 1; fi

# The logic's recoveries on transistors, at tt unless RECOVER_CORNERS says, recorded in doc/long_runs.rst
RECOVER_BENCHES ?= refstop_cosim lockloss_cosim
RECOVER_CORNERS ?= tt
recover: $(SETUP) gds
	@mkdir -p build/long; failed=""; \
	for bench in $(RECOVER_BENCHES); do \
	  for corner in $(RECOVER_CORNERS); do \
	    echo "recover: $$bench at $$corner"; \
	    $(SIGNOFF) sim bench/long.toml $$bench --corner $$corner -j 1 --out build/long/$$bench/$$corner | tee build/long/$$bench.$$corner.log; \
	    grep -q "^$$bench $$corner" build/long/$$bench.$$corner.log || failed="$$failed $$bench/$$corner"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "make recover: no figures from$$failed" >&2; exit 1; fi

# Passives against transistors, which the corners and the at key can't set, recorded in doc/crossings.rst
# Each bench runs nominal at ss with low passives (1.71 V, 125 C) and at ff with high passives (1.89 V, -40 C).
CROSSING_BENCHES := ring:none divider:none capture:none paths:skew arbiter:walltime,arbiter
crossings: $(SETUP) layout
	@mkdir -p build/crossings; failed=""; \
	for entry in $(CROSSING_BENCHES); do \
	  bench=$${entry%%:*}; post=$${entry##*:}; \
	  for corner in "ss low 1.71 125" "ff high 1.89 -40"; do \
	    set -- $$corner; out=build/crossings/$$bench.$$1; \
	    option=""; [ $$post = none ] || option="--post $$post"; \
	    $(PYTHON) bench/crossings.py $$bench --process $$1 --res $$2 --cap $$2 --vdd $$3 --temp $$4 --out $$out $$option \
	      > $$out.log 2>&1 || failed="$$failed $$bench/$$1"; \
	    cat $$out.log; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "make crossings: no figures from$$failed" >&2; exit 1; fi

# Mixed behavioural and transistor loop while integrating, for example TRANSISTOR=ring,divider
dev-loop: $(SETUP) gds
	$(PYTHON) bench/loop.py dev --corner $(CORNER) --transistor "$(TRANSISTOR)" --workdir build/dev_loop

# Tuning plot from the ring bench at tt (run make benches first)
# and the lock transient from the settle run of make long and a loop run at tt, make loop's unless
# LOOP_RUN names another (the sign-off run's is build/signoff/thalm/spec/loop/tt)
LOOP_RUN ?= build/loop/tt/spec/loop/tt
SETTLE_RUN ?= build/long/settle/tt/spec/settle/tt
plots: $(SETUP) gds
	$(PYTHON) doc/plots.py --ring-log build/benches/ring/tt/spec/ring/tt/run.log --loop-folder $(LOOP_RUN) \
	  --settle-folder $(SETTLE_RUN)
	$(KLAYOUT_PYTHON) layout/plot.py

# Tests of the measurement code, then sign-off on every configuration
check: test signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q tests tb

# The other configurations run beside the longest one on two cores each, their logs printed after it.
MAIN_CONFIG := signoff/thalm.toml
BESIDE_JOBS ?= 2
signoff: $(SETUP) gds
	@mkdir -p build/signoff; beside=""; status=0; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  echo "check: signoff run $$config beside $(MAIN_CONFIG), its log in $$log"; \
	  $(SIGNOFF) run $$config -j $(BESIDE_JOBS) > $$log 2>&1 & beside="$$beside $$!:$$config"; \
	done; \
	echo "check: signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) -j $(JOBS) || status=1; \
	for entry in $$beside; do \
	  config=$${entry#*:}; wait $${entry%%:*} || status=1; \
	  echo "check: signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Logic bench around the model, reset test and the runner's tests
# As for the loop, a missed case does not fail the target once the bench has printed its
# figures; the misses are listed in signoff/pending.
logic: $(SETUP)
	$(PYTHON) -m pytest -q tb
	$(PYTHON) tb/run.py --cosim
	$(PYTHON) tb/run.py

# Logic through the kit's stock OpenROAD flow, timed at the slow and fast corners
# A missed row does not fail the target once the script has printed its figures;
# a failed stage or an unread report does.
FLOW_CORES ?= 2
flow: $(SETUP)
	$(PYTHON) -m flow.run build/flow --cores $(FLOW_CORES)

# Phase-domain model fitted to the block benches at one corner
# The run counts as done only when the model printed its figures; missed rows are in signoff/pending.
model: $(SETUP) gds
	@mkdir -p build/model
	-$(SIGNOFF) sim signoff/thalm.toml model --corner $(CORNER) -j 1 --out build/model/$(CORNER) | tee build/model/$(CORNER).log
	@grep -q "^model $(CORNER): relock_cycles=" build/model/$(CORNER).log || { echo "make model: the model gave no figures" >&2; exit 1; }

# Wake after STANDBY on the model fitted by make model at CORNER
STANDBY ?= 100us
MODEL_FIT := build/model/$(CORNER)/spec/model/$(CORNER)
relock: $(SETUP)
	@[ -f $(MODEL_FIT)/model.params ] || { echo "make relock: no fit at $(CORNER); run make model CORNER=$(CORNER) first" >&2; exit 1; }
	$(PYTHON) model/run.py relock --fit $(MODEL_FIT) --standby $(STANDBY)

# Model plots for the documentation, from make model at tt and make loop at tt when it has run
model-plots: $(SETUP)
	$(PYTHON) model/plots.py --fit build/model/tt/spec/model/tt --loop build/loop/tt/spec/loop/tt

# Ring layout, drawn by its script, then extracted with the wiring of each ring node
GDS := build/layout/ring.gds
gds: $(GDS)
$(GDS): layout/ring.py
	$(KLAYOUT_PYTHON) layout/ring.py --out $@

layout: $(SETUP) gds
	$(SIGNOFF) extract signoff/ring.toml ring
	$(PYTHON) -m measure.wiring

# Datasheet from the last sign-off run (run make check first)
datasheet:
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
