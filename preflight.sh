#!/usr/bin/env bash
# Everything the build and the tests call, checked before anything is built: `make` runs
# this first (a newcomer's make says what is missing before it starts), `.ci/run` runs it
# after installing the Debian packages, and the test suite runs it at its start.
# Prints one line per missing thing and exits 2; prints nothing and exits 0 when all is
# there.  Uses bash builtins only, so it still runs on a PATH that lacks a tool.
# Usage: bash preflight.sh       (reads PATH, PDK, PDK_ROOT, PYTHON_EXE, FLOW_HOME)

# Debian packages (.ci/run installs these; README "Set-up")
DEBIAN_COMMANDS=(make cmake g++ git python3)
# not from Debian: the image's EDA tools (Debian's versions differ or are absent)
EDA_COMMANDS=(ngspice magic klayout openroad sta yosys iverilog vvp)
# the kit's files the flow reads (relative to $PDK_ROOT/ihp-sg13g2)
KIT_FILES=(libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
           libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
           libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
           libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
           libs.tech/klayout/tech/drc/run_drc.py
           libs.tech/klayout/tech/lvs/run_lvs.py
           libs.tech/ngspice/.spiceinit)
KIT=ihp-sg13g2
# the flow's extraction rules for the kit (the routed block's and synthesized blocks' RC)
RCX_RULES=${FLOW_HOME:-/opt/orfs/flow}/platforms/$KIT/IHP_rcx_patterns.rules

miss=0
missing() { printf 'budrift preflight: %s\n' "$1" >&2; miss=1; }

for c in "${DEBIAN_COMMANDS[@]}"; do
    command -v "$c" >/dev/null || missing "$c is not on PATH (Debian package: README, Set-up)"
done
if command -v python3 >/dev/null && ! python3 -c 'import venv, ensurepip' 2>/dev/null; then
    missing "python3 has no venv module (Debian package python3-venv)"
fi
for c in "${EDA_COMMANDS[@]}"; do
    command -v "$c" >/dev/null || missing "$c is not on PATH"
done
if [[ -z ${PYTHON_EXE:-} || ! -x $PYTHON_EXE ]]; then
    missing "PYTHON_EXE (the Python with the klayout module, for the kit's DRC/LVS) is not set or not executable: '${PYTHON_EXE:-}'"
elif ! "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null; then
    missing "PYTHON_EXE=$PYTHON_EXE cannot import klayout.db"
fi
[[ -f $RCX_RULES ]] || missing "the flow's RC rules $RCX_RULES are not there (FLOW_HOME)"

if [[ ${PDK:-$KIT} != "$KIT" ]]; then
    missing "PDK=$PDK: Budrift is drawn on $KIT only"
elif [[ -z ${PDK_ROOT:-} ]]; then
    missing "PDK_ROOT is not set: point it at the folder that holds $KIT"
elif [[ ! -d $PDK_ROOT/$KIT ]]; then
    missing "PDK_ROOT=$PDK_ROOT holds no $KIT"
else
    for f in "${KIT_FILES[@]}"; do
        [[ -e $PDK_ROOT/$KIT/$f ]] || missing "the kit's $f is not under $PDK_ROOT/$KIT"
    done
fi
[[ $miss == 0 ]] || exit 2
