# tockchar: the README's two commands.
#   make        set up, build, characterise the default cells at the default corners, merge one library a corner
#   make test   the same, then the GoogleTest suite (ctest), then the unmet list
JOBS     ?= $(shell nproc)
BUILD    ?= build
OUT      ?= out
CELLS    ?= cells/cells.txt
CORNERS  ?= corners/corners.txt
CACHE    ?= $(OUT)/cache
DEB_PACKAGES := cmake g++ make patch libeigen3-dev libgtest-dev
# Corners named in the corner file (first column of its non-comment lines).
CORNER_NAMES = $(shell awk '!/^[ \t]*(\#|$$)/ {print $$1}' $(CORNERS))

.PHONY: all deps build lib merge test score unmet clean

all: merge

deps:
	@missing=""; for p in $(DEB_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "installing:$$missing"; apt-get update && apt-get install -y $$missing; fi
	@for t in ngspice sta yosys magic netgen; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT must name the folder holding sky130A" >&2; exit 1; }

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

lib: build
	rm -rf $(OUT)/lib
	$(BUILD)/tockchar run --cells $(CELLS) --corners $(CORNERS) --out $(OUT)/lib --cache $(CACHE) --runs $(OUT)/runs --jobs $(JOBS)

# One library a corner, merged from the per-cell files.
merge: lib
	@for c in $(CORNER_NAMES); do \
	  $(BUILD)/tockchar merge --name tockchar_sky130A_$$c --out $(OUT)/tockchar_sky130A_$$c.lib $(OUT)/lib/*__$$c.lib || exit 1; \
	done

test: merge
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)
	@$(MAKE) --no-print-directory unmet

# A score, not a gate: 90 random off-grid points (seed 42) against SPICE.
score: merge
	$(BUILD)/tockchar_unseen_score $(OUT)/lib/inv_1__tt_025C_1v80.lib 90

unmet:
	@echo "==== the unmet list (UNMET.md) ===="
	@cat UNMET.md

clean:
	rm -rf $(BUILD) $(OUT)
