PYTHON ?= python3
CONFIG = signoff/ustab.toml

.PHONY: run test pytest signoff array crossings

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

CROSSINGS = ss_cold_high ff_hot_low ss_cold_fastpassives ff_hot_slowpassives
CROSSING_BENCHES = ota_loop comparator trip offset

crossings:
	for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner || exit 1; \
	done
