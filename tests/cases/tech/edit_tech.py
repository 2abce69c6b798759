"""Make damaged copies of tech/sg13g2_slice.py at test time (ITSEL test helper).

set_rule(text, rule, value): the RULES entry of `rule` states `value` instead.
set_const(text, name, value): the slice constant `name` states `value` instead.
drop_rule(text, rule) / drop_const(text, name): the value is missing.
Each raises if the edit did not happen, so a test never runs on an unchanged copy.
"""
import re


def _sub(pattern: str, repl, text: str, what: str) -> str:
    out, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    if n != 1:
        raise ValueError(f"edit_tech: {what} not found")
    return out


def set_rule(text: str, rule: str, value: float) -> str:
    pat = r'^(\s*"' + re.escape(rule) + r'":\s*\()([0-9.]+)(,)'
    return _sub(pat, lambda m: f"{m.group(1)}{value!r}{m.group(3)}", text, f"rule {rule}")


def set_const(text: str, name: str, value: float) -> str:
    pat = r"^(" + re.escape(name) + r"\s*=\s*)([0-9.]+)"
    return _sub(pat, lambda m: f"{m.group(1)}{value!r}", text, f"constant {name}")


def drop_rule(text: str, rule: str) -> str:
    return _sub(r'^\s*"' + re.escape(rule) + r'":.*\n', "", text, f"rule {rule}")


def drop_const(text: str, name: str) -> str:
    return _sub(r"^" + re.escape(name) + r"\s*=.*\n", "", text, f"constant {name}")
