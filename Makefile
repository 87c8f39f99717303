# AdaptTables job control
BUILD ?= build
NPROC ?= $(shell nproc)
CMAKE_BUILD ?= $(BUILD)/cmake
ADAPT := $(BUILD)/bin/adapttables
UNIT := $(BUILD)/bin/unit_tests
RECHECK := $(BUILD)/bin/proof_recheck
STUDY := $(BUILD)/bin/grid_study
MODEL_INPUTS := $(wildcard kits/*.toml cells/*.toml decks/*)
SOURCES := CMakeLists.txt $(shell find src tests/unit tests/proof tests/study -name '*.cpp' -o -name '*.h')
SIGNOFF_CONFIGS := signoff/sky130hd.toml signoff/ihp-sg13g2.toml signoff/sky130hd-extracted.toml
APT_PACKAGES := cmake g++ make ccache libeigen3-dev libgtest-dev nlohmann-json3-dev libtomlplusplus-dev libcli11-dev libssl-dev rsync

export PDK_ROOT ?= /opt/pdk

# Compiler cache in the build folder, with paths taken from the project root, so
# that signoff's copy of the tree for a fault compiles only what the patch changed.
export CCACHE_DIR := $(abspath $(BUILD))/ccache
export CCACHE_BASEDIR := $(CURDIR)
CMAKE_CONFIGURE := cmake -S . -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache

.PHONY: FORCE all deps binaries libraries jobs prove grids check-grids check-pending check-sta check-sta-cases check-make-cases study study-sampling unit recheck signoff check samples bench report ci-time rebuild-one prove-one corner corner-library clean
.DELETE_ON_ERROR:

# prerequisite of a job whose model and failure record are both missing
FORCE:

all: deps
	$(MAKE) libraries

# missing Debian packages
deps:
	@missing=$$(for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || echo $$p; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing $$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

$(ADAPT) $(UNIT) $(RECHECK) $(STUDY) &: $(SOURCES)
	$(CMAKE_CONFIGURE) -B $(CMAKE_BUILD) > /dev/null
	cmake --build $(CMAKE_BUILD) -j $(NPROC)
	@mkdir -p $(BUILD)/bin
	cp $(CMAKE_BUILD)/adapttables $(CMAKE_BUILD)/unit_tests $(CMAKE_BUILD)/proof_recheck $(CMAKE_BUILD)/grid_study $(BUILD)/bin/

binaries: $(ADAPT)

# generated job rules
$(BUILD)/jobs.mk: $(ADAPT) $(MODEL_INPUTS)
	$(ADAPT) --build $(BUILD) jobs --group ci --make > $@

ifneq ($(CORNER_RULES),)
include $(CORNER_RULES)
else ifneq ($(filter-out all deps clean rebuild-one prove-one ci-time study study-sampling corner check-sta-cases,$(or $(MAKECMDGOALS),all)),)
include $(BUILD)/jobs.mk
endif

# models, most units first
libraries: $(MODELS) $(LIBRARIES)

jobs: $(ADAPT)
	@$(ADAPT) --build $(BUILD) jobs --group ci

prove/%: $(LIBRARIES)
	$(ADAPT) --build $(BUILD) prove --kit $(word 1,$(subst /, ,$*)) --variant $(word 2,$(subst /, ,$*)) \
	  --corner $(word 3,$(subst /, ,$*))

prove: $(PROVE)

# resimulate the truth grids
.PHONY: $(GRIDS)
grids: $(GRIDS)

check-grids/%: $(LIBRARIES)
	$(ADAPT) --build $(BUILD) check-grids --kit $(word 1,$(subst /, ,$*)) --variant $(word 2,$(subst /, ,$*)) \
	  --corner $(word 3,$(subst /, ,$*))

check-grids: $(CHECK_GRIDS)

# prior study, gates nothing; writes reports/prior_study.csv
study: $(STUDY)
	$(STUDY) priors reports/prior_study.csv $$(git describe --always --dirty --abbrev=7)

# sampling rules, gates nothing
study-sampling: $(STUDY)
	$(STUDY) sampling

# two runs at once in one temp folder, which both must pass and leave empty
unit: $(UNIT)
	UNIT=$(abspath $(UNIT)) tests/unit/parallel_scratch.sh

# A case listed in signoff/pending as recheck:SUITE.NAME runs apart and does not fail the
# target while it fails with a comparison. Passing, or not running, fails it, so its row goes.
LISTED_RECHECKS := $(shell sed -n 's/^recheck:\([^ ]*\).*/\1/p' signoff/pending)
empty :=
space := $(empty) $(empty)

recheck: export ADAPT_BUILD = $(abspath $(BUILD))
recheck: $(RECHECK) prove
	$(RECHECK) --gtest_filter=-$(subst $(space),:,$(strip $(LISTED_RECHECKS)))
	@for listed in $(LISTED_RECHECKS); do \
	  out=$(BUILD)/recheck-$$listed.out; \
	  if $(RECHECK) --gtest_filter=$$listed > $$out 2>&1; then \
	    echo "listed miss $$listed passes or ran no test; take its row out of signoff/pending"; exit 1; \
	  elif grep -q "^\[  FAILED  \] $$listed " $$out && grep -q "past" $$out; then \
	    echo "listed miss $$listed, as signoff/pending says:"; grep "past" $$out; \
	  else \
	    echo "listed miss $$listed did not run to its comparison:"; tail -n 20 $$out; exit 1; \
	  fi; \
	done

signoff: $(LIBRARIES)
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > $(BUILD)/signoff-$$(basename $$config .toml).out 2>&1; code=$$?; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).out; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# gate on signoff/pending rows
check-pending: $(ADAPT)
	$(ADAPT) check-pending --pending signoff/pending --configs signoff

# every listed arc of each library, as OpenSTA links it
STA_ARCS := sta -no_init -no_splash -exit sta/arcs.tcl

check-sta: $(LIBRARIES)
	@test -n "$(LIBRARIES)" || { echo "check-sta has no library to read"; exit 1; }
	@mkdir -p $(BUILD)/sta
	@status=0; for lib in $(LIBRARIES); do \
	  lib_dir=$$(dirname $$lib); kit=$$(basename $$(dirname $$lib_dir)); \
	  out=$(BUILD)/sta/$$kit-$$(basename $$lib_dir)-$$(basename $$lib .lib).out; \
	  ARCS_LIBERTY=$$lib ARCS_LIST=sta/$$kit.arcs $(STA_ARCS) > $$out 2>&1 || status=1; \
	  grep -v '^edge ' $$out; \
	done; exit $$status

check-sta-cases:
	sta/cases.sh

# a recorded job failure, made up in a copy of the tree, is not run again
check-make-cases: $(ADAPT)
	tests/make/failed_job.sh $(ADAPT)

check: unit check-pending check-sta-cases check-make-cases prove recheck check-grids check-sta signoff

# committed Liberty samples
samples: $(LIBRARIES)
	@for lib in $(LIBRARIES); do kit=$$(echo $$lib | cut -d/ -f3); mkdir -p liberty/$$kit; cp $$lib liberty/$$kit/; done
	@ls liberty/*/*.lib

# Side-by-side bench, one unit a kit at the kit's second CI corner. clkinv_8
# and buf_8 have one unit each, so their anchor jobs are short, no routed
# loads past the kit's index, and the widest load range of their kits.
BENCHES := $(BUILD)/bench/sky130hd.json $(BUILD)/bench/ihp-sg13g2.json

$(BUILD)/bench/sky130hd.json: $(ADAPT) $(MODEL_INPUTS) $(BUILD)/sky130hd/plain/tt_025C_1v80/sky130_fd_sc_hd__clkinv_8/job.done
	$(ADAPT) --build $(BUILD) bench --kit sky130hd --corner ss_125C_1v62 --cell sky130_fd_sc_hd__clkinv_8 \
	  --unit 'A>Y' --out $@

$(BUILD)/bench/ihp-sg13g2.json: $(ADAPT) $(MODEL_INPUTS) $(BUILD)/ihp-sg13g2/plain/typ_1p20V_25C/sg13g2_buf_8/job.done
	$(ADAPT) --build $(BUILD) bench --kit ihp-sg13g2 --corner slow_1p08V_m40C --cell sg13g2_buf_8 \
	  --unit 'A>X' --out $@

bench: $(BENCHES)

# writes reports/release1.md
report: $(LIBRARIES) $(BENCHES)
	$(ADAPT) --build $(BUILD) report --out reports/release1.md --timing reports/ci_time.md --bench $(BUILD)/bench \
	  $(if $(REPORT_SOURCE),--source '$(REPORT_SOURCE)')

# One corner of kits/KIT.toml on request, with its kit's anchor models first:
# make corner KIT=sky130hd CORNER=ss_n40C_1v62. A cell whose job fails is left
# out, and prove then fails naming it, after the rest is written and proven.
corner: $(ADAPT)
	@test -n "$(KIT)" && test -n "$(CORNER)" || { echo "make corner needs KIT and CORNER"; exit 1; }
	$(ADAPT) --build $(BUILD) jobs --group $(KIT)/$(CORNER) --make > $(BUILD)/corner-$(KIT)-$(CORNER).mk
	$(MAKE) --no-print-directory CORNER_RULES=$(BUILD)/corner-$(KIT)-$(CORNER).mk corner-library
	@$(ADAPT) --build $(BUILD) prove --kit $(KIT) --corner $(CORNER); status=$$?; \
	  echo "== corner $(KIT) $(CORNER)"; \
	  $(ADAPT) --build $(BUILD) write --kit $(KIT) --corner $(CORNER); \
	  exit $$status

corner-library: $(LIBRARIES)

# writes reports/ci_time.md
ci-time:
	.ci/time

# Build in a CMake folder of its own, because a copied tree cannot reuse the
# original's CMake folder. The compiler cache still gives it every object the
# fault's patch left alone. signoff's fault entries build with this target, and
# ARC rebuilds that one unit of the cell into its earlier model.
rebuild-one:
	$(CMAKE_CONFIGURE) -B $(BUILD)/cmake-one > /dev/null
	cmake --build $(BUILD)/cmake-one -j $(NPROC) --target adapttables
	@mkdir -p $(BUILD)/bin
	cp $(BUILD)/cmake-one/adapttables $(ADAPT)
	$(ADAPT) --build $(BUILD) characterise --kit $(KIT) --corner $(CORNER) --cell $(CELL) $(if $(ARC),--unit "$(ARC)")
	$(ADAPT) --build $(BUILD) write --kit $(KIT) --corner $(CORNER) $(if $(ARC),--rebuilt-unit "$(ARC)")

# The proof of what rebuild-one wrote, which signoff's fault entries run
prove-one:
	$(ADAPT) --build $(BUILD) prove --kit $(KIT) --corner $(CORNER) --cell $(CELL) $(if $(ARC),--rebuilt-unit "$(ARC)")

clean:
	rm -rf $(BUILD)
