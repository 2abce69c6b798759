#!/usr/bin/env bash
# Print the path of the Python 3.11 interpreter that ITSEL's venv is made from.
# Debian 13 packages no python3.11; the machine image's pyenv has it
# ($PYENV_ROOT/versions/3.11.*; without PYENV_ROOT, the root `pyenv root` names). PY311 names another
# one. The first of PY311, pyenv's 3.11 and python3.11 on PATH that exists is
# the one: if it does not run or does not report 3.11, that is an error (no
# other interpreter is tried in its place).
set -euo pipefail
want=3.11
root="${PYENV_ROOT:-}"
if [ -z "$root" ] && command -v pyenv >/dev/null 2>&1; then
  root="$(pyenv root)"  # pyenv is there: its root must print, or this fails
fi
py=""
if [ -n "${PY311:-}" ]; then
  py="$PY311"
else
  for d in "$root"/versions/"$want".*/bin/python"$want"; do
    if [ -x "$d" ]; then py="$d"; break; fi
  done
  if [ -z "$py" ] && command -v "python$want" >/dev/null 2>&1; then py="$(command -v "python$want")"; fi
fi
if [ -z "$py" ]; then
  echo "python311: no Python $want found (Debian 13 packages no python$want; the machine image's pyenv has it under" \
       "$root/versions/$want.*; or set PY311 to a Python $want interpreter)" >&2
  exit 1
fi
if ! v=$("$py" -c 'import sys; print("%d.%d" % sys.version_info[:2])'); then
  echo "python311: $py does not run" >&2
  exit 1
fi
if [ "$v" != "$want" ]; then
  echo "python311: $py is Python '$v', not $want" >&2
  exit 1
fi
echo "$py"
