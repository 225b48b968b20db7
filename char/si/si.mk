# char/si: the one SI characteriser (included by the top Makefile; uses PY, BUILD, NPROC, VENV).
# Cells and which measurements apply: char/si/cells.py. Bench library: char/si/benchlib.py.
# Measurements (each its results JSON) -> one report writer (char/si/report.py) -> reports;
# Liberty (liberty.py), Verilog (verilog_si.py) and datasheets (si_datasheet.py) from them.
# the cells of each measurement, from the table (stdlib python: works before the venv exists)
SI_CELLS_OF     = $(shell python3 char/si/cells.py $(1))
SI_EXT          = $(foreach c,$(1),$(BUILD)/extract/$(c)/$(c).spice)
SI_LIBPY        := char/si/benchlib.py char/si/cells.py char/si/levels.py
SI_RING_CELLS   := $(call SI_CELLS_OF,ring noise_margin ripple)
SI_LOGIC_CELLS  := $(call SI_CELLS_OF,truth)
SI_LIB_CELLS    := $(call SI_CELLS_OF,liberty)
SI_ANALOG_CELLS := $(call SI_CELLS_OF,bias bank)
SI_RINGS_JSON  := $(BUILD)/char_si/ext/results.json
SI_LOGIC_JSON  := $(BUILD)/si_logic/char/results.json
SI_LIB_JSON    := $(BUILD)/si_logic/lib/results.json
SI_ANALOG_JSON := $(BUILD)/si_analog/results.json
SI_REPORT      := $(PY) char/si/report.py

.PHONY: char-si char-si-logic char-si-analog si-datasheets kpex-check
all: reports/si_cells.md reports/si_logic.md reports/si_liberty.md reports/si_analog.md reports/si_datasheets.md
char-si: reports/si_cells.md
char-si-logic: reports/si_logic.md
char-si-analog: reports/si_analog.md
si-datasheets: reports/si_datasheets.md

# ---- measurements on the extracted netlists (all benches of a stage in parallel on NPROC workers)
# rings, noise margins, ripple of the "ring"/"noise_margin"/"ripple" cells
$(SI_RINGS_JSON): char/si/rings.py $(SI_LIBPY) $(call SI_EXT,$(SI_RING_CELLS) si_bias) \
                  $(foreach c,$(firstword $(call SI_CELLS_OF,ripple)),$(BUILD)/extract_rc/$(c)/$(c).spice)
	@echo "[char_si] extracted SI cells: rings, DC transfer, ripple on $(NPROC) workers"
	@$(PY) char/si/rings.py --extract $(BUILD)/extract --rc $(BUILD)/extract_rc \
	    --out $(BUILD)/char_si/ext --jobs $(NPROC) --json $@
# truth tables, delays, swing at tt/ss/ff/ss27 of the "truth" cells
$(SI_LOGIC_JSON): char/si/logic.py $(SI_LIBPY) $(call SI_EXT,$(SI_LOGIC_CELLS) si_bias)
	@echo "[si_logic] extracted truth tables, delays, ripple at tt/ss/ff/ss27 on $(NPROC) workers"
	@$(PY) char/si/logic.py --extract $(BUILD)/extract --out $(BUILD)/si_logic/char \
	    --jobs $(NPROC) --json $@.tmp --no-fail && mv $@.tmp $@
# Liberty arcs vs input slew, latch setup/hold by bisection, DC transfer of the "liberty" cells
$(SI_LIB_JSON): char/si/libchar.py char/si/logic.py $(SI_LIBPY) $(call SI_EXT,$(SI_LIB_CELLS) si_bias tbuf_c50f)
	@echo "[si_lib] Liberty arcs x 4 slews, latch setup/hold, DC transfer at tt/ss/ff on $(NPROC) workers"
	@$(PY) char/si/libchar.py --extract $(BUILD)/extract --out $(BUILD)/si_logic/lib \
	    --jobs $(NPROC) --json $@.tmp && mv $@.tmp $@
# bias, cascode bias, DCO bank of the analog cells
$(SI_ANALOG_JSON): char/si/analog.py $(SI_LIBPY) $(call SI_EXT,$(SI_ANALOG_CELLS))
	@echo "[si_analog] bias, cascode bias, DCO bank (16 codes) at tt/ss/ff/ss27 on $(NPROC) workers"
	@$(PY) char/si/analog.py --extract $(BUILD)/extract --out $(BUILD)/si_analog/sim \
	    --jobs $(NPROC) --json $@

# ---- the reports (one writer)
reports/si_cells.md: $(SI_RINGS_JSON) char/si/report.py
	@$(SI_REPORT) cells --results $< --out $@
reports/si_logic.md: $(SI_LOGIC_JSON) char/si/report.py verify
	@$(SI_REPORT) logic --results $< --build $(BUILD) --out $@
reports/si_liberty.md: $(SI_LIB_JSON) char/si/report.py
	@$(SI_REPORT) liberty --results $< --out $@
reports/si_analog.md reports/si_analog.png &: $(VENV)/.stamp $(SI_ANALOG_JSON) char/si/report.py
	@$(SI_REPORT) analog --results $(SI_ANALOG_JSON) --out reports/si_analog.md --png reports/si_analog.png

# ---- views: Liberty at tt/ss/ff, Verilog (path delays from the tt Liberty), datasheets
SI_LIBS := $(foreach k,tt ss ff,lib/lib/budrift_si_$(k).lib)
all: $(SI_LIBS) lib/verilog/budrift_si.v
lib/lib/budrift_si_%.lib: $(SI_LIB_JSON) $(SI_ANALOG_JSON) char/si/liberty.py char/si/cells.py char/si/analog.py \
                          $(foreach c,$(SI_LIB_CELLS) $(SI_ANALOG_CELLS),$(BUILD)/cells/$(c)/$(c).gds)
	@$(PY) char/si/liberty.py --results $< --analog $(SI_ANALOG_JSON) \
	    --stats-dir $(BUILD)/cells --corner $* --out $@
	@echo "[si_lib] wrote $@"
lib/verilog/budrift_si.v: lib/lib/budrift_si_tt.lib char/si/verilog_si.py char/cmos/verilog.py
	@$(PY) char/si/verilog_si.py --lib $< --out $@
# one-page SI datasheets (PDF in build/datasheets_si, not committed) and their index
reports/si_datasheets.md: $(VENV)/.stamp $(SI_LIBS) $(SI_LIB_JSON) $(SI_ANALOG_JSON) char/si/si_datasheet.py \
                          $(shell python3 char/si/cells.py --cdl liberty bias bank) \
                          $(foreach c,$(SI_LIB_CELLS) $(SI_ANALOG_CELLS),$(BUILD)/cells/$(c)/$(c).gds)
	@$(PY) char/si/si_datasheet.py --libdir lib/lib --results $(SI_LIB_JSON) --analog $(SI_ANALOG_JSON) \
	    --build $(BUILD) --out $(BUILD)/datasheets_si --md $@ --jobs $(NPROC)

# klayout-pex (2.5D) cross-check of Magic's extraction; not part of all/test
KPEX_VENV := $(BUILD)/kpex-venv
$(KPEX_VENV)/.stamp:
	/root/.pyenv/versions/3.12.1/bin/python -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --disable-pip-version-check klayout-pex
	touch $@
# si_inv_f1 and, as the reference, the kit's sg13g2_inv_1 (copied out and Magic-extracted by
# compare_kit.py exactly as our cells are)
KPEX_KIT := $(BUILD)/char_cmos/kit/sg13g2_inv_1
kpex-check: $(KPEX_VENV)/.stamp $(BUILD)/cells/si_inv_f1/si_inv_f1.gds $(BUILD)/extract/si_inv_f1/si_inv_f1.spice reports/compare_kit.md
	@$(PY) char/si/kpex_check.py --kpex $(KPEX_VENV)/bin/kpex --cell si_inv_f1 \
	    --gds $(BUILD)/cells/si_inv_f1/si_inv_f1.gds --magic $(BUILD)/extract/si_inv_f1/si_inv_f1.spice \
	    --out $(BUILD)/char_si/kpex --report $(BUILD)/char_si/kpex/kpex_check.md
	@$(PY) char/si/kpex_check.py --kpex $(KPEX_VENV)/bin/kpex --cell sg13g2_inv_1 \
	    --gds $(KPEX_KIT)/sg13g2_inv_1.gds --cdl $(KPEX_KIT)/sg13g2_inv_1.cdl --magic $(KPEX_KIT)/ext/sg13g2_inv_1.spice \
	    --out $(BUILD)/char_si/kpex_kit --report $(BUILD)/char_si/kpex_kit/kpex_check.md

# ---- issue 16: plain vs cascoded Pareto (10/20/40 uA x tt/ss/ff/ss27); not in `all` (CI time): `make si-cascode`
.PHONY: si-cascode
SI_PARETO_JSON := $(BUILD)/char_si/pareto.json
si-cascode: reports/si_cascode.md
$(SI_PARETO_JSON): char/si/rings.py $(SI_LIBPY) $(call SI_EXT,si_inv_f1 si_inv_f1c si_bias si_cascode_bias)
	@echo "[pareto] plain vs cascoded: 11-stage rings and DC transfer at 3 currents x 4 corners on $(NPROC) workers"
	@$(PY) char/si/rings.py --pareto --extract $(BUILD)/extract --out $(BUILD)/char_si/pareto --jobs $(NPROC) --json $@
reports/si_cascode.md reports/si_cascode.png &: $(VENV)/.stamp $(SI_PARETO_JSON) $(SI_RINGS_JSON) char/si/report.py
	@$(SI_REPORT) pareto --results $(SI_PARETO_JSON) --rings $(SI_RINGS_JSON) \
	    --out reports/si_cascode.md --png reports/si_cascode.png

# ---- issue 16: where the SI ring's supply ripple comes from (the ripple bench's ring, one part taken out
# at a time); not in `all` (CI time): `make si-ripple-budget`
.PHONY: si-ripple-budget
si-ripple-budget: reports/si_ripple_budget.md
reports/si_ripple_budget.md: char/si/ripple_budget.py $(SI_LIBPY) $(call SI_EXT,si_inv_f1c si_cascode_bias)
	@$(PY) char/si/ripple_budget.py --extract $(BUILD)/extract --out $(BUILD)/char_si/ripple_budget \
	    --json $(BUILD)/char_si/ripple_budget.json --report $@ --jobs $(NPROC)
