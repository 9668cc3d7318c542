PYTHON ?= python3
# The layout plot needs a Python with the klayout module.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/shovane.sim.function/spec/function/tt
# Run folders of the model, trim and response benches at every corner
PLOT_ROOT ?= build/signoff/shovane

.PHONY: sim plots blocks crossings layout layout-plot yield glitch hyst-codes test pytest signoff lock clean

sim: layout
	signoff sim signoff/shovane.toml function --corner tt
	$(PYTHON) -m shovane.plots function $(SIM_DIR)/function.txt doc/function_tt.png

# The benches are not run here, so a sign-off run (or a signoff sim of the three benches
# into PLOT_ROOT) must come first.
plots:
	$(PYTHON) -m shovane.plots trip-temperature $(PLOT_ROOT) doc/trip_temperature.png
	$(PYTHON) -m shovane.plots trip-code $(PLOT_ROOT) doc/trip_code.png
	$(PYTHON) -m shovane.plots response $(PLOT_ROOT) doc/response.png

blocks:
	signoff sim benches/blocks.toml divider_tb comparator_tb deglitch_tb holdoff_tb replica_tb --corner tt -j $(JOBS)

crossings:
	$(PYTHON) benches/crossings.py

# Every block is rebuilt every time, because a planted fault patches its script. Each script
# writes build/layout/CELL.gds for each of its cells.
BLOCK_SCRIPTS := $(filter-out layout/common.tcl,$(wildcard layout/*.tcl))

layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for script in $(BLOCK_SCRIPTS); do \
		log=build/layout/$$(basename $$script .tcl).log; \
		magic -dnull -noconsole -rcfile $(MAGICRC) $$script > $$log 2>&1 </dev/null; \
		if grep -q "^Error" $$log || ! grep -q "^wrote " $$log; then \
			grep "^Error" $$log; echo "layout build of $$script failed, see $$log"; exit 1; fi; \
	done

DRAWN_CELLS := comparator divider refdiv deglitch holdoff

layout-plot: layout
	@for cell in $(DRAWN_CELLS); do \
		$(PYTHON_EXE) -m shovane.layout_plot build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Outside CI: the model at each corner, 100 mismatch samples of its block figures, and the
# trimmed trip of 1,000 parts drawn from them.
YIELD_DIR := build/yield
YIELD_CORNERS := tt,ss_cold,ff_hot

yield: layout
	rm -rf $(YIELD_DIR)
	signoff sim signoff/shovane.toml model --corner $(YIELD_CORNERS) -j $(JOBS) --out $(YIELD_DIR)/nominal
	signoff sim benches/yield.toml model_blocks --corner $(YIELD_CORNERS) --samples 100 -j $(JOBS) --out $(YIELD_DIR)/samples
	$(PYTHON) -m shovane.trim_yield $(YIELD_DIR)/nominal/spec/model $(YIELD_DIR)/samples/spec/model_blocks --parts 1000 --seed 1 > $(YIELD_DIR)/report.txt; \
		status=$$?; cat $(YIELD_DIR)/report.txt; exit $$status

# Outside CI: the longest dip that leaves NRST high at five depths, and its plot.
GLITCH_DIR := build/glitch

glitch: layout
	rm -rf $(GLITCH_DIR)
	signoff sim benches/glitch.toml glitch_immunity --corner $(YIELD_CORNERS) -j 3 --out $(GLITCH_DIR)
	$(PYTHON) benches/glitch_immunity.py --table $(GLITCH_DIR)
	$(PYTHON) -m shovane.plots glitch-immunity $(GLITCH_DIR) doc/glitch_immunity.png

# Outside CI: the hysteresis at codes 0, 8, 16, 24 and 31, its table and its plot.
HYST_CODES_DIR := build/hyst_codes

hyst-codes: layout
	rm -rf $(HYST_CODES_DIR)
	signoff sim benches/hyst_codes.toml hyst_codes --corner $(YIELD_CORNERS) -j 3 --out $(HYST_CODES_DIR)
	$(PYTHON) benches/hyst_codes.py --table $(HYST_CODES_DIR)
	$(PYTHON) -m shovane.plots hysteresis-code $(HYST_CODES_DIR) doc/hysteresis_code.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run -j $(JOBS) $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
