# Demo block (issue 9): OpenROAD Tcl flow, GDS merge, kit DRC/LVS, report.
BLOCK_CELLS := buf_x1 buf_x2 inv_x1 tiehi tielo tap fill_1 fill_2 decap_4 decap_8 \
               si_bias si_vi si_iv si_nor2_f1 si_inv_f1 si_inv_f2
BLOCK_SRC := $(wildcard usecases/block/*.py usecases/block/*.tcl usecases/block/*.v) \
             verify/drc.py verify/lvs.py verify/vcommon.py lib/lib/budrift_tt.lib lib/lib/budrift_si_tt.lib

.PHONY: block
block: reports/block.md
all: reports/block.md

$(BUILD)/block/result.json: $(TOOL) $(foreach c,$(BLOCK_CELLS),$(BUILD)/cells/$(c)/$(c).gds cells/$(c)/$(c).cdl) $(BLOCK_SRC)
	@echo "[block] OpenROAD + DRC + LVS"
	@$(PY) usecases/block/run.py --tool $(TOOL) --out $(BUILD)/block

reports/block.md reports/block.png &: $(BUILD)/block/result.json usecases/block/report.py
	@$(PY) usecases/block/report.py --result $< --md reports/block.md --png reports/block.png
	@echo "wrote reports/block.md"
