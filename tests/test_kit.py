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


def test_runners_use_the_venv_python(kit, monkeypatch):
    """The kit's run_drc.py / run_lvs.py run under ITSEL's own Python (the venv
    with the pinned klayout), whatever $PYTHON_EXE or PATH say."""
    import sys

    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python3")
    k = Kit.find()
    assert k.python_exe == sys.executable
    assert k.python_exe == kit.python_exe


def test_runner_python_without_klayout_is_an_error(monkeypatch):
    """A Python without the klayout module cannot start the kit's runners: an
    error that names the module, never a fallback to another interpreter."""
    import importlib.util

    from itsel import kit as kitmod
    from itsel.errors import ItselError

    real = importlib.util.find_spec
    monkeypatch.setattr(importlib.util, "find_spec",
                        lambda name, *a: None if name == "klayout" else real(name, *a))
    with pytest.raises(ItselError, match="klayout"):
        kitmod.runner_python()
