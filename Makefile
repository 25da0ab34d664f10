# mudflat_pa: sign-off, tests and the recorded design sweeps
CORNERS = tt ss_hot ss_cold ff_cold ff_hot

# Every target runs from a virtual environment, because a system python3 refuses pip installs.
# Its bin folder goes first on PATH, so that the benches' python3 posts find the packages too.
VENV = .venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup signoff test sweeps junction crossings clean gds layout-plot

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

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS = ss_cold_hi,ff_hot_lo,hbt_slow_rc_fast,hbt_fast_rc_slow
crossings: setup gds
	mkdir -p build
	signoff sim sweeps/crossings.toml sp cm dc bias_dc vcb_loop ib_loop --corner $(CROSSINGS) --out build/crossings \
	  > build/crossings.log; status=$$?; \
	  { echo "# written by make crossings: signoff sim of sweeps/crossings.toml, exit status $$status"; \
	    cat build/crossings.log; } > runs/crossings.txt; cat runs/crossings.txt

# drawn output stage, with the KLayout Python that loads the kit's PCells
LAYOUT_PYTHON = $(or $(PYTHON_EXE),/usr/bin/python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	$(LAYOUT_PYTHON) layout/draw_stage3.py build/gds/pa_stage3.gds

layout-plot: gds
	$(LAYOUT_PYTHON) layout/plot_stage3.py build/gds/pa_stage3.gds doc/pa_stage3_layout.png

clean:
	rm -rf build $(VENV)
