import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PATCH = os.path.join(ROOT, "tests", "faults", "gate_resistors_grounded.patch")


def test_unbiased_pair_prints_a_failing_t90(tmp_path):
    """The start-up bench must not pass a tank that only rings down.

    The patch reaches the core's schematic only, so this runs the schematic on purpose
    (--schematic); the drawn core is not rebuilt in the copy.
    """
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    copy = tmp_path / "alcora"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    subprocess.run(["patch", "-p1", "-i", PATCH], cwd=copy, check=True, capture_output=True)
    run = subprocess.run(
        ["signoff", "sim", "signoff/alcora.toml", "startup", "--schematic", "--corner", "slow", "--samples", "2",
         "--out", str(tmp_path / "out")],
        cwd=copy, capture_output=True, text=True, timeout=900)
    printed = run.stdout + run.stderr
    values = [float(part) for found in re.findall(r"t90_ns=([^,(\s]+)", printed) for part in found.split("..")]
    assert values, printed
    assert all(value >= 999 for value in values), printed
    amplitudes = [float(part) for found in re.findall(r"amp_final_v=([^,(\s]+)", printed)
                  for part in found.split("..")]
    assert amplitudes and max(amplitudes) < 0.01, printed
