"""Committed references (tests/reference.py): a missing, stale, edited or
garbled reference fails and names the command that remakes it; one whose
inputs are unchanged is read; --remake-refs writes it."""
from __future__ import annotations

import json
from types import SimpleNamespace as NS

import pytest

import reference as R


class _Config:
    def __init__(self, remake=""):
        self.remake = remake

    def getoption(self, name):
        assert name == "--remake-refs"
        return self.remake


def _request(remake=""):
    return NS(config=_Config(remake), node=NS(nodeid="tests/test_x.py::test_y"))


@pytest.fixture
def refs(tmp_path, monkeypatch):
    monkeypatch.setattr(R, "REFS", tmp_path)
    return tmp_path


INPUTS = {"netlist": "X1 a b c sg13_lv_nmos w=0.74u l=0.13u", "corner": "typ_1p20V_25C", "plan": {"slews": [0.0186]}}
DATA = {"value": 0.1234, "rows": [1, 2, 3]}


def _made(refs):
    calls = []

    def make():
        calls.append(1)
        return DATA

    got = R.reference(_request("ref_a"), "ref_a", INPUTS, make)
    assert got == DATA and calls == [1]
    return refs / "ref_a.json"


def test_remade_then_read_without_running(refs):
    _made(refs)
    assert R.reference(_request(), "ref_a", dict(INPUTS), lambda: pytest.fail("made again")) == DATA


def test_remake_all(refs):
    assert R.reference(_request("all"), "ref_b", INPUTS, lambda: DATA) == DATA
    assert (refs / "ref_b.json").is_file()


def _fails(match, inputs=INPUTS):
    with pytest.raises(pytest.fail.Exception, match=match) as e:
        R.reference(_request(), "ref_a", inputs, lambda: pytest.fail("made"))
    assert "--remake-refs ref_a" in str(e.value)


def test_missing_fails(refs):
    _fails("missing")


@pytest.mark.parametrize("key", sorted(INPUTS))
def test_one_changed_input_is_stale_and_named(refs, key):
    _made(refs)
    changed = dict(INPUTS, **{key: INPUTS[key] + " " if isinstance(INPUTS[key], str) else {"slews": [0.0966]}})
    _fails(f"stale.*{key}", changed)


def test_an_added_input_is_stale(refs):
    _made(refs)
    _fails("stale.*code", dict(INPUTS, code="x"))


def test_edited_data_fails(refs):
    p = _made(refs)
    rec = json.loads(p.read_text())
    rec["data"]["value"] = 0.1235
    p.write_text(json.dumps(rec))
    _fails("edited")


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"data": DATA})])
def test_garbled_file_fails(refs, text):
    (refs / "ref_a.json").write_text(text)
    _fails("does not read")


def test_file_inputs_hash_their_bytes(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text("a")
    h1 = R.input_hashes({"netlist": f})
    f.write_text("b")
    assert R.input_hashes({"netlist": f}) != h1
    with pytest.raises(FileNotFoundError):
        R.input_hashes({"netlist": tmp_path / "absent.spice"})


def test_netlist_text_drops_comments(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("* from /some/where\n.subckt x a\n.ends\n")
    b.write_text("* from /else/where\n.subckt x a\n.ends\n")
    assert R.netlist(a) == R.netlist(b)


def test_code_of_a_method_is_found():
    files = R.code("char/*.py")
    assert files and all(k.startswith("src/itsel/char/") and k.endswith(".py") for k in files)
    with pytest.raises(FileNotFoundError):
        R.code("no_such_package/*.py")


def test_code_digest_ignores_docstrings_and_comments_not_code():
    src = 'def f(x):\n    """Doc."""\n    return x + 1  # one\n'
    same = 'def f(x):\n    """Other words."""\n    # a comment\n    return x + 1\n'
    other = 'def f(x):\n    """Doc."""\n    return x + 2\n'
    assert R.code_digest(src) == R.code_digest(same)
    assert R.code_digest(src) != R.code_digest(other)
    assert R.code_digest('"""Module."""\nA = 1\n') == R.code_digest("A = 1\n")


def test_data_naming_a_path_of_this_machine_are_refused(refs):
    with pytest.raises(ValueError, match="path of this machine"):
        R.reference(_request("ref_p"), "ref_p", INPUTS, lambda: {"netlist": str(R.REPO / "build" / "x.spice")})
    assert not (refs / "ref_p.json").exists()


def test_netlist_text_is_the_circuit_whatever_the_capacitor_order(tmp_path):
    """Two extractions of one layout whose capacitors come in another order, under other
    names, with their nodes swapped, are one circuit; a changed value or node is not."""
    a, b, c, d = (tmp_path / f"{k}.spice" for k in "abcd")
    a.write_text(".subckt x a b\nX0 a b 0 0 sg13_lv_nmos w=0.74u l=0.13u\nC0 a 0 1.2f\nC1 b a 0.5f\n.ends\n")
    b.write_text(".subckt x a b\nX0 a b 0 0 sg13_lv_nmos w=0.74u l=0.13u\nC7 a b 0.5f\nC3 a 0 1.2f\n.ends\n")
    c.write_text(".subckt x a b\nX0 a b 0 0 sg13_lv_nmos w=0.74u l=0.13u\nC7 a b 0.5f\nC3 a 0 1.3f\n.ends\n")
    d.write_text(".subckt x a b\nX0 a b 0 0 sg13_lv_nmos w=0.74u l=0.13u\nC7 a 0 0.5f\nC3 a 0 1.2f\n.ends\n")
    assert R.netlist(a) == R.netlist(b)
    assert R.netlist(a) != R.netlist(c) and R.netlist(a) != R.netlist(d)
