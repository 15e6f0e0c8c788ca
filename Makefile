# vestigespur build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all logic test pytest signoff lock clean

all: logic

logic: $(if $(RTL),build/logic/lock_tt.vvp)

# lock run at typical: fcw 29.7, presets from the block benches
build/logic/lock_tt.vvp: $(RTL) Makefile
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s cosim_top $(LOCK_TT_PRESETS) $(RTL)

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

lock: all
	signoff sim signoff/vestigespur.toml lock --corner tt

clean:
	rm -rf build
