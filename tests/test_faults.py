# ==============================================================================
# test_faults.py : fault patches of the sign-off configurations
# ==============================================================================

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/core.toml", "signoff/ucslice.toml")


def patches():
    found = set()
    for config in CONFIGS:
        for entry in tomllib.loads((ROOT / config).read_text()).get("fault", []):
            if "patch" in entry:
                found.add(entry["patch"])
    return sorted(found)


def apply(patch, tree):
    return subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                           "-i", str(ROOT / patch)], cwd=tree, capture_output=True, text=True)


def copy_of(tmp_path, patch):
    """The files that the patch touches, copied into a tree of their own."""
    tree = tmp_path / "tree"
    for name in re.findall(r"(?m)^\+\+\+ b/(\S+)", (ROOT / patch).read_text()):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    return tree


def test_every_configuration_names_patches():
    assert len(patches()) >= 7


@pytest.mark.parametrize("patch", patches())
def test_fault_patch_applies_without_fuzz(tmp_path, patch):
    text = (ROOT / patch).read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    result = apply(patch, copy_of(tmp_path, patch))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout


def test_stale_patch_fails(tmp_path):
    patch = "tests/faults/weak_write.patch"
    tree = copy_of(tmp_path, patch)
    cdl = tree / "cells/ucEMC8_CC.cdl"
    cdl.write_text(cdl.read_text().replace("MRN X ZN Y VSS sg13_lv_nmos w=0.15u", "MRN X ZN Y VSS sg13_lv_nmos w=0.16u"))
    assert apply(patch, tree).returncode != 0


def built_faults():
    """(name, patch) of every fault that is built with make gds and judged by a check."""
    found = {}
    for config in CONFIGS:
        for entry in tomllib.loads((ROOT / config).read_text()).get("fault", []):
            if entry.get("build") == "make gds" and "fails" in entry:
                found[entry["name"]] = entry["patch"]
    return sorted(found.items())


@pytest.mark.parametrize("name, patch", built_faults())
def test_fault_layout_is_drawn(tmp_path, name, patch):
    # a fault whose layout script refuses it would fail its build, which is no catch
    tree = tmp_path / "tree"
    for folder in ("cells", "ucslice", "tech"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    result = apply(patch, tree)
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in sorted(set(re.findall(r"(?m)^\+\+\+ b/cells/(\w+)\.(?:cdl|py)", (ROOT / patch).read_text()))):
        drawn = subprocess.run([sys.executable, f"cells/{cell}.py", str(tmp_path / f"{cell}.gds")], cwd=tree,
                               capture_output=True, text=True)
        assert drawn.returncode == 0, f"{name}: {drawn.stderr.strip().splitlines()[-1:]}"
