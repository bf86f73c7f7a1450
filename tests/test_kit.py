import pytest

from model import kit


def test_unknown_kit_names_itself(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitMissing, match="kit nokit is not under PDK_ROOT"):
        kit.root("nokit")


def test_missing_file_of_a_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitMissing, match="models/osdi/bsimcmg.osdi is missing from kit nokit"):
        kit.osdi("nokit")


def test_unset_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitMissing, match="PDK_ROOT is not set"):
        kit.root()


def test_files_come_from_the_root(monkeypatch, tmp_path):
    card = tmp_path / "nokit" / "models" / "ngspice" / "7nm_SS.pm"
    card.parent.mkdir(parents=True)
    card.write_text("* model card\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.models("ss", kit="nokit") == card
