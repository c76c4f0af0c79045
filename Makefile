# `make` runs the main job: the loop bench at the typical corner (its settling and ten-cycle runs) and the
# lock-transient plot in build/; `make plots` copies that plot over doc/lock_typ.png. `make test` runs the
# tests: the measurement tests, the full sign-off run, then signoff/pending. Both first install or check
# what they use (scripts/setup.sh), so a missing package stops them within seconds.
PYTHON ?= /usr/bin/python3
LOOP_TYP := build/signoff/pll.sim.loop/spec/loop/typ

.PHONY: all setup loop plot plots test unit signoff behavioural loop-full tuning clean
all: loop plot

setup:
	@PYTHON=$(PYTHON) bash scripts/setup.sh

# signoff sim prints nothing until the bench ends, so the bench's progress log is followed meanwhile
loop: setup
	@rm -f $(LOOP_TYP)/progress.log
	@signoff sim signoff/pll.toml loop --corner typ & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(LOOP_TYP)/progress.log 2>/dev/null; \
	wait $$sim

plot: setup
	$(PYTHON) scripts/plot_lock.py $(LOOP_TYP) 16 build/lock_typ.png

plots: plot
	cp build/lock_typ.png doc/lock_typ.png

unit: setup
	$(PYTHON) -m pytest -q tests

# the full sign-off run; its last line is the verdict (only SIGNOFF PASS is signed off).
# signoff/pending is printed whatever the verdict, and the run's exit status is kept.
signoff: setup
	@status=0; signoff run signoff/pll.toml || status=$$?; \
	echo "---- signoff/pending: rows, cells, benches and faults not met or not built yet ----"; \
	cat signoff/pending; exit $$status

test: unit signoff

tuning:
	signoff sim signoff/pll.toml vco --corner typ
	$(PYTHON) scripts/plot_tuning.py build/signoff/pll.sim.vco/spec/vco/typ/tuning.csv doc/tuning_typ.png

behavioural:
	$(PYTHON) benches/behavioural.py

# the whole transistor deck's lock from the preset release at N = 16 and 13 (over an hour a corner)
loop-full:
	mkdir -p build
	sed -e '/^\[\[bench\]\]/,$$d' signoff/pll.toml > build/loop-full.toml
	printf '[[bench]]\nname = "loop_full"\ncommand = "$(PYTHON) benches/loop_full.py"\ncell = ["pfdcp", "lf", "reg", "ring", "div", "bias", "obuf"]\nminutes = 150\n' >> build/loop-full.toml
	signoff sim build/loop-full.toml loop_full --corner typ

clean:
	rm -rf build
