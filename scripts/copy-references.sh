#!/usr/bin/env bash
# Copies the reference documents, unchanged, from ../shared/references into
# docs/references. Cite them by title and section.
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
src=${1:-$top/../shared/references}
[ -d "$src" ] || { echo "copy-references: no folder $src" >&2; exit 1; }
mkdir -p "$top/docs/references"
cp "$src"/*.txt "$src"/INDEX.md "$src"/make-index.sh "$top/docs/references/"
echo "copied $(ls "$src"/*.txt | wc -l) documents from $src"
