#!/usr/bin/env bash
# Print the path of the Python 3.11 interpreter that ITSEL's venv is made from.
# Debian 13 packages no python3.11; the machine image's pyenv has it
# ($PYENV_ROOT/versions/3.11.*, /root/.pyenv by default). PY311 names another
# one. Whatever is found must report 3.11: no other version is taken instead.
set -euo pipefail
want=3.11
candidates=()
[ -n "${PY311:-}" ] && candidates+=("$PY311")
root="${PYENV_ROOT:-/root/.pyenv}"
for d in "$root"/versions/"$want".*/bin/python"$want"; do [ -x "$d" ] && candidates+=("$d"); done
command -v "python$want" >/dev/null 2>&1 && candidates+=("$(command -v "python$want")")
for py in "${candidates[@]}"; do
  v=$("$py" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null || true)
  if [ "$v" = "$want" ]; then echo "$py"; exit 0; fi
  [ -n "${PY311:-}" ] && [ "$py" = "$PY311" ] && { echo "python311: PY311=$PY311 is Python '$v', not $want" >&2; exit 1; }
done
echo "python311: no Python $want found (Debian 13 packages no python$want; the machine image's pyenv has it under" \
     "$root/versions/$want.*; or set PY311 to a Python $want interpreter)" >&2
exit 1
