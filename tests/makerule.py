"""One rule of the checkout's Makefile run on a scratch build, its Python a stand-in: what make
does with a batch check's exit status (the use cases' kit DRC/LVS batches).

`batch_rule` runs `make` in the checkout with BUILD in tmp_path and PY a /bin/sh stand-in
(conftest.stand_in) that writes LINE as the verdict log (OUT.log) of every layout it is given
(--logs) and exits CODE, as verify/drc_batch.py and lvs_batch.py do (exit 2: their error line
is each log's last line, vcommon.cli). The layouts the rule depends on are given with `-o`
(treated as old, their rules not run): nothing else is built.
"""
import os
import subprocess

from conftest import ROOT, stand_in

# the variables of a make that runs the tests (make test): this make is not its child
PARENT_MAKE = ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES", "BUDRIFT_TIMES")

# a verdict log per layout (every argument under a chk folder that is no layout, CDL or the
# batch's work folder), then the status line; the same line on stderr for an error
STAND_IN = """code={code}; line='{line}'
for a in "$@"; do
  case "$a" in
    */drc_batch|*/lvs_batch|*.gds|*.cdl) ;;
    */chk/*|*/chk_c/*) [ -n "{logs}" ] && echo "$line" > "$a.log" ;;
  esac
done
if [ "$code" = 2 ]; then echo "$line" >&2; else echo "$line"; fi
exit $code"""


def batch_rule(tmp_path, target, old, code, line, logs=True):
    """make TARGET (a path under BUILD) with a stand-in batch that exits `code` after writing
    `line` into every layout's log (none when logs is False); OLD: the layouts (paths under
    BUILD) the rule depends on.  The CompletedProcess and the scratch BUILD."""
    build = tmp_path / "build"
    env = stand_in(tmp_path, "python", STAND_IN.format(code=code, line=line, logs="y" if logs else ""))
    env = {k: v for k, v in env.items() if k not in PARENT_MAKE}
    p = subprocess.run(["make", "-C", ROOT, f"BUILD={build}", f"PY={tmp_path / 'bin' / 'python'}",
                        *(f"-o{build / o}" for o in old), str(build / target)],
                       capture_output=True, text=True, env=env, timeout=300)
    return p, build


# (exit status, logs written, make goes on): a verdict, clean (0) or not (1), is the tests' to
# judge from the logs; a batch that cannot judge (2) stops make; so does one that wrote no log
OUTCOMES = [(0, True, True), (1, True, True), (2, True, False), (0, False, False), (1, False, False)]


def judge(tmp_path, target, old, logs, code, wrote, goes_on):
    """batch_rule, then what make did: it went on (logs: every log, paths under BUILD, holds the
    batch's line) or it stopped (the batch's last line, its error for exit 2, is in its output)."""
    line = {0: "CLEAN x: 0", 1: "VIOLATIONS x: 1"}.get(code, "batch.py: error: gallery.gds: kit run gave no report")
    p, build = batch_rule(tmp_path, target, old, code, line, wrote)
    said = p.stdout + p.stderr
    if goes_on:
        assert p.returncode == 0, said
        for log in logs:
            assert (build / log).read_text().strip() == line, log
    else:
        assert p.returncode != 0, f"make went on after exit {code} ({'with' if wrote else 'without'} logs): {said}"
        assert line in said, said
