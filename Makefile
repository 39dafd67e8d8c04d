PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/ustab.toml

.PHONY: run test pytest signoff array layout

run:
	$(PYTHON) -m ustab.solver
	signoff sim $(CONFIG) chain --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	status=0; for config in signoff/biquad.toml $(CONFIG); do signoff run $$config || status=1; done; exit $$status

layout:
	$(PYTHON_EXE) layout/biquad.py

array:
	$(PYTHON) -m ustab.array > ip/sc_array.sp
