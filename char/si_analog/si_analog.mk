# char/si_analog: the analog SI cells (si_bias, si_cascode_bias, DCO bank halves) measured
# on their extracted netlists -> build/si_analog/results.json (their Liberty entries in
# char/si/si.mk, their datasheets in char/si_logic/si_logic.mk) and reports/si_analog.md
# (included by the top Makefile; uses PY, BUILD, NPROC from it)
SI_ANALOG_CELLS := si_bias si_cascode_bias si_dco_bank_lo si_dco_bank_hi
SI_ANALOG_JSON  := $(BUILD)/si_analog/results.json
.PHONY: char-si-analog
all: reports/si_analog.md
char-si-analog: reports/si_analog.md
$(SI_ANALOG_JSON): char/si_analog/analogchar.py char/si/run.py char/si/si_char.py \
                   $(foreach c,$(SI_ANALOG_CELLS),$(BUILD)/extract/$(c)/$(c).spice)
	@echo "[si_analog] bias, cascode bias, DCO bank (16 codes) at tt/ss/ff/ss27 on $(NPROC) workers"
	@$(PY) char/si_analog/analogchar.py --extract $(BUILD)/extract --out $(BUILD)/si_analog/sim \
	    --jobs $(NPROC) --json $@
reports/si_analog.md reports/si_analog.png &: $(VENV)/.stamp $(SI_ANALOG_JSON) char/si_analog/report.py
	@$(PY) char/si_analog/report.py --results $(SI_ANALOG_JSON) --md reports/si_analog.md --png reports/si_analog.png
