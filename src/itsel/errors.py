"""Errors that reach the user with a clear message (the CLI prints them)."""


class ItselError(Exception):
    """Bad input or a failed stage; the message names what and where."""


class NoKit(ItselError):
    """No IHP SG13G2 kit found (message starts with 'nokit')."""


class GateFailed(ItselError):
    """A sign-off gate missed; ``gate`` names it."""

    def __init__(self, gate: str, message: str, result=None):
        super().__init__(f"gate {gate} failed: {message}")
        self.gate = gate
        self.result = result
