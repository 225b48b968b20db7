# char/si: characterisation of the EXTRACTED SI cells -> reports/si_cells.md
# (included by the top Makefile; uses PY, BUILD, NPROC from it)
SI_CHAR_CELLS := si_inv_f1 si_inv_f2 si_inv_f3 si_bias
SI_CHAR_EXT   := $(foreach c,$(SI_CHAR_CELLS),$(BUILD)/extract/$(c)/$(c).spice) \
                 $(BUILD)/extract_rc/si_inv_f1/si_inv_f1.spice
.PHONY: char-si kpex-check
all: reports/si_cells.md
char-si: reports/si_cells.md
reports/si_cells.md: char/si/si_char.py char/si/run.py $(SI_CHAR_EXT)
	@echo "[char_si] extracted SI cells: rings, DC transfer, ripple on $(NPROC) workers"
	@$(PY) char/si/si_char.py --extract $(BUILD)/extract --rc $(BUILD)/extract_rc \
	    --out $(BUILD)/char_si/ext --jobs $(NPROC) --report $@

# klayout-pex (2.5D) cross-check of one cell against Magic; not part of all/test
KPEX_VENV := $(BUILD)/kpex-venv
$(KPEX_VENV)/.stamp:
	/root/.pyenv/versions/3.12.1/bin/python -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --disable-pip-version-check klayout-pex
	touch $@
kpex-check: $(KPEX_VENV)/.stamp $(BUILD)/cells/si_inv_f1/si_inv_f1.gds $(BUILD)/extract/si_inv_f1/si_inv_f1.spice
	@$(PY) char/si/kpex_check.py --kpex $(KPEX_VENV)/bin/kpex --cell si_inv_f1 \
	    --gds $(BUILD)/cells/si_inv_f1/si_inv_f1.gds --magic $(BUILD)/extract/si_inv_f1/si_inv_f1.spice \
	    --out $(BUILD)/char_si/kpex --report $(BUILD)/char_si/kpex/kpex_check.md

# Liberty of the SI cells (inverters, NOR2/3, RS latch, V-I, I-V; bias, cascode bias, DCO bank)
# from the extracted measurements of char/si_logic/libchar.py and char/si_analog/analogchar.py
# (rules for the results in char/si_logic/si_logic.mk and char/si_analog/si_analog.mk)
SI_LIBS := $(foreach k,tt ss ff,lib/lib/budrift_si_$(k).lib)
all: $(SI_LIBS)
lib/lib/budrift_si_%.lib: $(BUILD)/si_logic/lib/results.json $(BUILD)/si_analog/results.json char/si/liberty.py \
                          char/si_analog/analogchar.py
	@$(PY) char/si/liberty.py --results $< --analog $(BUILD)/si_analog/results.json \
	    --stats-dir $(BUILD)/cells --corner $* --out $@
	@echo "[si_lib] wrote $@"

# behavioural Verilog of the SI slices, path delays from the tt Liberty
all: lib/verilog/budrift_si.v
lib/verilog/budrift_si.v: lib/lib/budrift_si_tt.lib char/si/verilog_si.py char/cmos/verilog.py
	@$(PY) char/si/verilog_si.py --lib $< --out $@
