import pytest

from cimeta import kit


def test_kit_models_exist():
    assert kit.models("sky130").is_file()


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        kit.root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit.root("sky130")


def test_kit_missing_on_disk_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="not installed"):
        kit.root("sky130")
