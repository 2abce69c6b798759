"""A small CDL/SPICE subcircuit model: parse, check, write.

Used for the schematic (pins, devices) and to turn the kit-style
``M`` device lines into ``X`` instances for ngspice (the kit models are
subcircuits).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ItselError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Device:
    name: str  # e.g. MN0
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict[str, str] = field(default_factory=dict)

    @property
    def w(self) -> float:
        return si(self.params["w"])

    @property
    def l(self) -> float:
        return si(self.params["l"])

    @property
    def is_nmos(self) -> bool:
        return self.model == "sg13_lv_nmos"


@dataclass
class Subckt:
    name: str
    pins: list[str]
    pininfo: dict[str, str]  # pin -> I/O/B
    devices: list[Device]

    def nets(self) -> set[str]:
        out = set(self.pins)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        return out

    def require_pins(self, pins) -> None:
        missing = [p for p in pins if p not in self.pins]
        if missing:
            raise ItselError(f"CDL subcircuit {self.name} lacks pin(s) {', '.join(missing)}")

    def to_cdl(self) -> str:
        lines = [f".SUBCKT {self.name} {' '.join(self.pins)}"]
        if self.pininfo:
            lines.append("*.PININFO " + " ".join(f"{p}:{self.pininfo[p]}" for p in self.pins if p in self.pininfo))
        for d in self.devices:
            ps = " ".join(f"{k}={v}" for k, v in d.params.items())
            lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} {ps}")
        lines.append(f".ENDS {self.name}")
        return "\n".join(lines) + "\n"

    def to_spice(self, extra_pins: list[str] | None = None) -> str:
        """ngspice form: X instances of the kit's subcircuit models; optionally
        expose internal nets as extra pins (for benches that probe them)."""
        pins = self.pins + list(extra_pins or [])
        lines = [f".subckt {self.name} {' '.join(pins)}"]
        for d in self.devices:
            ps = " ".join(f"{k}={v}" for k, v in d.params.items() if k in ("w", "l", "ng", "m"))
            lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} {ps}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si(text: str) -> float:
    """'0.74u' -> 7.4e-07 ; '130.00n' -> 1.3e-07"""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ItselError(f"not a number: {text!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def logical_lines(text: str) -> list[str]:
    """SPICE lines with their "+" continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_cdl(path: Path | str, text: str | None = None) -> dict[str, Subckt]:
    """Every subcircuit in a CDL file; raises ItselError naming file and line."""
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise ItselError(f"CDL file not found: {path}")
        text = path.read_text()
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for n, line in enumerate(logical_lines(text), 1):
        s = line.strip()
        if not s:
            continue
        low = s.lower()
        if low.startswith("*.pininfo") and cur is not None:
            for tok in s.split()[1:]:
                if ":" in tok:
                    p, k = tok.split(":", 1)
                    cur.pininfo[p] = k
            continue
        if s.startswith("*"):
            continue
        tok = s.split()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ItselError(f"{path}:{n}: .SUBCKT inside {cur.name}")
            if len(tok) < 2:
                raise ItselError(f"{path}:{n}: .SUBCKT without a name")
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t], {}, [])
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise ItselError(f"{path}:{n}: .ENDS without .SUBCKT")
            subs[cur.name] = cur
            cur = None
            continue
        if s.startswith("."):
            continue
        if cur is None:
            raise ItselError(f"{path}:{n}: device line outside a subcircuit: {s}")
        if tok[0][0] in "Mm":
            pos = [t for t in tok[1:] if "=" not in t]
            kv = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            if len(pos) != 5:
                raise ItselError(f"{path}:{n}: MOS line needs D G S B MODEL: {s}")
            if pos[4] not in MOS_MODELS:
                raise ItselError(f"{path}:{n}: unknown device model {pos[4]} (kit names: {', '.join(MOS_MODELS)})")
            if "w" not in kv or "l" not in kv:
                raise ItselError(f"{path}:{n}: MOS line without w= and l=: {s}")
            si(kv["w"]), si(kv["l"])
            cur.devices.append(Device(tok[0], *pos, params=kv))
        else:
            raise ItselError(f"{path}:{n}: unsupported element {tok[0]} (only MOS devices)")
    if cur is not None:
        raise ItselError(f"{path}: .SUBCKT {cur.name} has no .ENDS")
    if not subs:
        raise ItselError(f"{path}: no .SUBCKT found")
    return subs


def load_cell_cdl(path: Path | str, cell: str, pins=None) -> Subckt:
    subs = parse_cdl(path)
    if cell not in subs:
        raise ItselError(f"{path}: no subcircuit {cell} (found {', '.join(subs)})")
    sub = subs[cell]
    if pins:
        sub.require_pins(pins)
    return sub
