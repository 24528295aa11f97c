PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))

export PDK_ROOT ?= /opt/pdk

.PHONY: run test pytest choke signoff clean

# Trimmed and measured at typical
run:
	signoff sim signoff/listen_pair.toml trim op tone --corner tt -j $(JOBS) --out build/run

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

clean:
	rm -rf build
