#!/bin/bash
# Installs what the build and checks need and this machine may lack (Debian/PyPI names only).
# Python with matplotlib is used for the report plots.
set -e
if ! python3 -c "import matplotlib" 2>/dev/null; then
    echo "hamsff: installing matplotlib from PyPI"
    python3 -m pip install --quiet matplotlib >/dev/null 2>&1 || python3 -m pip install --quiet --break-system-packages matplotlib
fi
# KLayout-PEX, the second extractor the netlists are cross-checked against (pex/): it needs
# Python 3.12, so it gets a venv of its own; pinned so that every run extracts alike.
KPEX_VENV="$(cd "$(dirname "$0")/.." && pwd)/build/venv/kpex"
if [ ! -x "$KPEX_VENV/bin/kpex" ]; then
    py312=""
    # python3.12 on PATH, else a 3.12 under pyenv's root (PYENV_ROOT, or pyenv's own answer);
    # a pyenv shim is on PATH even when its version is not selected: take one that runs
    pyroot="${PYENV_ROOT:-$(pyenv root 2>/dev/null || true)}"
    for py in "$(command -v python3.12 || true)" ${pyroot:+$pyroot/versions/3.12.*/bin/python}; do
        if [ -x "$py" ] && "$py" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null; then py312=$py; break; fi
    done
    if [ -z "$py312" ]; then
        echo "hamsff: KLayout-PEX needs Python 3.12: no working python3.12 on PATH and none under pyenv's root${pyroot:+ ($pyroot/versions/3.12.*)}"
        exit 1
    fi
    echo "hamsff: installing klayout-pex 0.6.12 from PyPI into $KPEX_VENV (Python $py312)"
    rm -rf "$KPEX_VENV"
    "$py312" -m venv "$KPEX_VENV"
    "$KPEX_VENV/bin/python" -m pip install --quiet --no-cache-dir klayout-pex==0.6.12 klayout==0.30.12
fi
