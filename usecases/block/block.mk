# Demo block (issues 9, 12): OpenROAD Tcl flow, OpenSTA at every corner, GDS
# merge, kit DRC/LVS, report. The block uses every cell of the library, so it
# depends on all of them (and on every Liberty corner).
BLOCK_SRC := $(wildcard usecases/block/*.py usecases/block/*.tcl usecases/block/*.v usecases/block/*.sdc) \
             verify/drc.py verify/lvs.py verify/vcommon.py $(wildcard lib/lib/budrift_*.lib)

.PHONY: block
block: reports/block.md
all: reports/block.md

# the cells assembled from library cells (char/si/cells.py ASSEMBLED_CDL: the TDC slice, usecases/tdc/tdc.mk;
# the DCO stage, usecases/dco/dco.mk; the bang-bang PD slice, usecases/pd/pd.mk): GDS, LEF and CDL
BLOCK_ASSEMBLED := $(foreach c,si_tdc_slice si_dco_stage si_bbpd pfd,$(foreach x,gds lef,$(BUILD)/cells/$(c)/$(c).$(x))) \
                   $(ASSEMBLED_CDL)
$(BUILD)/block/result.json: $(TOOL) $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds cells/$(c)/$(c).cdl) $(BLOCK_ASSEMBLED) \
                            char/si/cells.py $(BLOCK_SRC)
	@echo "[block] OpenROAD + OpenSTA + DRC + LVS"
	@$(PY) usecases/block/run.py --tool $(TOOL) --out $(BUILD)/block

reports/block.md reports/block.png &: $(BUILD)/block/result.json usecases/block/report.py
	@$(PY) usecases/block/report.py --result $< --md reports/block.md --png reports/block.png
	@echo "wrote reports/block.md"
