# ---------------------------------------------------------------------------
# Makefile   builds and checks the anti-alias channel
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/channel.toml
CORNER  ?= tt

.PHONY: all netlists channel bench frontend test signoff clean

all: netlists cosim

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
netlists:
	$(PYTHON) scripts/netlists.py --check
	$(PYTHON) scripts/idac6.py --check
	$(PYTHON) scripts/cal_netlists.py --check

include mk/cosim.mk

# ---------------------------------------------------------------------------
# Main job: the whole channel at one corner
# ---------------------------------------------------------------------------
channel: all
	signoff sim $(CONFIG) channel --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# calibration front end either side of balance, a design bench
frontend: all
	signoff sim benches/design.toml cal_frontend --corner $(CORNER) --samples 0

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
