import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "slips"

# Each planted slip and the tests that must catch it
CAUGHT_BY = {
    "a2_noise_at_bp": ["test_noise_term_by_injection[a2]"],
    "r2_noise_at_e1": ["test_noise_term_by_injection[r2]"],
    "r_c1_noise_doubled": ["test_noise_term_by_injection[r_c1]"],
    "no_tone_compression": ["test_biquad_im3_against_harmonic_balance[3000000.0-4000000.0]",
                            "test_biquad_im3_against_harmonic_balance[4000000.0-3000000.0]"],
}


def copy_with(tmp_path, patch):
    for name in ("kokab", "tests"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    subprocess.run(["git", "apply", "--unsafe-paths", str(patch)], cwd=tmp_path, check=True)


@pytest.mark.parametrize("slip", sorted(CAUGHT_BY))
def test_slip_is_caught(tmp_path, slip):
    patch = SLIPS / f"{slip}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    copy_with(tmp_path, patch)

    # The copy's own kokab must be the one under test
    where = subprocess.run([sys.executable, "-c", "import kokab; print(kokab.__file__)"], cwd=tmp_path,
                           capture_output=True, text=True, check=True).stdout
    assert Path(where.strip()).is_relative_to(tmp_path)

    found = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf",
                            "tests/test_model.py"], cwd=tmp_path, capture_output=True, text=True)
    failed = set(re.findall(r"^FAILED tests/test_model\.py::(\S+)", found.stdout, re.MULTILINE))
    assert found.returncode == 1, found.stdout[-2000:]
    assert set(CAUGHT_BY[slip]) <= failed, f"{slip} failed only {sorted(failed)}"
