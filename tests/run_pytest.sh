#!/usr/bin/env bash
# pytest from the first Python that has it, else Debian's python3-pytest (as root) or PyPI's
set -euo pipefail

for python in ${PYTHON:-} python3 /usr/bin/python3; do
    if command -v "$python" >/dev/null && "$python" -c 'import pytest' 2>/dev/null; then
        exec "$python" -m pytest -q "$@"
    fi
done

if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get install -y -qq --no-install-recommends python3-pytest >/dev/null 2>&1 ||
        { apt-get update -qq && apt-get install -y -qq --no-install-recommends python3-pytest >/dev/null; }
    exec /usr/bin/python3 -m pytest -q "$@"
fi

python3 -m pip install --quiet pytest
exec python3 -m pytest -q "$@"
