"""Deliberate test bug: a chain bench whose deck leaves one stage's clock pin open.

Not product code.  tests/test_chain.py loads this file with conftest's
load_case("chain/faults.py"): open_clock_pin wraps the deck writer of ONE
bench object (itsel.chain.ChainBench) so that every deck it writes puts
the clock (enable) pin of one stage on a net of its own that nothing drives
or loads; the search on that bench must find no passing period.
"""
from __future__ import annotations

from itsel.errors import ItselError
from itsel.sim.netlist import wrapper_ports


def open_clock_pin(bench, stage: int):
    """Deliberate test bug: stage ``stage``'s clock (enable) pin is moved to
    the net ``open_ck_<stage>``, left unconnected, in every deck of ``bench``
    (this object only; its leaf buffer then drives nothing).  Returns the
    bench."""
    real = bench.deck
    ports = wrapper_ports(bench.cell)
    at = ports.index(bench.cell.pin_by_role(bench.ctrl)) + 1  # token 0 is the instance name

    def deck(period, measure=False, wave="wave.txt"):
        lines = real(period, measure, wave).split("\n")
        hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [f"Xs{stage}"]]
        if len(hits) != 1:
            raise ItselError(f"open_clock_pin: {len(hits)} instance lines of stage {stage}")
        tok = lines[hits[0]].split()
        if tok[at] != bench.ck_net(stage):
            raise ItselError(f"open_clock_pin: stage {stage}'s clock pin is on {tok[at]}, "
                             f"not {bench.ck_net(stage)}")
        tok[at] = f"open_ck_{stage}"
        lines[hits[0]] = " ".join(tok)
        return "\n".join(lines)

    bench.deck = deck
    return bench
