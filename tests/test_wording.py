"""The project speaks in its own words, in every tracked file (no build needed).

1. `git grep` finds none of the words that credit a person, a brief, a lead or a session
   for what the project does (the acceptance's words, case-insensitive).
2. No tracked file names the specification, the kit notes or the reference documents by
   their file names: they are cited by title.
3. A file that cites the thesis, the specification or the kit notes gives the title at
   least once: V. Subramanian, *Switched-Current Logic for Digital Circuit Design* (1991);
   the specification (Budrift — what the library is and what it must prove); the
   SG13G2 kit notes.

Every word and file name below is built from two pieces, so that this file, which git grep
searches too, does not match itself.

NEGATIVE: on a scratch git tree that is clean but for one line, each word, each file name
and each citation without its title is found, in exactly that file; a tree that is no git
repository is an error, never a pass.
"""
import os
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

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


def scratch_tree(tmp_path):
    """A git tree whose tracked files cite everything by title and use none of the words."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "a.md").write_text(
        f"Cells from V. Subramanian, *{THESIS_TITLE}* (1991), fig. 4.10, as the specification ({SPEC_TITLE}),\n"
        f"section Cells, asks; the thesis, section 2.3, for the NOR. Rule values: {KIT_NOTES_TITLE}.\n"
        "CDL written as source; width fixed in the description; the side that leads.\n")
    (tmp_path / "b.py").write_text("# the seeds 1..N of the Monte Carlo run; handles, leads, synthesis, spec\n")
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
