# Budrift use case 2 (issues 7, 14): the TDC slice si_tdc_slice and the line of 16 abutted
# slices.  Outputs under build/tdc/.  (included by the top Makefile; uses PY, BUILD, TOOL, VENV, NPROC)
TDC       := $(BUILD)/tdc
TDC_CELLS := si_inv_f1 si_inv_f3 si_nor2_f1 si_latch_rs si_iv si_vi si_bias
TDC_GDS   := $(foreach c,$(TDC_CELLS),$(BUILD)/cells/$(c)/$(c).gds)
TDC_CDL   := $(foreach c,$(TDC_CELLS),cells/$(c)/$(c).cdl) usecases/tdc/si_tdc_slice.cdl
# corners: an edge run (LSB, slice delays, delay-line DNL/INL) at each of TDC_CORNERS; the
# common-stop ramp + refinement (code DNL/INL) at TDC_RAMP_CORNERS (tt is the acceptance; adding
# ss,ff costs ~2 x 57 more common-stop runs, each from its corner's edge run's state)
TDC_CORNERS      ?= tt,ss,ff
TDC_RAMP_CORNERS ?= tt
TDC_ASSEMBLE = $(PY) usecases/tdc/assemble.py --cells $(BUILD)/cells --out $(dir $@)

.PHONY: tdc
tdc: reports/tdc.md lib/lef/si_tdc_slice.lef
all: reports/tdc.md lib/lef/si_tdc_slice.lef

# the slice cell is built with its line (the line's GDS holds si_tdc_slice; its CDL is the one written as source)
$(TDC)/layout/si_tdc_line.gds: usecases/tdc/assemble.py $(TDC_GDS) $(TDC_CDL)
	@$(TDC_ASSEMBLE)

# the slice's LEF (CLASS BLOCK, edge pins), written by assemble.py with the line
lib/lef/si_tdc_slice.lef: $(TDC)/layout/si_tdc_line.gds
	@mkdir -p $(dir $@)
	@cp $(TDC)/layout/si_tdc_slice.lef $@.tmp && mv $@.tmp $@

# the slice as a library cell (issue 14): the slice alone (GDS with its library cells) and its size
# beside the tool-made cells in build/cells, and its Magic extraction beside theirs in build/extract
# (the char/si benches read it there, as every SI cell's)
# (its LEF there as the tool's: the MACRO alone, for the block's LEF)
$(BUILD)/cells/si_tdc_slice/si_tdc_slice.gds: $(TDC)/layout/si_tdc_line.gds
	@mkdir -p $(dir $@)
	@cp $(TDC)/layout/si_tdc_slice.stats.json $(dir $@)
	@sed -n '/^MACRO si_tdc_slice/,/^END si_tdc_slice/p' $(TDC)/layout/si_tdc_slice.lef > $(dir $@)si_tdc_slice.lef
	@cp $(TDC)/layout/si_tdc_slice.gds $@.tmp && mv $@.tmp $@
$(BUILD)/cells/si_tdc_slice/si_tdc_slice.stats.json $(BUILD)/cells/si_tdc_slice/si_tdc_slice.lef: \
  $(BUILD)/cells/si_tdc_slice/si_tdc_slice.gds
$(BUILD)/extract/si_tdc_slice/si_tdc_slice.spice: $(BUILD)/cells/si_tdc_slice/si_tdc_slice.gds $(TDC)/layout/si_tdc_line.gds $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top si_tdc_slice --cdl $(TDC)/layout/si_tdc_slice.cdl --out $(dir $@) >/dev/null
	@echo "[extract] si_tdc_slice"

# kit DRC (main + extra, no density) and LVS of the slice alone and of the line (16 abutted
# slices): one kit DRC run and one kit LVS run, each layout judged alone (verify/drc_batch.py,
# verify/lvs_batch.py), a log each
TDC_DRC := $(foreach c,slice line,--cell $(TDC)/layout/si_tdc_line.gds si_tdc_$(c) $(TDC)/chk/drc_$(c))
TDC_LVS := --cell $(TDC)/layout/si_tdc_line.gds $(TDC)/layout/si_tdc_slice.cdl si_tdc_slice $(TDC)/chk/lvs_slice \
           --cell $(TDC)/layout/si_tdc_line.gds $(TDC)/layout/si_tdc_line.cdl si_tdc_line $(TDC)/chk/lvs_line
# (make stops when a batch cannot judge, exit 2, after the DRC batch's retry: one line; a violation
# or a mismatch, exit 1, is the tests' to judge from the logs; the logs are removed first, so those
# it finds are this run's)
TDC_DRC_LOGS := $(addsuffix .log,$(filter $(TDC)/chk/%,$(TDC_DRC)))
TDC_LVS_LOGS := $(addsuffix .log,$(filter $(TDC)/chk/%,$(TDC_LVS)))
$(TDC_DRC_LOGS) &: $(TDC)/layout/si_tdc_line.gds
	@mkdir -p $(TDC)/chk
	@# exit 2 = the kit run produced no report (seen intermittently under load): one retry; violations (exit 1) are never retried
	@rm -f $(TDC_DRC_LOGS); \
	 $(PY) verify/drc_batch.py --logs --work $(TDC)/chk/drc_batch $(TDC_DRC) > $(TDC)/chk/drc_batch.log 2>&1; \
	 st=$$?; if [ $$st = 2 ]; then mv $(TDC)/chk/drc_batch.log $(TDC)/chk/drc_batch.try1; \
	   $(PY) verify/drc_batch.py --logs --work $(TDC)/chk/drc_batch $(TDC_DRC) > $(TDC)/chk/drc_batch.log 2>&1; st=$$?; fi; \
	 tail -n 1 $(TDC)/chk/drc_batch.log; [ $$st -le 1 ] && ls $(TDC_DRC_LOGS) >/dev/null
$(TDC_LVS_LOGS) &: $(sort $(filter %.gds,$(TDC_LVS)))
	@mkdir -p $(TDC)/chk
	@rm -f $(TDC_LVS_LOGS); \
	 $(PY) verify/lvs_batch.py --logs --work $(TDC)/chk/lvs_batch $(TDC_LVS) > $(TDC)/chk/lvs_batch.log 2>&1; \
	 st=$$?; tail -n 1 $(TDC)/chk/lvs_batch.log; [ $$st -le 1 ] && ls $(TDC_LVS_LOGS) >/dev/null

# Magic C extraction: the line, and the slice alone (the bench's start slice)
TDC_EXTRACT = $(PY) verify/extract.py --gds $< --top $(1) --cdl $(dir $<)$(2).cdl --out $(dir $@) >/dev/null
$(TDC)/ext/si_tdc_line.spice: $(TDC)/layout/si_tdc_line.gds $(EXTRACTOR)
	@$(call TDC_EXTRACT,si_tdc_line,si_tdc_line)
$(TDC)/ext_si_tdc_slice/si_tdc_slice.spice: $(TDC)/layout/si_tdc_line.gds $(EXTRACTOR)
	@$(call TDC_EXTRACT,si_tdc_slice,si_tdc_slice)

# STOPN's resistance: the flattened line (Magic's R of the hierarchical line joins the slice
# boundaries into one node), R of STOPN only (extresist include), C of everything
$(TDC)/ext_rc/si_tdc_line.spice: $(TDC)/layout/si_tdc_line.gds $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $(TDC)/layout/si_tdc_line_flat.gds --top si_tdc_line --cdl $(TDC)/layout/si_tdc_line.cdl \
	  --rc --rc-nets STOPN --out $(dir $@) >/dev/null

TDC_EXT := $(TDC)/ext/si_tdc_line.spice $(TDC)/ext_rc/si_tdc_line.spice $(TDC)/ext_si_tdc_slice/si_tdc_slice.spice \
  $(foreach c,si_bias si_inv_f1 si_inv_f3 buf_x4,$(BUILD)/extract/$(c)/$(c).spice)
$(TDC)/results.json: usecases/tdc/tdc_sim.py char/si/benchlib.py tests/cases/tdc_ramp.txt $(TDC_EXT)
	@echo "[tdc] extracted 16-slice line: edge runs, transitions, ramp (tt), ss, ff, STOP skew on $(NPROC) workers"
	@rm -rf $(TDC)/sim
	@set -o pipefail; $(PY) usecases/tdc/tdc_sim.py --ext $(TDC)/ext/si_tdc_line.spice --ext-rc $(TDC)/ext_rc/si_tdc_line.spice \
	  --ramp tests/cases/tdc_ramp.txt --corners $(TDC_CORNERS) --ramp-corners $(TDC_RAMP_CORNERS) --out $(TDC)/sim --json $@ --jobs $(NPROC) 2>&1 | tee $(TDC)/run.log

TDC_CHK := $(foreach c,drc_slice drc_line lvs_slice lvs_line,$(TDC)/chk/$(c).log)
reports/tdc.md: usecases/tdc/report.py $(TDC)/results.json $(TDC_CHK)
	@$(PY) usecases/tdc/report.py --json $(TDC)/results.json --build $(TDC) --out $@ --png reports/tdc.png
	@echo "wrote $@"
