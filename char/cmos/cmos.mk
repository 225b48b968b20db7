# char/cmos: Liberty (tt/ss/ff), Verilog and the kit comparison for the CMOS
# row cells (class core), from our Magic-extracted netlists.  Included by the
# top Makefile; uses its PY, BUILD, NPROC, CELLS.
CMOS_ROW  := $(sort $(foreach c,$(CELLS),$(if $(shell grep -qs '^class[[:space:]]\+core' cells/$(c)/$(c).cell && echo y),$(c))))
CMOS_OUT  := $(BUILD)/char_cmos
CMOS_DESC := $(CMOS_OUT)/desc
CMOS_LIBS := lib/lib/budrift_tt.lib lib/lib/budrift_ss.lib lib/lib/budrift_ff.lib
CMOS_CHAR_SRC := char/cmos/characterize.py char/cmos/boolfn.py char/cmos/liberty.py char/cmos/sequential.py

.PHONY: char_cmos datasheets
all: $(CMOS_LIBS) lib/verilog/budrift.v reports/compare_kit.md
char_cmos: $(CMOS_LIBS) lib/verilog/budrift.v reports/compare_kit.md

# cell descriptions: pins/directions/class from cells/NAME/NAME.cell, area
# from the tool's stats JSON (written with the GDS), function from mkdesc.py
$(CMOS_DESC)/.stamp: char/cmos/mkdesc.py $(CELL_LIST) $(foreach c,$(CMOS_ROW),cells/$(c)/$(c).cell $(BUILD)/cells/$(c)/$(c).gds)
	@$(PY) char/cmos/mkdesc.py --build $(BUILD) --out $(CMOS_DESC)
	@touch $@

# one run for all three corners, nproc ngspice decks in parallel
# (order-only on every layout: the ngspice decks should not compete with the
# z3 solves, which have a time limit)
$(CMOS_OUT)/lib.stamp: $(CMOS_DESC)/.stamp $(CMOS_CHAR_SRC) $(foreach c,$(CMOS_ROW),$(BUILD)/extract/$(c)/$(c).spice) \
                       | $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
	@echo "[char_cmos] $(words $(CMOS_ROW)) row cells x tt,ss,ff on $(NPROC) jobs"
	@$(PY) char/cmos/characterize.py $(foreach c,$(CMOS_ROW),$(CMOS_DESC)/$(c).json) \
	    --corners tt,ss,ff --out-dir $(CMOS_OUT) --jobs $(NPROC) | sed 's/^/[char_cmos] /'; test $${PIPESTATUS[0]} -eq 0
	@touch $@

lib/lib/budrift_%.lib: $(CMOS_OUT)/lib.stamp
	@mkdir -p $(dir $@)
	@cp $(CMOS_OUT)/lib/budrift_$*.lib $@.tmp && mv $@.tmp $@

lib/verilog/budrift.v: lib/lib/budrift_tt.lib $(CMOS_DESC)/.stamp char/cmos/verilog.py
	@$(PY) char/cmos/verilog.py --lib $< --desc $(CMOS_DESC) --out $@

reports/compare_kit.md: $(CMOS_DESC)/.stamp char/cmos/compare_kit.py $(CMOS_CHAR_SRC) $(EXTRACTOR) $(foreach c,inv_x1 inv_x2 inv_x4 inv_x8 buf_x1 buf_x2 buf_x4 buf_x8,$(BUILD)/extract/$(c)/$(c).spice)
	@$(PY) char/cmos/compare_kit.py --desc $(CMOS_DESC) --work $(CMOS_OUT)/kit --md $@ --jobs $(NPROC)

# one-page datasheets (PDF in build/datasheets, not committed) and their
# Markdown index (matplotlib is in the venv's requirements)
datasheets: reports/datasheets.md
all: reports/datasheets.md
reports/datasheets.md: $(VENV)/.stamp $(CMOS_LIBS) $(CMOS_DESC)/.stamp char/cmos/datasheet.py $(foreach c,$(CMOS_ROW),cells/$(c)/$(c).cdl)
	@$(PY) char/cmos/datasheet.py --desc $(CMOS_DESC) --libdir lib/lib --build $(BUILD) \
	    --out $(BUILD)/datasheets --md $@ --jobs $(NPROC)

# the PFD (usecases/pd: a CMOS cell assembled from row cells, mkdesc.ASSEMBLED; sequential kind pfd):
# its own Liberty and Verilog (budrift_pfd_*), 3x3 delay tables (slews and loads of the kit's
# 7x7 ends and middle) to keep its share of CI small
PFD_OUT  := $(BUILD)/char_pfd
PFD_LIBS := lib/lib/budrift_pfd_tt.lib lib/lib/budrift_pfd_ss.lib lib/lib/budrift_pfd_ff.lib
all: $(PFD_LIBS) lib/verilog/budrift_pfd.v
char_cmos: $(PFD_LIBS) lib/verilog/budrift_pfd.v
$(PFD_OUT)/desc/pfd.json: char/cmos/mkdesc.py $(BUILD)/cells/pfd/pfd.stats.json
	@$(PY) char/cmos/mkdesc.py --build $(BUILD) --cells pfd --out $(dir $@)
$(PFD_OUT)/lib.stamp: $(PFD_OUT)/desc/pfd.json $(CMOS_CHAR_SRC) $(BUILD)/extract/pfd/pfd.spice
	@echo "[char_cmos] pfd x tt,ss,ff on $(NPROC) jobs"
	@$(PY) char/cmos/characterize.py $< --corners tt,ss,ff --grid 3x3 --seq-delay-grid 3x3 --lib-name budrift_pfd \
	    --out-dir $(PFD_OUT) --jobs $(NPROC) --quiet | sed 's/^/[char_cmos] /'; test $${PIPESTATUS[0]} -eq 0
	@touch $@
lib/lib/budrift_pfd_%.lib: $(PFD_OUT)/lib.stamp
	@mkdir -p $(dir $@)
	@cp $(PFD_OUT)/lib/budrift_pfd_$*.lib $@.tmp && mv $@.tmp $@
lib/verilog/budrift_pfd.v: lib/lib/budrift_pfd_tt.lib $(PFD_OUT)/desc/pfd.json char/cmos/verilog.py
	@$(PY) char/cmos/verilog.py --lib $< --desc $(PFD_OUT)/desc --out $@
all: reports/datasheet_pfd.md
datasheets: reports/datasheet_pfd.md
reports/datasheet_pfd.md: $(VENV)/.stamp $(PFD_LIBS) $(PFD_OUT)/desc/pfd.json char/cmos/datasheet.py usecases/pd/pfd.cdl $(BUILD)/cells/pfd/pfd.gds
	@$(PY) char/cmos/datasheet.py --desc $(PFD_OUT)/desc --libdir lib/lib --lib-name budrift_pfd --build $(BUILD) \
	    --out $(BUILD)/datasheets --md $@ --jobs 1
