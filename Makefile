PYTHON ?= python3
CONFIGS := signoff/gibbous_cap.toml signoff/gc_integrator.toml

.PHONY: signoff test layout gmid crossings

layout:
	$(PYTHON) layout/gc_integrator.py

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

crossings: layout
	signoff run crossings/gibbous_cap.toml

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

gmid:
	$(PYTHON) -m gibbous.gmid
