# mudflat_pa: sign-off, tests and the recorded design sweeps
PYTHON ?= python3
CORNERS = tt ss_hot ss_cold ff_cold ff_hot

.PHONY: setup signoff test sweeps clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

signoff: setup
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q tests

# design sweeps, recorded under runs/sweeps
sweeps:
	for corner in $(CORNERS); do $(PYTHON) scripts/sweep.py sweeps/unit_ft.sp $$corner || exit 1; done
	$(PYTHON) scripts/sweep.py sweeps/cascode_ivce.sp ss_cold

clean:
	rm -rf build
