#!/usr/bin/env bash
# Install KLayout-PEX (kpex) into /work/main/.venv-pex (Python 3.12; klayout-pex requires >=3.12).
# Idempotent: does nothing when the pinned version is already installed.
# Usage: scripts/install_pex.sh            (PYTHON312=/path/to/python3.12 to override the interpreter)
set -euo pipefail

KPEX_VERSION="${KPEX_VERSION:-0.6.12}"
REPO_DIR="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
VENV="${PEX_VENV:-$REPO_DIR/.venv-pex}"

find_python312() {
    for cand in "${PYTHON312:-}" /root/.pyenv/versions/3.12.1/bin/python python3.12; do
        [ -n "$cand" ] || continue
        if command -v "$cand" >/dev/null 2>&1 && \
           "$cand" -c 'import sys; sys.exit(0 if sys.version_info[:2] >= (3, 12) else 1)' 2>/dev/null; then
            echo "$cand"; return 0
        fi
    done
    echo "install_pex.sh: no Python >= 3.12 found (set PYTHON312)" >&2
    return 1
}

if [ -x "$VENV/bin/kpex" ] && \
   [ "$("$VENV/bin/python" -c 'import importlib.metadata as m; print(m.version("klayout-pex"))' 2>/dev/null)" = "$KPEX_VERSION" ]; then
    echo "klayout-pex $KPEX_VERSION already installed in $VENV"
    exit 0
fi

PY="$(find_python312)"
start=$(date +%s)
"$PY" -m venv "$VENV"
# uv (from PyPI) resolves and installs much faster than pip; fall back to pip if it is unavailable.
if "$VENV/bin/python" -m pip install --quiet uv; then
    VIRTUAL_ENV="$VENV" "$VENV/bin/python" -m uv pip install --python "$VENV/bin/python" "klayout-pex==$KPEX_VERSION"
else
    "$VENV/bin/python" -m pip install --quiet "klayout-pex==$KPEX_VERSION"
fi
"$VENV/bin/kpex" --version || true
echo "klayout-pex $KPEX_VERSION installed in $VENV in $(( $(date +%s) - start )) s"
