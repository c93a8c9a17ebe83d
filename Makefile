# tockchar: the README's two commands.
#   make          set up, build, characterise every cell of the cell list at every corner of the corner file,
#                 merge one library a corner (the release run); and the extracted-netlist class of every twin
#                 (cells/cells_extracted.txt) at tt_025C_1v80, merged into its own library
#   make test     set up, build, characterise CI's fixed samples (ci/sample.txt, and ci/sample_extracted.txt of
#                 the extracted class), merge, run the GoogleTest suite (ctest) on what was built, print the
#                 unmet list (.ci/run calls this)
# and the others:
#   make classes  the plain and the extracted class of every twin at tt_025C_1v80 (cells/cells_plain.txt,
#                 cells/cells_extracted.txt), their kit medians side by side (out/classes/medians.txt)
#   make bench    the release run timed: cold and warm, and one ngspice process a point (a benchmark, not a test)
#   make score    random off-grid points against SPICE (a score, not a gate)
JOBS     ?= $(shell nproc)
BUILD    ?= build
OUT      ?= out
CELLS    ?= cells/cells.txt
CORNERS  ?= corners/corners.txt
SAMPLE   ?= ci/sample.txt
CACHE    ?= $(OUT)/cache
# The extracted-netlist class, run at one corner (where the kit ships its tables), as its own cell list.
EXTRACTED_CELLS  ?= cells/cells_extracted.txt
EXTRACTED_SAMPLE ?= ci/sample_extracted.txt
PLAIN_CELLS      ?= cells/cells_plain.txt
CLASS_CORNER     := tt_025C_1v80
DEB_PACKAGES := cmake g++ make patch libeigen3-dev libgtest-dev
# Corners named in the corner file (first column of its non-comment lines).
CORNER_NAMES = $(shell awk '!/^[ \t]*(\#|$$)/ {print $$1}' $(CORNERS))
RUN = $(BUILD)/tockchar run --cells $(CELLS) --corners $(CORNERS) --out $(OUT)/lib --cache $(CACHE) --runs $(OUT)/runs --jobs $(JOBS)
# A cell list at CLASS_CORNER alone, into $(OUT)/<folder>/lib: $(call CLASS_RUN,<cell list>,<folder>[,--sample <file>]).
CLASS_RUN = awk '$$1 == "$(CLASS_CORNER)"' $(CORNERS) > $(OUT)/class_corner.txt && \
  $(BUILD)/tockchar run --cells $(1) --corners $(OUT)/class_corner.txt --out $(OUT)/$(2)/lib --cache $(CACHE) \
    --runs $(OUT)/$(2)/runs --jobs $(JOBS) $(3)
CLASS_MERGE = set -- $(OUT)/$(1)/lib/*__$(CLASS_CORNER).lib; \
  if [ ! -e "$$1" ]; then echo "merge: no $(1) library was written (see $(OUT)/$(1)/lib/misses.txt)"; else \
  $(BUILD)/tockchar merge --name tockchar_sky130A_$(1)_$(CLASS_CORNER) --out $(OUT)/tockchar_sky130A_$(1)_$(CLASS_CORNER).lib "$$@"; fi

.PHONY: all deps build lib extracted sample merge test classes score bench unmet clean

all: lib extracted
	@$(MAKE) --no-print-directory merge

deps:
	@missing=""; for p in $(DEB_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "installing:$$missing"; apt-get update && apt-get install -y $$missing; fi
	@for t in ngspice sta yosys magic netgen; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must name the folder holding sky130A" >&2; exit 1; }

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# The release run: every cell at every corner.
lib: build
	rm -rf $(OUT)/lib
	$(RUN)

# The extracted-netlist class of every twin at CLASS_CORNER.
extracted: build
	rm -rf $(OUT)/extracted
	mkdir -p $(OUT)
	$(call CLASS_RUN,$(EXTRACTED_CELLS),extracted)

# CI's sample: the (cell, corner) pairs of $(SAMPLE), and of $(EXTRACTED_SAMPLE) in the extracted class.
sample: build
	rm -rf $(OUT)/lib $(OUT)/extracted
	$(RUN) --sample $(SAMPLE)
	$(call CLASS_RUN,$(EXTRACTED_CELLS),extracted,--sample $(EXTRACTED_SAMPLE))

# Both classes of every twin at CLASS_CORNER, their kit medians side by side.
classes: build
	rm -rf $(OUT)/classes
	mkdir -p $(OUT)/classes
	$(call CLASS_RUN,$(PLAIN_CELLS),classes/plain)
	$(call CLASS_RUN,$(EXTRACTED_CELLS),classes/extracted)
	bash tools/classes.sh $(OUT)/classes $(CLASS_CORNER) > $(OUT)/classes/medians.txt
	cat $(OUT)/classes/medians.txt

# One library a corner, merged from the per-cell files of that corner that were written.
merge:
	@for c in $(CORNER_NAMES); do \
	  set -- $(OUT)/lib/*__$$c.lib; \
	  if [ ! -e "$$1" ]; then echo "merge: no library was written at $$c (see $(OUT)/lib/misses.txt)"; continue; fi; \
	  $(BUILD)/tockchar merge --name tockchar_sky130A_$$c --out $(OUT)/tockchar_sky130A_$$c.lib "$$@" || exit 1; \
	done
	@if [ -d $(OUT)/extracted/lib ]; then $(call CLASS_MERGE,extracted); fi

test: sample
	@$(MAKE) --no-print-directory merge
	cd $(BUILD) && TOCKCHAR_SAMPLE=$(CURDIR)/$(SAMPLE) TOCKCHAR_EXTRACTED_SAMPLE=$(CURDIR)/$(EXTRACTED_SAMPLE) ctest --output-on-failure -j $(JOBS)
	@$(MAKE) --no-print-directory unmet

# A score, not a gate: random off-grid points (seed 42), slews and loads drawn log-uniformly, the box of slow
# input slew and light load reported apart.
score: all
	$(BUILD)/tockchar_unseen_score

# A benchmark, not a test: the release run cold, warm, and one ngspice process a point; figures as a ratio to the
# ngspice analysis limit (the summed analysis time of the runs shared among the workers).
bench: build
	bash tools/bench.sh $(BUILD)/tockchar $(CELLS) $(CORNERS) $(OUT)/bench $(JOBS)

unmet:
	@echo "==== the unmet list (UNMET.md) ===="
	@cat UNMET.md

clean:
	rm -rf $(BUILD) $(OUT)
