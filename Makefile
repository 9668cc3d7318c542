PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/shovane.sim.function/spec/function/tt

.PHONY: sim blocks crossings test pytest signoff lock clean

sim:
	signoff sim signoff/shovane.toml function --corner tt
	$(PYTHON) -m shovane.plots function $(SIM_DIR)/function.txt doc/function_tt.png

blocks:
	signoff sim benches/blocks.toml divider_tb comparator_tb deglitch_tb holdoff_tb --corner tt -j $(JOBS)

crossings:
	$(PYTHON) benches/crossings.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run -j $(JOBS) $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
