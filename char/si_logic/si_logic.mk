# char/si_logic: extracted benches of the SI logic and interface cells -> reports/si_logic.md
# (included by the top Makefile; uses PY, BUILD, NPROC from it)
SI_LOGIC_CELLS := si_nor2_f1 si_nor3_f1 si_latch_rs si_vi si_iv tbuf_c50f si_inv_f1 si_bias
SI_LOGIC_EXT   := $(foreach c,$(SI_LOGIC_CELLS),$(BUILD)/extract/$(c)/$(c).spice)
.PHONY: char-si-logic
all: reports/si_logic.md
char-si-logic: reports/si_logic.md
$(BUILD)/si_logic/char/results.json: char/si_logic/bench.py $(SI_LOGIC_EXT)
	@echo "[si_logic] extracted truth tables, delays, ripple at tt/ss/ff/ss27 on $(NPROC) workers"
	@$(PY) char/si_logic/bench.py --extract $(BUILD)/extract --out $(BUILD)/si_logic/char \
	    --jobs $(NPROC) --json $@.tmp --no-fail && mv $@.tmp $@
reports/si_logic.md: char/si_logic/report.py $(BUILD)/si_logic/char/results.json verify
	@$(PY) char/si_logic/report.py --results $(BUILD)/si_logic/char/results.json --build $(BUILD) --out $@
