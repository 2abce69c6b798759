"""Deliberate test bug: pins and the clock wire removed from a COPY of a
built layout, for the LVS verdict tests (tests/test_lvs_verdict.py).

Not product code.  The tests load this file with conftest's
load_case("faults/lvs_pins.py").  Each function reads a GDS, flattens the top
cell of the copy (the input is not touched), writes the damaged copy and
returns what it removed.  The caller names the pin (from the cell data, by
role); the layers come from the tech file (``tech.layers``: "<metal>.pin"
holds pin shapes, "<metal>.text" the labels that name a net).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from itsel.errors import ItselError


def _sibling(name: str):
    """The layout-fault module beside this file (its _open and _save)."""
    import importlib.util

    path = Path(__file__).with_name(name)
    spec = importlib.util.spec_from_file_location("faults_" + path.stem, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


_layout = _sibling("layout.py")
_open, _save = _layout._open, _layout._save



def _li(ly: db.Layout, tech, name: str) -> int | None:
    ln, dt = tech.layers[name]
    return ly.find_layer(ln, dt)


def _labels(ly: db.Layout, c: db.Cell, tech, pin: str) -> list[tuple[str, db.Shape]]:
    """(metal, text shape) of every label ``pin`` on a "<metal>.text" layer."""
    out = []
    for name in sorted(tech.layers):
        if not name.endswith(".text"):
            continue
        li = _li(ly, tech, name)
        if li is None:
            continue
        for s in c.shapes(li).each(db.Shapes.STexts):
            if s.text.string == pin:
                out.append((name.removesuffix(".text"), s))
    return out


def delete_pin(gds_in: Path, top: str, gds_out: Path, pin: str, tech) -> str:
    """Remove every label ``pin`` and the pin shapes under them: the wires
    stay, the layout has no port of that name (a rail keeps its metal and
    loses its label and pin shape only)."""
    ly, c = _open(gds_in, top)
    labels = _labels(ly, c, tech, pin)
    if not labels:
        raise ItselError(f"delete_pin: no label {pin} on a text layer of {top}")
    gone_pins = 0
    for metal, s in labels:
        p = s.text.trans.disp
        li = _li(ly, tech, f"{metal}.pin") if f"{metal}.pin" in tech.layers else None
        if li is not None:
            under = [ps for ps in c.shapes(li).each() if not ps.is_text() and ps.polygon.inside(p)]
            for ps in under:
                c.shapes(li).erase(ps)
            gone_pins += len(under)
        c.shapes(s.layer).erase(s)
    if not gone_pins:
        raise ItselError(f"delete_pin: no pin shape under the label {pin} in {top}")
    _save(ly, gds_out)
    return (f"delete_pin {pin}: {len(labels)} label(s) on "
            f"{', '.join(sorted({m + '.text' for m, _ in labels}))} and {gone_pins} pin shape(s) removed")


def delete_clock_wire(gds_in: Path, top: str, gds_out: Path, pin: str, tech) -> str:
    """Remove the drawn shapes of the tech's clock layer (``tech.CLOCK_LAYER``)
    under the label ``pin``: the clock pin's wire is gone, its label and pin
    shape are kept."""
    ly, c = _open(gds_in, top)
    metal = tech.CLOCK_LAYER
    li = _li(ly, tech, metal)
    at = [s.text.trans.disp for m, s in _labels(ly, c, tech, pin) if m == metal]
    if li is None or not at:
        raise ItselError(f"delete_clock_wire: no {metal} label {pin} in {top}")
    gone = [s for s in c.shapes(li).each() if not s.is_text()
            and any(s.polygon.inside(p) for p in at)]
    if not gone:
        raise ItselError(f"delete_clock_wire: no {metal} shape under the label {pin}")
    for s in gone:
        c.shapes(li).erase(s)
    _save(ly, gds_out)
    return f"delete_clock_wire {pin}: {len(gone)} {metal} shape(s) under the label removed"
