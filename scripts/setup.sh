#!/usr/bin/env bash
# Install everything the flow and the tests use: Debian packages (make), the
# project venv (.venv, Python 3.11) and the klayout-pex venv (.venv-pex, 3.12).
# Tools that come with the machine (ngspice 45, klayout, magic, the IHP kit under
# $PDK_ROOT) are checked, not installed: a missing one fails with "nokit".
set -euo pipefail
here="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$here"

if ! command -v make >/dev/null 2>&1; then
    if [ "$(id -u)" = 0 ]; then
        apt-get update
        DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends make
    else
        echo "setup: make is missing and this is not root" >&2; exit 1
    fi
fi

for tool in ngspice klayout; do
    command -v "$tool" >/dev/null 2>&1 || { echo "nokit: $tool not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:=/opt/pdk}"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech" ] || { echo "nokit: no ihp-sg13g2 under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }

UV_VERSION=0.13.15
py="${PYTHON:-}"
if [ -z "$py" ]; then
    for cand in python3.11 "$(command -v pyenv >/dev/null 2>&1 && pyenv root)/versions/3.11"*/bin/python python3; do
        if [ -n "$cand" ] && command -v "$cand" >/dev/null 2>&1; then py="$(command -v "$cand")"; break; fi
    done
fi
if [ ! -x .venv/bin/python ]; then
    "$py" -m venv .venv
fi
# uv installs the packages: about 5 s for both venvs where pip took 70 s (doc/adr/0014)
.venv/bin/python -m pip install --quiet --disable-pip-version-check "uv==$UV_VERSION"
.venv/bin/uv pip install --quiet --python .venv/bin/python -r requirements.txt
bash scripts/install_pex.sh "$here/.venv-pex"
echo "setup: done ($(.venv/bin/python --version))"
