# Budrift — build the whole library (`make`) and test it (`make test`).
SHELL := /bin/bash
.DELETE_ON_ERROR:
export PDK := ihp-sg13g2
NPROC := $(shell nproc)
MAKEFLAGS += -j$(NPROC) --no-print-directory

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2

VENV  := .venv
PY    := $(abspath $(VENV))/bin/python
export BUDRIFT_PY := $(PY)
BUILD := build
TOOL  := $(BUILD)/tool/budrift
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.cell)))))

.PHONY: all venv tool layouts verify reports test bench clean
all: reports

# ---- Python venv (z3-solver gives the tool its z3 binary) ----------------
venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---- the C++17 tool ------------------------------------------------------
tool: $(TOOL)
$(TOOL): $(VENV)/.stamp $(wildcard tool/src/* tool/tests/* tool/CMakeLists.txt)
	cmake -S tool -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release -DZ3_PY_DIR=$$($(PY) -c 'import z3,os;print(os.path.dirname(z3.__file__))') >/dev/null
	cmake --build $(BUILD)/tool -j$(NPROC)
	@touch $@

# ---- layouts: one GDS + LEF per cell -------------------------------------
layouts: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
$(BUILD)/cells/%.gds: $(TOOL) cells/%.cell
	@echo "[tool] $(notdir $*)"
	@$(TOOL) --cell cells/$*.cell --out $(BUILD)/cells/$(dir $*) --z3 $(abspath $(VENV))/bin/z3
	@true

clean:
	rm -rf $(BUILD)
