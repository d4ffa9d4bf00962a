PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/naklock.toml

.PHONY: check test signoff lane lane-offset directions channel clean

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner typical

channel:
	$(PYTHON) -m naklock.channel

clean:
	rm -rf build

lane-offset:
	$(SIGNOFF) sim $(CONFIG) lane_code_offset --corner typical

directions:
	$(SIGNOFF) sim $(CONFIG) directions --corner typical
