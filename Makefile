PYTHON ?= python3
CONFIG ?= signoff/uglis.toml
BUILD ?= build
UGLIS = $(PYTHON) -m uglis.cli --config $(CONFIG) --build $(BUILD)
# the answer of a uglis query; a failed query stops make with its error line, and clean and test ask none
answer = $(if $(filter 0,$(.SHELLSTATUS)),$(1),$(error $(1)))
query = $(if $(filter-out clean test,$(or $(MAKECMDGOALS),library)),$(call answer,$(shell $(UGLIS) $(1) 2>&1)))
WORKERS ?= $(shell nproc)
CELLS ?= $(call query,cells)
# flip-flops whose D setup and hold the direct-run check runs
CHECKED_CELLS ?= sky130_fd_sc_hd__dfxtp_2
CORNERS ?= $(call query,corners)
comma = ,
empty =
space = $(empty) $(empty)
EXTRACTED = $(foreach cell,$(CELLS),$(BUILD)/extracted/$(cell).spice)
LIBRARIES = $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/uglis_$(corner).lib)
STAMP = $(BUILD)/char/stamp.$(subst $(space),.,$(strip $(CORNERS)))

.PHONY: library extract characterise lvf liberty verilog samples release release-samples report variation histories sensitivity skew check-constraints check-sigma kit-report signoff test benchmark clean

library: $(LIBRARIES)

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice:
	signoff extract --to $(@D) $(CONFIG) $*

$(STAMP): $(EXTRACTED)
	$(UGLIS) characterise --workers $(WORKERS) --corners $(subst $(space),$(comma),$(strip $(CORNERS)))
	touch $@

characterise: $(STAMP)

LVF_CORNER = tt_025C_1v80
# the Monte Carlo runner allows at most three worker processes
LVF_WORKERS ?= $(shell n=$$(nproc); [ $$n -gt 3 ] && n=3; echo $$n)
LVF_STAMP = $(BUILD)/variation/lvf/stamp.$(LVF_CORNER)

$(LVF_STAMP): $(STAMP)
	$(UGLIS) lvf --corner $(LVF_CORNER) --workers $(LVF_WORKERS)
	touch $@

lvf: $(LVF_STAMP)

define corner_library
$(BUILD)/lib/$(1)/uglis_$(1).lib: $$(STAMP) $$(LVF_STAMP)
	$$(UGLIS) liberty --corners $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_library,$(corner))))

liberty: $(LIBRARIES)

# the specify numbers come from one corner's tables
VERILOG_CORNER ?= $(firstword $(CORNERS))

verilog: $(STAMP)
	$(UGLIS) verilog --corners $(VERILOG_CORNER)

samples: $(LIBRARIES) verilog
	for corner in $(CORNERS); do cp $(BUILD)/lib/$$corner/uglis_$$corner.lib lib/uglis_$$corner.lib; done
	for cell in $(CELLS); do cp $(BUILD)/verilog/$$cell.v verilog/$$cell.v; done

# the full library of signoff/release.toml, built in build/release beside the CI build
RELEASE_CONFIG = signoff/release.toml
RELEASE_BUILD = build/release
RELEASE_CHECKED_CELLS = sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfstp_4 \
	sky130_fd_sc_hd__sdfxbp_1 sky130_fd_sc_hd__edfxtp_1
# the release cells that the CI sample does not hold
RELEASE_SAMPLES = sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__sdfxbp_1 \
	sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtn_1
RELEASE_KIT_REPORT = doc/kit_errors_release.txt
RELEASE_SKEW_CELLS = sky130_fd_sc_hd__dfxtp_2 $(RELEASE_SAMPLES)
RELEASE_SKEW_REPORT = doc/skew_release.txt
RELEASE_SKEW_PLOTS = $(RELEASE_BUILD)/skew/plots
RELEASE_CHECK_PROCESSES ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

release:
	$(MAKE) CONFIG=$(RELEASE_CONFIG) BUILD=$(RELEASE_BUILD) CHECKED_CELLS="$(RELEASE_CHECKED_CELLS)" \
		CHECK_PROCESSES=$(RELEASE_CHECK_PROCESSES) \
		extract characterise lvf liberty verilog check-constraints check-sigma signoff
	$(MAKE) CONFIG=$(RELEASE_CONFIG) KIT_REPORT=$(RELEASE_KIT_REPORT) kit-report
	$(MAKE) CONFIG=$(RELEASE_CONFIG) BUILD=$(RELEASE_BUILD) SKEW_CELLS="$(RELEASE_SKEW_CELLS)" SKEW_ROWS=matrix \
		SKEW_POINTS=both SKEW_REPORT=$(RELEASE_SKEW_REPORT) SKEW_PLOTS=$(RELEASE_SKEW_PLOTS) skew
	$(MAKE) CONFIG=$(RELEASE_CONFIG) BUILD=$(RELEASE_BUILD) VARIATION=$(RELEASE_BUILD)/variation.txt \
		SENSITIVITY=$(RELEASE_BUILD)/sensitivity.txt variation sensitivity

release-samples:
	mkdir -p lib/release
	corners=$$($(PYTHON) -m uglis.cli --config $(RELEASE_CONFIG) corners) && for corner in $$corners; do \
		cp $(RELEASE_BUILD)/lib/$$corner/uglis_$$corner.lib lib/release/uglis_$$corner.lib || exit 1; done
	for cell in $(RELEASE_SAMPLES); do cp $(RELEASE_BUILD)/verilog/$$cell.v verilog/$$cell.v; done

# the skew study of step 4; CI runs the rows of Tables 1 and 2 for dfxtp_2 at the fastest point
SKEW_CELLS ?= sky130_fd_sc_hd__dfxtp_2
SKEW_ROWS ?= tables
SKEW_POINTS ?= fastest
SKEW_REPORT ?= doc/skew_dfxtp_2.txt
SKEW_PLOTS ?= $(BUILD)/skew/plots

skew: $(EXTRACTED)
	$(UGLIS) skew --cells $(subst $(space),$(comma),$(strip $(SKEW_CELLS))) --rows $(SKEW_ROWS) --points $(SKEW_POINTS) \
		--workers $(WORKERS) --output $(SKEW_REPORT) --plots $(SKEW_PLOTS)

REPORT ?= doc/grids.txt

report: $(STAMP)
	$(UGLIS) report --corners $(subst $(space),$(comma),$(strip $(CORNERS))) --output $(REPORT)

VARIATION ?= doc/variation_tt_025C_1v80.txt

variation: $(EXTRACTED)
	$(UGLIS) variation --corner tt_025C_1v80 --draws 200 --workers $(LVF_WORKERS) --output $(VARIATION)

HISTORIES ?= doc/histories_tt_025C_1v80.txt
# the history report allows at most eight worker processes
HISTORY_WORKERS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)

# setup and hold of dfxtp_2 under each data history; a report, not a CI stage
histories: $(EXTRACTED)
	$(UGLIS) histories --corner tt_025C_1v80 --workers $(HISTORY_WORKERS) --output $(HISTORIES)

SENSITIVITY ?= doc/sensitivity_tt_025C_1v80.txt

sensitivity: $(EXTRACTED)
	$(UGLIS) sensitivity --corner tt_025C_1v80 --workers $(LVF_WORKERS) --output $(SENSITIVITY)

# parallel ngspice processes of the direct-run check, at most 8
CHECK_PROCESSES ?= 3

check-constraints: $(LIBRARIES)
	status=0; for corner in $(CORNERS); do for cell in $(CHECKED_CELLS); do \
		$(UGLIS) check-constraints --corner $$corner --cell $$cell --processes $(CHECK_PROCESSES) || status=1; \
		done; done; exit $$status

check-sigma: $(LIBRARIES)
	$(UGLIS) check-sigma --corner $(LVF_CORNER) --workers $(LVF_WORKERS)

KIT_REPORT ?= doc/kit_errors.txt
KIT_PLOT ?= $(KIT_REPORT:.txt=.png)

kit-report:
	$(UGLIS) kit-report $(foreach corner,$(CORNERS),build/signoff/$(basename $(notdir $(CONFIG)))/models/reference.$(corner).csv) --output $(KIT_REPORT) --plot $(KIT_PLOT)

signoff: $(LIBRARIES)
	signoff run $(CONFIG)

# simulation-heavy test files run in a second pytest process beside the rest, so that two cores share the tests
TESTS_APART = tests/test_engine.py tests/test_monte_carlo.py tests/test_second_simulation.py tests/test_latch.py \
	tests/test_asynchronous.py tests/test_transform.py tests/test_direct_delays.py

test:
	@log=$$(mktemp); status=0; \
	$(PYTHON) -m pytest -q --durations=10 $(TESTS_APART) > $$log 2>&1 & apart=$$!; \
	$(PYTHON) -m pytest -q --durations=10 tests $(foreach file,$(TESTS_APART),--ignore=$(file)) || status=1; \
	wait $$apart || status=1; \
	echo "== $(TESTS_APART)"; cat $$log; rm -f $$log; exit $$status

REPEATS ?= 3

benchmark: $(EXTRACTED)
	$(UGLIS) benchmark --repeats $(REPEATS)

clean:
	rm -rf build
