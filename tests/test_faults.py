import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "focv_asi.toml").read_text()).get("fault", [])


def test_every_patch_is_listed():
    listed = {fault["patch"] for fault in FAULTS if "patch" in fault}
    found = {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}
    assert found == listed


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
