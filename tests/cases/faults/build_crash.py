"""Deliberate test bug: a build line that crashes with an error that is
neither a failed gate nor an ItselError.

Not product code.  tests/test_build_crash.py puts ``crashing_line`` in the
place of itsel.build._line (monkeypatch, one test) to show that such a crash
is recorded in summary.json as an error with status "fail" and raised again,
never left at "running".
"""


def crashing_line(run, *args, **kwargs):
    """Records one gate as passed, then raises a ZeroDivisionError, as a bug in a stage would."""
    run.res.gates.append({"gate": "layout", "ok": True, "brief": "planted"})
    return 1 / 0
