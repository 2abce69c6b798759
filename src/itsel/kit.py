"""Where the IHP SG13G2 kit and the tools live.

A Kit is found once (``Kit.find()``) and passed explicitly to every stage.
No kit, or a kit that is not ihp-sg13g2, raises :class:`NoKit`; tests turn
that into a failure that reports ``nokit`` (never a skip).
"""
from __future__ import annotations

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import ItselError, NoKit

KIT_NAME = "ihp-sg13g2"


def runner_python() -> str:
    """The Python that runs the kit's run_drc.py and run_lvs.py: the one ITSEL
    runs in (the project's venv, which has the pinned klayout module), never
    one the machine happens to have ($PYTHON_EXE, python3 on PATH).  Without
    the klayout module the runners cannot start: that is an error here."""
    import importlib.util

    if importlib.util.find_spec("klayout") is None:
        raise ItselError(f"{sys.executable} has no klayout module, which the kit's run_drc.py and "
                         f"run_lvs.py need (install requirements.txt into the venv: `make venv`)")
    return sys.executable


@dataclass(frozen=True)
class Kit:
    root: Path  # $PDK_ROOT/ihp-sg13g2
    python_exe: str  # the Python that runs the kit's run_drc.py/run_lvs.py: ITSEL's own (venv)

    # ---- construction -------------------------------------------------
    @classmethod
    def find(cls, pdk_root: str | os.PathLike | None = None) -> "Kit":
        base = pdk_root or os.environ.get("PDK_ROOT")
        if not base:
            raise NoKit("nokit: PDK_ROOT is not set")
        root = Path(base) / KIT_NAME
        if not root.is_dir():
            raise NoKit(f"nokit: no {KIT_NAME} under {base}")
        probe = root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
        if not probe.is_file():
            raise NoKit(f"nokit: {root} does not look like {KIT_NAME} (no {probe.name})")
        return cls(root=root, python_exe=runner_python())

    # ---- files --------------------------------------------------------
    @property
    def klayout_tech(self) -> Path:
        return self.root / "libs.tech/klayout/tech"

    @property
    def drc_script(self) -> Path:
        return self.klayout_tech / "drc/run_drc.py"

    @property
    def lvs_script(self) -> Path:
        return self.klayout_tech / "lvs/run_lvs.py"

    @property
    def drc_json(self) -> Path:
        return self.klayout_tech / "drc/rule_decks/sg13g2_tech_default.json"

    @property
    def layer_map(self) -> Path:
        return self.klayout_tech / "sg13g2.map"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech/magic/ihp-sg13g2.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech/netgen/ihp-sg13g2_setup.tcl"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def mos_lib(self) -> Path:
        return self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell"

    @property
    def stdcell_gds(self) -> Path:
        return self.stdcell / "gds/sg13g2_stdcell.gds"

    @property
    def stdcell_lef(self) -> Path:
        return self.stdcell / "lef/sg13g2_stdcell.lef"

    @property
    def tech_lef(self) -> Path:
        return self.stdcell / "lef/sg13g2_tech.lef"

    @property
    def stdcell_cdl(self) -> Path:
        return self.stdcell / "cdl/sg13g2_stdcell.cdl"

    def stdcell_lib(self, corner: str) -> Path:
        return self.stdcell / f"lib/sg13g2_stdcell_{corner}.lib"

    def drc_rules(self) -> dict[str, float]:
        """The kit's own DRC rule values (name -> um)."""
        return dict(json.loads(self.drc_json.read_text())["drc_rules"])

    def env(self) -> dict[str, str]:
        """Environment for every kit tool: PDK forced to ihp-sg13g2."""
        e = dict(os.environ)
        e["PDK"] = KIT_NAME
        e["PDK_ROOT"] = str(self.root.parent)
        return e
