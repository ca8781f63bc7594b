#!/usr/bin/env bash
set -euo pipefail

venv=${1:-.venv}
python=${PYTHON:-python3}

if ! command -v "$python" >/dev/null; then
    echo "setup_venv: $python not found, Python 3.11 or newer is needed" >&2
    exit 1
fi
if ! "$python" -c 'import sys; sys.exit(sys.version_info < (3, 11))'; then
    echo "setup_venv: $python is $("$python" --version 2>&1), Python 3.11 or newer is needed (tomllib)" >&2
    exit 1
fi

# a venv left broken by an interrupted run is made anew
if ! "$venv/bin/python" -c '' 2>/dev/null; then
    rm -rf "$venv"
    "$python" -m venv "$venv"
fi

"$venv/bin/python" -m pip install --disable-pip-version-check --quiet -r requirements.txt
touch "$venv/.installed"
