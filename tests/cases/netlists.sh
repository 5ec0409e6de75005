#!/usr/bin/env bash
# Writes netlists.sha256: the digest of every cell's and variant's netlist, built from revision REV or, without
# one, from the working tree.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

if [ $# -gt 0 ]; then
    git -C "$root" archive "$1" | tar -x -C "$scratch"
    source="revision $(git -C "$root" rev-parse --short "$1")"
else
    (cd "$root" && git ls-files -co --exclude-standard | tar -c -T -) | tar -x -C "$scratch"
    source="the working tree"
fi
make -C "$scratch" --no-print-directory cells opamp PYTHON="${PYTHON:-python3}" > /dev/null

{ echo "# netlists of $source, written by tests/cases/netlists.sh"
  (cd "$scratch/build/netlist" && sha256sum -- *.spice)
} > "$here/netlists.sha256"
