SHELL := bash

RTL := rtl/sar10_logic.sv rtl/sar10_cosim.sv
COSIM := build/rtl/sar10_cosim.so
COSIM_WORK := build/rtl/work

.PHONY: all cosim clean test check signoff sine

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

# Sign-off, whole, then the list of what is still open. The run's time and each
# bench's time go to build/signoff-times.txt.
signoff: cosim
	@start=$$(date +%s); status=0; \
	signoff run signoff/sar10.toml || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	python3 -m sar10.run_times build/signoff/sar10/report.json || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# The whole converter at the typical corner: 64 codes of a near-Nyquist sine and its figures
sine: cosim
	signoff sim signoff/sar10.toml adc_sine --corner tt
	@echo "codes:"; tr '\n' ' ' < build/signoff/sar10.sim.adc_sine/spec/adc_sine/tt/adc_sine_record.txt; echo
