# Budrift use case 1 (issue 6): the quiet ring DCO.  Outputs under build/dco/.
DCO      := $(BUILD)/dco
DCO_CELLS := si_dco_bank_lo si_dco_bank_hi si_inv_f1 si_inv_f2 si_iv
DCO_GDS  := $(foreach c,$(DCO_CELLS),$(BUILD)/cells/$(c)/$(c).gds)
DCO_SRC  := usecases/dco/assemble.py usecases/tdc/assemble.py usecases/dco/si_dco_stage.cdl \
            $(wildcard cells/si_dco_bank*/*.cdl cells/si_inv_f1/*.cdl cells/si_inv_f2/*.cdl cells/si_iv/*.cdl)

.PHONY: dco
dco: reports/dco.md lib/lef/si_dco_stage.lef
all: reports/dco.md lib/lef/si_dco_stage.lef

# the ring: bank | 10 x si_dco_stage | si_inv_f2 | si_iv; the stage cell is built with it
$(DCO)/layout/si_dco_ring.gds: $(DCO_SRC) $(DCO_GDS)
	@$(PY) usecases/dco/assemble.py --cells $(BUILD)/cells --out $(DCO)/layout

# the DCO stage as a library cell (issue 14), as the TDC slice (usecases/tdc/tdc.mk): its LEF
# (CLASS BLOCK, edge pins), its GDS, LEF MACRO and size beside the tool-made cells in build/cells
# and its Magic extraction beside theirs in build/extract (char/si benches it there)
lib/lef/si_dco_stage.lef: $(DCO)/layout/si_dco_ring.gds
	@mkdir -p $(dir $@)
	@cp $(DCO)/layout/si_dco_stage.lef $@.tmp && mv $@.tmp $@
$(BUILD)/cells/si_dco_stage/si_dco_stage.gds: $(DCO)/layout/si_dco_ring.gds
	@mkdir -p $(dir $@)
	@cp $(DCO)/layout/si_dco_stage.stats.json $(dir $@)
	@sed -n '/^MACRO si_dco_stage/,/^END si_dco_stage/p' $(DCO)/layout/si_dco_stage.lef > $(dir $@)si_dco_stage.lef
	@cp $(DCO)/layout/si_dco_stage.gds $@.tmp && mv $@.tmp $@
$(BUILD)/cells/si_dco_stage/si_dco_stage.stats.json $(BUILD)/cells/si_dco_stage/si_dco_stage.lef: \
  $(BUILD)/cells/si_dco_stage/si_dco_stage.gds
$(BUILD)/extract/si_dco_stage/si_dco_stage.spice: $(BUILD)/cells/si_dco_stage/si_dco_stage.gds $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top si_dco_stage --cdl $(DCO)/layout/si_dco_stage.cdl --out $(dir $@) >/dev/null
	@echo "[extract] si_dco_stage"

# kit DRC (main+extra, no density) and LVS of the stage alone, the bank and the whole ring
# (the ring: ten stages abutted), and of the cascoded ring (issue 16): one kit DRC run and one
# kit LVS run, each layout judged alone (verify/drc_batch.py, verify/lvs_batch.py; --rename:
# both rings are si_dco_ring), a log each
DCO_DRC := $(foreach c,stage bank ring,--cell $(DCO)/layout/si_dco_$(c).gds si_dco_$(c) $(DCO)/chk/drc_$(c)) \
           --cell $(DCO)/layout_c/si_dco_ring.gds si_dco_ring $(DCO)/chk_c/drc_ring
DCO_LVS := $(foreach c,stage bank ring,--cell $(DCO)/layout/si_dco_$(c).gds $(DCO)/layout/si_dco_$(c).cdl si_dco_$(c) $(DCO)/chk/lvs_$(c)) \
           --cell $(DCO)/layout_c/si_dco_ring.gds $(DCO)/layout_c/si_dco_ring.cdl si_dco_ring $(DCO)/chk_c/lvs_ring
DCO_CHK_GDS := $(DCO)/layout/si_dco_ring.gds $(DCO)/layout_c/si_dco_ring.gds
# (make stops when a batch cannot judge, exit 2: one line; a violation or a mismatch, exit 1, is
# the tests' to judge from the logs, as the kit XOR's; the logs are removed first, so those it
# finds are this run's)
DCO_DRC_LOGS := $(addsuffix .log,$(filter $(DCO)/chk%,$(DCO_DRC)))
DCO_LVS_LOGS := $(addsuffix .log,$(filter $(DCO)/chk%,$(DCO_LVS)))
$(DCO_DRC_LOGS) &: $(DCO_CHK_GDS)
	@mkdir -p $(DCO)/chk $(DCO)/chk_c
	@rm -f $(DCO_DRC_LOGS); \
	 $(PY) verify/drc_batch.py --rename --logs --work $(DCO)/chk/drc_batch $(DCO_DRC) > $(DCO)/chk/drc_batch.log 2>&1; \
	 st=$$?; tail -n 1 $(DCO)/chk/drc_batch.log; [ $$st -le 1 ] && ls $(DCO_DRC_LOGS) >/dev/null
$(DCO_LVS_LOGS) &: $(DCO_CHK_GDS)
	@mkdir -p $(DCO)/chk $(DCO)/chk_c
	@rm -f $(DCO_LVS_LOGS); \
	 $(PY) verify/lvs_batch.py --rename --logs --work $(DCO)/chk/lvs_batch $(DCO_LVS) > $(DCO)/chk/lvs_batch.log 2>&1; \
	 st=$$?; tail -n 1 $(DCO)/chk/lvs_batch.log; [ $$st -le 1 ] && ls $(DCO_LVS_LOGS) >/dev/null

$(DCO)/ext/si_dco_ring.spice: $(DCO)/layout/si_dco_ring.gds $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top si_dco_ring --cdl $(DCO)/layout/si_dco_ring.cdl --out $(dir $@) >/dev/null

$(DCO)/results.json: usecases/dco/dco_bench.py $(DCO)/ext/si_dco_ring.spice
	@$(PY) usecases/dco/dco_bench.py --ext $(DCO)/ext/si_dco_ring.spice \
	  --out $(DCO)/sim --json $@ --jobs $(NPROC) > $(DCO)/run.log 2>&1 || { tail -n 20 $(DCO)/run.log; exit 1; }
	@tail -n 2 $(DCO)/run.log

DCO_CHK := $(foreach k,drc lvs,$(foreach c,stage bank ring,$(DCO)/chk/$(k)_$(c).log))
reports/dco.md: usecases/dco/report.py $(DCO)/results.json $(DCO_CHK)
	@$(PY) usecases/dco/report.py --json $(DCO)/results.json --chk $(DCO)/chk --out $@

# beyond the acceptance: Monte Carlo with the kit's mismatch section (DCO_MC samples x 16 codes at tt);
# not part of `make` (about 150 s of CPU per sample)
DCO_MC ?= 20
.PHONY: dco-mc
dco-mc: reports/dco_mc.md
$(DCO)/mc.json: usecases/dco/dco_bench.py $(DCO)/ext/si_dco_ring.spice
	@$(PY) usecases/dco/dco_bench.py --ext $(DCO)/ext/si_dco_ring.spice \
	  --out $(DCO)/mc --json $@.tmp --jobs $(NPROC) --mc $(DCO_MC) && mv $@.tmp $@
reports/dco_mc.md: usecases/dco/mc_report.py usecases/dco/report.py $(DCO)/mc.json
	@cd usecases/dco && $(abspath $(PY)) mc_report.py --json $(abspath $(DCO)/mc.json) --out $(abspath $@)

# ---- issue 16: the cascoded ring (cascoded bank | si_dco_vbpc | 11 x si_inv_f1c) and the frequency pushing
# of both rings. The cascoded bank halves and the VBPC cell are use-case cells (usecases/dco/cells).
DCO_UC_CELLS := si_dco_bank_loc si_dco_bank_hic si_dco_vbpc
DCO_C_GDS := $(BUILD)/cells/si_inv_f1c/si_inv_f1c.gds $(foreach c,$(DCO_UC_CELLS),$(DCO)/cells/$(c)/$(c).gds)
all: reports/dco_cascode.md
$(DCO)/cells/%.gds: $(TOOL) usecases/dco/cells/%.cell
	@$(TOOL) --cell usecases/dco/cells/$*.cell --out $(dir $@) --z3 $(abspath $(VENV))/bin/z3
$(DCO)/layout_c/si_dco_ring.gds: usecases/dco/assemble.py $(DCO_C_GDS) $(wildcard cells/si_inv_f1c/*.cdl usecases/dco/cells/*/*.cdl)
	@$(PY) usecases/dco/assemble.py --cells $(BUILD)/cells --out $(DCO)/layout_c --family cascode --vbpc-cells $(DCO)/cells
$(DCO)/ext_c/si_dco_ring.spice: $(DCO)/layout_c/si_dco_ring.gds $(EXTRACTOR)
	@$(PY) verify/extract.py --gds $< --top si_dco_ring --cdl $(DCO)/layout_c/si_dco_ring.cdl --out $(dir $@) >/dev/null
# the cascoded ring's codes at tt/ss/ss27 and its pushing; the plain ring's pushing
$(DCO)/results_c.json: usecases/dco/dco_bench.py $(DCO)/ext_c/si_dco_ring.spice
	@$(PY) usecases/dco/dco_bench.py --family cascode --ext $(DCO)/ext_c/si_dco_ring.spice --out $(DCO)/sim_c \
	  --json $@.tmp --jobs $(NPROC) > $(DCO)/run_c.log 2>&1 && mv $@.tmp $@ || { tail -n 20 $(DCO)/run_c.log; exit 1; }
	@tail -n 2 $(DCO)/run_c.log
$(DCO)/push_plain.json: usecases/dco/dco_bench.py $(DCO)/ext/si_dco_ring.spice
	@$(PY) usecases/dco/dco_bench.py --push-only --ext $(DCO)/ext/si_dco_ring.spice --out $(DCO)/sim_push \
	  --json $@.tmp --jobs $(NPROC) > $(DCO)/run_push.log 2>&1 && mv $@.tmp $@ || { tail -n 20 $(DCO)/run_push.log; exit 1; }
	@tail -n 1 $(DCO)/run_push.log
reports/dco_cascode.md reports/dco_cascode.png &: $(VENV)/.stamp usecases/dco/cascode_report.py usecases/dco/report.py \
        $(DCO)/results_c.json $(DCO)/push_plain.json $(DCO)/chk_c/drc_ring.log $(DCO)/chk_c/lvs_ring.log
	@cd usecases/dco && $(abspath $(PY)) cascode_report.py --dir $(abspath $(DCO)) --out $(abspath reports/dco_cascode.md) \
	  --png $(abspath reports/dco_cascode.png)

# where the cascoded ring's pushing comes from: the extracted stage under ideal to real bias (tt);
# not part of `make`
.PHONY: dco-push-budget
dco-push-budget: reports/dco_push_budget.md
reports/dco_push_budget.md: usecases/dco/push_budget.py usecases/dco/dco_bench.py $(BUILD)/extract/si_inv_f1c/si_inv_f1c.spice \
        $(wildcard usecases/dco/cells/*/*.cdl) $(DCO)/push_plain.json
	@$(PY) usecases/dco/push_budget.py --stage $(BUILD)/extract/si_inv_f1c/si_inv_f1c.spice --out $(DCO)/budget \
	  --json $(DCO)/budget.json --report $@ --plain $(DCO)/push_plain.json --jobs $(NPROC)
