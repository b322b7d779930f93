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
	$(PYTHON) benches/plot_dco.py build/signoff/pll.sim.dco/spec/dco/tt_temp_0 --run "signoff sim dco, tt, 0.70 V, 0 C"
	@test -n "$(TAP_PS)" || { echo "make plots: give TAP_PS, the mean TDC tap that the loop run logs" >&2; exit 1; }
	$(PYTHON) benches/plot_loop.py build/signoff/pll.sim.loop/spec/loop/tt --label "signoff sim loop, tt, schematic" --tap-ps $(TAP_PS)

cocotb: $(SETUP)
	$(PYTHON) tb/cocotb/run.py --folder build/cocotb

logic: $(SETUP)
	signoff sim $(CONFIG) logic

model: $(SETUP)
	signoff sim $(CONFIG) model --corner $(C)

wireload datasheet flow:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
