# vestigespur build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all logic test pytest signoff lock clean

all: logic

logic: $(if $(RTL),build/logic/lock_tt.vvp)

# lock run at typical: fcw 29.7 (1946419 / 2^16), coarse and fine for 4.455 GHz from the
# oscillator bench at tt, gain 224.5 ps over the 1.3297 ps DTC LSB at tt (6 fraction bits)
LOCK_TT_PRESETS = -P cosim_top.FCW=1946419 -P cosim_top.COARSE=14 -P cosim_top.FINE=138 -P cosim_top.GAIN=$(LOCK_TT_GAIN)
LOCK_TT_GAIN ?= 10805

build/logic/lock_tt.vvp: $(RTL) Makefile
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s cosim_top $(LOCK_TT_PRESETS) $(RTL)

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the whole transistor loop at tt, outside signoff (see signoff/pending for why)
lock: all
	python3 -m model.lockrun

clean:
	rm -rf build
