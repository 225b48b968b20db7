# Budrift — build the whole library (`make`) and test it (`make test`).
SHELL := /bin/bash
# CI records each recipe's wall time (.ci/run sets BUDRIFT_TIMES; .ci/stage_times.py sums them)
ifdef BUDRIFT_TIMES
SHELL = $(CURDIR)/.ci/timed-shell $(BUDRIFT_TIMES) target=$@
endif
.DELETE_ON_ERROR:
# the kit: the shell's PDK (an image may set another kit's) is not read; `make PDK=...`
# on the command line wins, and preflight.sh refuses any kit but ihp-sg13g2
export PDK := ihp-sg13g2
NPROC := $(shell nproc)
MAKEFLAGS += -j$(NPROC) --no-print-directory

# every tool, kit file and setting the build and tests need, checked before anything is
# built or written (`make clean` alone skips it); one line per missing thing, exit 2
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
# (a preflight that cannot run says nothing and does not say "ok": that stops make too)
PREFLIGHT := $(shell PDK='$(PDK)' bash preflight.sh 2>&1 && echo ok)
ifneq ($(PREFLIGHT),ok)
$(error $(or $(PREFLIGHT),preflight.sh did not run))
endif
endif
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2
comma := ,

VENV  := .venv
PY    := $(abspath $(VENV))/bin/python
export BUDRIFT_PY := $(PY)
BUILD := build
TOOL  := $(BUILD)/tool/budrift
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.cell)))))

.PHONY: all venv tool layouts views verify kit-xor extract reports test bench clean release
all: reports views extract

# ---- Python venv (z3-solver gives the tool its z3 binary) ----------------
venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---- the C++17 tool ------------------------------------------------------
tool: $(TOOL)
$(TOOL): $(VENV)/.stamp $(wildcard tool/src/* tool/tests/* tool/CMakeLists.txt)
	cmake -S tool -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/tool
	@touch $@

# ---- layouts: one GDS + LEF per cell -------------------------------------
layouts: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
$(BUILD)/cells/%.gds: $(TOOL) cells/%.cell
	@echo "[tool] $(notdir $*)"
	@$(TOOL) --cell cells/$*.cell --out $(BUILD)/cells/$(dir $*) --z3 $(abspath $(VENV))/bin/z3

# ---- shipped small views ---------------------------------------------------
views: lib/lef/budrift.lef lib/cdl/budrift.cdl
lib/lef/budrift.lef: layouts
	@mkdir -p $(dir $@)
	@$(TOOL) --site-lef $(BUILD)/site.lef
	@{ printf 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n'; \
	   cat $(BUILD)/site.lef; for c in $(CELLS); do echo; cat $(BUILD)/cells/$$c/$$c.lef; done; \
	   printf '\nEND LIBRARY\n'; } > $@.tmp && mv $@.tmp $@
# the cell list: rewritten only when a cell is added or removed, so that a view made of
# every cell is remade then too (a removed cell leaves no newer prerequisite behind)
CELL_LIST := $(BUILD)/cells.list
$(shell mkdir -p $(BUILD) && { echo '$(CELLS)' | cmp -s - $(CELL_LIST) || echo '$(CELLS)' > $(CELL_LIST); })
# the tool-made cells' CDLs, then the cells assembled from them (char/si/cells.py ASSEMBLED_CDL)
ASSEMBLED_CDL := usecases/tdc/si_tdc_slice.cdl usecases/dco/si_dco_stage.cdl usecases/pd/si_bbpd.cdl usecases/pd/pfd.cdl
lib/cdl/budrift.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) $(ASSEMBLED_CDL) $(CELL_LIST)
	@mkdir -p $(dir $@)
	@{ echo '* Budrift cells, CDL written as source (concatenated by make)'; for f in $(filter %.cdl,$^); do echo; cat $$f; done; } > $@.tmp && mv $@.tmp $@

# ---- checks: kit DRC/LVS, alone and in arrays -------------------------------
verify: layouts
	@$(PY) verify/check_cells.py --cells $(subst $(eval) ,$(comma),$(CELLS)) --jobs $(NPROC)

# ---- KLayout XOR of Activ/GatPoly/Metal1 against every kit cell of the same width --
# (make does not stop on an equal cell: tests/test_kit_xor.py judges, as for DRC/LVS)
KIT_XOR := $(BUILD)/verify/kit_xor.json
kit-xor: $(KIT_XOR)
$(KIT_XOR): verify/kit_xor.py $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
	@mkdir -p $(dir $@)
	@{ $(PY) verify/kit_xor.py --gds-dir $(BUILD)/cells --cells $(subst $(eval) ,$(comma),$(CELLS)) --out $@ \
	  > $(BUILD)/verify/kit_xor.txt || [ $$? -eq 1 ]; } && tail -1 $(BUILD)/verify/kit_xor.txt

# ---- parasitic extraction (Magic, C only; R+C in build/extract_rc) ----------
EXTRACTED := $(foreach c,$(CELLS),$(BUILD)/extract/$(c)/$(c).spice)
EXTRACTOR := verify/extract.py verify/extract.tcl
extract: $(EXTRACTED)
$(BUILD)/extract/%.spice: $(BUILD)/cells/%.gds cells/%.cdl $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top $(notdir $*) --cdl cells/$*.cdl --out $(dir $@) >/dev/null
	@echo "[extract] $(notdir $*)"
$(BUILD)/extract_rc/%.spice: $(BUILD)/cells/%.gds cells/%.cdl $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top $(notdir $*) --cdl cells/$*.cdl --out $(dir $@) --rc >/dev/null

# ---- characterisation and use cases (each folder owns its make fragment) ---
-include $(wildcard char/*/*.mk usecases/*/*.mk)

# ---- reports ---------------------------------------------------------------
reports: reports/cells.md
reports/cells.md: verify $(KIT_XOR)
	@$(PY) verify/report_cells.py --build $(BUILD) $(subst $(eval) ,$(comma),$(CELLS)) $@
	@echo "wrote $@"

# ---- tests (the tool's unit tests one per core; one pytest worker per core, a test file's
# tests on one worker: its session fixtures run once) ---------------------------------
test: all
	cd $(BUILD)/tool && ctest --output-on-failure -j$(NPROC)
	$(PY) -m pytest -q -rs -p no:cacheprovider -n $(NPROC) --dist loadfile --junitxml=$${BUDRIFT_CI_DIR:-$(BUILD)/ci}/pytest.xml tests

# the first release (use cases 1 and 5); refuses while OPEN.md holds a row
release: all
	@$(PY) release/release.py --open OPEN.md --root . --out $(BUILD)/release/budrift-0.1

bench: $(TOOL)
	@$(PY) verify/bench.py --tool $(TOOL) --z3 $(abspath $(VENV))/bin/z3 $(CELLS)

clean:
	rm -rf $(BUILD)
