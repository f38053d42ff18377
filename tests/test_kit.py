# ==============================================================================
# test_kit.py : the kit's model and start-up files
# ==============================================================================

import pytest

from ucslice import kit


def test_models_are_found():
    assert kit.models().name == "cornerMOSlv.lib"


def test_start_up_file_has_one_thread(tmp_path):
    environment = kit.start_up(tmp_path / "run")
    text = (tmp_path / "run" / ".spiceinit").read_text()
    assert text.rstrip().endswith("set num_threads=1")
    assert "osdi" in text
    assert environment["SPICE_USERINIT_DIR"] == str((tmp_path / "run").resolve())


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.models()


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="model file .* is missing"):
        kit.models()
    with pytest.raises(kit.KitError, match="start-up file .* is missing"):
        kit.start_up(tmp_path / "run")
