PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables match dac steps check-generated check-calibration test pytest signoff pending calibrate flow system clean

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

# The committed tables, match, coils, DAC array and input steps must equal what
# their generators give now.
check-generated: tables match dac steps
	git diff --exit-code -- sizing/tables circuit/lna_match.sp benches/fixtures/coils.inc circuit/trim_dac.sp \
		benches/fixtures/steps.sp

# The test-mode calibration is made again from one testmode run at tt into
# build/, so that a sign-off run beside it never reads a half-written table.
check-calibration:
	$(PYTHON) benches/calibrate_testmode.py --out build/calibration/testmode_calibration.txt
	diff benches/testmode_calibration.txt build/calibration/testmode_calibration.txt

# TESTS AND SIGN-OFF
# The calibration run goes beside the tests and the sign-off, because it takes
# as long as one testmode run.
test: all
	@mkdir -p build
	@$(MAKE) --no-print-directory check-calibration > build/check-calibration.log 2>&1 & calibration=$$!; \
	$(MAKE) --no-print-directory pytest signoff; status=$$?; \
	wait $$calibration; calibrated=$$?; \
	echo "== make check-calibration"; cat build/check-calibration.log; \
	$(MAKE) --no-print-directory pending; \
	[ $$status -eq 0 ] && [ $$calibrated -eq 0 ]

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
