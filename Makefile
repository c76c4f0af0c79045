# dingo-strobe: `make` runs the main job (the whole transistor loop at the typical corner and its
# lock-transient plot); `make test` runs the tests (the full sign-off run, then signoff/pending).
PYTHON ?= /usr/bin/python3
LOOP_TYP := build/signoff/pll.sim.loop/spec/loop/typ

.PHONY: all loop plot test behavioural clean
all: loop plot

loop:
	signoff sim signoff/pll.toml loop --corner typ

plot:
	$(PYTHON) scripts/plot_lock.py $(LOOP_TYP)/lock_n16 docs/lock_typ.png 0.1

# the full sign-off run; its last line is the verdict (only SIGNOFF PASS is signed off).
# signoff/pending is printed whatever the verdict, and the run's exit status is kept.
test:
	@status=0; signoff run signoff/pll.toml || status=$$?; \
	echo "---- signoff/pending: rows, cells, benches and faults not met or not built yet ----"; \
	cat signoff/pending; exit $$status

behavioural:
	$(PYTHON) benches/behavioural.py

clean:
	rm -rf build
