# giebel-rx
PYTHON ?= python3
CONFIG := signoff/giebel_rx.toml
CORNER ?= tt
JOBS ?= 3
EXTRACTED := build/extracted/lna_core.merged.spice
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: test unit extract signoff channel pending if-tone s11 iip3-sweep g3 mixer-vds im3-contributors lock divider-startup crossings layout sinker-mismatch sinker-sensitivity trim-convergence layout-plot model-im3 model-cg-frequency model-if-fault standby enable-settle divider-sensitivity vco-step vco-range vco-ramp lo-mode phase-noise-plot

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
channel: $(EXTRACTED)
	signoff sim $(CONFIG) chain --corner $(CORNER)

# plots for the datasheet
if-tone: $(EXTRACTED)
	$(PYTHON) scripts/plot_if_tone.py $(CORNER)

s11: $(EXTRACTED)
	$(PYTHON) scripts/plot_s11.py $(CORNER)

iip3-sweep: $(EXTRACTED)
	$(PYTHON) scripts/iip3_sweep.py $(CORNER)

# design runs whose results are recorded under doc/results
g3:
	$(PYTHON) scripts/g3_sweep.py

mixer-vds:
	$(PYTHON) scripts/record_bench.py mixer_vds

sinker-mismatch: $(EXTRACTED)
	$(PYTHON) scripts/sinker_mismatch.py

sinker-sensitivity:
	$(PYTHON) scripts/sinker_sensitivity.py

trim-convergence: $(EXTRACTED)
	$(PYTHON) scripts/trim_convergence.py $(CORNER)

im3-contributors:
	$(PYTHON) scripts/im3_contributors.py

divider-startup:
	$(PYTHON) scripts/divider_startup.py

# divider's least clock amplitude at 10.38 GHz, at the corners and crossings
divider-sensitivity:
	$(PYTHON) scripts/divider_sensitivity.py --jobs $(JOBS)

# vco frequency at the fixed step and at half of it, tuning range of every band
vco-step:
	$(PYTHON) scripts/vco_records.py step

vco-range:
	$(PYTHON) scripts/vco_records.py range

# vco start-up from 1 and 10 us supply ramps and a late en, at ss_cold and ff_hot
vco-ramp:
	$(PYTHON) scripts/vco_ramp.py

# phase noise against offset with and without the tail capacitor, tail current over a period, at tt
phase-noise-plot:
	$(PYTHON) scripts/plot_phase_noise.py

# if tone through a change of lo source with the channel running
lo-mode: $(EXTRACTED)
	$(PYTHON) scripts/vco_records.py mode

# receiver records from the chain model, its coefficients from one model bench run
MODEL_PARAMS := build/model_records/$(CORNER)/spec/model/$(CORNER)/model_params.json

$(MODEL_PARAMS): circuits/*.sp benches/sinker_codes.toml benches/model.py benches/model_*.sp benches/lna_trim.py benches/lna_two_tone.sp benches/lna_phase.sp $(EXTRACTED)
	$(PYTHON) scripts/model_records.py params $(CORNER)

model-im3: $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py im3 $(CORNER)

model-cg-frequency: $(MODEL_PARAMS)
	$(PYTHON) scripts/model_records.py cg-frequency $(CORNER)

# the model bench under the IF amplifier fault, at tt
model-if-fault: $(EXTRACTED)
	$(PYTHON) scripts/model_if_fault.py

# supply current with en low, and time from enable to a settled IF, on the bench LO and the on-chip LO
standby: $(EXTRACTED)
	$(PYTHON) scripts/standby.py --jobs $(JOBS)

enable-settle: $(EXTRACTED)
	$(PYTHON) scripts/enable_settle.py --jobs $(JOBS)

# shortest bench of each block at the corner crossings, outside CI
crossings: $(EXTRACTED)
	$(PYTHON) scripts/crossings.py

# extracted lna core with its fingers merged, for the benches of both configurations
define extract-recipe
	signoff extract layout/extract.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/lna_core.spice $(EXTRACTED)
endef

# lna core GDS from its script, into build/layout
define layout-recipe
	$(KLAYOUT) layout/lna_core.py
endef

# layout and extract always rebuild, the file rule only where the core's sources are newer
extract:
	$(extract-recipe)

layout:
	$(layout-recipe)

$(EXTRACTED): layout/lna_core.py circuits/lna_core.sp layout/extract.toml scripts/merge_fingers.py
	$(layout-recipe)
	$(extract-recipe)

layout-plot: layout
	$(KLAYOUT) scripts/plot_layout.py
