"""Run one ngspice deck in its own run folder.

Every run: PDK=ihp-sg13g2, the kit's .spiceinit copied beside the deck,
``set num_threads=1``, batch mode; measurements come back as a dict.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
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
    """The model lines of every ITSEL deck: the corner's section of the kit's
    MOS library, copied alone (:func:`section_file`), then temperature and
    supply."""
    section, vdd, temp = corner(corner_name)
    return f".include {section_file(kit.mos_lib, section)}\n.temp {temp}\n.param vdd={vdd}\n"


def kit_lib_lines(kit: Kit, corner_name: str) -> str:
    """The same models through the kit's own ``.lib FILE SECTION`` line (what
    the benches in benches/ use; the section copy is checked against it)."""
    section, vdd, temp = corner(corner_name)
    return f".lib {kit.mos_lib} {section}\n.temp {temp}\n.param vdd={vdd}\n"


_SECTION_LOCK = threading.Lock()
_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^\s'\"]+)\2(.*)$", re.I)


def section_text(lib: Path, section: str) -> str:
    """The lines of ``.LIB section`` .. ``.ENDL`` of the model library ``lib``,
    with every ``.include``/``.lib`` path made absolute (relative to ``lib``'s
    folder).  ngspice reads every section of a library named in a ``.lib``
    line, with their includes, on each run: for the kit's cornerMOSlv.lib that
    is about 0.2 s of CPU per run, against 0.02 s for the one section alone
    (measured on this machine, ngspice-45; the waveforms are identical)."""
    lib = Path(lib)
    lines = lib.read_text().splitlines()
    start = next((k for k, ln in enumerate(lines)
                  if re.fullmatch(rf"\s*\.lib\s+{re.escape(section)}\s*", ln, re.I)), None)
    if start is None:
        raise ItselError(f"{lib}: no section {section}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\s*\.endl\b", lines[k], re.I)), None)
    if end is None:
        raise ItselError(f"{lib}: section {section} has no .ENDL")
    out = [f"* section {section} of {lib}, alone (itsel.sim.ngspice.section_text)"]
    for ln in lines[start + 1:end]:
        m = _INCLUDE.match(ln)
        if m:
            path = Path(m.group(3))
            if not path.is_absolute():
                path = lib.parent / path
            if not path.is_file():
                raise ItselError(f"{lib}, section {section}: {ln.strip()} names no file ({path})")
            ln = f"{m.group(1)}{path}{m.group(4)}"
        out.append(ln)
    return "\n".join(out) + "\n"


def section_file(lib: Path, section: str) -> Path:
    """:func:`section_text` written once into a folder outside the project
    (the system's temporary folder, per user), named by its content's hash."""
    import hashlib
    import tempfile

    text = section_text(lib, section)
    key = hashlib.sha1(text.encode()).hexdigest()[:12]
    folder = Path(tempfile.gettempdir()) / f"itsel-models-{os.getuid()}"
    path = folder / f"{Path(lib).stem}_{section}_{key}.lib"
    with _SECTION_LOCK:
        if not path.is_file() or path.read_text() != text:
            folder.mkdir(parents=True, exist_ok=True)
            tmp = path.with_suffix(f".{os.getpid()}.tmp")
            tmp.write_text(text)
            os.replace(tmp, path)
    return path


@dataclass
class SimResult:
    deck: Path
    measures: dict[str, float] = field(default_factory=dict)
    failed: list[str] = field(default_factory=list)  # measures ngspice could not evaluate
    stdout: str = ""
    cpu_s: float = 0.0  # user + system CPU of the ngspice process (os.wait4)
    points: int = 0  # time points of the transient analyses ("No. of Data Rows")
    analyses: int = 0  # analyses run ("Doing analysis at TEMP")


_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", re.M)
_ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)


@dataclass
class Cost:
    """What a stage's ngspice runs cost: runs, simulated time points, CPU seconds."""
    runs: int = 0
    points: int = 0
    cpu_s: float = 0.0

    def as_dict(self) -> dict:
        return {"runs": self.runs, "points": self.points, "cpu_s": round(self.cpu_s, 2)}


class Ledger:
    """Cost per stage of every ngspice run recorded into it (thread-safe)."""

    def __init__(self):
        self._lock = threading.Lock()
        self.stages: dict[str, Cost] = {}

    def add(self, stage: str, r: "SimResult") -> None:
        with self._lock:
            c = self.stages.setdefault(stage, Cost())
            c.runs += 1
            c.points += r.points
            c.cpu_s += r.cpu_s

    def total(self) -> Cost:
        with self._lock:
            vals = list(self.stages.values())
        return Cost(sum(c.runs for c in vals), sum(c.points for c in vals), sum(c.cpu_s for c in vals))

    def as_dict(self) -> dict:
        with self._lock:
            return {k: self.stages[k].as_dict() for k in sorted(self.stages)}


# a measure's value line: "name = 1.05e-09" (a TRIG/TARG measure goes on with "targ= ... trig= ...");
# the number must end where the field ends, so a garbled "1.2x3e-09" is not read as 1.2
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
# a measure ngspice could not evaluate: ngspice-45 writes "meas tran NAME ... failed!" (after
# "Error: measure  NAME  ...: out of interval"); older versions "NAME = failed"
_MEAS_FAIL = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+([A-Za-z_][\w.]*)\b.*\bfailed!?\s*$"
                        r"|([A-Za-z_][\w.]*)\s*=\s*failed\b)", re.M | re.I)


def run_deck(kit: Kit, deck: str, run_dir: Path, name: str = "deck", allow_abort: bool = False,
             ledger: Ledger | None = None, stage: str = "") -> SimResult:
    """Write ``deck`` to run_dir/name.sp and run it.  The deck must contain its
    own .control block with ``set num_threads=1`` (checked) and end it with
    ``quit``: in batch mode a control block without it runs the circuit a
    second time after the block (each analysis twice).  An aborted run
    ('timestep too small': 'run simulation(s) aborted') is a failure unless the
    caller handles it itself (``allow_abort``, with a count-bounded rerun).
    The run's CPU seconds and time points go into ``ledger`` under ``stage``
    (also when it fails afterwards: the cost was paid)."""
    if "num_threads=1" not in deck.replace(" ", ""):
        raise ItselError("ngspice deck without 'set num_threads=1'")
    if not re.search(r"^quit\s*$", deck, re.M | re.I):
        raise ItselError("ngspice deck whose .control block does not end with 'quit' (batch mode would run "
                         "the circuit again after the block)")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, run_dir / ".spiceinit")
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    log = run_dir / f"{name}.out.log"
    with open(log, "w") as fh:
        p = subprocess.Popen(["ngspice", "-b", sp.name], cwd=run_dir, env=kit.env(), stdout=fh,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    out = log.read_text(errors="replace")
    res = SimResult(deck=sp, stdout=out, cpu_s=ru.ru_utime + ru.ru_stime,
                    points=sum(int(m.group(1)) for m in _ROWS.finditer(out)),
                    analyses=len(_ANALYSIS.findall(out)))
    if ledger is not None:
        ledger.add(stage or "other", res)
    if p.returncode != 0 or "simulation interrupted" in out.lower() or "no simulations run" in out.lower():
        tail = "\n".join(out.strip().splitlines()[-15:])
        raise ItselError(f"ngspice failed on {sp} (exit {p.returncode}):\n{tail}")
    if "aborted" in out.lower() and not allow_abort:
        tail = "\n".join(out.strip().splitlines()[-15:])
        raise ItselError(f"ngspice aborted the run of {sp}:\n{tail}")
    if res.analyses > max(1, len(re.findall(r"^(?:run|op|tran\s.*)\s*$", deck, re.M | re.I))):
        raise ItselError(f"ngspice ran {res.analyses} analyses of {sp}, more than its control block asks for")
    if "aborted" not in out.lower():
        rows = [int(m.group(1)) for m in _ROWS.finditer(out)]
        if res.analyses == 0 or len(rows) != res.analyses or min(rows) <= 0:
            raise ItselError(f"ngspice's output of {sp} does not say how many time points each analysis had "
                             f"({res.analyses} analyses, data rows {rows}): its cost cannot be counted")
    res.measures = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
    res.failed = [(m.group(1) or m.group(2)).lower() for m in _MEAS_FAIL.finditer(out)]
    return res
