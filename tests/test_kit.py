"""Paths into the process kit."""

import pytest

from vantil.kit import KitError, kit_path


def test_kit_file_found():
    assert kit_path("libs.tech", "magic", "sky130A.magicrc").is_file()


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="not set"):
        kit_path("libs.tech")


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="model library not found"):
        kit_path("libs.tech", "combined", "sky130.lib.spice", what="model library")
