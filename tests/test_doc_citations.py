# ============================================================================
# test_doc_citations.py
# Documents in doc/ cite only the repository
# ============================================================================

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DOC  = ROOT / "doc"

# ============================================================================
# Rules
# ============================================================================

# Words that name a document outside the repository. "the plan" is whole
# words, so "the planted fault" passes.
OUTSIDE_WORDS = (
    ("architecture",      re.compile(r"architecture", re.IGNORECASE)),
    ("the plan",          re.compile(r"\bthe plan\b", re.IGNORECASE)),
    ("plan's",            re.compile(r"\bplan's", re.IGNORECASE)),
    ("kit notes",         re.compile(r"\bkit notes\b", re.IGNORECASE)),
    ("kit-notes",         re.compile(r"kit-notes", re.IGNORECASE)),
    ("design-review.md",  re.compile(r"design-review\.md", re.IGNORECASE)),
    ("../shared",         re.compile(r"\.\./shared", re.IGNORECASE)),
    ("issue N",           re.compile(r"\bissue \d+", re.IGNORECASE)),
)

# Top folders whose paths must exist. build/ holds outputs that make
# writes, never a cited document, so it is left out; shared/ is never in
# the repository, so any path under it fails.
PATH_FOLDERS = (".ci", "benches", "benchmarks", "doc", "netlist", "shared", "signoff",
                "sizes", "src", "templates", "tests")
PATH_TOKEN   = re.compile(r"(?<![\w.-])(?:" + "|".join(re.escape(name) for name in PATH_FOLDERS)
                          + r")/[\w./*:-]*")
DOC_SUFFIXES = (".md", ".rst")


class CitationError(Exception):
    """The documents of a folder cannot be read."""


# ============================================================================
# Scan
# ============================================================================

def path_exists(token, root):
    """True when a path token names a file or folder under root."""
    # test::name cites a test by its file
    path = token.split("::")[0].rstrip(".,:;)")
    if "*" in path:
        return any(root.glob(path))
    return (root / path).exists()


def outside_citations(folder, root=ROOT):
    """Citations of documents outside root in folder's *.md and *.rst files.

    Returns one "file:line: reason" string for each; raises CitationError
    when the folder is missing, holds no document or a file is not UTF-8.
    """
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise CitationError(f"{folder}: no such folder")
    documents = sorted(path for path in folder.iterdir() if path.suffix in DOC_SUFFIXES)
    if not documents:
        raise CitationError(f"{folder}: no *.md or *.rst document")
    found = []
    for document in documents:
        try:
            text = document.read_text(encoding="utf-8")
        except UnicodeDecodeError as error:
            raise CitationError(f"{document.name}: not UTF-8 ({error})") from error
        for number, line in enumerate(text.splitlines(), start=1):
            where = f"{document.name}:{number}"
            for label, pattern in OUTSIDE_WORDS:
                if pattern.search(line):
                    found.append(f"{where}: names a document outside the repository ({label})")
            for token in PATH_TOKEN.findall(line):
                if not path_exists(token, root):
                    found.append(f"{where}: {token} is not in the repository")
    return found


# ============================================================================
# The repository's doc/
# ============================================================================

def test_doc_cites_only_the_repository():
    found = outside_citations(DOC)
    assert found == [], "\n".join(found)


# ============================================================================
# Just past and just inside
# ============================================================================

def write(folder, text, name="part.md"):
    """One document in folder, which is made if missing."""
    folder.mkdir(exist_ok=True)
    (folder / name).write_text(text, encoding="utf-8")
    return folder


@pytest.mark.parametrize("words", [
    "the architecture (section 3)",
    "the plan (section 3)",
    "the plan's design review (section 2)",
    "the kit notes (section 1)",
    "kit-notes.md (section 1)",
    "design-review.md (section 3)",
    "../shared/notes.md (section 3)",
    "issue 12 (item 8)",
    "shared/lock/signoff/biquad.toml",
])
def test_outside_citation_fails(tmp_path, words):
    folder = write(tmp_path / "doc", f"# part\n\nThe codes follow {words}.\n")
    found = outside_citations(folder)
    assert found
    assert all(line.startswith("part.md:3: ") for line in found)


def test_citation_of_design_datasheet_passes(tmp_path):
    folder = write(tmp_path / "doc", "# part\n\nThe codes follow doc/design.md (section 3).\n")
    assert outside_citations(folder) == []


@pytest.mark.parametrize("words", ["the planted fault", "the planned split", "plant"])
def test_words_near_the_plan_pass(tmp_path, words):
    folder = write(tmp_path / "doc", f"# part\n\n{words} of section 5.\n")
    assert outside_citations(folder) == []


# ============================================================================
# Paths: just past and just inside
# ============================================================================

@pytest.mark.parametrize("path, passes", [
    ("tests/test_model.py",                            True),
    ("tests/test_model.py::test_codes_1_and_21_pass",  True),
    ("sizes/biquad.toml:",                             True),
    ("sizes/ccccta_*.toml",                            True),
    ("tests/faults/",                                  True),
    ("tests/test_model.pyx",                           False),
    ("tests/test_nothing.py::test_codes_1_and_21_pass", False),
    ("sizes/nothing_*.toml",                           False),
    ("benches/nothing.sp",                             False),
    ("doc/nothing.md",                                 False),
])
def test_repository_path(tmp_path, path, passes):
    folder = write(tmp_path / "doc", f"# part\n\nSee {path} for the figures.\n")
    found = outside_citations(folder)
    assert found == ([] if passes else [f"part.md:3: {path.rstrip(':')} is not in the repository"])


def test_rst_is_scanned_and_every_citation_listed(tmp_path):
    folder = write(tmp_path / "doc", "the plan\n\nbenches/nothing.sp and the architecture\n",
                   name="review.rst")
    assert outside_citations(folder) == [
        "review.rst:1: names a document outside the repository (the plan)",
        "review.rst:3: names a document outside the repository (architecture)",
        "review.rst:3: benches/nothing.sp is not in the repository",
    ]


# ============================================================================
# Missing or garbled input fails
# ============================================================================

def test_missing_folder_fails(tmp_path):
    with pytest.raises(CitationError, match="no such folder"):
        outside_citations(tmp_path / "doc")


def test_folder_without_documents_fails(tmp_path):
    folder = write(tmp_path / "doc", "the plan\n", name="part.txt")
    with pytest.raises(CitationError, match="no \\*.md or \\*.rst"):
        outside_citations(folder)


def test_document_not_utf8_fails(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    (folder / "part.md").write_bytes(b"# part\n\n\xff\xfe the codes\n")
    with pytest.raises(CitationError, match="part.md: not UTF-8"):
        outside_citations(folder)
