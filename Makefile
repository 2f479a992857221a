VENV ?= build/venv
JEQCRIT ?= $(VENV)/bin/jeqcrit
JOBS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
SAMPLE = sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__inv_1
# every cell of the first release built so far, the library of make library
LIBRARY = $(SAMPLE) sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__edfxtp_1
# the cells of make grids, sample, playback, bisection and gate
CELLS ?= $(SAMPLE)
# make grids refines the soft delay of these arc edges only (CELL/ARC/EDGE), where given
SOFT_EDGES ?=
# the designs of the mapping check, each tests/cases/mapping/NAME.v with its top module NAME; the
# second needs the flops with reset and enable of the library
MAPPING_DESIGNS ?= johnson
LIBRARY_MAPPING_DESIGNS = johnson johnson_reset_enable
# the designs of the critical-charge analysis, each VERILOG:SDC of tests/cases/designs; the slow
# clock of the second puts its slacks beyond the soft-delay tables, and the fourth adds a failing
# path that no node before its latch lies on
CRITICAL_DESIGNS ?= flop_inv3_flop:flop_inv3_flop flop_inv3_flop:flop_inv3_flop_slow \
  flop_latch_flop:flop_latch_flop flop_latch_flop:flop_latch_flop_failing gated_launch:gated_launch
# the bench's filter is built of this cell, so its netlist is always extracted
FILTER = sky130_fd_sc_hd__inv_1
RUN ?= sample
# the signoff configuration whose pending rows leave cells out of the Liberty
CONFIG ?= ci
LIBRARY_RUN ?= library
# the cells and device of the planted faults
FAULT_CELLS = sky130_fd_sc_hd__dfxtp_1
DEVICE ?=

.PHONY: library install netlists grids sample mapping playback bisection reference critical gate signoff check test clean fault-points reference-check charge-check clock-fault clock-shifts

# in a copy of the project the venv's scripts still name the venv they were
# copied from, so pip is run by the copy's own python
install:
	$(VENV)/bin/python -m pip install -q ".[test]"

netlists:
	rm -rf build/extracted build/netlists
	signoff extract signoff/ci.toml $(sort $(CELLS) $(FILTER)) -j $(JOBS) --to build/extracted
	mkdir -p build/netlists
	cp build/extracted/*.spice build/netlists/

grids: netlists
	$(JEQCRIT) characterise --refine --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS) --run $(RUN) \
	  $(if $(SOFT_EDGES),--soft-edges $(SOFT_EDGES))
	$(JEQCRIT) liberty --corner $(CORNER) --cells $(CELLS) --config $(CONFIG)
	$(JEQCRIT) playback --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS) --run $(RUN)
	$(JEQCRIT) grids --corner $(CORNER) --cells $(CELLS) --run $(RUN)

sample: netlists
	$(JEQCRIT) characterise --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS) --run $(RUN)
	$(JEQCRIT) liberty --corner $(CORNER) --cells $(CELLS) --config $(CONFIG)

mapping:
	for design in $(MAPPING_DESIGNS); do \
	  $(JEQCRIT) mapping --corner $(CORNER) --design tests/cases/mapping/$$design.v --top $$design --run $(RUN) || exit 1; \
	done

playback:
	$(JEQCRIT) playback --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS) --run $(RUN)

bisection:
	$(JEQCRIT) bisection --corner $(CORNER) --cells $(CELLS) --jobs $(JOBS) --run $(RUN)

reference:
	$(JEQCRIT) reference --corner $(CORNER) --cells $(CELLS) --run $(RUN)

critical:
	for pair in $(CRITICAL_DESIGNS); do \
	  verilog=$${pair%%:*}; sdc=$${pair##*:}; \
	  $(JEQCRIT) critical --lib build/lib/$(CORNER)/jeqcrit_sky130_fd_sc_hd__$(CORNER).lib \
	    --verilog tests/cases/designs/$$verilog.v --sdc tests/cases/designs/$$sdc.sdc \
	    --out build/critical/$(CORNER)/$$sdc --run $(RUN) || exit 1; \
	done

gate:
	$(JEQCRIT) gate --corner $(CORNER) --cells $(CELLS) --config $(CONFIG) --run $(RUN)

signoff:
	signoff run signoff/ci.toml

test:
	$(VENV)/bin/pytest -q tests

check:
	@for step in test sample mapping playback bisection reference critical gate signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "== step $$step took $$(( $$(date +%s) - start )) s"; \
	done

# every built cell of the first release at one corner on the committed grids,
# judged by the project's checks and by signoff against the whole library
library:
	@for step in sample mapping playback bisection reference critical gate; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step CELLS="$(LIBRARY)" RUN=$(LIBRARY_RUN) CONFIG=jeqcrit \
	    MAPPING_DESIGNS="$(LIBRARY_MAPPING_DESIGNS)" || exit 1; \
	  echo "== step $$step took $$(( $$(date +%s) - start )) s"; \
	done
	signoff run signoff/jeqcrit.toml

clean:
	rm -rf build

# a planted fault is built in a copy of the project, whose venv still holds the
# package as it was, so its build installs the patched package first
fault-points: install
	$(JEQCRIT) characterise --reference-only --corner $(CORNER) --cells $(FAULT_CELLS) --jobs $(JOBS) --run fault

reference-check:
	$(JEQCRIT) reference --strict --soft-delay-only --corner $(CORNER) --cells $(FAULT_CELLS) --run fault

charge-check:
	$(JEQCRIT) reference --strict --injected --soft-delay-only --corner $(CORNER) --cells $(FAULT_CELLS) --jobs $(JOBS) --run fault

clock-fault:
	$(JEQCRIT) clockfault double --cell sky130_fd_sc_hd__dfxtp_1 --device $(DEVICE)
	$(JEQCRIT) characterise --no-soft-delay --corner $(CORNER) --cells sky130_fd_sc_hd__dfxtp_1 --jobs $(JOBS) --run fault
	$(JEQCRIT) liberty --corner $(CORNER) --cells $(SAMPLE)

clock-shifts:
	$(JEQCRIT) clockfault measure --corner $(CORNER) --jobs $(JOBS) --run $(RUN)
