"""The set-up of a fresh machine: the venv is made from Python 3.11 and from
nothing else (scripts/python311.sh), and CI makes it itself."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "python311.sh"


def _run(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run(["/bin/bash", str(SCRIPT)], env=env, capture_output=True, text=True)


def test_finds_a_python_311():
    p = _run(dict(os.environ))
    assert p.returncode == 0, p.stderr
    out = subprocess.run([p.stdout.strip(), "-c", "import sys; print(sys.version_info[:2])"],
                         capture_output=True, text=True)
    assert out.stdout.strip() == "(3, 11)"


def test_another_version_named_is_refused(tmp_path):
    """PY311 pointing at a Python that is not 3.11 is an error, not a fallback."""
    fake = tmp_path / "python3"
    fake.write_text("#!/bin/sh\necho 3.13\n")
    fake.chmod(0o755)
    p = _run({"PATH": "/usr/bin:/bin", "PY311": str(fake), "PYENV_ROOT": str(tmp_path / "none")})
    assert p.returncode != 0
    assert "not 3.11" in p.stderr


def test_no_python_311_is_a_clear_error(tmp_path):
    """With no pyenv 3.11 and no python3.11 on PATH the script fails and says
    where Python 3.11 comes from."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    p = _run({"PATH": str(bindir), "PYENV_ROOT": str(tmp_path / "none")})
    assert p.returncode != 0
    assert "no Python 3.11 found" in p.stderr and "pyenv" in p.stderr


def test_ci_makes_the_venv_and_runs_make_test():
    cmds = [ln.strip() for ln in (REPO / ".ci" / "run").read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith(("#", "echo"))]
    assert "make venv" in cmds and "make test" in cmds
    assert cmds.index("make venv") < cmds.index("make test")
    mk = (REPO / "Makefile").read_text()
    assert "scripts/python311.sh" in mk


def test_this_venv_is_311():
    assert sys.version_info[:2] == (3, 11)


def test_an_interpreter_that_does_not_run_is_an_error(tmp_path):
    """The interpreter found is the one: one that fails to run stops the
    set-up with its name, and no later candidate is tried instead."""
    fake = tmp_path / "python3.11"
    fake.write_text("#!/bin/sh\nexit 3\n")
    fake.chmod(0o755)
    p = _run({"PATH": f"{tmp_path}:/usr/bin:/bin", "PY311": str(fake), "PYENV_ROOT": str(tmp_path / "none")})
    assert p.returncode != 0
    assert "does not run" in p.stderr and str(fake) in p.stderr
