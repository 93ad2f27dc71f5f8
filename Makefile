# jostle build, checks and libraries

SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.NOTPARALLEL:

TARGET_DIR := $(or $(CARGO_TARGET_DIR),target)
JOSTLE := $(TARGET_DIR)/release/jostle
STAGE := scripts/stage.sh

CORNERS := tt tt_dv20 tt_dv50 tt_dv80
SHIFTS := 0:0 0.02:20 0.05:50 0.08:80
CELLS := sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__buf_1,sky130_fd_sc_hd__nand3_1,sky130_fd_sc_hd__o21ai_2,sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__xnor2_1,sky130_fd_sc_hd__clkinv_8,sky130_fd_sc_hd__ebufn_2,domino_or4,domino_or8
SAMPLE_CELLS := sky130_fd_sc_hd__nand3_1

LIBRARIES := $(foreach pair,$(SHIFTS),lib/jostle_tt_dv$(lastword $(subst :, ,$(pair)))mV.lib)
SAMPLES := build/sample/jostle_tt_dv0mV.lib build/sample/jostle_tt_dv50mV.lib
MAPPED := $(sort $(LIBRARIES) $(wildcard lib/*.lib)) $(SAMPLES)

.PHONY: check build test netlists unseen sample selftest map calc path signoff histogram libs

check: build test netlists unseen sample selftest map calc path signoff histogram

build:
	@$(STAGE) build cargo build --release --locked

test:
	@$(STAGE) test cargo test --release --locked

# Write the aged netlists that signoff simulates
netlists:
	@$(STAGE) netlist bash -ec 'for corner in $(CORNERS); do $(JOSTLE) netlist --corner $$corner; done'

# Compare the committed libraries and their fits at unseen points with direct
# aged runs, then fit the slides' single set over their own range
unseen:
	@$(STAGE) unseen bash -ec '$(JOSTLE) unseen --corner tt --libs lib -o build/unseen/report.md; \
		$(JOSTLE) single-fit --corner tt --libs lib -o build/single/report.md'

# Rebuild the committed sample from fresh runs; its fits and stress table must
# equal the committed ones
sample:
	@rm -rf build/sample
	@$(STAGE) sample bash -ec 'for pair in 0:0 0.05:50; do \
		$(JOSTLE) lib --corner tt --dvth $${pair%:*} -o build/sample/jostle_tt_dv$${pair#*:}mV.lib --cells $(SAMPLE_CELLS) --char build/char; \
	done; \
	$(JOSTLE) same-fit build/sample/jostle_tt_fit.json lib/jostle_tt_fit.json; \
	$(JOSTLE) same-stress build/sample/jostle_tt_stress.json lib/jostle_tt_stress.json'

selftest:
	@$(STAGE) selftest scripts/test_checks.sh

# c17 on every library, then a placed domino_or4 beside logic, an enabled OR4
# that ABC must build from static cells, logic that fits the complex gates, and
# a net of two placed ebufn_2 whose load in OpenSTA must hold both Z pins
map:
	@$(STAGE) map bash -ec 'scripts/map_libraries.sh tests/fixtures/c17.v c17 build/map $(MAPPED); \
		scripts/map_libraries.sh tests/cases/map_placed_or4.v map_placed_or4 build/map $(LIBRARIES); \
		scripts/map_libraries.sh tests/cases/map_enable_or4.v map_enable_or4 build/map $(LIBRARIES); \
		scripts/map_libraries.sh tests/cases/map_complex.v map_complex build/map $(LIBRARIES); \
		scripts/map_libraries.sh tests/cases/map_three_state.v map_three_state build/map $(LIBRARIES); \
		status=0; \
		for liberty in $(LIBRARIES); do \
			place=$${liberty%.lib}; \
			scripts/three_state_check.sh $$liberty build/map/$${place#/}/map_three_state.v || status=1; \
		done; \
		exit $$status'

# calc against OpenSTA's own delay calculation on c17 and the own design at
# every shift, then each design aged by its testbench
calc:
	@rm -rf build/calc
	@$(STAGE) calc scripts/calc_check.sh build/calc

# calc's worst path to every output of c17 and the own design, and the paths
# through the shared three-state net, in whole-design ngspice runs
path:
	@rm -rf build/path
	@$(STAGE) path env JOSTLE=$(JOSTLE) scripts/path_check.sh build/path build/calc

# Run signoff whole, print the pending list, then fail on either
signoff:
	@status=0; \
	$(STAGE) signoff scripts/run_signoff.sh || status=1; \
	$(STAGE) pending scripts/pending_gate.sh signoff/pending || status=1; \
	exit $$status

# Draw the kit comparison of the signoff run just made
histogram:
	@$(STAGE) histogram $(JOSTLE) histogram --reference build/signoff/jostle/models/reference.tt.csv -o build/histograms/kit_error_tt.svg

# Rewrite the committed libraries (not part of make check)
libs: build
	@$(STAGE) libs bash -ec 'for pair in $(SHIFTS); do \
		$(JOSTLE) lib --corner tt --dvth $${pair%:*} -o lib/jostle_tt_dv$${pair#*:}mV.lib --cells $(CELLS); \
	done'
