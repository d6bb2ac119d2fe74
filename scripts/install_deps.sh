#!/bin/bash
# Installs what the build and checks need and this machine may lack (Debian/PyPI names only).
# Python with matplotlib is used for the report plots.
set -e
if ! python3 -c "import matplotlib" 2>/dev/null; then
    echo "hamsff: installing matplotlib from PyPI"
    python3 -m pip install --quiet matplotlib >/dev/null 2>&1 || python3 -m pip install --quiet --break-system-packages matplotlib
fi
