PYTHON ?= python3
CONFIG := signoff/gibbous_cap.toml

.PHONY: signoff test gmid

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

gmid:
	$(PYTHON) -m gibbous.gmid
