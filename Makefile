PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables match match-table dac steps model check-generated check-calibration test pytest signoff pending calibrate flow system \
	touchstone model-table figures model-trim model-iip3 transistor-iip3 records bond-sweep clean

all: rtl layout model check-generated

include rtl/rtl.mk
include layout/layout.mk

# GENERATED SOURCES
tables:
	$(PYTHON) sizing/gmid.py

match:
	$(PYTHON) sizing/match.py

dac:
	$(PYTHON) sizing/dac_array.py

# The match's drawn and extracted capacitances against its J-parameter targets
match-table: layout
	$(SIGNOFF) extract signoff/lna_match.toml lna_match
	$(PYTHON) sizing/match.py --extracted build/extracted/lna_match.spice

steps:
	$(PYTHON) benches/steps.py
	$(PYTHON) benches/power_bursts.py

# Every ngspice run of signoff/lna.toml loads the compiled model.
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The committed tables, match, coils, DAC array and input steps must equal what
# their generators give now.
check-generated: tables match dac steps
	git diff --exit-code -- sizing/tables circuit/lna_match.sp benches/fixtures/coils.inc circuit/trim_dac.sp \
		benches/fixtures/steps.sp benches/fixtures/power_bursts.inc

# The test-mode calibration is made again from one testmode run at tt into
# build/ and compared with the committed table. Alone, the target runs the bench;
# `make test` reads the sign-off's own tt run instead of simulating it twice.
CALIBRATION_FROM ?=
check-calibration:
	$(PYTHON) benches/calibrate_testmode.py $(CALIBRATION_FROM) --out build/calibration/testmode_calibration.txt
	diff benches/testmode_calibration.txt build/calibration/testmode_calibration.txt

# TESTS AND SIGN-OFF
test: all
	@$(MAKE) -k --no-print-directory pytest signoff; status=$$?; \
	echo "== bench times"; $(PYTHON) benches/run_times.py build/signoff/*/ || status=1; \
	echo "== make check-calibration"; \
	$(MAKE) --no-print-directory check-calibration CALIBRATION_FROM="--from-run build/signoff/lna/spec/testmode/tt"; \
	calibrated=$$?; \
	$(MAKE) --no-print-directory pending; \
	[ $$status -eq 0 ] && [ $$calibrated -eq 0 ]

pytest:
	$(PYTHON) -m pytest tests -q

# Every configuration runs, side by side, each into its own log; the logs are
# printed in order with each run's wall time, and any failure fails the target.
signoff:
	@mkdir -p build/signoff-logs
	@pids=""; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		( start=$$(date +%s); $(SIGNOFF) run $$config > build/signoff-logs/$$name.log 2>&1; status=$$?; \
		  echo $$(( $$(date +%s) - start )) > build/signoff-logs/$$name.seconds; exit $$status ) & \
		pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
		name=$${entry#*:}; \
		wait $${entry%%:*} || status=1; \
		echo "== $(SIGNOFF) run signoff/$$name.toml ($$(cat build/signoff-logs/$$name.seconds) s)"; \
		cat build/signoff-logs/$$name.log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MAIN JOB: WHOLE MACRO WITH THE CONTROLLER AT TYPICAL
# The bench simulates the drawn cells as extracted and loads the compiled model.
system: rtl layout model
	$(SIGNOFF) sim signoff/lna.toml system --corner tt

# Run folder read by the records, touchstone, model-table and figures
RUN ?= build/signoff/lna

# RECORDS ON THE MODEL, NOT RUN IN CI
# model-trim and model-iip3 are records: they run the fitted cards of a sign-off
# run (RUN/spec/model/CORNER) and write build/records/.
RECORD_CORNERS ?=
RECORD_JOBS ?= 1

# Both records run even when the first fails; either failing fails the target.
records: model
	@status=0; $(MAKE) --no-print-directory model-trim || status=1; \
	$(MAKE) --no-print-directory model-iip3 || status=1; exit $$status

model-trim: model
	$(PYTHON) benches/records.py trim --run $(RUN) $(if $(RECORD_CORNERS),--corners $(RECORD_CORNERS)) --jobs $(RECORD_JOBS) --out build/records

model-iip3: model
	$(PYTHON) benches/records.py iip3 --run $(RUN) $(if $(RECORD_CORNERS),--corners $(RECORD_CORNERS)) --jobs $(RECORD_JOBS) --out build/records

# Two tones on the extracted macro at tt, from the model bench's header and cells of
# the run; about 16 minutes, so outside CI and outside `make records`.
transistor-iip3: model
	$(PYTHON) benches/records.py iip3-transistor --run $(RUN) --corners tt --out build/records

# BOND WIRES, NOT RUN IN CI
# The ac and noise benches at every corner with 0.5 to 1.0 nH on vdd, vss and vss_rf.
bond-sweep: layout model
	$(PYTHON) benches/bond_sweep.py --jobs $(RECORD_JOBS)

# RESULTS OF A SIGN-OFF RUN FOR THE RECEIVER
# Both targets read a finished run, by default the last `signoff run signoff/lna.toml`.
# touchstone needs the ac bench's runs at every corner (spec/ac/<corner>) and
# model-table the model bench's cards (spec/model/<corner>/lna_blocks.mod). To make
# only those, run `signoff sim signoff/lna.toml ac --corner tt,ss_hot,ss_cold,ff_cold
# --samples 0 --out DIR` (or the model bench) and pass RUN=DIR.

touchstone:
	$(PYTHON) -m benches.touchstone $(RUN) --out build/touchstone

model-table:
	@$(PYTHON) -m model.table $(RUN)

calibrate:
	$(PYTHON) benches/calibrate_testmode.py

flow:
	flow/sar_flow.sh

# DATASHEET FIGURES
# FIGURES takes figure names or the groups run (the sign-off run's benches) and
# records (the model records); a figure whose input is missing fails.
RECORDS ?= build/records
FIGURES ?= run records power
figures:
	$(PYTHON) doc/datasheet_figures.py --run $(RUN) --records $(RECORDS) --out doc/datasheet --only $(FIGURES)

clean:
	rm -rf build spec
