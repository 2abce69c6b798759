"""ITSEL test case for tests/test_no_names.py: name constants in other forms
(each must be found) beside literals that only look alike (none found)."""
from __future__ import annotations

NODES = ("X0",)
WHEN = "!D&G&!Q"
PEX = "build/dice_lat_x1/pex"


def message(slew: float, clear: str) -> str:
    kit = "sg13g2_dfrbp_1"
    pin = {"clear": "RESET_B"}[clear]
    return f"slew {slew} G {pin} {kit}"  # the piece " G " names a pin


NOT_HITS = ("pin D missing", "dice_lat_x10", "Dx", "d", "q", "data", "enable", "X", "vdd", "net")
