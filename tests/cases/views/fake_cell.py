"""A small fake ITSEL slice cell drawn with klayout.db at test time (test data
for the view writers; never committed as GDS).

Slice conventions: 5.04 um high, width a multiple of 0.48, Metal1 rails 0.44
centred on the bottom (VSS) and top (VDD) edge, D and Q on Metal2 at the left
and right edges, G on a vertical Metal3 track, pin shapes on 8/2, 10/2, 30/2
with labels on 8/25, 10/25, 30/25, internal net X0 labelled on Metal1 text,
prBoundary 189/4.  A few Activ / GatPoly shapes make it a probe for the XOR
check.  Not DRC clean and not meant to be.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "prBoundary": (189, 4),
}

# pin name -> (metal, box in nm); the pin shape equals the drawn metal piece
PINS = {
    "VSS": ("Metal1", (0, -220, 2880, 220)),
    "VDD": ("Metal1", (0, 4820, 2880, 5260)),
    "D": ("Metal2", (0, 2210, 600, 2410)),
    "Q": ("Metal2", (2280, 2630, 2880, 2830)),
    "G": ("Metal3", (1340, 840, 1540, 4200)),
}


def draw_fake_cell(path: Path, name: str = "fake_lat", *, pin_shift: dict | None = None,
                   unlabelled: tuple[str, ...] = (), extra_label: str | None = None,
                   origin: tuple[int, int] = (0, 0)) -> Path:
    """Write a one-cell GDS.  ``pin_shift``: pin -> (dx, dy) nm moves that pin's
    pin shape AND its label (the drawn metal stays); ``unlabelled``: pins drawn
    without a label; ``extra_label``: a label on a second Metal2 pin shape."""
    pin_shift = pin_shift or {}
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    li = {k: ly.layer(*v) for k, v in L.items()}
    ox, oy = origin

    def box(layer, x1, y1, x2, y2):
        c.shapes(li[layer]).insert(kdb.Box(x1 + ox, y1 + oy, x2 + ox, y2 + oy))

    box("prBoundary", 0, 0, 2880, 5040)
    for pin, (metal, (x1, y1, x2, y2)) in PINS.items():
        box(metal, x1, y1, x2, y2)
        dx, dy = pin_shift.get(pin, (0, 0))
        box(f"{metal}.pin", x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        if pin not in unlabelled:
            c.shapes(li[f"{metal}.text"]).insert(
                kdb.Text(pin, kdb.Trans((x1 + x2) // 2 + dx + ox, (y1 + y2) // 2 + dy + oy)))
    # internal wiring: Metal1 net X0 (labelled, not a pin), via stacks to D and G
    box("Metal1", 300, 1000, 460, 3600)
    box("Metal1", 300, 3440, 2000, 3600)
    c.shapes(li["Metal1.text"]).insert(kdb.Text("X0", kdb.Trans(380 + ox, 2000 + oy)))
    box("Metal1", 420, 2180, 700, 2440)
    box("Via1", 460, 2215, 650, 2405)
    box("Metal2", 1000, 1500, 2200, 1700)  # internal Metal2 (OBS)
    box("Via2", 1345, 3000, 1535, 3190)
    box("Metal2", 1300, 2950, 1580, 3240)
    # devices for the XOR probe
    box("Activ", 200, 600, 2600, 1400)
    box("Activ", 200, 3300, 2600, 4400)
    for x in (700, 1300, 1900):
        box("GatPoly", x, 400, x + 130, 4600)
    if extra_label:
        box("Metal2.pin", 1000, 1500, 1200, 1700)
        c.shapes(li["Metal2.text"]).insert(kdb.Text(extra_label, kdb.Trans(1100 + ox, 1600 + oy)))
    path = Path(path)
    ly.write(str(path))
    return path
