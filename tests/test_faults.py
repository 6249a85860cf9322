import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests/cases/faults"
PATCHES = sorted((ROOT / "tests/cases").glob("**/*.patch"))
SKIPPED = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")


def problems(patch, tree):
    """What keeps a patch from being a planted bug that applies to the tree as it is."""
    text = patch.read_text()
    found = []
    if not text.partition("\n")[0].lower().startswith("deliberate test bug"):
        found.append("its first line does not say that it is a deliberate test bug")

    # --batch, so that a patch which finds no file fails instead of asking for one
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "--forward", "-d", str(tree), "-i", str(patch)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "patching file" not in result.stdout:
        found.append(f"it does not apply with --fuzz=0: {result.stdout.strip()} {result.stderr.strip()}")
    return found


@pytest.fixture
def tree(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT, copy, ignore=SKIPPED)
    return copy


def test_every_fault_patch_is_found():
    names = {patch.name for patch in FAULTS.glob("*.patch")}
    assert {"missing_dummy.patch", "missing_guard_ring.patch", "feedback_over_unity_p.patch",
            "feedback_over_unity_n.patch"} <= names


@pytest.mark.parametrize("patch", PATCHES, ids=[str(patch.relative_to(ROOT / "tests/cases")) for patch in PATCHES])
def test_patch_applies_without_fuzz(tree, patch):
    assert problems(patch, tree) == []


def test_every_fault_entry_names_a_patch():
    with open(ROOT / "signoff/primitives.toml", "rb") as handle:
        faults = tomllib.load(handle)["fault"]
    assert faults
    for fault in faults:
        assert (ROOT / fault["patch"]).is_file(), fault["name"]


def test_stale_context_fails(tree, tmp_path):
    text = (FAULTS / "missing_guard_ring.patch").read_text()
    stale = tmp_path / "stale.patch"
    stale.write_text(text.replace("    core = drawing.bbox()", "    core = drawing.bbox(layers)", 1))
    assert stale.read_text() != text
    assert any("--fuzz=0" in problem for problem in problems(stale, tree))


def test_patch_without_its_first_line_fails(tree, tmp_path):
    text = (FAULTS / "missing_guard_ring.patch").read_text()
    bare = tmp_path / "bare.patch"
    bare.write_text(text.partition("\n")[2])
    assert problems(bare, tree) == ["its first line does not say that it is a deliberate test bug"]


BROKEN = {
    "empty": "",
    "no diff": "Deliberate test bug: nothing follows.\n",
    "garbled hunk": "Deliberate test bug: garbled.\n\n--- a/hiblip/pair.py\n+++ b/hiblip/pair.py\n@@ x @@\n",
}


@pytest.mark.parametrize("text", BROKEN.values(), ids=BROKEN)
def test_patch_without_a_usable_diff_fails(tree, tmp_path, text):
    patch = tmp_path / "broken.patch"
    patch.write_text(text)
    assert problems(patch, tree)


def test_patch_of_a_missing_file_fails(tree, tmp_path):
    text = (FAULTS / "missing_guard_ring.patch").read_text().replace("hiblip/pair.py", "hiblip/absent.py")
    patch = tmp_path / "absent.patch"
    patch.write_text(text)
    assert any("--fuzz=0" in problem for problem in problems(patch, tree))
