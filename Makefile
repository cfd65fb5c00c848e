# ---------------------------------------------------------------------------
# Makefile   builds and checks the anti-alias channel
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/channel.toml
CORNER  ?= tt

.PHONY: all netlists layout picture channel bench frontend mismatch disturbances crossings model-params model-records flow plots test signoff clean

all: netlists cosim layout

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
netlists:
	$(PYTHON) scripts/netlists.py --check
	$(PYTHON) scripts/idac6.py --check
	$(PYTHON) scripts/cal_netlists.py --check

include mk/cosim.mk

# ---------------------------------------------------------------------------
# Drawn transconductor array
# ---------------------------------------------------------------------------
GDS := build/gds/gm_array.gds

layout: $(GDS)

$(GDS): scripts/gm_array_layout.py scripts/netlists.py
	$(PYTHON) scripts/gm_array_layout.py --out $@

# committed picture of the array, redrawn by hand after a layout change
picture: $(GDS)
	$(PYTHON) scripts/gm_array_picture.py $(GDS) doc/gm_array.png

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
# Mismatch run of the calibrated cutoff, recorded in doc/mismatch.rst
# ---------------------------------------------------------------------------
MISMATCH_CORNERS   := tt,ss_cold,ff_hot
MISMATCH_CROSSINGS := ss_cold_rc_low,ff_hot_rc_high
MISMATCH_SAMPLES   := 30
MISMATCH_JOBS      := 5
MISMATCH_JOBS_X    := 3
MISMATCH_OUT       := build/signoff/mismatch
MISMATCH_RECORD    := doc/mismatch.rst
REVISION = $(shell git rev-parse --short HEAD)$(shell git status --porcelain --untracked-files=no | grep -q . && echo ", with uncommitted changes")

# The locked corners run in the design configuration and the passive
# crossings in the crossings configuration, side by side with the cores
# shared three to two as their corners are. The record is written even when
# some runs fail, since failed samples belong in it, and the target then
# exits with the status of the runs.
mismatch: all
	start=$$(date +%s); \
	signoff sim benches/design.toml cutoff --corner $(MISMATCH_CORNERS) \
	    --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/locked & locked=$$!; \
	signoff sim benches/crossings.toml cutoff --corner $(MISMATCH_CROSSINGS) \
	    --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS_X) --out $(MISMATCH_OUT)/crossings & crossed=$$!; \
	status=0; wait $$locked || status=1; wait $$crossed || status=1; \
	minutes=$$(( ($$(date +%s) - start) / 60 )); \
	$(PYTHON) scripts/mismatch_record.py $(MISMATCH_OUT)/locked $(MISMATCH_OUT)/crossings \
	    --corners $(MISMATCH_CORNERS),$(MISMATCH_CROSSINGS) --samples $(MISMATCH_SAMPLES) \
	    --revision "$(REVISION)" --output $(MISMATCH_RECORD) --minutes $$minutes \
	    --command "make mismatch MISMATCH_SAMPLES=$(MISMATCH_SAMPLES)" \
	    && exit $$status

# ---------------------------------------------------------------------------
# Supply and input disturbances, recorded in doc/disturbances.rst
# ---------------------------------------------------------------------------
# The ripple and step cases run at three corners, the input tones and the
# brown-out at the typical corner alone. The three groups run side by side,
# each in its own run folder, and the ripple or tone cases of one corner in a
# group share their clean calibration.
DISTURB_CORNERS := tt,ss_cold,ff_hot
DISTURB_RIPPLE  := ripple_100k,ripple_997k
DISTURB_STEPS   := step_up,step_down
DISTURB_TYPICAL := tone_10k,tone_95k,brownout
DISTURB_JOBS    := 3
DISTURB_OUT     := build/signoff/disturbances
DISTURB_RECORD  := doc/disturbances.rst

# The record is written even when some runs fail, and the target then exits
# with the status of the runs.
disturbances: all
	signoff sim benches/design.toml disturb --corner $(DISTURB_CORNERS) --samples 0 \
	    --at case=$(DISTURB_RIPPLE) -j $(DISTURB_JOBS) --out $(DISTURB_OUT)/ripple & ripple=$$!; \
	signoff sim benches/design.toml disturb --corner $(DISTURB_CORNERS) --samples 0 \
	    --at case=$(DISTURB_STEPS) -j $(DISTURB_JOBS) --out $(DISTURB_OUT)/steps & steps=$$!; \
	signoff sim benches/design.toml disturb --corner tt --samples 0 \
	    --at case=$(DISTURB_TYPICAL) -j $(DISTURB_JOBS) --out $(DISTURB_OUT)/typical & typical=$$!; \
	status=0; wait $$ripple || status=1; wait $$steps || status=1; wait $$typical || status=1; \
	$(PYTHON) scripts/disturbance_record.py \
	    --group $(DISTURB_OUT)/ripple $(DISTURB_CORNERS) $(DISTURB_RIPPLE) \
	    --group $(DISTURB_OUT)/steps $(DISTURB_CORNERS) $(DISTURB_STEPS) \
	    --group $(DISTURB_OUT)/typical tt $(DISTURB_TYPICAL) \
	    --revision "$(REVISION)" --output $(DISTURB_RECORD) \
	    --command "make disturbances DISTURB_JOBS=$(DISTURB_JOBS)" \
	    && exit $$status

# ---------------------------------------------------------------------------
# Every block's short bench at the crossed corners, recorded in doc/crossings.rst
# ---------------------------------------------------------------------------
CROSSINGS         := ss_cold_1v98,ss_hot_1v62,ff_hot_1v62,ff_cold_1v98,ss_cold_rc_low,ff_hot_rc_high
CROSSINGS_BENCHES := channel cal_frontend bias_loop startup strongarm
CROSSINGS_JOBS    := 6

# Each bench keeps its own run folder. A failing bench stops the target
# after the others have run.
crossings: all
	status=0; \
	for bench in $(CROSSINGS_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        -j $(CROSSINGS_JOBS) --out build/signoff/crossings_$$bench || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Real-number model
# ---------------------------------------------------------------------------
# model/params_tt.txt, the parameters of the controller's logic bench, from
# the block runs at the typical corner
model-params: all
	signoff sim benches/design.toml model_params --corner tt --samples 0 -j 1 \
	    --out build/signoff/model_params

# Long records on the model, recorded in doc/model_records.rst
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_OUT     := build/signoff/model_records

model-records: all
	signoff sim benches/design.toml model_records --corner $(MODEL_CORNERS) --samples 0 -j 3 \
	    --out $(MODEL_OUT)
	$(PYTHON) scripts/model_record.py $(MODEL_OUT) --corners $(MODEL_CORNERS) \
	    --revision "$(REVISION)" --output doc/model_records.rst \
	    --command "make model-records MODEL_CORNERS=$(MODEL_CORNERS)"

# ---------------------------------------------------------------------------
# Controller through the OpenROAD flow, by hand
# ---------------------------------------------------------------------------
FLOW_OUT := build/flow

flow:
	SIGNOFF_DIR=$(FLOW_OUT) $(PYTHON) benches/ctrl_flow.py

# ---------------------------------------------------------------------------
# Datasheet curves from sign-off runs of signoff/channel.toml and channel3.toml
# ---------------------------------------------------------------------------
RUN  ?= build/signoff/channel
RUN3 ?= build/signoff/channel3

plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) doc --variant $(RUN3)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# Every configuration in signoff/ is signed off, all at once so that one
# run's long benches fill the cores that another's tail leaves idle. Each
# run's output is printed whole when all have ended.
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= 8
SIGNOFF_LOGS := build/signoff/logs

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff:
	@mkdir -p $(SIGNOFF_LOGS); \
	pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j $(SIGNOFF_JOBS) > $(SIGNOFF_LOGS)/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	    name=$${entry#*:}; \
	    wait $${entry%%:*}; code=$$?; \
	    echo "=== signoff run signoff/$$name.toml (exit $$code)"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    [ $$code -eq 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
