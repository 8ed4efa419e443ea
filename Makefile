# giebel-rx
PYTHON ?= python3
CONFIG := signoff/giebel_rx.toml
CORNER ?= tt

.PHONY: test unit signoff channel pending if-tone s11 sinker g3 mixer-vds lock

# everything CI runs
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -v tests

pending:
	@echo "open rows in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

# the whole channel at one corner
channel:
	signoff sim $(CONFIG) chain --corner $(CORNER)

# plots for the datasheet
if-tone:
	$(PYTHON) scripts/plot_if_tone.py $(CORNER)

s11:
	$(PYTHON) scripts/plot_s11.py $(CORNER)

sinker:
	$(PYTHON) scripts/plot_sinker.py $(CORNER)

# design runs whose results are recorded under doc/results
g3:
	$(PYTHON) scripts/g3_sweep.py

mixer-vds:
	$(PYTHON) scripts/record_bench.py mixer_vds
