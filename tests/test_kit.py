import pytest

from itsel.errors import NoKit
from itsel.kit import Kit


def test_kit_found(kit):
    assert kit.drc_script.is_file() and kit.lvs_script.is_file()
    assert kit.env()["PDK"] == "ihp-sg13g2"


def test_nokit_when_missing(tmp_path):
    with pytest.raises(NoKit, match="nokit"):
        Kit.find(tmp_path)


def test_nokit_when_unknown_kit(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(NoKit, match="nokit"):
        Kit.find(tmp_path)
