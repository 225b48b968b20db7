"""Shared helpers for the Budrift verification runners (verify/*.py).

Interpreter: any Python 3 that can `import klayout.db` -- the project venv
(.venv/bin/python) or the kit's $PYTHON_EXE (/opt/eda/bin/python3).  The
kit's own run_drc.py / run_lvs.py are always started with $PYTHON_EXE
(default /opt/eda/bin/python3), which is the only one they work with.

Error policy: bad input or a tool failure ends with ONE line on stderr
("<runner>: error: <file>: <problem>") and exit code 2; outputs are built in
a temporary directory beside the output directory and moved into place only
when the run has a result, so a failed run leaves no partial outputs.
The checkers outside verify/ (char/arc_check, char/si/logic.py, char/si/libchar.py,
usecases/block/sta.py, usecases/block/access.py, char/cmos/compare.py --check,
release/release.py) follow the same policy through `cli`: exit 1 is a miss, and only that.
So do the scripts make judges by their exit code that have no miss, and never exit 1:
char/cmos (characterize, compare_kit, kitlib), char/dc/dc_bench.py, char/si (rings, analog),
the use cases' benches (tdc_sim, dco_bench, pd_bench), assemblers (usecases/tdc, dco, pd
assemble.py) and block flow (usecases/block run, netlist, merge), verify/bench.py.
"""
import contextlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

EXIT_OK, EXIT_FAIL, EXIT_ERROR = 0, 1, 2


class VerifyError(Exception):
    """A problem with an input file or a tool; message names the file."""


def one_line(msg):
    """A message as one line (a tool's message may have several)."""
    return " | ".join(s.strip() for s in str(msg).splitlines() if s.strip())


def die(prog, msg):
    print(f"{prog}: error: {one_line(msg)}", file=sys.stderr)
    sys.exit(EXIT_ERROR)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise VerifyError(f"{kit}: IHP SG13G2 kit not found (set PDK_ROOT)")
    return kit


def kit_python():
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not (os.path.isfile(exe) and os.access(exe, os.X_OK)):
        raise VerifyError(f"{exe}: PYTHON_EXE (klayout-carrying python) not executable")
    return exe


def kit_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", str(pdk_root().parent))
    return env


def check_gds(path, top):
    """Check that `path` is a readable GDS/OASIS holding cell `top`.
    Returns the klayout.db.Layout."""
    import klayout.db as kdb
    p = Path(path)
    if not p.exists():
        raise VerifyError(f"{path}: GDS file does not exist")
    if not p.is_file():
        raise VerifyError(f"{path}: not a regular file")
    if p.suffix.lower() not in (".gds", ".gds2", ".oas"):
        # the kit runners refuse other names
        raise VerifyError(f"{path}: layout file name must end in .gds or .oas")
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except Exception as e:  # klayout raises RuntimeError with a long text
        first = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        raise VerifyError(f"{path}: unreadable layout ({first})")
    if top is not None and not ly.has_cell(top):
        tops = ",".join(c.name for c in ly.top_cells())
        raise VerifyError(f"{path}: no cell named '{top}' (top cells: {tops or 'none'})")
    return ly


def check_text_file(path, what):
    p = Path(path)
    if not p.exists():
        raise VerifyError(f"{path}: {what} does not exist")
    if not p.is_file():
        raise VerifyError(f"{path}: {what} is not a regular file")
    try:
        return p.read_text()
    except UnicodeDecodeError:
        raise VerifyError(f"{path}: {what} is not a text file")


class StagedOutput:
    """A temp dir beside `out`; commit() moves its entries into `out`
    (replacing entries of the same name), abort() deletes it."""

    def __init__(self, out):
        self.out = Path(out).resolve()
        self.out.parent.mkdir(parents=True, exist_ok=True)
        if self.out.exists() and not self.out.is_dir():
            raise VerifyError(f"{out}: output path exists and is not a directory")
        self.tmp = Path(tempfile.mkdtemp(prefix=f".{self.out.name}.tmp-", dir=self.out.parent))

    def commit(self):
        self.out.mkdir(parents=True, exist_ok=True)
        for entry in sorted(self.tmp.iterdir()):
            dest = self.out / entry.name
            if dest.is_dir() and not dest.is_symlink():
                shutil.rmtree(dest)
            elif dest.exists() or dest.is_symlink():
                dest.unlink()
            os.replace(entry, dest)
        shutil.rmtree(self.tmp, ignore_errors=True)

    def abort(self):
        shutil.rmtree(self.tmp, ignore_errors=True)


@contextmanager
def staged(out):
    """Yield a temp dir beside `out`; its entries replace those in `out` only when
    the block ends without an exception (no partial outputs otherwise)."""
    stage = StagedOutput(out)
    try:
        yield stage.tmp
    except BaseException:
        stage.abort()
        raise
    stage.commit()


def plain_path(path, tmp, name):
    """The kit runners build a shell command from a file path: return the path, or a
    copy named tmp/name when the path holds characters that command may mangle."""
    path = Path(path).resolve()
    if re.fullmatch(r"[\w./+-]+", str(path)):
        return path
    shutil.copyfile(path, Path(tmp) / name)
    return Path(tmp) / name


def run_tool(cmd, what, subject, timeout, **kw):
    """Run an external tool with stdout+stderr captured; returns (proc, seconds)."""
    t0 = time.time()
    try:
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout, **kw)
    except subprocess.TimeoutExpired:
        raise VerifyError(f"{subject}: {what} did not finish within {timeout} s")
    return proc, time.time() - t0


def cli(prog, subject, run, args, logs=()):
    """Call run(args) the way every checker's main does: a VerifyError, a file it cannot
    read or any internal error ends as one line on stderr with exit 2 (never a traceback
    with exit 1, which would read as "violations"), and as the last line of each of `logs`
    (a batch's per-layout logs: every layout of a failed batch has no verdict)."""
    try:
        return run(args)
    except VerifyError as e:
        msg = str(e)
    except OSError as e:            # a file it cannot read or write names itself
        msg = f"{e.filename}: {e.strerror or e}" if e.filename else f"{subject}: {type(e).__name__}: {e}"
    except Exception as e:
        msg = f"{subject}: internal error {type(e).__name__}: {e}"
    for log in logs:
        try:
            write_log(log, f"{prog}: error: {one_line(msg)}")
        except OSError:             # (the error may be this log's): at least no earlier verdict in it
            with contextlib.suppress(OSError):
                os.unlink(log)
    die(prog, msg)


def write_log(path, line):
    """A verdict log (a make target): one line, written whole or not at all."""
    tmp = f"{path}.tmp"
    Path(tmp).write_text(line + "\n")
    os.replace(tmp, path)


# the run time that drc.py and lvs.py end a verdict line with: "(51.33 s)"
RUN_TIME = re.compile(r" \(\d+(?:\.\d+)? s\)$")


def without_run_time(line):
    """A verdict line as a committed report quotes it: without the run time at its end (the
    time stays in the log under build/), so a report rebuilt from the same layouts is the
    same file."""
    return RUN_TIME.sub("", line)


# the line die() (and cli) ends a run with: "<runner>: error: <problem>"
ERROR_LINE = re.compile(r"^\S+: error: ")


def log_verdict(path):
    """The verdict line a check's log ends with (a make target: drc_batch.py/lvs_batch.py --logs),
    without its run time, as a committed report quotes it.  VerifyError when the log is missing,
    empty or ends with the check's error line: a check that did not run has no verdict to quote."""
    p = Path(path)
    if not p.is_file():
        raise VerifyError(f"{path}: no verdict log (the check did not run)")
    lines = p.read_text(errors="replace").strip().splitlines()
    if not lines:
        raise VerifyError(f"{path}: empty verdict log")
    if ERROR_LINE.match(lines[-1]):
        raise VerifyError(f"{path}: the check could not run ({lines[-1]})")
    return without_run_time(lines[-1])


def load_result(path, what):
    """A check's or bench's JSON result (a make target).  VerifyError when it is missing or is no
    JSON: a report never shows a result that is not there as a blank or a word."""
    text = check_text_file(path, what)
    try:
        return json.loads(text)
    except ValueError as e:
        raise VerifyError(f"{path}: {what} is no JSON ({e})")


def render_png(gds, png, width, height):
    """A picture of a layout with the kit's layer colours (KLayout), written atomically."""
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.load_layer_props(str(pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"))
    v.set_config("background-color", "#ffffff")
    v.max_hier()
    v.zoom_fit()
    tmp = f"{png}.tmp.png"
    v.save_image(tmp, width, height)
    os.replace(tmp, png)


def write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=2, sort_keys=False) + "\n")


def tail(path, n=5):
    try:
        lines = Path(path).read_text(errors="replace").strip().splitlines()
        return " | ".join(l.strip() for l in lines[-n:])
    except OSError:
        return ""


def parse_subckts(text):
    """Return {name: (pins, body_lines)} for a SPICE/CDL text (continuations joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    res, cur = {}, None
    for ln in lines:
        w = ln.split()
        if not w:
            continue
        k = w[0].lower()
        if k == ".subckt":
            if len(w) < 2:
                continue
            pins = [p for p in w[2:] if "=" not in p]
            cur = w[1]
            res[cur] = (pins, [])
        elif k == ".ends":
            cur = None
        elif cur is not None:
            res[cur][1].append(ln)
    return res


def find_subckt(subckts, name):
    if name in subckts:
        return name
    for k in subckts:
        if k.lower() == name.lower():
            return k
    return None
