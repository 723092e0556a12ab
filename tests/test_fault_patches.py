import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted({match for path in (ROOT / "signoff").glob("*.toml")
                  for match in re.findall(r'^patch\s*=\s*"([^"]+)"', path.read_text(), re.MULTILINE)})


def test_faults_are_listed():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies_to_the_tree(patch):
    # A redrawn schematic or edited deck can leave a planted fault that no longer applies.
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-F0", "-i", str(ROOT / patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
