PYTHON ?= python3
CONFIG := signoff/gibbous_cap.toml

.PHONY: signoff test refarray

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

refarray:
	$(PYTHON) tools/gen_refarray.py
