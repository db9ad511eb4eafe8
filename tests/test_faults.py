"""Every planted fault in tests/faults/ is a patch that still applies to the tree as it stands,
and says in its first line that it is a deliberate test bug: a patch that no longer applies
would leave its row unchecked until a whole sign-off run reached its faults stage."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_a_planted_fault_applies_to_the_tree(patch, tmp_path):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    targets = sorted({line[len("+++ b/"):].split("\t")[0] for line in text.splitlines()
                      if line.startswith("+++ b/")})
    assert targets, f"{patch.name} names no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # a hunk that applies only with fuzz may land on other lines than the bug's
    assert "fuzz" not in result.stdout.lower(), result.stdout
