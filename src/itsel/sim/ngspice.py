"""Run one ngspice deck in its own run folder.

Every run: PDK=ihp-sg13g2, the kit's .spiceinit copied beside the deck,
``set num_threads=1``, batch mode; measurements come back as a dict.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners
from ..errors import ItselError
from ..kit import Kit

def corner(name: str) -> tuple[str, float, float]:
    """(model section, supply V, temperature C) of a corner of the one table
    (itsel.corners)."""
    c = corners.get(name)
    return c.section, c.vdd, c.temp


def model_lines(kit: Kit, corner_name: str) -> str:
    section, vdd, temp = corner(corner_name)
    return f".lib {kit.mos_lib} {section}\n.temp {temp}\n.param vdd={vdd}\n"


@dataclass
class SimResult:
    deck: Path
    measures: dict[str, float] = field(default_factory=dict)
    failed: list[str] = field(default_factory=list)  # measures ngspice could not evaluate
    stdout: str = ""


# a measure's value line: "name = 1.05e-09" (a TRIG/TARG measure goes on with "targ= ... trig= ...");
# the number must end where the field ends, so a garbled "1.2x3e-09" is not read as 1.2
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
# a measure ngspice could not evaluate: ngspice-45 writes "meas tran NAME ... failed!" (after
# "Error: measure  NAME  ...: out of interval"); older versions "NAME = failed"
_MEAS_FAIL = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+([A-Za-z_][\w.]*)\b.*\bfailed!?\s*$"
                        r"|([A-Za-z_][\w.]*)\s*=\s*failed\b)", re.M | re.I)


def run_deck(kit: Kit, deck: str, run_dir: Path, name: str = "deck", allow_abort: bool = False) -> SimResult:
    """Write ``deck`` to run_dir/name.sp and run it.  The deck must contain its
    own .control block with ``set num_threads=1`` (checked).  An aborted run
    ('timestep too small': 'run simulation(s) aborted') is a failure unless the
    caller handles it itself (``allow_abort``, with a count-bounded rerun)."""
    if "num_threads=1" not in deck.replace(" ", ""):
        raise ItselError("ngspice deck without 'set num_threads=1'")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, run_dir / ".spiceinit")
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=run_dir, env=kit.env(),
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    (run_dir / f"{name}.out.log").write_text(out)
    if p.returncode != 0 or "simulation interrupted" in out.lower() or "no simulations run" in out.lower():
        tail = "\n".join(out.strip().splitlines()[-15:])
        raise ItselError(f"ngspice failed on {sp} (exit {p.returncode}):\n{tail}")
    if "aborted" in out.lower() and not allow_abort:
        tail = "\n".join(out.strip().splitlines()[-15:])
        raise ItselError(f"ngspice aborted the run of {sp}:\n{tail}")
    meas = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
    failed = [(m.group(1) or m.group(2)).lower() for m in _MEAS_FAIL.finditer(out)]
    return SimResult(deck=sp, measures=meas, failed=failed, stdout=out)
