"""itsel.libcheck's table lookup by template variable: a table looked up in
the Liberty's own index order; a template the library lacks, or a variable
of it not given, is an error or NaN (which fails the comparison's row), never
a lookup in the order the caller's values happen to come in (a delay table
read at (slew, slew))."""
from __future__ import annotations

import math

import pytest

from itsel.errors import ItselError
from itsel.libcheck import _lookup
from itsel.views import liberty as L

VARS = ["total_output_net_capacitance", "input_net_transition"]  # load first: not the caller's order


def _lib_and_table(template="delay_t"):
    lib = L.Library("t", 1.2, 25.0, templates=[L.Template("delay_t", "lu_table_template", VARS,
                                                          [[0.0, 1.0], [0.0, 1.0]])])
    tab = L.Table(template, [0.0, 1.0], [0.0, 1.0], [[0.0, 10.0], [100.0, 110.0]])  # load rows, slew columns
    return lib, tab


def test_lookup_follows_the_templates_order():
    lib, tab = _lib_and_table()
    got = _lookup(lib, tab, {"input_net_transition": 1.0, "total_output_net_capacitance": 0.0})
    assert got == pytest.approx(10.0)  # load 0 (row 0), slew 1 (column 1)
    got = _lookup(lib, tab, {"input_net_transition": 0.0, "total_output_net_capacitance": 1.0})
    assert got == pytest.approx(100.0)


def test_an_unknown_template_is_an_error():
    lib, tab = _lib_and_table("no_such_template")
    with pytest.raises(ItselError, match="no such template"):
        _lookup(lib, tab, {"input_net_transition": 1.0, "total_output_net_capacitance": 0.0})


def test_a_variable_not_given_is_not_a_number():
    lib, tab = _lib_and_table()
    got = _lookup(lib, tab, {"input_net_transition": 1.0, "input_transition_time": 1.0})
    assert math.isnan(got)
