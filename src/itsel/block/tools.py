"""OpenROAD / OpenSTA / ORFS platform lookup and a logged subprocess runner."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..errors import ItselError

PLATFORM = "ihp-sg13g2"


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def platform_dir() -> Path:
    d = flow_home() / "platforms" / PLATFORM
    if not (d / "pdn.tcl").is_file():
        raise ItselError(f"ORFS platform {PLATFORM} not found at {d} (set FLOW_HOME)")
    return d


def tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise ItselError(f"{name} not found on PATH")
    return p


def run_tool(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env)
    log.write_text(p.stdout + ("\n--- stderr ---\n" + p.stderr if p.stderr else ""))
    return p


def tcl_list(paths) -> str:
    return "{" + " ".join(str(p) for p in paths) + "}"


def rcx_models(rules: Path) -> set[int]:
    """The model indexes an OpenRCX rules file defines (``DensityModel N``)."""
    import re

    return {int(m) for m in re.findall(r"^DensityModel\s+(\d+)\s*$", Path(rules).read_text(), re.M)}


def rc_rules_path(rules: str) -> Path:
    """An RC setting's rules file: absolute, or relative to the platform."""
    p = Path(rules)
    return p if p.is_absolute() else platform_dir() / p
