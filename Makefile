PYTHON ?= python3
CONFIG = signoff/ustab.toml

.PHONY: run test pytest signoff array

run:
	$(PYTHON) -m ustab.solver
	signoff sim $(CONFIG) chain --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

array:
	$(PYTHON) -m ustab.array > ip/sc_array.sp
