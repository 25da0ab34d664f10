# mudflat_pa: sign-off, tests and the recorded design sweeps
CORNERS = tt ss_hot ss_cold ff_cold ff_hot

# Every target runs from a virtual environment, because a system python3 refuses pip installs.
# Its bin folder goes first on PATH, so that the benches' python3 posts find the packages too.
VENV = .venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup signoff test sweeps junction tracking crossings stress-long power-sweep model-sweeps model-check clean gds layout-plot datasheet

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

signoff: setup gds
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q tests

# design sweeps, recorded under runs/sweeps
sweeps: setup
	for corner in $(CORNERS); do $(PYTHON) scripts/sweep.py sweeps/unit_ft.sp $$corner || exit 1; done
	$(PYTHON) scripts/sweep.py sweeps/cascode_ivce.sp ss_cold

# settled junction temperatures at the hot corners, recorded under runs
junction: setup
	$(PYTHON) scripts/junction.py

# full drive held until the peaks settle, at the stress ceiling, recorded under runs
stress-long: setup gds
	mkdir -p build
	commit=$$(git rev-parse --short HEAD); \
	signoff sim sweeps/stress_long.toml stress_long --corner ff_cold --at vdd=2.7 -j 1 --out build/stress_long \
	  > build/stress_long.log; status=$$?; \
	  { echo "# written by make stress-long: signoff sim of sweeps/stress_long.toml at ff_cold, 2.7 V, on commit $$commit, exit status $$status"; \
	    echo "# window_ns: end of each 2 ns window; cb and ce: peak VCE of stages 1 to 3 (p side); vcb: mean VCB; tj2: stage 2 CE and CB rise, K"; \
	    grep -h "^window_ns" build/stress_long/spec/stress_long/*/run.log; cat build/stress_long.log; } > runs/stress_long.txt; cat runs/stress_long.txt

# settled transistor power sweep at tt and ss_hot, code 8, extracted stage 3, on two cores,
# recorded under runs
power-sweep: setup gds
	$(PYTHON) scripts/power_sweep.py

# replica tracking under mismatch at every corner, recorded under runs
tracking: setup gds
	$(PYTHON) sweeps/tracking.py

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS = ss_cold_hi,ff_hot_lo,hbt_slow_rc_fast,hbt_fast_rc_slow
crossings: setup gds
	mkdir -p build
	signoff sim sweeps/crossings.toml sp cm dc bias_dc vcb_loop ib_loop --corner $(CROSSINGS) -j 2 --out build/crossings \
	  > build/crossings.log; status=$$?; \
	  { echo "# written by make crossings: signoff sim of sweeps/crossings.toml, exit status $$status"; \
	    cat build/crossings.log; } > runs/crossings.txt; cat runs/crossings.txt

# the behavioural model at tt: band sweeps and the 16-QAM EVM, and the model against the settled
# whole amplifier at 5 dBm out, recorded under runs (failures too)
model-sweeps: setup gds
	$(PYTHON) scripts/model_sweeps.py sweeps

model-check: setup gds
	$(PYTHON) scripts/model_sweeps.py check

# drawn output stage, with the KLayout Python that loads the kit's PCells
LAYOUT_PYTHON = $(or $(PYTHON_EXE),/usr/bin/python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	$(LAYOUT_PYTHON) layout/draw_stage3.py build/gds/pa_stage3.gds

layout-plot: gds
	$(LAYOUT_PYTHON) layout/plot_stage3.py build/gds/pa_stage3.gds doc/pa_stage3_layout.png

# datasheet and its plots from a finished sign-off run, outside CI:
#   make datasheet RUN=build/signoff/mudflat_pa LABEL="CI rehearsal of commit abc1234, 2026-12-21"
# MODEL=... takes another model.json than the run's model bench at tt
EVM ?= runs/model_evm.csv
datasheet: setup
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "make datasheet needs RUN=... and LABEL=..."; exit 1; }
	$(PYTHON) scripts/plots.py $(RUN) --label "$(LABEL)" --evm $(EVM) $(if $(MODEL),--model $(MODEL))
	$(PYTHON) scripts/datasheet.py $(RUN) --label "$(LABEL)" --evm $(EVM)

clean:
	rm -rf build $(VENV)
