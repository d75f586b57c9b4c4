#!/usr/bin/env bash
# Install klayout-pex (command `kpex`) into its own Python 3.12 venv.
# Usage: scripts/install_pex.sh [VENV]   (default: .venv-pex in the repo root)
# Idempotent: an existing venv with a working kpex is left as it is.
# The version is pinned to the one necsa/signoff/pex.py was written against (its netlist
# naming is parsed); override with KPEX_SPEC, e.g. KPEX_SPEC=klayout-pex (newest).
set -euo pipefail
here="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
venv="${1:-$here/.venv-pex}"
spec="${KPEX_SPEC:-klayout-pex==0.6.12}"

if [ -x "$venv/bin/kpex" ] && "$venv/bin/python" -c "import klayout_pex" 2>/dev/null; then
    echo "install_pex: kpex already in $venv"
    exit 0
fi

py=""
if command -v pyenv >/dev/null 2>&1; then
    for cand in "$(pyenv root)"/versions/3.12*/bin/python; do
        [ -x "$cand" ] && py="$cand" && break
    done
fi
if [ -z "$py" ]; then
    for cand in python3.12 "${PYENV_ROOT:-${HOME:-/root}/.pyenv}"/versions/3.12*/bin/python \
                /root/.pyenv/versions/3.12*/bin/python; do
        if command -v "$cand" >/dev/null 2>&1; then py="$(command -v "$cand")"; break; fi
    done
fi
if [ -z "$py" ]; then
    echo "install_pex: no Python 3.12 found (klayout-pex needs it)" >&2
    exit 1
fi

# with the project venv's uv (scripts/setup.sh) when it is there: seconds instead of a minute
uv="$here/.venv/bin/uv"
if [ -x "$uv" ]; then
    "$uv" venv --quiet --python "$py" "$venv"
    "$uv" pip install --quiet --python "$venv/bin/python" "$spec"
else
    "$py" -m venv "$venv"
    "$venv/bin/python" -m pip install --quiet "$spec"
fi
"$venv/bin/kpex" --help >/dev/null
echo "install_pex: kpex installed in $venv ($("$venv/bin/python" -c 'import importlib.metadata as m; print("Version:", m.version("klayout-pex"))'))"
