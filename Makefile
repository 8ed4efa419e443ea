# giebel-rx
PYTHON ?= python3
CONFIG := signoff/giebel_rx.toml
CORNER ?= tt

.PHONY: test unit extract signoff channel pending if-tone s11 iip3-sweep g3 mixer-vds im3-contributors lock divider-startup crossings layout sinker-mismatch trim-convergence layout-plot model-im3 model-cg-frequency standby enable-settle

# everything CI runs
test: unit pending layout extract signoff

unit:
	$(PYTHON) -m pytest -v tests

pending:
	@echo "open rows in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# both configurations, each run whole even when the other fails
signoff:
	@status=0; \
	signoff run signoff/lna_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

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

iip3-sweep:
	$(PYTHON) scripts/iip3_sweep.py $(CORNER)

# design runs whose results are recorded under doc/results
g3:
	$(PYTHON) scripts/g3_sweep.py

mixer-vds:
	$(PYTHON) scripts/record_bench.py mixer_vds

sinker-mismatch:
	$(PYTHON) scripts/sinker_mismatch.py

trim-convergence:
	$(PYTHON) scripts/trim_convergence.py $(CORNER)

im3-contributors:
	$(PYTHON) scripts/im3_contributors.py

divider-startup:
	$(PYTHON) scripts/divider_startup.py

# receiver records from the chain model, its coefficients from one model bench run
MODEL_PARAMS := build/model_records/$(CORNER)/spec/model/$(CORNER)/model_params.json

$(MODEL_PARAMS): circuits/*.sp benches/model.py benches/model_*.sp benches/lna_trim.py benches/lna_two_tone.sp benches/lna_phase.sp build/extracted/lna_core.merged.spice
	$(PYTHON) scripts/model_records.py params $(CORNER)

model-im3: $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py im3 $(CORNER)

model-cg-frequency: $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py cg-frequency $(CORNER)

# supply current with en low, and time from enable to a settled IF
standby:
	$(PYTHON) scripts/standby.py

enable-settle:
	$(PYTHON) scripts/enable_settle.py

# shortest bench of each block at the corner crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings.py

# extracted lna core with its fingers merged, for the benches of both configurations
extract:
	signoff extract layout/extract.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core.merged.spice

# lna core GDS from its script, into build/layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py
