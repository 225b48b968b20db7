"""The preflight (preflight.sh): every tool, kit file and setting the build and the tests call,
checked before anything is built, by `make`, by `.ci/run` and by the suite's start.  Each
missing thing is named on one line and the run exits 2; one case per item, the others present.
`.ci/run` installs the Debian packages first (a stand-in apt-get here: the real one is run by
CI itself) and passes with an empty HOME: nothing reads `~`."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import PREFLIGHT, ROOT, path_without, preflight

KIT = "ihp-sg13g2"
TEXT = open(PREFLIGHT).read()


def bash_list(name):
    """The words of preflight.sh's bash array NAME=(...)."""
    m = re.search(rf"^{name}=\(([^)]*)\)", TEXT, re.M)
    assert m, name
    return m.group(1).split()


DEBIAN_COMMANDS = bash_list("DEBIAN_COMMANDS")
EDA_COMMANDS = bash_list("EDA_COMMANDS")
KIT_FILES = bash_list("KIT_FILES")


def env_with(**kw):
    """This environment with PDK=ihp-sg13g2 and kw, less what a make above this run sets
    (its job server and CI's recipe timer), so a make started here is a newcomer's make."""
    e = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "BUDRIFT_TIMES")}
    e["PDK"] = KIT
    e.update({k: str(v) for k, v in kw.items()})
    return e


def one_line(p, *words):
    """Exit 2, and stderr is one line holding every word."""
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert len(err) == 1 and all(w in err[0] for w in words), p.stderr
    return err[0]


def test_preflight_passes_here_and_says_nothing():
    p = preflight(env=env_with())
    assert p.returncode == 0 and p.stdout == "" and p.stderr == "", p.stderr


def test_the_lists_are_whole():
    """Every command the Makefiles' recipes and the suites start is on one of the lists (a
    missing one would surface mid-build as a traceback)."""
    assert set(EDA_COMMANDS) >= {"ngspice", "magic", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp"}
    assert set(DEBIAN_COMMANDS) >= {"make", "cmake", "g++", "git", "python3"}
    assert len(KIT_FILES) >= 7


@pytest.mark.parametrize("command", DEBIAN_COMMANDS + EDA_COMMANDS)
def test_each_command_missing_from_path(tmp_path, command):
    p = preflight(env=env_with(PATH=path_without(command, tmp_path / "bin")))
    one_line(p, f"{command} is not on PATH")


def test_python3_without_venv(tmp_path):
    bin_dir = path_without("python3", tmp_path / "bin")
    fake = tmp_path / "bin" / "python3"
    fake.write_text("#!/bin/bash\n# a python3 without the venv module: every import fails\nexit 1\n")
    fake.chmod(0o755)
    one_line(preflight(env=env_with(PATH=bin_dir)), "python3 has no venv module", "python3-venv")


@pytest.mark.parametrize("value", ["", "/nonexistent/python3"])
def test_python_exe_unset_or_missing(value):
    one_line(preflight(env=env_with(PYTHON_EXE=value)), "PYTHON_EXE")


def test_python_exe_without_klayout(tmp_path):
    fake = tmp_path / "python3"
    fake.write_text("#!/bin/bash\n# a Python without the klayout module\nexit 1\n")
    fake.chmod(0o755)
    one_line(preflight(env=env_with(PYTHON_EXE=fake)), "cannot import klayout.db")


def test_flow_rc_rules_missing(tmp_path):
    one_line(preflight(env=env_with(FLOW_HOME=tmp_path)), "IHP_rcx_patterns.rules", str(tmp_path))


def test_pdk_root_unset():
    one_line(preflight(env=env_with(PDK_ROOT="")), "PDK_ROOT is not set")


def test_pdk_root_without_the_kit(tmp_path):
    one_line(preflight(env=env_with(PDK_ROOT=tmp_path)), f"PDK_ROOT={tmp_path} holds no {KIT}")


def test_a_kit_that_is_not_there():
    one_line(preflight(env=env_with(PDK="nokit")), "PDK=nokit", KIT)


def kit_without(rel, root):
    """root/ihp-sg13g2: links to the real kit's entries, except along `rel`, whose folders
    are made and whose file is left out."""
    real = os.path.join(os.environ["PDK_ROOT"], KIT)
    src, dst = real, os.path.join(root, KIT)
    parts = rel.split("/")
    for k, part in enumerate(parts):
        os.makedirs(dst, exist_ok=True)
        for name in os.listdir(src):
            if name != part:
                os.symlink(os.path.join(src, name), os.path.join(dst, name))
        src, dst = os.path.join(src, part), os.path.join(dst, part)
    assert not os.path.exists(os.path.join(root, KIT, rel))
    return root


@pytest.mark.parametrize("rel", KIT_FILES)
def test_each_kit_file_missing(tmp_path, rel):
    p = preflight(env=env_with(PDK_ROOT=kit_without(rel, tmp_path / "pdk")))
    one_line(p, rel)


def test_every_miss_on_its_own_line(tmp_path):
    """Two things missing: two lines, still exit 2."""
    p = preflight(env=env_with(PATH=path_without("ngspice", tmp_path / "bin"), PDK_ROOT=tmp_path))
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 2, p.stderr
    assert "ngspice" in err[0] and "holds no" in err[1], p.stderr


# ------------------------------------------------------------------ make runs it first
def scratch_make(tmp_path, *args, env):
    """`make ARGS` on copies of the Makefile and preflight.sh alone: a preflight that stops
    make leaves the folder as it found it."""
    for f in ("Makefile", "preflight.sh"):
        shutil.copy(os.path.join(ROOT, f), tmp_path / f)
    p = subprocess.run(["make", *args], capture_output=True, text=True, cwd=tmp_path, env=env, timeout=120)
    assert sorted(os.listdir(tmp_path)) == ["Makefile", "preflight.sh"], os.listdir(tmp_path)
    return p


def test_make_stops_on_a_missing_tool(tmp_path):
    env = env_with(PATH=path_without("ngspice", tmp_path / "bin"))
    work = tmp_path / "w"
    work.mkdir()
    one_line(scratch_make(work, "tool", env=env), "ngspice is not on PATH")


def test_make_stops_without_the_kit(tmp_path):
    work = tmp_path / "w"
    work.mkdir()
    one_line(scratch_make(work, "tool", env=env_with(PDK_ROOT=tmp_path)), "holds no ihp-sg13g2")


def test_make_refuses_a_kit_that_is_not_there(tmp_path):
    one_line(scratch_make(tmp_path, "PDK=nokit", "tool", env=env_with()), "PDK=nokit")


def test_make_stops_when_the_preflight_cannot_run(tmp_path):
    """A preflight.sh that is not there (nothing said, no "ok") stops make too."""
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    p = subprocess.run(["make", "tool"], capture_output=True, text=True, cwd=tmp_path, env=env_with(), timeout=120)
    assert sorted(os.listdir(tmp_path)) == ["Makefile"], os.listdir(tmp_path)
    one_line(p, "preflight.sh")


def test_make_ignores_the_shells_pdk():
    """An image's PDK (another kit's name, here nokit) is not read: the Makefile sets the kit,
    its preflight passes and make goes on (`-n`: nothing run)."""
    p = subprocess.run(["make", "-n", "venv"], capture_output=True, text=True, cwd=ROOT,
                       env=env_with(PDK="nokit"), timeout=120)
    assert p.returncode == 0 and "preflight" not in p.stderr, p.stderr


# ------------------------------------------------------------------ .ci/run installs, then checks
def fake_ci_bin(tmp_path, path, apt_rc=0):
    """A PATH (path, made by path_without) whose apt-get and make record their arguments in
    tmp_path/calls and exit 0 (apt-get: apt_rc)."""
    calls = tmp_path / "calls"
    for name, rc in (("apt-get", apt_rc), ("make", 0)):
        f = os.path.join(path, name)
        if os.path.lexists(f):
            os.unlink(f)
        with open(f, "w") as fh:
            fh.write(f"#!/bin/bash\necho \"{name} $*\" >> {calls}\n"
                     f"{'echo E: Unable to locate package' if rc else ''}\nexit {rc}\n")
        os.chmod(f, 0o755)
    return calls


def ci_run(tmp_path, env):
    env["BUDRIFT_CI_DIR"] = str(tmp_path / "ci")
    return subprocess.run(["bash", os.path.join(ROOT, ".ci", "run")], capture_output=True, text=True,
                          env=env, timeout=300)


def ci_packages():
    m = re.search(r'^DEBIAN_PACKAGES="([^"]*)"', open(os.path.join(ROOT, ".ci", "run")).read(), re.M)
    assert m
    return m.group(1).split()


def test_ci_installs_every_debian_package_once_then_builds(tmp_path):
    calls = fake_ci_bin(tmp_path, path_without("apt-get", tmp_path / "bin"))
    p = ci_run(tmp_path, env_with(PATH=str(tmp_path / "bin"), HOME=tmp_path / "home"))
    assert p.returncode == 0, p.stderr
    got = calls.read_text().splitlines()
    assert got == ["apt-get update -q",
                   "apt-get install -y -q --no-install-recommends " + " ".join(ci_packages()),
                   "make test"], got
    pkgs = set(ci_packages())
    assert set(DEBIAN_COMMANDS) <= pkgs and "python3-venv" in pkgs, (DEBIAN_COMMANDS, pkgs)


def test_ci_stops_when_apt_fails(tmp_path):
    calls = fake_ci_bin(tmp_path, path_without("apt-get", tmp_path / "bin"), apt_rc=100)
    p = ci_run(tmp_path, env_with(PATH=str(tmp_path / "bin")))
    one_line(p, ".ci/run: error: apt-get could not install", "Unable to locate package")
    assert "make test" not in calls.read_text()


def test_ci_stops_on_a_missing_tool(tmp_path):
    calls = fake_ci_bin(tmp_path, path_without("openroad", tmp_path / "bin"))
    p = ci_run(tmp_path, env_with(PATH=str(tmp_path / "bin")))
    one_line(p, "openroad is not on PATH")
    assert "make test" not in calls.read_text()
    assert "==== open list (OPEN.md): open figures, listed misses ====" in p.stdout


def test_ci_stops_without_the_kit(tmp_path):
    calls = fake_ci_bin(tmp_path, path_without("apt-get", tmp_path / "bin"))
    p = ci_run(tmp_path, env_with(PATH=str(tmp_path / "bin"), PDK_ROOT=tmp_path))
    one_line(p, "holds no ihp-sg13g2")
    assert "make test" not in calls.read_text()


# ------------------------------------------------------------------ nothing reads ~
HOME_READS = r"expanduser|Path\.home\(|\$HOME\b|\$\{HOME|environ\[[\"']HOME|environ\.get\([\"']HOME|getenv\([\"']HOME|[\"']~/"


def home_reads(root):
    """[(file, line)] of every tracked source line that reads the home folder."""
    files = subprocess.run(["git", "ls-files"], capture_output=True, text=True, cwd=root, check=True).stdout.split()
    out = []
    for f in files:
        if f.endswith((".md", ".gds", ".png", ".pdf")) or f == "tests/test_preflight.py":
            continue
        path = os.path.join(root, f)
        if not os.path.isfile(path):
            continue
        for k, line in enumerate(open(path, errors="replace"), 1):
            if re.search(HOME_READS, line):
                out.append((f, k))
    return out


def test_nothing_reads_home():
    assert home_reads(ROOT) == []


def test_a_home_read_is_found(tmp_path):
    """The scan's own negative: a copy of the tree with one script reading ~ is caught."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "a.py").write_text("import os\ncfg = os.path.expanduser('~/.budrift')\n")
    (tmp_path / "b.sh").write_text("cat $HOME/.magicrc\n")
    subprocess.run(["git", "add", "a.py", "b.sh"], cwd=tmp_path, check=True)
    assert home_reads(str(tmp_path)) == [("a.py", 2), ("b.sh", 1)]
