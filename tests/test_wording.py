"""The project speaks in its own words, in every tracked file (no build needed).

1. `git grep` finds none of the words that credit a person, a brief, a lead or a session
   for what the project does (the acceptance's words, case-insensitive).
2. No tracked file names the specification, the kit notes or the reference documents by
   their file names: they are cited by title.
3. A file that cites the thesis, the specification or the kit notes gives the title at
   least once: V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991);
   the specification (Budrift — what the library is and what it must prove); the
   SG13G2 kit notes.
4. No limit is credited to an issue (a limit is the specification's, or Budrift's goal with
   its reason): no constant set to a number whose comment names an issue, no acceptance,
   goal, bound, limit or figure labelled with an issue, and no goal or 'where' of an open
   row (OPEN.md) naming one. An issue beside a title, as where a piece of work came from
   ("Use case 1 (issue 6)"), is no limit and is left.

Every word and file name below is built from two pieces, so that this file, which git grep
searches too, does not match itself.

NEGATIVE: on a scratch git tree that is clean but for one line, each word, each file name,
each citation without its title and each limit credited to an issue is found, in exactly
that file (and line); a tree that is no git repository, or whose OPEN.md is missing or holds
no open-figures table, is an error, never a pass.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, load_module

OPEN_ROWS = load_module(os.path.join(ROOT, "release", "release.py"), "release_wording").open_rows

# credited to a person, a brief, a lead or a session
WORDS = ["by " + "hand", "hand" + "-written", "hand " + "CDL", "user" + "'s", "the " + "brief", "the " + "lead",
         "session" + " [0-9]"]
# the specification, the kit notes and the reference documents (and their index) by file name
FILE_NAMES = ["SPEC" + ".md", "KIT" + "-NOTES", "../" + "shared", "shared" + "/seeds", "seeds" + "/",
              "si-logic-thesis" + "-subramanian", "current-mode-bicmos" + "-mvl", "7c8f603d" + "9dd9266c",
              "4d78832b" + "096e1521"]
SPEC_TITLE = "Budrift — what the library is and what it must prove"
THESIS_TITLE = "Switched-Current Logic for Digital Circuit Design"
KIT_NOTES_TITLE = "SG13G2 kit notes"
# an issue named as such ("issue N", "issue-N", "issues N, M"); built from pieces as above
ISSUE = r"\b" + "iss" + r"ues?[- ]?\d+"
LIMIT_WORDS = r"(?:acceptance|goals?|bounds?|limits?|figures?|requirements?)"
# (what a line does, the pattern that finds it): a limit credited to an issue
LIMIT_BY_ISSUE = [
    # NAME = 1.5  # issue N   /   A, B = 250, 150  // issue N   /   X := 5  # issue N
    ("a constant credited to an issue",
     r"^\s*(?:(?:static\s+)?(?:const|constexpr)\s+[\w:<>]+\s+)?[A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*\s*:?=\s*"
     r"[-+]?\d[\w.+-]*(?:\s*,\s*[-+]?\d[\w.+-]*)*\s*;?\s*(?:#|//|\*).*" + ISSUE),
    # (acceptance, issue N)   /   ACCEPTANCE (issue N)   /   goal: issue N
    ("a limit labelled with an issue", r"\b" + LIMIT_WORDS + r"\W{0,3}" + ISSUE),
    # the issue-N acceptance   /   issue N's goal   /   the issue-N figures
    ("an issue's limit", ISSUE + r"(?:'s)?[- ]" + LIMIT_WORDS + r"\b"),
]
OPEN_HEADER = "| figure | goal | measured now | where |"
# (what a file cites, the words that cite it, the title the file must then give)
CITES = [("the thesis", "the" + "sis", THESIS_TITLE),
         ("the specification", "specifi" + "cation", SPEC_TITLE),
         ("the kit notes", "kit" + " notes", KIT_NOTES_TITLE)]


def git_grep(root, *args):
    """`git grep -n -I ARGS` in root's tracked files: the matching lines ('' when none). Any
    other outcome than 'found' (0) or 'nothing found' (1) is an error."""
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(root).resolve().parent))   # root's own tree only
    r = subprocess.run(["git", "grep", "-n", "-I", *args], cwd=root, capture_output=True, text=True, env=env)
    assert r.returncode in (0, 1), f"git grep in {root}: {r.stderr.strip()} (exit {r.returncode})"
    return r.stdout


def word_finds(root):
    return git_grep(root, "-i", "-E", "|".join(WORDS))


def file_name_finds(root):
    return git_grep(root, "-F", *[a for p in FILE_NAMES for a in ("-e", p)])


def citation_finds(root):
    """Every tracked file that cites the thesis, the specification or the kit notes without
    giving the title anywhere in it: ['file: what']."""
    out = []
    for what, words, title in CITES:
        for f in git_grep(root, "-l", "-i", "-w", "-F", words).split():
            if title not in (Path(root) / f).read_text(encoding="utf-8", errors="replace"):
                out.append(f"{f}: cites {what} without its title ({title})")
    return out


def limit_finds(root):
    """Every tracked line that credits a limit to an issue: ['file:line: what']."""
    out = []
    for ln in git_grep(root, "-i", "-E", "iss" + "ues?[- ]?[0-9]").splitlines():
        f, n, text = ln.split(":", 2)
        out += [f"{f}:{n}: {what}" for what, pat in LIMIT_BY_ISSUE if re.search(pat, text, re.I)]
    return out


def open_row_finds(root):
    """Every open row (OPEN.md) whose goal or 'where' names an issue: ['OPEN.md: figure: column'].
    A missing OPEN.md or one without the open-figures table is an error (the list may be empty,
    its table may not be missing)."""
    path = Path(root) / "OPEN.md"
    assert path.exists(), f"{path}: missing"
    text = path.read_text(encoding="utf-8")
    assert OPEN_HEADER in text.splitlines(), f"{path}: no open-figures table ({OPEN_HEADER})"
    out = []
    for row in OPEN_ROWS(text):
        assert len(row) == 4, f"{path}: a row of {len(row)} cells: {row}"
        out += [f"OPEN.md: {row[0]}: {col}" for col, cell in (("goal", row[1]), ("where", row[3]))
                if re.search(ISSUE, cell, re.I)]
    return out


def test_git_grep_finds_none_of_the_words():
    """The acceptance: git grep of the words finds nothing (a test may quote the
    specification's CI contract; none does)."""
    finds = word_finds(ROOT)
    assert finds == "", finds


def test_no_file_names_the_specification_the_kit_notes_or_the_references_by_file_name():
    finds = file_name_finds(ROOT)
    assert finds == "", finds


def test_every_citation_gives_its_title():
    finds = citation_finds(ROOT)
    assert finds == [], "\n".join(finds)


def test_no_limit_is_credited_to_an_issue():
    finds = limit_finds(ROOT)
    assert finds == [], "\n".join(finds)


def test_no_open_row_credits_its_goal_to_an_issue():
    finds = open_row_finds(ROOT)
    assert finds == [], "\n".join(finds)


def scratch_tree(tmp_path):
    """A git tree whose tracked files cite everything by title and use none of the words."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "a.md").write_text(
        f"Cells from V. Subramanian, *{THESIS_TITLE}* (1991), fig. 4.10, as the specification ({SPEC_TITLE}),\n"
        f"section Cells, asks; the thesis, section 2.3, for the NOR. Rule values: {KIT_NOTES_TITLE}.\n"
        "CDL written as source; width fixed in the description; the side that leads.\n")
    (tmp_path / "b.py").write_text("# the seeds 1..N of the Monte Carlo run; handles, leads, synthesis, spec\n")
    # where a piece of work came from, beside a title: no limit; and limits credited as they should be
    (tmp_path / "d.py").write_text(
        '"""Budrift use case 1 (iss' + 'ue 6): the quiet ring DCO."""\n'
        "# ---- iss" + "ue 16: plain vs cascoded Pareto (10/20/40 uA)\n"
        "BOUND = 1.5            # Budrift's goal: the template's 1.33x height ratio and room for wider cells\n"
        "SPREAD_BOUND = 0.10    # a tap DNL within 0.1 LSB, a fifth of use case 2's 0.5 LSB\n"
        "DELAY_GOAL_PS, RIPPLE_GOAL = 250, 150\n"
        "# Cascoded SI cells (iss" + "ue 16), SI logic cells (iss" + "ue 4) and the TDC line (iss" + "ues 7, 14)\n")
    (tmp_path / "OPEN.md").write_text(
        "# Open figures\n\n" + OPEN_HEADER + "\n|---|---|---|---|\n"
        "| cascoded DCO frequency pushing | ≥ 5× lower than the plain DCO's: Budrift's goal | 1.85× (was 0.67× "
        "before iss" + "ue 16's bank) | `reports/dco_cascode.md` |\n")
    subprocess.run(["git", "add", "-A"], cwd=tmp_path, check=True)
    return tmp_path


def add(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    subprocess.run(["git", "add", name], cwd=tmp_path, check=True)


@pytest.mark.parametrize("word", ["width fixed by " + "hand", "Hand" + "-written CDL", "its hand " + "CDL",
                                  "the user" + "'s limit", "the " + "brief's wording", "as the " + "lead asked",
                                  "Session" + " 12 ran it"])
def test_each_word_in_a_scratch_tree_is_found(tmp_path, word):
    """NEGATIVE: the clean scratch tree has no finds; one line with the word, in one new file, is
    found there and nowhere else."""
    root = scratch_tree(tmp_path)
    assert word_finds(root) == ""
    add(root, "c.cdl", f"* a cell, {word}\n")
    finds = word_finds(root).splitlines()
    assert len(finds) == 1 and finds[0].startswith("c.cdl:1:"), finds


@pytest.mark.parametrize("name", ["see ../" + "shared/SPEC" + ".md, section Corners", "(KIT" + "-NOTES)",
                                  "seeds" + "/INDEX.md", "si-logic-thesis" + "-subramanian-1991.txt"])
def test_each_file_name_in_a_scratch_tree_is_found(tmp_path, name):
    """NEGATIVE: a file that names a reference by its file name is found, and only it."""
    root = scratch_tree(tmp_path)
    assert file_name_finds(root) == ""
    add(root, "c.py", f"# {name}\n")
    finds = file_name_finds(root).splitlines()
    assert len(finds) == 1 and finds[0].startswith("c.py:1:"), finds


@pytest.mark.parametrize("what,line", [("the thesis", "SI RS latch (the" + "sis fig 4.10)"),
                                       ("the specification", "the specifi" + "cation, section Corners"),
                                       ("the kit notes", "the kit" + " notes, section DRC")])
def test_a_citation_without_its_title_in_a_scratch_tree_is_found(tmp_path, what, line):
    """NEGATIVE: a file that cites a document without giving its title is found, as that
    citation; the same line in a file that gives the title once is not."""
    root = scratch_tree(tmp_path)
    assert citation_finds(root) == []
    add(root, "c.cell", f"# {line}\n")
    assert citation_finds(root) == [f"c.cell: cites {what} without its title "
                                     f"({dict((w, t) for w, _, t in CITES)[what]})"]
    titles = f"# V. Subramanian, *{THESIS_TITLE}* (1991); {SPEC_TITLE}; {KIT_NOTES_TITLE}\n"
    add(root, "c.cell", titles + f"# {line}\n")
    assert citation_finds(root) == []


def test_a_tree_that_is_no_git_repository_is_an_error(tmp_path):
    """NEGATIVE (missing input): git grep outside a repository fails; the check says so
    instead of finding nothing."""
    (tmp_path / "a.md").write_text("by " + "hand\n")
    with pytest.raises(AssertionError, match="not a git repository"):
        word_finds(tmp_path)


ISS = "iss" + "ue"


@pytest.mark.parametrize("what,line", [
    ("a constant credited to an issue", f"BOUND = 1.5            # {ISS} 13: ours within 1.5x the kit's area"),
    ("a constant credited to an issue", f"PUSH_GOAL = 5.0      # {ISS} 16: the pushing at least 5x lower"),
    ("a constant credited to an issue", f"DELAY_GOAL_PS, RIPPLE_GOAL = 250, 150  # {ISS}-16 figures"),
    ("a constant credited to an issue", f"static constexpr double kBound = 1.5;  // {ISS} 13"),
    ("a limit labelled with an issue", f"## Area ratio (acceptance, {ISS} 13)"),
    ("a limit labelled with an issue", f'    """ACCEPTANCE ({ISS} 14): every slice delay within +-10 %"""'),
    ("an issue's limit", f"| `reports/si_cascode.md` | delay, ring ripple and the {ISS}-16 acceptance |"),
    ("an issue's limit", f'    """The {ISS}-16 figures measured by the main rings bench."""'),
    ("an issue's limit", f"spread within 10 % ({ISS} 14's bound)"),
])
def test_a_limit_credited_to_an_issue_in_a_scratch_tree_is_found(tmp_path, what, line):
    """NEGATIVE: the clean scratch tree (issues beside titles, limits credited to the
    specification or to Budrift) has no finds; one line crediting a limit to an issue, in one
    new file, is found at that line, as that kind, and nowhere else."""
    root = scratch_tree(tmp_path)
    assert limit_finds(root) == []
    add(root, "c.py", "# a comment\n" + line + "\n")
    finds = limit_finds(root)
    assert finds and {f.split(": ")[0] for f in finds} == {"c.py:2"}, finds
    assert f"c.py:2: {what}" in finds, finds


@pytest.mark.parametrize("col,row", [
    ("goal", f"| cascoded DCO frequency pushing | ≥ 5× lower than the plain DCO's ({ISS} 16) | 1.85× | `reports/dco_cascode.md` |"),
    ("where", f"| sequential row cells | a D latch and a D flip-flop | none yet | {ISS} 13 |"),
    ("where", f"| row-cell area vs the kit | area ≤ 1.33× | 15 of 16 | `reports/cells.md`, {ISS}-13 |"),
])
def test_an_open_row_crediting_an_issue_in_a_scratch_tree_is_found(tmp_path, col, row):
    """NEGATIVE: the scratch OPEN.md (an issue in 'measured now' only) has no finds; a row
    whose goal or 'where' names an issue is found, as that row and column."""
    root = scratch_tree(tmp_path)
    assert open_row_finds(root) == []
    (root / "OPEN.md").write_text((root / "OPEN.md").read_text() + row + "\n")
    assert open_row_finds(root) == [f"OPEN.md: {row.split(' | ')[0][2:]}: {col}"]


@pytest.mark.parametrize("text,error", [(None, "missing"), ("# Open figures\n\nnothing open\n", "no open-figures table"),
                                        ("| figure | goal |\n|---|---|\n| a | b |\n", "no open-figures table")])
def test_a_missing_or_garbled_open_list_is_an_error(tmp_path, text, error):
    """NEGATIVE (missing or garbled input): OPEN.md missing, or without its table, is an error
    instead of 'no row names an issue'."""
    root = scratch_tree(tmp_path)
    (root / "OPEN.md").unlink()
    if text is not None:
        (root / "OPEN.md").write_text(text)
    with pytest.raises(AssertionError, match=error):
        open_row_finds(root)
