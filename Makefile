SHELL := bash

RTL := rtl/sar10_logic.sv rtl/sar10_cosim.sv
COSIM := build/rtl/sar10_cosim.so
COSIM_WORK := build/rtl/work

.PHONY: all cosim clean test check signoff sine sine-corners layout first-look trim-scan flow

all: cosim

cosim: $(COSIM)

# vlnggen names its library after the first source ending in .v, so the
# sources are linked in under that extension. The old library is unlinked
# and the new one renamed into place, never overwritten, because a running
# ngspice that has the file mapped dies with a bus error when it is
# rewritten in place.
$(COSIM): $(RTL)
	rm -rf $(COSIM) $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	ln -s ../../../rtl/sar10_cosim.sv $(COSIM_WORK)/sar10_cosim.v
	ln -s ../../../rtl/sar10_logic.sv $(COSIM_WORK)/sar10_logic.v
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module sar10_cosim \
		-Wall sar10_cosim.v sar10_logic.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_WORK)/sar10_cosim.so \
		|| { cat $(COSIM_WORK)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv -f $(COSIM_WORK)/sar10_cosim.so $(COSIM)

clean:
	rm -rf build/rtl

# Unit tests of the product code and the logic through d_cosim
test: cosim
	python3 -m pytest -q tests

# Sign-off of both configurations, whole, then the list of what is still open.
# It prints the runs' wall and CPU time and each bench's time.
# The converter's sine bench runs up to four ngspice processes and adc_dc one
# more at tt, at most half the cores' worth, so a few jobs already fill eight
# cores, and every process runs slower on a crowded machine. The clean-clone
# run of 140a570 pinned to two cores, with two jobs, took 83 minutes and 161
# CPU-minutes (doc/ci_runs.rst).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))
signoff: cosim layout
	@start=$$(date +%s); status=0; \
	signoff run signoff/sar10_cdac.toml -j $(SIGNOFF_JOBS) || status=$$?; \
	signoff run signoff/sar10.toml -j $(SIGNOFF_JOBS) || status=$$?; \
	echo "signoff runs took $$(( $$(date +%s) - start )) s. CPU time (user, system) of this shell, then of the runs:"; \
	times; \
	python3 -m sar10.run_times build/signoff/sar10/report.json || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# Four DC inputs through the whole converter at tt, a few minutes on one core
first-look: cosim
	python3 -m sar10.first_look

# The whole converter at the typical corner: 64 codes of a near-Nyquist sine and its figures
sine: cosim layout
	signoff sim signoff/sar10.toml adc_sine --corner tt
	@echo "codes:"; tr '\n' ' ' < build/signoff/sar10.sim.adc_sine/spec/adc_sine/tt/adc_sine_record.txt; echo

# The same record at ss_cold and ff_hot, not part of CI: eight ngspice processes,
# about half an hour on eight cores
sine-corners: cosim layout
	signoff sim signoff/sar10.toml adc_sine --corner ss_cold,ff_hot -j 2 --out build/sine_corners
	@for corner in ss_cold ff_hot; do echo "$$corner codes:"; \
		tr '\n' ' ' < build/sine_corners/spec/adc_sine/$$corner/adc_sine_record.txt; echo; done

# The SAR logic through the stock OpenROAD flow on sky130hd, on one core, in
# build/flow. It prints the logic_flow bench's figures.
flow:
	python3 flow/run.py

# The DAC array drawn by Magic into build/layout. Magic's batch mode exits 0
# after a script error, so its log is searched and the GDS must be new.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f build/layout/sar10_cdac.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sar10_cdac.tcl < /dev/null \
		> build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@if grep -i "error" build/layout/magic.log; then exit 1; fi
	@test -s build/layout/sar10_cdac.gds || { echo "Magic wrote no layout"; exit 1; }

# Every adjacent step of the trim on the nominal comparator at the three corners,
# not part of CI, about an hour on three cores. Thresholds go to
# build/trim_scan/CORNER.csv, the summary to build/trim_scan/summary.txt.
TRIM_SCAN_JOBS ?= 3
trim-scan:
	mkdir -p build/trim_scan
	SAR10_TRIM_SCAN=build/trim_scan signoff sim signoff/sar10.toml comparator_trim_dac \
		--corner tt,ss_cold,ff_hot -j $(TRIM_SCAN_JOBS) --out build/trim_scan/runs
	python3 -m sar10.comparator_trim_dac --summary build/trim_scan/tt.csv build/trim_scan/ss_cold.csv \
		build/trim_scan/ff_hot.csv | tee build/trim_scan/summary.txt

# Block benches at the crossings of the supply and temperature ranges, the
# one-pass trim drift and the 1 ms EN-low run. Not part of check. The summary,
# every printed figure and the bench times go to build/crossings.
.PHONY: crossings
CROSSINGS_JOBS ?= 2

crossings: layout
	@mkdir -p build/crossings; start=$$(date +%s); \
	signoff run -j $(CROSSINGS_JOBS) crossings/sar10_crossings.toml > build/crossings/signoff.log 2>&1; \
	status=$$?; cat build/crossings/signoff.log; \
	PYTHONPATH=. python3 crossings/summary.py build/signoff/sar10_crossings \
		$$(( $$(date +%s) - start )) build/crossings || status=1; \
	exit $$status

# Records for the datasheet's plots, not part of check. Each target reruns only
# what its plot needs and writes a CSV into doc/records that names the command,
# the commit and the date; doc/plots.py reads them.
.PHONY: delay-record drift-record records-plots

# Decision time of the nominal comparator from 0.1 to 50 mV at the three corners,
# 338 to 417 s on one core
DELAY_SIM := signoff sim signoff/sar10.toml comparator_overdrive --corner ss_cold,tt,ff_hot -j 1 --out build/delay_record

delay-record:
	$(DELAY_SIM)
	python3 -m sar10.records overdrive build/delay_record doc/records/comparator_overdrive.csv \
		"make delay-record" "$(DELAY_SIM)"

# One-pass trim at 27 C and 1.8 V held at -40 C and 85 C, over the crossing
# configuration's samples at each process corner, about four minutes on two cores
DRIFT_SAMPLES ?= 3
DRIFT_SIM := SAR10_DRIFT_CONDITIONS=cold,hot signoff sim crossings/sar10_crossings.toml trim_drift \
	--corner trim_tt,trim_ss,trim_ff --samples $(DRIFT_SAMPLES) -j 2 --out build/drift_record

drift-record:
	$(DRIFT_SIM)
	python3 -m sar10.records drift build/drift_record doc/records/trim_drift.csv \
		"make drift-record" "$(DRIFT_SIM)"

# The plots of the recorded trim scans and of the two records above
records-plots:
	python3 doc/plots.py --records
