"""ITSEL test case for tests/test_no_names.py: names in docstrings and
comments only.  The latch dice_lat_x1 has pins D, G and Q; its storage
nodes are X0..X3; the kit flop sg13g2_dfrbp_1 has CLK and RESET_B."""
from __future__ import annotations


def pins(cell) -> list[str]:
    """The data and enable pins (D and G on dice_lat_x1)."""
    # e.g. "D" and "G" for dice_lat_x1
    return [cell.pin_by_role("data"), cell.pin_by_role("enable")]
