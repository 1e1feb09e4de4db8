# ITASO build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test unit rtl tables layout signoff pending clean crossings datasheet convergence drive

all: rtl

# calibration logic, compiled as the adc bench does it
rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# sizing tables (committed; rerun after a kit update)
tables:
	$(PYTHON) sizing/tables.py

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# the slice's layout (build/gds/slice.gds, not committed)
layout:
	$(PYTHON) layout/slice.py

# The configurations run side by side, each with its output in build/NAME.signoff.log, printed
# whole once both have ended; the slice's own is short and would otherwise wait for the converter's.
signoff: rtl layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/$$name.signoff.log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

# Each block's shortest bench once at each crossing of the ranges (benches/crossings.toml, outside
# CI), one nominal run each (--samples 0), at most three at a time whatever make's -j; each run's
# output and its bench's log in build/crossings/CORNER.BENCH.txt, then one summary.
crossings:
	@rm -rf build/crossings && mkdir -p build/crossings
	@date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/started.txt
	@for bench in offset topplate timing ladder slice_delay azloop cap_ratio switches; do \
	  for corner in ff_lowv_hot ff_lowv_cold ss_passive_low ff_passive_high; do \
	    echo "$$corner $$bench"; \
	  done; \
	done | xargs -P 3 -L 1 sh -c 'out=build/crossings/$$0.$$1.txt; run=build/crossings/run/$$0.$$1; \
	  echo "== $$1 at $$0"; \
	  signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 -j 1 --out $$run > $$out 2>&1; \
	  echo "signoff exit status $$?" >> $$out; \
	  for log in $$run/spec/$$1/$$0/run.log $$run/spec/$$1/$$0/command.log; do \
	    if [ -f $$log ]; then echo "== bench log $$log" >> $$out; cat $$log >> $$out; fi; \
	  done'
	@$(PYTHON) benches/crossings_summary.py build/crossings benches/crossings.toml

# The adc bench's convergence pair at tt, outside CI: its own reltol and one three times tighter,
# side by side, then the comparison (itaso/convergence.py) in build/convergence/result.txt.
convergence: rtl layout
	@rm -rf build/convergence && mkdir -p build/convergence
	@signoff sim signoff/itaso.toml adc --corner tt --out build/convergence/loose > build/convergence/loose.txt 2>&1 & \
	ITASO_ADC_RELTOL=3e-4 signoff sim signoff/itaso.toml adc --corner tt --out build/convergence/tight \
	  > build/convergence/tight.txt 2>&1; wait
	$(PYTHON) benches/convergence.py build/convergence/loose/spec/adc/tt/command.log \
	  build/convergence/tight/spec/adc/tt/command.log | tee build/convergence/result.txt

# the datasheet's table and curves from a finished run of signoff/itaso.toml, named in them
RUN ?= build/signoff/itaso
RUN_NAME ?= signoff run of $(shell date -u +%Y-%m-%d)
datasheet:
	$(PYTHON) doc/plots/datasheet_table.py $(RUN) "$(RUN_NAME)"
	$(PYTHON) doc/plots/datasheet_plots.py $(RUN) "$(RUN_NAME)"

clean:
	rm -rf build

# The slice deck's stand-in drive against the timing block and the six slices themselves, at tt,
# outside CI (about 40 minutes, at most two ngspice at a time): build/drive/run.txt, the figures
# in build/drive/run/spec/drive/tt/command.log
drive: layout
	@rm -rf build/drive && mkdir -p build/drive
	@signoff sim benches/drive.toml drive --corner tt --out build/drive/run > build/drive/run.txt 2>&1; \
	status=$$?; cat build/drive/run.txt build/drive/run/spec/drive/tt/command.log; exit $$status
