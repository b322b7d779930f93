# sicstandbypll

C ?= tt
B ?= dco
PYTHON ?= python3
CONFIG = signoff/pll.toml
SETUP = build/.setup

.PHONY: setup tables bench loop test signoff plots model cocotb wireload datasheet flow logic clean

$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(SETUP)

tables: $(SETUP)
	$(PYTHON) tables/sweep.py

bench: $(SETUP)
	signoff sim $(CONFIG) $(B) --corner $(C)

loop: $(SETUP)
	signoff sim $(CONFIG) loop --corner $(C)

test: $(SETUP)
	$(PYTHON) -m pytest -q tests
	bash tb/run_tests.sh

signoff: $(SETUP)
	signoff run $(CONFIG)

plots: $(SETUP)
	$(PYTHON) benches/plot_dco.py
	$(PYTHON) benches/plot_loop.py

model cocotb wireload datasheet flow logic:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
