"""ITSEL test case for tests/test_no_names.py: a module that keeps a pin name
as a constant (the scanner must find line 7)."""
from __future__ import annotations


def data_pin() -> str:
    pin = "D"
    return pin
