PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
SAMPLE = sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__inv_1
# the bench's filter is built of this cell, so its netlist is always extracted
FILTER = sky130_fd_sc_hd__inv_1
RUN ?= sample
# the cells and device of the planted faults
FAULT_CELLS = sky130_fd_sc_hd__dfxtp_1
DEVICE ?=

.PHONY: netlists grids sample playback reference gate signoff check test clean fault-points reference-check charge-check clock-fault clock-shifts

netlists:
	rm -rf build/extracted build/netlists
	signoff extract signoff/ci.toml $(sort $(SAMPLE) $(FILTER)) -j $(JOBS) --to build/extracted
	mkdir -p build/netlists
	cp build/extracted/*.spice build/netlists/

grids: netlists
	$(PYTHON) -m jeqcrit characterise --refine --corner $(CORNER) --cells $(SAMPLE) --jobs $(JOBS) --run $(RUN)
	$(PYTHON) -m jeqcrit liberty --corner $(CORNER) --cells $(SAMPLE)
	$(PYTHON) -m jeqcrit playback --corner $(CORNER) --cells $(SAMPLE) --jobs $(JOBS) --run $(RUN)
	$(PYTHON) -m jeqcrit grids --corner $(CORNER) --cells $(SAMPLE) --run $(RUN)

sample: netlists
	$(PYTHON) -m jeqcrit characterise --corner $(CORNER) --cells $(SAMPLE) --jobs $(JOBS) --run $(RUN)
	$(PYTHON) -m jeqcrit liberty --corner $(CORNER) --cells $(SAMPLE)

playback:
	$(PYTHON) -m jeqcrit playback --corner $(CORNER) --cells $(SAMPLE) --jobs $(JOBS) --run $(RUN)

reference:
	$(PYTHON) -m jeqcrit reference --corner $(CORNER) --run $(RUN)

gate:
	$(PYTHON) -m jeqcrit gate --corner $(CORNER) --cells $(SAMPLE) --run $(RUN)

signoff:
	signoff run signoff/ci.toml

test:
	$(PYTHON) -m pytest -q tests

check:
	@for step in test sample playback reference gate signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "== step $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

fault-points:
	$(PYTHON) -m jeqcrit characterise --reference-only --corner $(CORNER) --cells $(FAULT_CELLS) --jobs $(JOBS) --run fault

reference-check:
	$(PYTHON) -m jeqcrit reference --strict --corner $(CORNER) --cells $(FAULT_CELLS) --run fault

charge-check:
	$(PYTHON) -m jeqcrit reference --strict --injected --corner $(CORNER) --cells $(FAULT_CELLS) --jobs $(JOBS) --run fault

clock-fault:
	$(PYTHON) -m jeqcrit clockfault double --cell sky130_fd_sc_hd__dfxtp_1 --device $(DEVICE)
	$(PYTHON) -m jeqcrit characterise --no-soft-delay --corner $(CORNER) --cells sky130_fd_sc_hd__dfxtp_1 --jobs $(JOBS) --run fault
	$(PYTHON) -m jeqcrit liberty --corner $(CORNER) --cells $(SAMPLE)

clock-shifts:
	$(PYTHON) -m jeqcrit clockfault measure --corner $(CORNER) --jobs $(JOBS) --run $(RUN)
