PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNCTION_RUN := build/signoff/herdcm.sim.function/spec/function/tt

.PHONY: all setup function test clean

all: setup function

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole circuit at tt, every test code in turn
function:
	signoff sim signoff/herdcm.toml function --corner tt
	$(PYTHON) scripts/plot_function.py $(FUNCTION_RUN)/function.txt doc/function_tt.png

test: setup
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
