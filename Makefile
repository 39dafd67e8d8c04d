PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/ustab.toml
LOGIC_DIR ?= build/logic

.PHONY: run test pytest signoff array layout extract wiring crossings logic logic_bench logic_reset flow gain-run chain4 noise plots

# the chain prints nothing until it ends, so its elapsed time is printed once a minute
run: extract
	$(PYTHON) -m ustab.solver
	@echo "chain bench at tt on the extracted core, about 13 minutes; run folder build/run"
	@signoff sim $(CONFIG) chain --corner tt -j 1 --out build/run & pid=$$!; \
	start=$$(date +%s); next=$$((start + 60)); \
	while kill -0 $$pid 2>/dev/null; do \
		sleep 1; now=$$(date +%s); \
		if [ $$now -ge $$next ]; then echo "chain at tt: $$(( (now - start) / 60 )) min"; next=$$((next + 60)); fi; \
	done; \
	wait $$pid

# the Python tests run beside the sign-off runs, whose last long benches leave cores idle; not by
# make -j, whose jobserver flags would reach the flow's own make through signoff
test:
	@$(PYTHON) -m pytest -q & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests || status=1; exit $$status

pytest:
	$(PYTHON) -m pytest -q

signoff: extract
	status=0; for config in signoff/biquad.toml $(CONFIG) signoff/crossing.toml; do signoff run $$config || status=1; done; exit $$status

layout:
	$(PYTHON_EXE) layout/biquad.py

extract: layout
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m ustab.reduce build/extracted/biquad.spice build/extracted/biquad_reduced.spice

array:
	$(PYTHON) -m ustab.array > ip/sc_array.sp

# the real-number model at tt, nominal and over the mismatch set, on the extracted core
.PHONY: model
model: extract
	signoff sim $(CONFIG) model --corner tt --out build/model

# the wiring of the drawn array, which the solver sets delta and alpha4 against, then the array again;
# run it after a layout change, twice if the trims moved
wiring: extract
	$(PYTHON) -m ustab.wiring --table build/extracted/biquad_reduced.spice > ustab/wiring_table.py
	$(PYTHON) -m ustab.array > ip/sc_array.sp

CROSSINGS = ss_cold_high ff_hot_low ss_cold_fastpassives ff_hot_slowpassives
CROSSING_BENCHES = ota_loop comparator trip offset chain

crossings: extract
	for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --out build/crossings/$$corner || exit 1; \
	done

# hit counter benches in Icarus; signoff runs each with LOGIC_DIR in its own run folder
logic: logic_bench logic_reset

logic_bench:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/hit_counter_tb.vvp rtl/hit_counter.sv tb/hit_counter_tb.sv
	vvp -n $(LOGIC_DIR)/hit_counter_tb.vvp

logic_reset:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/hit_counter_reset_tb.vvp rtl/hit_counter.sv tb/hit_counter_reset_tb.sv
	vvp -n $(LOGIC_DIR)/hit_counter_reset_tb.vvp

flow:
	bash flow/run.sh

# 1200 cycles of the tone on the extracted core at tt (about 100 CPU-minutes), and the model's
# 2000-cycle build-up at each corner, outside CI
gain-run: extract
	signoff sim gain/gain.toml gain_run --corner tt -j 1 --out build/gain_run
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out build/gain_run_model/$$corner || exit 1; \
	done

# the 100 mV tone through ustab4 on transistors at tt, both cores extracted, to its first hit (about
# 30 CPU-minutes), outside CI
chain4: extract
	signoff sim chain4/chain4.toml chain4 --corner tt -j 1 --out build/chain4

# noise estimate at tt from .noise and kT/C, outside CI
noise:
	signoff sim noise/noise.toml noise --corner tt -j 1 --out build/noise

# datasheet curves from the run folders of the last whole run (make test)
plots:
	$(PYTHON) -m ustab.plots --runs build/signoff/ustab/spec --out doc/plots
