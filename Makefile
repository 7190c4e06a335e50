PYTHON ?= python3
CONFIGS := signoff/gibbous_cap.toml signoff/gc_integrator.toml
BLOCK_CORNERS ?= tt slow_cold fast_hot

.PHONY: signoff test layout gmid crossings blocks model-records characterize datasheet area sequencer-netlist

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

blocks:
	for block in gc_integrator gc_agnd gc_sample_hold; do $(PYTHON) -m gibbous.blockbench $$block $(BLOCK_CORNERS) -j 3 || exit 1; done

model-records: layout
	signoff sim signoff/gibbous_cap.toml model --corner tt,slow_cold,fast_hot -j 1 --out build/model/signoff
	$(PYTHON) -m gibbous.model_records build/model/signoff

characterize: layout
	signoff sim signoff/gibbous_cap.toml startup supply psrr timing code_late inputs --corner tt,slow_cold,fast_hot -j 3 --out build/characterize

datasheet: layout
	$(PYTHON) -m gibbous.datasheet

area: layout
	$(PYTHON) -m gibbous.area

sequencer-netlist:
	$(PYTHON) rtl/seq/netlist.py
