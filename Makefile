CONFIG := signoff/downlink.toml
PYTHON := python3

.PHONY: setup stimuli test receiver bench signoff corners clean

setup:
	$(PYTHON) -m pip install -q -e ".[test,plot]"

stimuli:
	mkdir -p build/stimuli
	$(PYTHON) -m downlink.stimulus build/stimuli
	@for file in build/stimuli/*; do \
	  cmp -s $$file tests/cases/$$(basename $$file) || \
	    { echo "tests/cases/$$(basename $$file) differs from its generator's output"; exit 1; }; \
	done

test: setup stimuli
	$(PYTHON) -m pytest -q

receiver: setup
	signoff sim $(CONFIG) chips200n --corner tt

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: setup stimuli
	signoff run $(CONFIG)

clean:
	rm -rf build spec
