# vestigespur build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all logic layout va test pytest signoff lock crossings acquisition plots clean

all: logic layout

# the logic as d_cosim loads it; the lock run builds its own with the presets of its pre-runs
logic: $(if $(RTL),build/logic/cosim_top.vvp)

build/logic/cosim_top.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s cosim_top $(RTL)

# the drawn quadgen, from the kit's PCells
LAYOUT := $(sort $(wildcard layout/*.py))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(if $(LAYOUT),build/gds/quadgen.gds)

build/gds/quadgen.gds: $(LAYOUT)
	@mkdir -p $(@D)
	klayout -zz -r layout/quadgen.py -rd out=$@

# the committed picture of the layout
doc/quadgen_layout.png: build/gds/quadgen.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# the settling run's tuning law; the loop bench compiles its own copy into its run folder
va: build/va/vco_tune.osdi

build/va/vco_tune.osdi: va/vco_tune.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# pytest and each configuration side by side, each one's output printed whole as it ends
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

test: all
	@$(MAKE) --no-print-directory -j $(words pytest $(SIGNOFF_RUNS)) --output-sync=target pytest $(SIGNOFF_RUNS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(SIGNOFF_RUNS)

.PHONY: $(SIGNOFF_RUNS)
$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

# the whole transistor loop at tt with the extracted quadgen, the sign-off's lock bench alone
lock: all
	signoff sim signoff/vestigespur.toml lock --corner tt

# the datasheet's plots, from the output of a whole sign-off run
RUN ?= build/signoff/vestigespur
NOISE_RUN ?= $(RUN)

plots:
	$(PYTHON) -m model.plots tuning --run $(RUN) --out doc/tuning_curves.png
	$(PYTHON) -m model.plots lock --run $(RUN) --out doc/lock_transient.png
	$(PYTHON) -m model.plots noise --run $(NOISE_RUN) --corner slow --out doc/phase_noise_by_source.png

# each block's bench once at the crossings of the ranges, outside CI; figures in build/crossings.log
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_bcs,fast_wcs
CROSSING_BENCHES := bias refbuf pfdcp vco vco_start dtc adc adc_comparator mmd quad quad_fmax
JOBS ?= $(shell nproc)

crossings: all
	@mkdir -p build
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j $(JOBS) --out build/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# cold starts from the reset gain over the word range in the logic bench's plant, with each corner's
# block figures and the slow stress set, outside CI; figures in build/acquisition.log
ACQUISITION_SETS := tt slow fast slow_stress

acquisition:
	@mkdir -p build/acquisition
	@status=0; for set in $(ACQUISITION_SETS); do \
		$(PYTHON) tests/cocotb/bench.py sweep build/acquisition/$$set --params tests/cases/model_params_$$set.json \
			--jobs $(JOBS) || status=1; \
	done > build/acquisition.log 2>&1; cat build/acquisition.log; exit $$status

clean:
	rm -rf build
