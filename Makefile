PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

export PDK_ROOT ?= /opt/pdk

.PHONY: run test pytest choke signoff noise branches blocks clean

# Trimmed and measured at typical
run:
	signoff sim signoff/listen_pair.toml trim op tone --corner tt --samples 0 -j $(JOBS) --out build/run

test: pytest choke signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Q of the bench-side coil
choke:
	mkdir -p build/choke
	cd build/choke && ngspice -b ../../bench/choke_q.sp > choke.log 2>&1
	$(PYTHON) bench/choke_check.py build/choke/choke.log

signoff:
	cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# Noise contributors against the budget, at tt and ss_hot
noise:
	signoff sim signoff/listen_pair.toml noise --corner tt,ss_hot -j $(JOBS) --out build/noise

# Branch currents and power at every corner; the power row binds at tt alone, so a miss elsewhere only informs
branches:
	-signoff sim signoff/listen_pair.toml op --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/branches

# Block benches of the bias and the DAC at tt, by hand outside signoff
blocks:
	mkdir -p build/blocks/bench
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/bench/
	echo 'set num_threads=1' >> build/blocks/bench/.spiceinit
	ln -sfn ../../netlist build/blocks/netlist
	cp bench/bias_op.sp bench/dac_sweep.sp build/blocks/bench/
	cd build/blocks/bench && for deck in bias_op dac_sweep; do \
		PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 || exit 1; \
		grep -E '^[a-z_0-9]+ = ' $$deck.log; \
	done

clean:
	rm -rf build
