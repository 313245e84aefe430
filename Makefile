PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables match dac steps check-generated test pytest signoff pending calibrate flow system clean

all: rtl layout check-generated

include rtl/rtl.mk
include layout/layout.mk

# GENERATED SOURCES
tables:
	$(PYTHON) sizing/gmid.py

match:
	$(PYTHON) sizing/match.py

dac:
	$(PYTHON) sizing/dac_array.py

steps:
	$(PYTHON) benches/steps.py

# The committed tables, match, coils, DAC array, input steps and test-mode
# calibration must equal what their generators give now.
check-generated: tables match dac steps calibrate
	git diff --exit-code -- sizing/tables circuit/lna_match.sp benches/fixtures/coils.inc circuit/trim_dac.sp \
		benches/fixtures/steps.sp benches/testmode_calibration.txt

# TESTS AND SIGN-OFF
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest tests -q

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB: WHOLE MACRO WITH THE CONTROLLER AT TYPICAL
system: rtl
	$(SIGNOFF) sim signoff/lna.toml system --corner tt

calibrate:
	$(PYTHON) benches/calibrate_testmode.py

flow:
	flow/sar_flow.sh

clean:
	rm -rf build spec
