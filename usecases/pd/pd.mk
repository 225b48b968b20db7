# Budrift use case 3 (issue 8): the SI bang-bang phase detector and the static-CMOS PFD.
# Outputs under build/pd/.  (Included by the top Makefile; uses PY, BUILD, NPROC, EXTRACTOR.)
PD       := $(BUILD)/pd
PD_CELLS := si_vi si_latch_rs si_iv si_bias nand2_x1 inv_x1
PD_GDS   := $(foreach c,$(PD_CELLS),$(BUILD)/cells/$(c)/$(c).gds)
PD_CDL   := $(foreach c,$(PD_CELLS),cells/$(c)/$(c).cdl)
PD_JOBS  := $(shell n=$(NPROC); echo $$(( n < 3 ? n : 3 )))
PD_ASM    = $(PY) usecases/pd/assemble.py --cells $(BUILD)/cells

PD_SRC   := usecases/pd/assemble.py usecases/pd/netlists.py usecases/pd/si_bbpd.cdl usecases/pd/pfd.cdl \
            usecases/tdc/assemble.py usecases/dco/assemble.py

.PHONY: pd
pd: reports/phase_detect.md lib/lef/si_bbpd.lef lib/lef/pfd.lef
all: reports/phase_detect.md lib/lef/si_bbpd.lef lib/lef/pfd.lef

$(PD)/layout/si_bbpd.gds: $(PD_SRC) $(PD_GDS) $(PD_CDL)
	@$(PD_ASM) --design si_bbpd --out $(dir $@)
# two abutted si_bbpd (the second mirrored), written with the slice: its abutment's DRC and LVS
$(PD)/layout/si_bbpd_pair.gds $(PD)/layout/si_bbpd_pair.cdl: $(PD)/layout/si_bbpd.gds
$(PD)/layout/pfd.gds: $(PD_SRC) $(PD_GDS) $(PD_CDL)
	@$(PD_ASM) --design pfd --out $(dir $@)
$(PD)/layout/pfd.lef $(PD)/layout/pfd.cdl $(PD)/layout/pfd.stats.json: $(PD)/layout/pfd.gds

# the SI bang-bang slice as a library cell (issue 14), as the TDC slice (usecases/tdc/tdc.mk): its LEF
# (CLASS BLOCK), its GDS, LEF MACRO and size in build/cells, its Magic extraction in build/extract
lib/lef/si_bbpd.lef: $(PD)/layout/si_bbpd.gds
	@mkdir -p $(dir $@)
	@cp $(PD)/layout/si_bbpd.lef $@.tmp && mv $@.tmp $@
$(BUILD)/cells/si_bbpd/si_bbpd.gds: $(PD)/layout/si_bbpd.gds
	@mkdir -p $(dir $@)
	@cp $(PD)/layout/si_bbpd.stats.json $(dir $@)
	@sed -n '/^MACRO si_bbpd/,/^END si_bbpd/p' $(PD)/layout/si_bbpd.lef > $(dir $@)si_bbpd.lef
	@cp $< $@.tmp && mv $@.tmp $@
$(BUILD)/cells/si_bbpd/si_bbpd.stats.json $(BUILD)/cells/si_bbpd/si_bbpd.lef: $(BUILD)/cells/si_bbpd/si_bbpd.gds
# the PFD as a library cell (issue 14: CMOS, LEF CLASS BLOCK two rows high), the same way
lib/lef/pfd.lef: $(PD)/layout/pfd.gds
	@mkdir -p $(dir $@)
	@cp $(PD)/layout/pfd.lef $@.tmp && mv $@.tmp $@
$(BUILD)/cells/pfd/pfd.gds: $(PD)/layout/pfd.gds
	@mkdir -p $(dir $@)
	@cp $(PD)/layout/pfd.stats.json $(dir $@)
	@sed -n '/^MACRO pfd/,/^END pfd/p' $(PD)/layout/pfd.lef > $(dir $@)pfd.lef
	@cp $< $@.tmp && mv $@.tmp $@
$(BUILD)/cells/pfd/pfd.stats.json $(BUILD)/cells/pfd/pfd.lef: $(BUILD)/cells/pfd/pfd.gds
$(BUILD)/extract/pfd/pfd.spice: $(PD)/ext/pfd.spice
	@mkdir -p $(dir $@)
	@cp $< $@.tmp && mv $@.tmp $@
	@echo "[extract] pfd"
$(BUILD)/extract/si_bbpd/si_bbpd.spice: $(PD)/ext/si_bbpd.spice
	@mkdir -p $(dir $@)
	@cp $< $@.tmp && mv $@.tmp $@
	@echo "[extract] si_bbpd"

# kit DRC (main+extra, no density) and LVS of both detectors and the slice pair: one kit DRC run
# and one kit LVS run for all, each layout judged alone (verify/drc_batch.py, verify/lvs_batch.py),
# a log each
PD_DRC := $(foreach d,si_bbpd si_bbpd_pair pfd,--cell $(PD)/layout/$(d).gds $(d) $(PD)/chk/drc_$(d))
PD_LVS := $(foreach d,si_bbpd si_bbpd_pair pfd,--cell $(PD)/layout/$(d).gds $(PD)/layout/$(d).cdl $(d) $(PD)/chk/lvs_$(d))
# (make stops when a batch cannot judge, exit 2: one line; a violation or a mismatch, exit 1, is
# the tests' to judge from the logs; the logs are removed first, so those it finds are this run's)
PD_DRC_LOGS := $(addsuffix .log,$(filter $(PD)/chk/%,$(PD_DRC)))
PD_LVS_LOGS := $(addsuffix .log,$(filter $(PD)/chk/%,$(PD_LVS)))
$(PD_DRC_LOGS) &: $(filter %.gds,$(PD_DRC))
	@mkdir -p $(PD)/chk
	@rm -f $(PD_DRC_LOGS); \
	 $(PY) verify/drc_batch.py --logs --work $(PD)/chk/drc_batch $(PD_DRC) > $(PD)/chk/drc_batch.log 2>&1; \
	 st=$$?; tail -n 1 $(PD)/chk/drc_batch.log; [ $$st -le 1 ] && ls $(PD_DRC_LOGS) >/dev/null
$(PD_LVS_LOGS) &: $(filter %.gds,$(PD_LVS))
	@mkdir -p $(PD)/chk
	@rm -f $(PD_LVS_LOGS); \
	 $(PY) verify/lvs_batch.py --logs --work $(PD)/chk/lvs_batch $(PD_LVS) > $(PD)/chk/lvs_batch.log 2>&1; \
	 st=$$?; tail -n 1 $(PD)/chk/lvs_batch.log; [ $$st -le 1 ] && ls $(PD_LVS_LOGS) >/dev/null
$(PD)/ext/%.spice: $(PD)/layout/%.gds $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top $* --cdl $(PD)/layout/$*.cdl --out $(dir $@) >/dev/null

# steps down to one TDC LSB: the LSB per corner the TDC measured on its extracted line
$(PD)/results.json: usecases/pd/pd_bench.py $(PD)/ext/si_bbpd.spice $(PD)/ext/pfd.spice $(BUILD)/tdc/results.json
	@echo "[pd] extracted phase detectors: tt/ss/ff sweeps + bisection on $(PD_JOBS) workers"
	@$(PY) usecases/pd/pd_bench.py --si $(PD)/ext/si_bbpd.spice --pfd $(PD)/ext/pfd.spice \
	  --tdc $(BUILD)/tdc/results.json --out $(PD)/sim --json $@ --jobs $(PD_JOBS) > $(PD)/run.log 2>&1 \
	  || { tail -n 20 $(PD)/run.log; exit 1; }
	@tail -n 1 $(PD)/run.log

PD_CHK := $(foreach k,drc lvs,$(foreach d,si_bbpd si_bbpd_pair pfd,$(PD)/chk/$(k)_$(d).log))
reports/phase_detect.md: usecases/pd/report.py $(PD)/results.json $(PD_CHK)
	@$(PY) usecases/pd/report.py --json $(PD)/results.json --chk $(PD)/chk --layout $(PD)/layout --out $@
