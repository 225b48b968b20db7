# Synthesized blocks on our library and on the kit's (issue 13): the kit's
# cells characterised by our benches (a built Liberty, never committed), Yosys,
# OpenROAD and OpenSTA on both, kit DRC/LVS of ours, reports/synth.md.
# (lib/lef/budrift.lef is order-only: its rule hangs on the phony `layouts`, so it is
# rewritten by every make; the cells' GDS it is made from are the real prerequisites.)
# Included by the top Makefile; uses its PY, BUILD, NPROC, CELLS and char/cmos's
# CMOS_DESC, CMOS_CHAR_SRC.
SYNTH_OUT   := $(BUILD)/synth
KIT_BENCH   := $(SYNTH_OUT)/kitlib/kit_bench_tt.lib
SYNTH_SRC   := $(wildcard usecases/synth/*.py usecases/synth/*.tcl tests/cases/synth/*.v) \
               usecases/block/merge.py usecases/block/netlist.py usecases/block/flow_procs.tcl verify/drc.py verify/lvs.py

.PHONY: kit-lib synth
kit-lib: $(KIT_BENCH)
synth: reports/synth.md
all: reports/synth.md

# the kit counterparts of our row cells (and the kit's flip-flop and latch) on
# our benches at tt; for cost (CI), every kit cell's delays on a 4x4 subset of the 7x7 grid
# (the same index values at 4 of the 7 points: STA interpolates between them) and the
# sequential cells' constraints at the kit's fastest constraint slew only (the
# characteriser itself takes the full grids: --grid 7x7, --seq-grid 4, --seq-delay-grid 7x7)
$(KIT_BENCH): usecases/synth/synth.mk $(CMOS_DESC)/.stamp char/cmos/kitlib.py char/cmos/compare_kit.py char/cmos/sequential.py $(CMOS_CHAR_SRC)
	@echo "[synth] kit cells on our benches (tt)"
	@$(PY) char/cmos/kitlib.py --desc $(CMOS_DESC) --work $(SYNTH_OUT)/kitlib --out $@ --jobs $(NPROC) --grid 4x4 --seq-grid 1 --seq-delay-grid 4x4

$(SYNTH_OUT)/result.json: $(KIT_BENCH) lib/lib/budrift_tt.lib $(SYNTH_SRC) \
                          $(foreach c,$(CMOS_ROW),$(BUILD)/cells/$(c)/$(c).gds cells/$(c)/$(c).cdl) \
                          | lib/lef/budrift.lef
	@echo "[synth] Yosys + OpenROAD + OpenSTA on both libraries, DRC + LVS of ours"
	@$(PY) usecases/synth/run.py --out $(SYNTH_OUT) --kit-lib $(KIT_BENCH) --kit-gds-dir $(SYNTH_OUT)/kitlib \
	    --jobs $(NPROC)

reports/synth.md: $(SYNTH_OUT)/result.json usecases/synth/report.py
	@$(PY) usecases/synth/report.py --result $< --md $@ --png-dir reports
