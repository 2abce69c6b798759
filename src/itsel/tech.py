"""Load an ITSEL technology file (a Python module, also read by lclayout)."""
from __future__ import annotations

import runpy
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ItselError

REQUIRED = ("LAYERS", "RULES", "GRID", "CELL_HEIGHT", "TRACK_PITCH", "COLUMN_PITCH",
            "RAIL_WIDTH", "RING_ACTIV_WIDTH", "TAP_ACTIV_WIDTH", "SITE_NAME", "GATE_LENGTH")
# rules the generators, the lclayout section and `itsel tech check` rely on
REQUIRED_RULES = ("Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c",
                  "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c1",
                  "M2.a", "M2.b", "M2.c1", "M2.d", "V2.a", "V2.b", "M3.a", "M3.b", "M3.c1", "pSD.a",
                  "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f")
REQUIRED_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1",
                   "Metal2", "Metal2.pin", "Metal2.text", "Via2", "Metal3", "Metal3.pin",
                   "Metal3.text", "pSD", "NWell", "prBoundary")


@dataclass(frozen=True)
class Tech:
    path: Path
    layers: dict[str, tuple[int, int]]
    rules: dict[str, tuple[float, str, tuple[str, ...]]]  # kit rule -> (value, kind, layers)
    consts: dict[str, object] = field(default_factory=dict)  # slice constants by name

    def rule(self, name: str) -> float:
        try:
            return self.rules[name][0]
        except KeyError:
            raise ItselError(f"{self.path}: tech file states no value for rule {name}") from None

    def __getattr__(self, item):  # tech.CELL_HEIGHT etc.
        consts = self.__dict__.get("consts", {})
        if item in consts:
            return consts[item]
        raise AttributeError(item)


def load_tech(path: Path | str) -> Tech:
    path = Path(path)
    if not path.is_file():
        raise ItselError(f"tech file not found: {path}")
    try:
        ns = runpy.run_path(str(path))
    except SyntaxError as e:
        raise ItselError(f"{path}: not a Python tech file (line {e.lineno}: {e.msg})") from e
    except KeyError as e:  # the derived section asks for a rule RULES lacks
        what = e.args[0] if e.args else e
        raise ItselError(f"{path}: tech file is missing value(s): {what}") from e
    except NameError as e:  # a derived value uses a constant the file lacks
        raise ItselError(f"{path}: tech file is missing value(s): {getattr(e, 'name', None) or e}") from e
    except Exception as e:  # a broken file is bad input, not a crash
        raise ItselError(f"{path}: cannot be read as a tech file: {type(e).__name__}: {e}") from e
    missing = [k for k in REQUIRED if k not in ns]
    if missing:
        raise ItselError(f"{path}: tech file is missing value(s): {', '.join(missing)}")
    layers = dict(ns["LAYERS"])
    lmiss = [k for k in REQUIRED_LAYERS if k not in layers]
    if lmiss:
        raise ItselError(f"{path}: LAYERS is missing: {', '.join(lmiss)}")
    rmiss = [k for k in REQUIRED_RULES if k not in ns["RULES"]]
    if rmiss:
        raise ItselError(f"{path}: RULES is missing rule(s): {', '.join(rmiss)}")
    rules = {}
    for k, v in ns["RULES"].items():
        if not (isinstance(v, tuple) and len(v) == 3 and isinstance(v[0], (int, float))):
            raise ItselError(f"{path}: rule {k} must be (value, kind, layers), got {v!r}")
        rules[k] = (float(v[0]), v[1], tuple(v[2]))
    consts = {k: v for k, v in ns.items() if k.isupper() and k not in ("LAYERS", "RULES")}
    return Tech(path=path, layers=layers, rules=rules, consts=consts)
